import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import levels  # noqa: E402
import mismatch  # noqa: E402

NETLIST = """\
.subckt rimdet_squarer in out vdda vssa
xmn dn gn sn vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm2 dn dn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrbn biasn gn vssa sky130_fd_pr__res_high_po_0p35 l=130
.ends rimdet_squarer
.subckt rimdet_mirror in out vdda vssa
xn1 in in vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpn in pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 dp dp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends rimdet_mirror
.subckt rimdet_core in out vdda vssa
xsq in sq vdda vssa rimdet_squarer
xma sq out vdda vssa rimdet_mirror
.ends rimdet_core
"""

HEADER = """\
* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 
.temp 27
.param vdd=1.8
"""


def quiet(text):
    """Instance names that carry the large mult, by subcircuit."""
    names, subckt = set(), None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            subckt = words[1]
        if "mult=" in line:
            names.add(f"{subckt}.{words[0]}")
    return names


def test_isolate_keeps_only_the_group():
    text = mismatch.isolate(NETLIST, "averager mirror NMOS")
    assert quiet(text) == {"rimdet_squarer.xmn", "rimdet_squarer.xm2", "rimdet_squarer.xrbn",
                           "rimdet_mirror.xpn", "rimdet_mirror.xp1"}
    assert "xsq in sq vdda vssa rimdet_squarer\n" in text


def test_isolate_groups_do_not_overlap():
    mirrors = quiet(mismatch.isolate(NETLIST, "squarer mirrors"))
    inputs = quiet(mismatch.isolate(NETLIST, "squarer NMOS inputs"))
    assert "rimdet_squarer.xmn" in mirrors and "rimdet_squarer.xm2" not in mirrors
    assert "rimdet_squarer.xm2" in inputs and "rimdet_squarer.xmn" not in inputs


def test_isolate_rest_and_all():
    assert quiet(mismatch.isolate(NETLIST, mismatch.ALL)) == set()
    rest = quiet(mismatch.isolate(NETLIST, mismatch.REST))
    assert rest == {"rimdet_squarer.xmn", "rimdet_squarer.xm2", "rimdet_mirror.xn1", "rimdet_mirror.xp1"}


def test_isolate_fails_without_a_match_or_with_mult():
    assert mismatch.members(NETLIST, "comparator") == 0
    assert mismatch.members(NETLIST, "squarer mirrors") == 1
    with pytest.raises(levels.MeasurementError):
        mismatch.isolate(NETLIST, "comparator")
    with pytest.raises(levels.MeasurementError):
        mismatch.isolate(NETLIST.replace("l=130", "l=130 mult=2"), "squarer mirrors")


def test_sample_header():
    text = mismatch.sample_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=17\n" in text
    assert ".param MC_PR_SWITCH=0" in text
    with pytest.raises(levels.MeasurementError):
        mismatch.sample_header(HEADER.replace(".option seed=1 \n", ""), 3)
    assert mismatch.vdd_of(HEADER) == 1.8
    with pytest.raises(levels.MeasurementError):
        mismatch.vdd_of("* empty\n")


def bench_text():
    text = (ROOT / "benches" / "threshold.sp").read_text()
    return text.replace("SIGNOFF_HEADER", "/run/header.spice").replace("SIGNOFF_NETLIST", "/run/cells.spice")


def test_dc_deck_drops_the_sweep():
    deck = mismatch.dc_deck(bench_text())
    lines = deck.splitlines()
    assert not any(line.startswith("tran ") and " 18u " in line for line in lines)
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert "wrdata sweep.txt" not in deck
    first = lines.index(next(line for line in lines if line.startswith("dc iup 0 ")))
    assert lines[first + 1] == "wrdata quiescent.txt v(va)"
    assert ".include header.spice" in lines and ".include cells.spice" in lines
    assert deck.count("wrdata trip_") == 2
    assert deck.count("let start = first - 50n") == 2 and "first - 40n" not in deck


def test_dc_deck_fails_on_another_deck():
    with pytest.raises(levels.MeasurementError):
        mismatch.dc_deck(bench_text().replace("tran 0.5n 18u", "* tran 0.5n 18u"))


QUIESCENT, GAIN = 0.5, 12.0


def square_points():
    return [(amplitude, QUIESCENT + GAIN * amplitude ** 2) for amplitude in (0, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08)]


def test_sample_levels_known_answer():
    clear_trip = QUIESCENT + GAIN * 0.045 ** 2
    set_trip = QUIESCENT + GAIN * 0.032 ** 2
    clear, set_level = mismatch.sample_levels(square_points(), QUIESCENT, clear_trip, set_trip)
    assert clear == pytest.approx(0.045, rel=1e-3)
    assert set_level == pytest.approx(0.032, rel=1e-3)


def test_sample_levels_follow_the_quiescent_shift():
    clear_trip = QUIESCENT + GAIN * 0.045 ** 2
    shift = 0.004
    higher, _ = mismatch.sample_levels(square_points(), QUIESCENT - shift, clear_trip, QUIESCENT + 0.001)
    lower, _ = mismatch.sample_levels(square_points(), QUIESCENT + shift, clear_trip, QUIESCENT + 0.005)
    below, above = QUIESCENT - shift, QUIESCENT + shift
    assert higher == pytest.approx(math.sqrt((clear_trip - below) / (GAIN * below / QUIESCENT)), rel=1e-3)
    assert lower == pytest.approx(math.sqrt((clear_trip - above) / (GAIN * above / QUIESCENT)), rel=1e-3)


def test_sample_levels_scale_the_excess():
    scale = 1.1
    clear_trip = scale * (QUIESCENT + GAIN * 0.045 ** 2)
    clear, _ = mismatch.sample_levels(square_points(), scale * QUIESCENT, clear_trip, scale * QUIESCENT + 0.001)
    assert clear == pytest.approx(0.045, rel=1e-3)


def test_sample_levels_without_set():
    clear_trip = QUIESCENT + GAIN * 0.045 ** 2
    clear, set_level = mismatch.sample_levels(square_points(), QUIESCENT + 0.002, clear_trip, QUIESCENT + 0.001)
    assert set_level is None
    assert clear < 0.045


def test_spread_and_shares():
    mean, sigma = mismatch.spread([1.0, 4.0, 2.0, 3.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(levels.MeasurementError):
        mismatch.spread([1.0])
    portions = mismatch.shares({"small": 3.0, "large": 4.0})
    assert portions == pytest.approx({"small": 0.36, "large": 0.64})
    with pytest.raises(levels.MeasurementError):
        mismatch.shares({"none": 0.0})


def write_run(folder, quiescent="0.0 5.0e-01\n4.0e-08 5.1e-01\n"):
    folder.mkdir()
    (folder / "quiescent.txt").write_text(quiescent)
    (folder / "trip_clear.txt").write_text("0 0.550 0.0 0.52\n1e-9 0.552 1.8 0.52\n")
    (folder / "trip_set.txt").write_text("0 0.540 1.8 0.51\n1e-9 0.538 0.0 0.51\n")


def test_read_trips(tmp_path):
    write_run(tmp_path / "run")
    trips = mismatch.read_trips(tmp_path / "run", 1.8)
    assert trips["quiescent"] == pytest.approx(0.5)
    assert trips["clear_trip"] == pytest.approx(0.551)
    assert trips["set_trip"] == pytest.approx(0.539)


def test_read_trips_fails_on_bad_input(tmp_path):
    write_run(tmp_path / "garbled", quiescent="0.0 nan\n4.0e-08 5.1e-01\n")
    with pytest.raises(levels.MeasurementError):
        mismatch.read_trips(tmp_path / "garbled", 1.8)
    write_run(tmp_path / "late", quiescent="1e-8 0.5\n4.0e-08 5.1e-01\n")
    with pytest.raises(levels.MeasurementError):
        mismatch.read_trips(tmp_path / "late", 1.8)
    with pytest.raises(levels.MeasurementError):
        mismatch.read_trips(tmp_path / "absent", 1.8)


def test_table_marks_absent_groups():
    groups = list(mismatch.GROUPS) + [mismatch.REST, mismatch.ALL]
    results = {"ff_hot": {group: {"mean": 0.045, "sigma": 0.001} for group in groups}}
    del results["ff_hot"]["averager mirror PMOS"]
    results["ff_hot"]["comparator"]["sigma"] = 0.002
    text = mismatch.table(results)
    lines = {line.split("  ")[0]: line for line in text.splitlines()}
    assert "none" in lines["averager mirror PMOS"]
    assert lines["comparator"].split()[-2:] == ["2.00", "40"]
    assert lines["squarer mirrors"].split()[-2:] == ["1.00", "10"]
    assert "45.00" in lines["all devices, mean (mV)"]


def test_missing_set_trip_means_no_set(tmp_path):
    write_run(tmp_path / "run")
    (tmp_path / "run" / "trip_set.txt").write_text("0 0.540 1.8 0.51\n1e-9 0.538 1.8 0.51\n")
    trips = mismatch.read_trips(tmp_path / "run", 1.8)
    assert trips["set_trip"] is None
    clear, set_level = mismatch.sample_levels(square_points(), QUIESCENT, QUIESCENT + GAIN * 0.045 ** 2,
                                              trips["set_trip"])
    assert set_level is None
    assert clear == pytest.approx(0.045, rel=1e-3)


def test_finished_run_is_reused_only_when_unchanged(tmp_path):
    inputs = {"header.spice": HEADER, "cells.spice": NETLIST, "dc.sp": "deck\n", ".spiceinit": "set x\n"}
    folder = tmp_path / "run"
    write_run(folder)
    for name, text in inputs.items():
        (folder / name).write_text(text)
    (folder / "dc.log").write_text("ngspice-45 done\n")
    assert mismatch.finished(folder, inputs)
    assert not mismatch.finished(folder, dict(inputs, **{"dc.sp": "other deck\n"}))
    (folder / "dc.log").write_text("Error: no such vector\nngspice-45 done\n")
    assert not mismatch.finished(folder, inputs)
    assert not mismatch.finished(tmp_path / "absent", inputs)


def test_pin_ratio_is_read_once(tmp_path):
    log = tmp_path / "threshold.log"
    log.write_text("Doing analysis\npin_ratio = 9.694e-01\nngspice-45 done\n")
    assert mismatch.pin_ratio(log) == pytest.approx(0.9694)
    log.write_text("pin_ratio = 0.96\npin_ratio = 0.97\n")
    with pytest.raises(levels.MeasurementError):
        mismatch.pin_ratio(log)
    with pytest.raises(levels.MeasurementError):
        mismatch.pin_ratio(tmp_path / "absent.log")
