#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow on sky130hd, timed at its slow and fast corners."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from seq_bench import ROOT, BenchError, run

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rimdet_seq.sdc"
CORNER_TIMING = ROOT / "flow" / "corner_timing.tcl"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"


# Report parsing

def route_violations(metrics_text, drc_report_text):
    """Routing and DRC violations after detailed routing: the router's DRC count, which must agree
    with the entries of its DRC report, plus the nets that still break the antenna rule."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise BenchError(f"route metrics are not JSON: {error}")
    if not isinstance(metrics, dict):
        raise BenchError("route metrics are not a JSON object")
    counts = {}
    for key in (DRC_ERRORS, ANTENNA_NETS):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BenchError(f"route metrics: no count {key}")
        counts[key] = value
    listed = len(re.findall(r"^violation type:", drc_report_text, re.MULTILINE))
    if listed != counts[DRC_ERRORS]:
        raise BenchError(f"the DRC report lists {listed} violations, the metrics {counts[DRC_ERRORS]}")
    return counts[DRC_ERRORS] + counts[ANTENNA_NETS]


def corner_slacks(text):
    """Worst setup and hold slack (ns) printed by flow/corner_timing.tcl for one corner."""
    if re.search(r"^Error", text, re.MULTILINE):
        raise BenchError("OpenSTA reported an error")
    problems = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if problems:
        raise BenchError("constraints incomplete: " + "; ".join(problems))
    slacks = []
    for name in ("worst_setup_slack", "worst_hold_slack"):
        found = re.findall(rf"^{name} ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"'{name}' printed {len(found)} times")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > 1e4:
            raise BenchError(f"{name} {found[0]} is no slack, so no path was timed")
        slacks.append(value)
    return tuple(slacks)


def worst(slacks):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not slacks:
        raise BenchError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


# Flow and timing

def tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad", "sta"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    return Path(flow_home)


def make(flow_home, work, targets, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1"] + targets
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"make {' '.join(targets)} stopped with status {result.returncode}, see {log}")
    return Path(log).read_text()


def flow_variables(flow_home, work, names):
    """The flow's own values of some variables, so that folders and corner libraries are set once."""
    text = make(flow_home, work, [f"print-{name}" for name in names], work / "variables.log")
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.+)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].strip():
            raise BenchError(f"the flow does not set {name}")
        values[name] = found[0].strip()
    return values


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the flow left no {path}")
    return path


def time_corner(library, results, log):
    """One OpenSTA session for one corner, with that corner's library alone. Both corners read the
    flow's one SPEF, which OpenRCX extracts with the platform's nominal rules."""
    environment = dict(os.environ,
                       SEQ_LIB=str(existing(library)),
                       SEQ_NETLIST=str(existing(results / "6_final.v")),
                       SEQ_SPEF=str(existing(results / "6_final.spef")),
                       SEQ_SDC=str(existing(SDC)))
    result = subprocess.run(["sta", "-no_init", "-exit", str(CORNER_TIMING)], env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"OpenSTA stopped with status {result.returncode}, see {log}")
    return corner_slacks(result.stdout + result.stderr)


def folder(out):
    return Path(out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="seq_flow_")).resolve()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, or a new temporary folder)")
    arguments = parser.parse_args()
    start = time.monotonic()
    flow_home = tools()
    work = folder(arguments.out)
    flow_work = work / "flow"
    if flow_work.exists():
        shutil.rmtree(flow_work)
    flow_work.mkdir(parents=True)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(flow_home, flow_work, names)
    make(flow_home, flow_work, ["finish"], work / "flow.log")

    results = Path(variables["RESULTS_DIR"])
    violations = route_violations(existing(Path(variables["LOG_DIR"]) / "5_2_route.json").read_text(),
                                  existing(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt").read_text())

    slacks = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise BenchError(f"{corner} corner: expected one library, got {len(libraries)}")
        slacks[corner] = time_corner(libraries[0], results, work / f"sta_{corner}.log")
    setup, hold = worst(slacks)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seq_flow: {usage.ru_utime + usage.ru_stime:.0f} s CPU, {time.monotonic() - start:.0f} s wall, "
          f"in {work}", file=sys.stderr)


if __name__ == "__main__":
    run(main, "seq_flow")
