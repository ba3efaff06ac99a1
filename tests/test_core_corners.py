import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_core_configuration_has_the_locked_corners():
    locked = tomllib.loads((ROOT / "signoff/rimdet.limits.toml").read_text())["corner"]
    core = tomllib.loads((ROOT / "signoff/rimdet_core.toml").read_text())["corner"]
    assert core == locked
