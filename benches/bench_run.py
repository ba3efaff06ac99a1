"""Runs a bench deck template through ngspice for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import levels  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def simulate(deck, folder, name=None, **values):
    """Writes the deck into folder with the sign-off header and netlist and any .param values replaced,
    runs it, and returns the figures that it echoed."""
    text = (ROOT / "benches" / deck).read_text()
    text = text.replace("SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
    text = text.replace("SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
    text = re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda match: match.group(1) + str(ROOT / "benches" / match.group(2)),
                  text, flags=re.MULTILINE)
    for key, value in values.items():
        pattern = re.compile(rf"(^\.param\b.*?\b{key}=)(\S+)", re.MULTILINE)
        text, count = pattern.subn(lambda match: match.group(1) + f"{value:.6g}", text)
        if count != 1:
            raise levels.MeasurementError(f"{deck} has no single .param {key}")
    stem = name or Path(deck).stem
    run = Path(folder) / (stem + ".sp")
    run.write_text(text)
    log = Path(folder) / (stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    output = log.read_text()
    if result.returncode != 0 or "Error" in output:
        raise levels.MeasurementError(f"ngspice failed in {log}")
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, output.splitlines()) if match}


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def run(main, name):
    """Runs a bench's main and turns a failed measurement into a message and exit status 1."""
    try:
        main()
    except (levels.MeasurementError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
