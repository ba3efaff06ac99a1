import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sign_off_lists_the_synthesised_cells():
    cells = sorted((ROOT / "build" / "seq" / "rimdet_seq.cells").read_text().split())
    config = tomllib.loads((ROOT / "signoff" / "rimdet.toml").read_text())
    assert sorted(config["library"]["cells"]) == cells
    for bench in config["bench"]:
        listed = [name for name in bench.get("cell", []) if name.startswith("sky130_fd_sc_hd__")]
        if listed:
            assert sorted(listed) == cells, bench["name"]
