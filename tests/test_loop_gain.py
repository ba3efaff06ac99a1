import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))
import levels  # noqa: E402
import loop_gain  # noqa: E402
import make_loop_cases  # noqa: E402
import stability  # noqa: E402


def two_pole_margin(low, first, second):
    """Crossover in Hz and phase margin of low / ((1 + jf/first)(1 + jf/second)), in closed form."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - low ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "loop_gain.py"), *map(str, paths)],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_two_poles_known_answer():
    crossover, margin = two_pole_margin(1000, 1e3, 1e6)
    result = loop_gain.margins(CASES / "loop_two_poles.txt")
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert result["low_frequency_gain_db"] == pytest.approx(60, abs=0.01)
    assert result["gain_margin_db"] is None


def test_three_poles_known_phase_and_gain_margin():
    # 2 / (1 + jf/1 MHz)^3 reaches -180 degrees at sqrt(3) MHz, where its gain is 2/8
    crossover = 1e6 * math.sqrt(2 ** (2 / 3) - 1)
    result = loop_gain.margins(CASES / "loop_three_poles.txt")
    assert result["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossover / 1e6)), abs=0.2)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert result["gain_margin_db"] == pytest.approx(20 * math.log10(4), abs=0.1)


def test_ideal_loop_in_ngspice(tmp_path):
    shutil.copy(CASES / "ideal_loop.sp", tmp_path)
    simulation = subprocess.run(["ngspice", "-b", "ideal_loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    crossover, margin = two_pole_margin(800, 1e3, 1e6)
    result = loop_gain.margins(tmp_path / "ideal_loop.txt")
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.01)


def test_positive_feedback_fails(tmp_path):
    loop = make_loop_cases.poles(1000, [1e3, 1e6])
    make_loop_cases.write(tmp_path / "flipped.txt", lambda frequency: -loop(frequency))
    with pytest.raises(levels.MeasurementError, match="not negative feedback"):
        loop_gain.margins(tmp_path / "flipped.txt")


def test_worst_crossing_of_a_resonant_loop(tmp_path):
    # a peak of Q = 10 at 1 MHz lifts the loop back over unity after its first crossing
    def loop(frequency):
        ratio = frequency / 1e6
        return make_loop_cases.poles(300, [1e3])(frequency) / complex(1 - ratio ** 2, ratio / 10)

    make_loop_cases.write(tmp_path / "resonant.txt", loop)
    frequency = make_loop_cases.frequencies()
    crossings = loop_gain.phase_margins(frequency, [loop(value) for value in frequency])
    assert len(crossings) == 3
    result = loop_gain.margins(tmp_path / "resonant.txt")
    assert result["phase_margin_deg"] == pytest.approx(min(margin for _, margin in crossings), abs=1e-6)
    assert result["phase_margin_deg"] < crossings[0][1] - 30


def test_worst_of_two_loops_in_both_orders():
    _, low_margin = two_pole_margin(1000, 1e3, 2e5)
    forward = run(CASES / "loop_two_poles.txt", CASES / "loop_two_poles_low_margin.txt")
    backward = run(CASES / "loop_two_poles_low_margin.txt", CASES / "loop_two_poles.txt")
    for result in (forward, backward):
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["phase_margin_deg"] == pytest.approx(low_margin, abs=0.2)
        assert values["loop_two_poles_margin_deg"] > values["loop_two_poles_low_margin_margin_deg"] + 20


def test_no_unity_crossing_fails():
    result = run(CASES / "loop_two_poles.txt", CASES / "loop_below_unity.txt")
    assert result.returncode != 0
    assert "no unity-gain crossing" in result.stderr
    assert "phase_margin_deg" not in result.stdout


def test_garbled_file_fails():
    result = run(CASES / "garbled_loop.txt")
    assert result.returncode != 0
    assert "expected 6" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


NETLIST = """* two drivers
.subckt rimdet_vtx a b fg sg vdda vssa
xnfol nfd fg vbnpre vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
xpsnk psk sg vssa vssa sky130_fd_pr__nfet_01v8
+ w=20 l=0.5
xnrz fg fgz vssa sky130_fd_pr__res_high_po_0p35 l=10
.ends rimdet_vtx
.subckt other fg
xnfol d fg s b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_probe_pairs_break_each_gate():
    lines = stability.probe_netlist(NETLIST).splitlines()
    assert "xnfol nfd fg_loop vbnpre vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5" in lines
    assert lines[lines.index("vloop_vbnpre fg_loop fg dc 0 ac 0") + 1] == "iloop_vbnpre vssa fg dc 0 ac 0"
    # the sources go after the continuation line, and the other subcircuit is left alone
    assert lines[lines.index("+ w=20 l=0.5") + 1] == "vloop_vbppre sg_loop sg dc 0 ac 0"
    assert "xnfol d fg s b sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert "xnrz fg fgz vssa sky130_fd_pr__res_high_po_0p35 l=10" in lines


def test_probe_pairs_fit_the_extractor():
    text = stability.probe_netlist((ROOT / "spice" / "rimdet_vtx.spice").read_text())
    assert text.count("_loop ") == 4


def test_probe_on_a_moved_gate_fails():
    with pytest.raises(levels.MeasurementError, match="gate on sg"):
        stability.probe_netlist(NETLIST.replace("xpsnk psk sg", "xpsnk psk sgx"))
    with pytest.raises(levels.MeasurementError, match="0 devices named xnfol"):
        stability.probe_netlist(NETLIST.replace("xnfol nfd", "xnfol2 nfd"))
