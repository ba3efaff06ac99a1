import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("config", ["signoff/rimdet.toml", "crossings/rimdet_crossings.toml"])
def test_configurations_list_the_synthesised_cells(config):
    cells = sorted((ROOT / "build" / "seq" / "rimdet_seq.cells").read_text().split())
    settings = tomllib.loads((ROOT / config).read_text())
    assert sorted(settings["library"]["cells"]) == cells
    for bench in settings["bench"]:
        listed = [name for name in bench.get("cell", []) if name.startswith("sky130_fd_sc_hd__")]
        if listed:
            assert sorted(listed) == cells, bench["name"]
