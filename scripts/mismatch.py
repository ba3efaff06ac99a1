#!/usr/bin/env python3
"""Clear-level spread from each device group's mismatch alone, at one or more corners."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import levels  # noqa: E402
from threshold import WINDOWS  # noqa: E402

# device groups, by subcircuit and instance name
GROUPS = {
    "squarer NMOS inputs": {"rimdet_squarer": r"xmn\d*"},
    "squarer PMOS inputs": {"rimdet_squarer": r"xmp\d*"},
    "squarer mirrors": {"rimdet_squarer": r"xm\d+"},
    "averager mirror NMOS": {"rimdet_mirror": r"xn\d+"},
    "averager mirror PMOS": {"rimdet_mirror": r"xp\d+"},
    "R_a against R_r": {"rimdet_averager": r"xr[ar]\d*"},
    "comparator": {"rimdet_comparator": r".*"},
}
REST = "rest of the bench"
ALL = "all devices"

# The kit's wrappers use mult only in their mismatch terms, so a huge mult removes a device's
# mismatch and leaves its nominal behaviour alone.
QUIET = "1e12"
KIT_DEVICE = re.compile(r"^(x\S+)\s.*?\s(sky130_fd_pr__\S+)(\s|$)")


def in_group(group, subckt, instance):
    """True when the device belongs to the group; REST holds every device outside the named groups."""
    if group == ALL:
        return True
    if group == REST:
        return not any(in_group(name, subckt, instance) for name in GROUPS)
    pattern = GROUPS[group].get(subckt)
    return pattern is not None and re.fullmatch(pattern, instance) is not None


def kit_devices(netlist):
    """(line number, subcircuit, instance) of every kit device inside a subcircuit."""
    subckt = None
    for number, line in enumerate(netlist.splitlines()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = None
        device = KIT_DEVICE.match(line)
        if device and subckt is not None:
            if re.search(r"\bmult\s*=", line):
                raise levels.MeasurementError(f"{subckt}.{device.group(1)} already carries mult")
            yield number, subckt, device.group(1)


def members(netlist, group):
    return sum(1 for _, subckt, instance in kit_devices(netlist) if in_group(group, subckt, instance))


def isolate(netlist, group):
    """The netlist with the mismatch of every kit device outside the group removed."""
    if not members(netlist, group):
        raise levels.MeasurementError(f"no device of the netlist is in group '{group}'")
    lines = netlist.splitlines()
    for number, subckt, instance in kit_devices(netlist):
        if not in_group(group, subckt, instance):
            lines[number] += f" mult={QUIET}"
    return "\n".join(lines) + "\n"


def sample_header(header, seed):
    """The nominal header with mismatch switched on and the sample's seed."""
    text, switches = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header, flags=re.MULTILINE)
    text, seeds = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if switches != 1 or seeds != 1:
        raise levels.MeasurementError("header has no single mismatch switch and seed")
    return text


def dc_deck(bench):
    """The threshold deck with the sine sweep left out, and the coarse clear-tap sweep written out, whose
    first point is the quiescent V_a."""
    steps = [
        (r"^tran .*\nwrdata sweep\.txt .*\n", ""),
        (r"^(dc iup 0 \S+ \S+\n)", r"\1wrdata quiescent.txt v(va)\n"),
        (r"^\.include \S*header\.spice$", ".include header.spice"),
        (r"^\.include \S*cells\.spice$", ".include cells.spice"),
    ]
    for pattern, replacement in steps:
        bench, count = re.subn(pattern, replacement, bench, flags=re.MULTILINE)
        if count != 1:
            raise levels.MeasurementError(f"threshold deck has no single line for '{pattern}'")
    return bench


def pin_ratio(log):
    """The ratio of pin to source amplitude that the nominal threshold run echoed."""
    try:
        text = log.read_text()
    except OSError as error:
        raise levels.MeasurementError(f"{log}: {error.strerror}") from None
    found = re.findall(r"^pin_ratio = (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise levels.MeasurementError(f"{log} holds no single pin_ratio")
    return float(found[0])


def vdd_of(header):
    match = re.search(r"^\.param vdd=(\S+)", header, flags=re.MULTILINE)
    if not match:
        raise levels.MeasurementError("header sets no vdd")
    return float(match.group(1))


def read_trips(folder, vdd):
    """Quiescent V_a and both comparator trips of one DC run."""
    coarse = levels.read_table(folder / "quiescent.txt", 2)
    if coarse[0][0] != 0:
        raise levels.MeasurementError(f"{folder}: the coarse sweep does not start at zero current")
    set_rows = levels.read_table(folder / "trip_set.txt", 4)
    try:
        set_trip = levels.trip_voltage(set_rows, vdd, falling=True)
    except levels.MeasurementError:
        set_trip = None
    return {
        "quiescent": coarse[0][1],
        "clear_trip": levels.trip_voltage(levels.read_table(folder / "trip_clear.txt", 4), vdd, falling=False),
        "set_trip": set_trip,
    }


def sample_levels(points, quiescent, clear_trip, set_trip):
    """Clear and set level of one sample: its own quiescent V_a and trips on the nominal V_a curve.
    The curve's excess is scaled with the quiescent V_a, as a squarer's excess follows its current in
    weak inversion. The set level is None when the set trip is missing or lies below the quiescent V_a
    (LOS never sets)."""
    base = min(points)[1]
    scale = quiescent / base
    shifted = [(amplitude, quiescent + scale * (voltage - base)) for amplitude, voltage in points]
    clear = levels.amplitude_at(shifted, clear_trip)
    set_level = levels.amplitude_at(shifted, set_trip) if set_trip is not None and set_trip > quiescent else None
    return clear, set_level


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise levels.MeasurementError("at least two samples are needed for a spread")
    return statistics.fmean(values), statistics.stdev(values)


def shares(sigmas):
    """Each group's share of the summed variance."""
    total = sum(sigma ** 2 for sigma in sigmas.values())
    if total <= 0:
        raise levels.MeasurementError("no group spreads the clear level")
    return {name: sigma ** 2 / total for name, sigma in sigmas.items()}


def simulate(folder, header, netlist, deck, spiceinit):
    inputs = {"header.spice": header, "cells.spice": netlist, "dc.sp": deck, ".spiceinit": spiceinit}
    if finished(folder, inputs):
        return
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dc.log").unlink(missing_ok=True)
    for name, text in inputs.items():
        (folder / name).write_text(text)
    with open(folder / "dc.log", "w") as stream:
        result = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=dict(os.environ, HOME=str(folder.resolve())))
    if result.returncode != 0 or "Error" in (folder / "dc.log").read_text():
        raise levels.MeasurementError(f"ngspice failed in {folder}")


def finished(folder, inputs):
    """True when the folder holds a clean run of exactly these inputs, which is then reused."""
    try:
        if any((folder / name).read_text() != text for name, text in inputs.items()):
            return False
        log = (folder / "dc.log").read_text()
    except OSError:
        return False
    outputs = ("quiescent.txt", "trip_clear.txt", "trip_set.txt")
    return "ngspice-" in log and "Error" not in log and all((folder / name).exists() for name in outputs)


class Corner:
    """One corner's nominal threshold run, and the DC runs made from it."""

    def __init__(self, nominal, out):
        self.name = nominal.name
        self.nominal = nominal
        self.out = out / self.name
        self.header = (nominal / "header.spice").read_text()
        self.vdd = vdd_of(self.header)
        self.netlist = (nominal / "cells.spice").read_text()
        self.deck = dc_deck((nominal / "threshold.sp").read_text())
        self.spiceinit = (nominal.parents[2] / "spice" / ".spiceinit").read_text()
        self.points = levels.sweep_points(levels.read_table(nominal / "sweep.txt", 3), WINDOWS,
                                          pin_ratio(nominal / "threshold.log"))

    def run(self, group, seed):
        """Clear and set level of one sample with only the group mismatched; seed 0 is nominal."""
        label = re.sub(r"\W+", "_", group).strip("_").lower()
        folder = self.out / label / (f"sample_{seed}" if seed else "nominal")
        header = sample_header(self.header, seed) if seed else self.header
        simulate(folder, header, isolate(self.netlist, group), self.deck, self.spiceinit)
        trips = read_trips(folder, self.vdd)
        return sample_levels(self.points, **trips)


def table(results):
    """reStructuredText table of sigma and share of variance by group and corner."""
    corners = list(results)
    groups = list(GROUPS) + [REST]
    header = ["Device group"] + [f"{corner} {what}" for corner in corners for what in ("sigma (mV)", "share (%)")]
    rows = []
    portions = {corner: shares({group: results[corner][group]["sigma"] for group in groups
                                if group in results[corner]}) for corner in corners}
    for group in groups:
        row = [group]
        for corner in corners:
            if group in results[corner]:
                row += [f"{1000 * results[corner][group]['sigma']:.2f}", f"{100 * portions[corner][group]:.0f}"]
            else:
                row += ["none", ""]
        rows.append(row)
    row = ["root sum of squares"]
    for corner in corners:
        rss = math.sqrt(sum(results[corner][group]["sigma"] ** 2 for group in groups if group in results[corner]))
        row += [f"{1000 * rss:.2f}", ""]
    rows.append(row)
    row = [ALL]
    for corner in corners:
        row += [f"{1000 * results[corner][ALL]['sigma']:.2f}", ""]
    rows.append(row)
    row = ["all devices, mean (mV)"]
    for corner in corners:
        row += [f"{1000 * results[corner][ALL]['mean']:.2f}", ""]
    rows.append(row)
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def format_row(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    lines = [rule, format_row(header), rule] + [format_row(line) for line in rows] + [rule]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nominal", nargs="+", type=Path, help="run folders of nominal threshold runs, one a corner")
    parser.add_argument("--out", type=Path, default=Path("build/mismatch"))
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--groups", nargs="*", help="only these groups (default: every group, the rest and all)")
    options = parser.parse_args(arguments)
    groups = options.groups or list(GROUPS) + [REST, ALL]
    for group in groups:
        if group not in GROUPS and group not in (REST, ALL):
            parser.error(f"unknown group '{group}'")

    try:
        corners = [Corner(folder, options.out) for folder in options.nominal]
    except (OSError, levels.MeasurementError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    jobs = [(corner, group, seed) for corner in corners for group in groups if members(corner.netlist, group)
            for seed in range(options.samples + 1)]

    def attempt(job):
        corner, group, seed = job
        try:
            return corner.run(group, seed)
        except levels.MeasurementError as error:
            return error

    with ThreadPoolExecutor(options.jobs) as pool:
        outcomes = dict(zip(jobs, pool.map(attempt, jobs)))

    results, failed = {}, False
    for corner in corners:
        results[corner.name] = {}
        lines = ["group,seed,clear_mv,set_mv"]
        for group in groups:
            if not members(corner.netlist, group):
                print(f"{corner.name}, {group}: no devices")
                continue
            clears = []
            for seed in range(options.samples + 1):
                outcome = outcomes[(corner, group, seed)]
                if isinstance(outcome, Exception):
                    print(f"mismatch: {corner.name}, {group}, seed {seed}: {outcome}", file=sys.stderr)
                    failed = True
                    continue
                clear, set_level = outcome
                lines.append(f"{group},{seed},{1000 * clear:.4f},{'' if set_level is None else f'{1000 * set_level:.4f}'}")
                if seed:
                    clears.append(clear)
                if set_level is None:
                    print(f"{corner.name}, {group}, seed {seed}: LOS never sets")
            if len(clears) >= 2:
                mean, sigma = spread(clears)
                results[corner.name][group] = {"mean": mean, "sigma": sigma}
                print(f"{corner.name}, {group}: clear level {1000 * mean:.2f} mV, sigma {1000 * sigma:.3f} mV")
        options.out.mkdir(parents=True, exist_ok=True)
        (options.out / f"samples_{corner.name}.csv").write_text("\n".join(lines) + "\n")

    if failed:
        return 1
    if set(list(GROUPS) + [REST, ALL]) <= set(groups):
        text = table(results)
        (options.out / "table.rst").write_text(text)
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
