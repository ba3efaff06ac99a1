#!/usr/bin/env python3
"""Self-checking testbench of the sequencer around the real-number model, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "seq_model_params.txt"
SOURCES = [ROOT / "rtl" / "rimdet_seq.sv", ROOT / "model" / "rimdet.sv", ROOT / "tests" / "seq" / "rimdet_sine.sv"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})$")


class BenchError(Exception):
    pass


def read_parameters(path):
    """Returns the (name, value) lines of a parameter file, without comments or blank lines."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no parameter file {path}")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = PARAMETER.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: not a 'name = value' line")
        pairs.append((match.group(1), float(match.group(2))))
    names = [name for name, _ in pairs]
    if not pairs or len(set(names)) != len(names):
        raise BenchError(f"{path}: no parameters, or one given twice")
    return pairs


def write_parameters(pairs, path):
    Path(path).write_text("".join(f"{name} = {value:.9g}\n" for name, value in pairs))


def tools():
    found = [shutil.which(tool) for tool in ("iverilog", "vvp")]
    if not all(found):
        raise BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    return found


def compile_bench(sources, image):
    iverilog, _ = tools()
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"no source {source}")
    result = subprocess.run([iverilog, "-g2012", "-o", str(image)] + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not Path(image).is_file():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def simulate(image, arguments, log):
    """Runs a compiled bench and returns its output, which is also kept in log."""
    _, vvp = tools()
    result = subprocess.run([vvp, "-n", str(image)] + arguments, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with status {result.returncode}, see {log}")
    return result.stdout


def figures(text, names, marker, count):
    """Reads the integer figures in names from a bench's output, each printed exactly once, and checks
    that count names the figure whose value equals the number of lines starting with marker."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"'{name} = N' printed {len(found)} times")
        values[name] = int(found[0])
    marked = sum(1 for line in text.splitlines() if line.startswith(marker))
    if marked != values[count]:
        raise BenchError(f"{count} = {values[count]} but {marked} lines start with {marker}")
    if values["checks"] <= 0:
        raise BenchError("the bench made no checks")
    return values


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="seq_"))


def main():
    work = folder()
    parameters = work / "rimdet_params.txt"
    write_parameters(read_parameters(PARAMETERS), parameters)
    image = work / "seq_bench.vvp"
    compile_bench(SOURCES + [ROOT / "tests" / "seq" / "tb_rimdet_model.sv"], image)
    output = simulate(image, [f"+params={parameters}"], work / "seq_bench.log")
    values = figures(output, ["checks", "failures"], "FAIL", "failures")
    print(f"checks = {values['checks']}")
    print(f"failures = {values['failures']}")


def run(entry, name):
    try:
        entry()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main, "seq_bench")
