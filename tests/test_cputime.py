import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cputime  # noqa: E402

DECK = """* deck
.subckt other a b
r1 a b 1k
.ends other
.subckt rimdet_seq EN CLK signal LOS pd pre VDDD VSSD
x1 EN CLK VSSD VSSD VDDD VDDD pd sky130_fd_sc_hd__nand2_1
.ends rimdet_seq
xdut en clk s los pd pre vddd 0 rimdet_seq
.end
"""


def test_sequencer_is_replaced_by_sources():
    text = cputime.replace_sequencer(DECK)
    assert "sky130_fd_sc_hd__nand2_1" not in text
    assert "vpre pre VSSD" in text
    assert ".subckt other a b\nr1 a b 1k\n.ends other" in text
    assert text.index(".ends rimdet_seq") < text.index("xdut")


@pytest.mark.parametrize("deck", [DECK.replace("rimdet_seq EN", "rimdet_sequencer EN"), DECK + DECK])
def test_no_single_sequencer_fails(deck):
    with pytest.raises(ValueError):
        cputime.replace_sequencer(deck)
