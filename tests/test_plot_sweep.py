import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(target, *runs, levels=CASES / "threshold_levels.txt"):
    command = [sys.executable, str(ROOT / "scripts" / "plot_sweep.py"), str(target), *map(str, runs)]
    if levels:
        command += ["--levels", str(levels)]
    return subprocess.run(command + ["--commit", "abc1234"], capture_output=True, text=True)


def figures(output):
    return {name.strip(): value.split() for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_known_loop(tmp_path):
    target = tmp_path / "loop.png"
    result = run(target, CASES / "sweep_runs.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["clear_between_mv"] == ["42.56", "44.49"]
    assert values["set_between_mv"] == ["29.01", "30.95"]
    assert values["static_clear_mv"] == ["44.68"]
    assert values["static_set_mv"] == ["31.39"]
    assert 5_000 < target.stat().st_size < 100_000


def test_runs_in_any_order_and_split_over_files(tmp_path):
    lines = (CASES / "sweep_runs.txt").read_text().splitlines()
    (tmp_path / "falling.txt").write_text("\n".join(reversed([line for line in lines if "branch=1" in line])))
    (tmp_path / "rising.txt").write_text("\n".join(reversed([line for line in lines if "branch=0" in line])))
    forward = run(tmp_path / "a.png", CASES / "sweep_runs.txt")
    backward = run(tmp_path / "b.png", tmp_path / "falling.txt", tmp_path / "rising.txt")
    assert backward.returncode == 0, backward.stderr
    assert figures(backward.stdout) == figures(forward.stdout)


def test_failed_run_fails(tmp_path):
    result = run(tmp_path / "loop.png", CASES / "garbled_sweep_runs.txt")
    assert result.returncode != 0
    assert "no result" in result.stderr
    assert not (tmp_path / "loop.png").exists()


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "loop.png", tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "absent.txt" in result.stderr


def test_run_from_the_wrong_state_fails(tmp_path):
    swapped = (CASES / "sweep_runs.txt").read_text().replace("los_before=1", "los_before=0", 1)
    (tmp_path / "runs.txt").write_text(swapped)
    result = run(tmp_path / "loop.png", tmp_path / "runs.txt")
    assert result.returncode != 0
    assert "did not start" in result.stderr


def test_loop_that_does_not_switch_fails(tmp_path):
    lines = (CASES / "sweep_runs.txt").read_text().splitlines()
    (tmp_path / "runs.txt").write_text("\n".join(line for line in lines if "amplitude=0.03 " not in line))
    result = run(tmp_path / "loop.png", tmp_path / "runs.txt")
    assert result.returncode != 0
    assert "falling" in result.stderr


def test_threshold_output_without_levels_fails(tmp_path):
    (tmp_path / "threshold.txt").write_text("threshold tt: ngspice: Error: timestep too small\n")
    result = run(tmp_path / "loop.png", CASES / "sweep_runs.txt", levels=tmp_path / "threshold.txt")
    assert result.returncode != 0


def test_loop_that_switches_back_fails(tmp_path):
    text = (CASES / "sweep_runs.txt").read_text()
    flipped = text.replace("los=0, start_rms=0.061588, pin_rms=0.030092", "los=1, start_rms=0.061588, pin_rms=0.030092")
    (tmp_path / "runs.txt").write_text(flipped)
    result = run(tmp_path / "loop.png", tmp_path / "runs.txt")
    assert result.returncode != 0
    assert "not monotonic" in result.stderr
