import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import seq_bench  # noqa: E402
import seq_reset  # noqa: E402
from seq_bench import BenchError  # noqa: E402


# parameter file
def test_parameters_known_answer(tmp_path):
    source = tmp_path / "params.txt"
    source.write_text("# comment\n\nbeta = 0.9  # design value\ntau_s=4e-7\nvdda_min_v = 1.62\n")
    pairs = seq_bench.read_parameters(source)
    assert pairs == [("beta", 0.9), ("tau_s", 4e-7), ("vdda_min_v", 1.62)]
    written = tmp_path / "model.txt"
    seq_bench.write_parameters(pairs, written)
    assert written.read_text() == "beta = 0.9\ntau_s = 4e-07\nvdda_min_v = 1.62\n"


def test_committed_parameters_read():
    parameters = dict(seq_bench.read_parameters(seq_bench.PARAMETERS))
    assert 0.2e-6 < parameters["tau_average"] < 1e-6


def test_parameters_garbled_missing_or_repeated(tmp_path):
    with pytest.raises(BenchError):
        seq_bench.read_parameters(CASES / "seq_params_garbled.txt")
    with pytest.raises(BenchError):
        seq_bench.read_parameters(tmp_path / "none.txt")
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("beta = 0.9\nbeta = 1.0\n")
    with pytest.raises(BenchError):
        seq_bench.read_parameters(repeated)
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(BenchError):
        seq_bench.read_parameters(empty)


# bench output
def test_figures_known_answer():
    text = (CASES / "seq_bench_output.txt").read_text()
    assert seq_bench.figures(text, ["checks", "failures"], "FAIL", "failures") == {"checks": 7835, "failures": 2}
    text = (CASES / "seq_reset_output.txt").read_text()
    values = seq_bench.figures(text, ["checks", "unknown_outputs"], "UNKNOWN", "unknown_outputs")
    assert values == {"checks": 450, "unknown_outputs": 3}


def test_figures_garbled_or_missing():
    for name in ("seq_bench_garbled.txt", "seq_bench_miscounted.txt"):
        with pytest.raises(BenchError):
            seq_bench.figures((CASES / name).read_text(), ["checks", "failures"], "FAIL", "failures")
    text = (CASES / "seq_bench_output.txt").read_text()
    with pytest.raises(BenchError):
        seq_bench.figures(text.replace("failures = 2\n", ""), ["checks", "failures"], "FAIL", "failures")
    with pytest.raises(BenchError):
        seq_bench.figures(text + "failures = 2\n", ["checks", "failures"], "FAIL", "failures")
    with pytest.raises(BenchError):
        seq_bench.figures(text.replace("checks = 7835", "checks = 0"), ["checks", "failures"], "FAIL", "failures")
    with pytest.raises(BenchError):
        seq_bench.figures("", ["checks", "failures"], "FAIL", "failures")


# tools
def test_missing_icarus(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(BenchError):
        seq_bench.compile_bench([ROOT / "rtl" / "rimdet_seq.sv"], tmp_path / "image.vvp")


def test_compile_and_run_failures(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin x = ; end endmodule\n")
    with pytest.raises(BenchError):
        seq_bench.compile_bench([broken], tmp_path / "broken.vvp")
    with pytest.raises(BenchError):
        seq_bench.compile_bench([tmp_path / "absent.sv"], tmp_path / "absent.vvp")

    fatal = tmp_path / "fatal.sv"
    fatal.write_text('module fatal; initial begin $display("checks = 1"); $display("failures = 0"); '
                     '$fatal(1, "stop"); end endmodule\n')
    seq_bench.compile_bench([fatal], tmp_path / "fatal.vvp")
    with pytest.raises(BenchError):
        seq_bench.simulate(tmp_path / "fatal.vvp", [], tmp_path / "fatal.log")


# reset test: sums over the cases, and a case cut short must fail
def reset_output(case, unknown):
    lines = [f"UNKNOWN 1.00 ns: pd=x {case}" for _ in range(unknown)]
    return "\n".join(lines + [f"case = {case}", "checks = 450", f"unknown_outputs = {unknown}", ""])


def test_reset_sums_cases(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq_bench, "compile_bench", lambda sources, image: None)
    counts = {case: 0 for case in seq_reset.CASES}
    counts["rising_edge"] = 2
    counts["stopped_high"] = 1

    def simulate(image, arguments, log):
        case = arguments[1].removeprefix("+case=")
        return reset_output(case, counts[case])

    monkeypatch.setattr(seq_bench, "simulate", simulate)
    seq_reset.main()
    output = capsys.readouterr().out
    assert f"checks = {450 * len(seq_reset.CASES)}\n" in output
    assert "unknown_outputs = 3\n" in output
    assert "unknown_outputs_rising_edge = 2\n" in output


def test_reset_case_cut_short(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq_bench, "compile_bench", lambda sources, image: None)
    monkeypatch.setattr(seq_bench, "simulate",
                        lambda image, arguments, log: reset_output("stopped_low", 0).replace("case = stopped_low\n", ""))
    with pytest.raises(BenchError):
        seq_reset.main()
