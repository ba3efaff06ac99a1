import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import seq_flow  # noqa: E402
from seq_flow import BenchError  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# route report
def test_route_known_answer():
    assert seq_flow.route_violations(read("seq_flow_route.json"), read("seq_flow_drc.rpt")) == 3


def test_route_clean():
    metrics = '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}'
    assert seq_flow.route_violations(metrics, "") == 0


def test_route_report_disagrees_garbled_or_missing():
    with pytest.raises(BenchError):
        seq_flow.route_violations(read("seq_flow_route.json"), "")
    with pytest.raises(BenchError):
        seq_flow.route_violations(read("seq_flow_route_garbled.json"), read("seq_flow_drc.rpt"))
    with pytest.raises(BenchError):
        seq_flow.route_violations('{"detailedroute__route__drc_errors": 2}', read("seq_flow_drc.rpt"))
    with pytest.raises(BenchError):
        seq_flow.route_violations("", "")


# corner timing
def test_slacks_known_answer_sign_kept():
    assert seq_flow.corner_slacks(read("seq_flow_sta_slow.txt")) == (-0.25, 0.612)
    assert seq_flow.corner_slacks(read("seq_flow_sta_fast.txt")) == (3.4, -0.031)


def test_worst_over_corners_in_both_orders():
    slow = seq_flow.corner_slacks(read("seq_flow_sta_slow.txt"))
    fast = seq_flow.corner_slacks(read("seq_flow_sta_fast.txt"))
    assert seq_flow.worst({"slow": slow, "fast": fast}) == (-0.25, -0.031)
    assert seq_flow.worst({"fast": fast, "slow": slow}) == (-0.25, -0.031)
    assert seq_flow.worst({"slow": (2.0, 0.5), "fast": (1.0, 0.75)}) == (1.0, 0.5)
    assert seq_flow.worst({"fast": (1.0, 0.75), "slow": (2.0, 0.5)}) == (1.0, 0.5)


def test_slacks_garbled_unconstrained_or_missing():
    for name in ("seq_flow_sta_garbled.txt", "seq_flow_sta_unconstrained.txt", "seq_flow_sta_unclocked.txt"):
        with pytest.raises(BenchError):
            seq_flow.corner_slacks(read(name))
    with pytest.raises(BenchError):
        seq_flow.corner_slacks("")
    with pytest.raises(BenchError):
        seq_flow.corner_slacks("Error: 1571 No network has been linked.\n")
    with pytest.raises(BenchError):
        seq_flow.worst({})


def test_missing_flow_file(tmp_path):
    with pytest.raises(BenchError):
        seq_flow.existing(tmp_path / "6_final.spef")
