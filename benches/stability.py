#!/usr/bin/env python3
"""Phase margin of the extractor's two precharge drivers, from benches/stability.sp."""

import os
from pathlib import Path

import bench_run
from bench_run import levels

import loop_gain

# driver, the device whose gate closes its loop, and the compensated node on that gate
LOOPS = [("vbnpre", "xnfol", "fg"), ("vbppre", "xpsnk", "sg")]


def probe_netlist(text, subcircuit="rimdet_vtx", loops=LOOPS):
    """The netlist with a Tian probe pair in each loop of the subcircuit.

    The loop is broken between the compensated node and the driver's gate, because every path from
    that node back into the loop goes through the gate. The gate moves to a new node, a zero-volt source
    joins it to the compensated node, and a zero-ampere source feeds the compensated node, so the
    operating point does not move."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", subcircuit]]
    if len(starts) != 1:
        raise levels.MeasurementError(f"netlist holds {len(starts)} definitions of {subcircuit}")
    end = next((index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise levels.MeasurementError(f"{subcircuit} has no .ends")
    for name, device, node in loops:
        found = [index for index in range(starts[0], end) if lines[index].lower().split()[:1] == [device]]
        if len(found) != 1:
            raise levels.MeasurementError(f"{subcircuit} holds {len(found)} devices named {device}")
        words = lines[found[0]].split()
        if len(words) < 5 or words[2].lower() != node:
            raise levels.MeasurementError(f"{device} does not have its gate on {node}")
        gate = f"{node}_loop"
        words[2] = gate
        lines[found[0]] = " ".join(words)
        after = found[0] + 1
        while after < end and lines[after].startswith("+"):
            after += 1
        lines[after:after] = [f"vloop_{name} {gate} {node} dc 0 ac 0", f"iloop_{name} vssa {node} dc 0 ac 0"]
        end += 2
    return "\n".join(lines) + "\n"


def main():
    folder = bench_run.folder()
    probed = folder / "probed.spice"
    probed.write_text(probe_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    # simulate() includes whatever SIGNOFF_NETLIST names, so point it at the probed copy
    os.environ["SIGNOFF_NETLIST"] = str(probed.resolve())
    bench_run.simulate("stability.sp", folder)

    loop_gain.report([(name, folder / f"loop_{name}.txt") for name, _, _ in LOOPS])


if __name__ == "__main__":
    bench_run.run(main, "stability")
