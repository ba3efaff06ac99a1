import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import levels  # noqa: E402

WINDOW = 0.4e-6
WINDOWS = [(index * WINDOW + 0.1e-6, (index + 1) * WINDOW - 0.01e-6) for index in range(8)]
CLEAR, SET = 0.045, 0.0324
RATIO = 0.8


def run(sweep, clear="square_trip_clear.txt", set_file="square_trip_set.txt", ratio=RATIO):
    bounds = [f"{value:g}" for window in WINDOWS for value in window]
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "levels.py"), str(CASES / sweep),
                           str(CASES / clear), str(CASES / set_file), "1.8", f"{ratio:g}", *bounds],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_square_law_known_answer():
    result = run("square_sweep.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["clear_mv"] == pytest.approx(1000 * CLEAR, rel=2e-3)
    assert values["set_mv"] == pytest.approx(1000 * SET, rel=2e-3)
    assert values["hysteresis_db"] == pytest.approx(20 * math.log10(CLEAR / SET), abs=0.02)


def test_levels_follow_the_pin_ratio():
    result = run("square_sweep.txt", ratio=RATIO / 2)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["clear_mv"] == pytest.approx(500 * CLEAR, rel=2e-3)
    assert values["hysteresis_db"] == pytest.approx(20 * math.log10(CLEAR / SET), abs=0.02)


@pytest.mark.parametrize("ratio", [0.0, -0.8, 1.25])
def test_impossible_pin_ratio_fails(ratio):
    result = run("square_sweep.txt", ratio=ratio)
    assert result.returncode != 0
    assert "pin ratio" in result.stderr


def test_descending_sweep_gives_the_same_levels():
    ascending = figures(run("square_sweep.txt").stdout)
    descending = run("square_sweep_descending.txt")
    assert descending.returncode == 0, descending.stderr
    for name, value in figures(descending.stdout).items():
        assert value == pytest.approx(ascending[name], rel=1e-6)


def test_swapped_trip_files_fail():
    result = run("square_sweep.txt", clear="square_trip_set.txt", set_file="square_trip_clear.txt")
    assert result.returncode != 0
    assert "clear_mv" not in result.stdout


def test_garbled_waveform_fails():
    result = run("garbled_sweep.txt")
    assert result.returncode != 0
    assert "not finite" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode != 0


def test_set_trip_below_quiescent_means_never_set():
    points = [(amplitude, 0.5 + 4 * amplitude ** 2) for amplitude in (0.0, 0.02, 0.03, 0.05)]
    with pytest.raises(levels.MeasurementError, match="never set"):
        levels.levels(points, 0.5 + 4 * CLEAR ** 2, 0.499)


def test_trip_direction_matters():
    rows = [[0.0, 0.50, 1.8], [1e-6, 0.51, 1.8], [2e-6, 0.52, 0.0], [3e-6, 0.53, 0.0]]
    assert levels.trip_voltage(rows, 1.8, falling=True) == pytest.approx(0.515)
    with pytest.raises(levels.MeasurementError):
        levels.trip_voltage(rows, 1.8, falling=False)
