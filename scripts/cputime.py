#!/usr/bin/env python3
"""CPU time of every bench at every corner, and the sequencer's share of a whole-circuit run."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rimdet.toml"
BENCHES = ["threshold", "detect", "response", "wakeup", "supply", "prbs", "bias", "stability"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

# The sequencer's outputs as sources with its own timing at 25 MHz, for the share measurement only:
# pd falls at the third CLK edge after EN, pre lasts 59 cycles, ready follows 47 cycles later.
SOURCES = """.subckt rimdet_seq EN CLK signal ack LOS pd pre VDDD VSSD
vpd pd VSSD pwl(0 {vddd} 0.28u {vddd} 0.2802u 0)
vpre pre VSSD pwl(0 0 0.28u 0 0.2802u {vddd} 2.64u {vddd} 2.6402u 0)
vready ready VSSD pwl(0 0 4.52u 0 4.5202u {vddd})
blos LOS VSSD v = (v(ready, VSSD) < {0.5*vddd} || v(signal, VSSD) < {0.5*vddd}) ? {vddd} : 0
.ends rimdet_seq
"""


def cpu_seconds(command, log, folder=ROOT):
    """Runs a command and returns its exit code and its children's user plus system CPU time."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def bench_run(out, bench, corner):
    """CPU seconds of one bench at one corner. signoff sim also exits 1 for a missed row, so a run only
    counts as failed when it printed no figures."""
    folder = out / f"{bench}-{corner}"
    log = out / f"{bench}-{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    _, seconds = cpu_seconds(command, log)
    if not re.search(rf"^{bench} {corner}: \w+=", log.read_text(), flags=re.MULTILINE):
        raise RuntimeError(f"{bench} at {corner} printed no figures, see {log}")
    return bench, corner, seconds


def replace_sequencer(deck):
    """The deck with the sequencer's transistor netlist swapped for sources that follow its timing."""
    pattern = re.compile(r"^\.subckt rimdet_seq .*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL)
    text, count = pattern.subn(lambda match: SOURCES, deck)
    if count != 1:
        raise ValueError("the deck holds no single rimdet_seq subcircuit")
    return text


def logic_share(out):
    """CPU of the tt detect sine deck as built, and with the sequencer replaced by sources."""
    run = out / "detect-tt" / "spec" / "detect" / "tt"
    deck = (run / "detect_sine.sp").read_text()
    cells = (run / "cells.spice").read_text()
    spiceinit = (out / "detect-tt" / "spice" / ".spiceinit").read_text()
    results = {}
    for name, text in (("cells", deck), ("sources", replace_sequencer(deck))):
        folder = out / f"share-{name}"
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(text)
        (folder / "cells.spice").write_text(cells)
        (folder / ".spiceinit").write_text(spiceinit)
        code, results[name] = cpu_seconds(["ngspice", "-b", "run.sp"], folder / "run.log", folder)
        if code != 0:
            raise RuntimeError(f"ngspice failed in {folder}")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", default="build/cputime")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = list(pool.map(lambda job: bench_run(out, *job), jobs))
    share = logic_share(out)

    print("| Bench | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for bench in BENCHES:
        cells = [f"{seconds:.0f}" for name, corner, seconds in rows if name == bench]
        print(f"| {bench} | " + " | ".join(cells) + " |")
    print()
    print(f"detect at tt: {share['cells']:.0f} s with the sequencer as kit cells, "
          f"{share['sources']:.0f} s with sources in its place, "
          f"logic share {100 * (1 - share['sources'] / share['cells']):.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
