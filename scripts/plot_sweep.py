#!/usr/bin/env python3
"""LOS loop of the whole circuit from the sweep bench's runs, with the static levels of the threshold bench."""

import argparse
import math
import sys
import textwrap
from collections import namedtuple

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from levels import MeasurementError  # noqa: E402

RISING, FALLING = 0, 1
NAMES = {RISING: "rising", FALLING: "falling"}

Run = namedtuple("Run", "branch source_mv pin_mv los start_mv los_before")


def parse_line(path, number, line):
    """Settings and figures of one result line of `signoff sim`, as two dicts."""
    head, separator, tail = line.partition(": ")
    settings = dict(word.split("=", 1) for word in head.split()[2:] if "=" in word)
    values = {}
    for item in tail.split(", ") if separator else []:
        name, equals, text = item.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: no result in '{line.strip()}'")
        values[name.strip()] = value
    if not values:
        raise MeasurementError(f"{path}:{number}: no result in '{line.strip()}'")
    return settings, values


def read_lines(path, bench):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    found = [parse_line(path, number, line) for number, line in enumerate(lines, 1)
             if line.startswith(bench + " ")]
    if not found:
        raise MeasurementError(f"{path}: no {bench} result")
    return found


def read_runs(path):
    runs = []
    for settings, values in read_lines(path, "sweep"):
        try:
            run = Run(round(float(settings["branch"])), 1000 * float(settings["amplitude"]), values["pin_mv"],
                      round(values["los"]), values["start_pin_mv"], round(values["los_before"]))
        except KeyError as error:
            raise MeasurementError(f"{path}: a sweep run lacks {error}") from None
        if run.branch not in NAMES:
            raise MeasurementError(f"{path}: unknown branch {run.branch}")
        # LOS is set before the rising branch's step and cleared before the falling one's.
        if run.los_before != (1 if run.branch == RISING else 0):
            raise MeasurementError(f"{path}: the {NAMES[run.branch]} run at {run.source_mv:g} mV "
                                   f"did not start from its branch's state")
        runs.append(run)
    return runs


def read_levels(path):
    """Static clear and set levels (mV at the pins) of a threshold run."""
    values = read_lines(path, "threshold")[0][1]
    try:
        return values["clear_mv"], values["set_mv"]
    except KeyError as error:
        raise MeasurementError(f"{path}: the threshold run lacks {error}") from None


def branch_points(runs, branch):
    """(amplitude at the pins, LOS) of one branch, with the state that each run started from."""
    chosen = [run for run in runs if run.branch == branch]
    return sorted([(run.pin_mv, run.los) for run in chosen] + [(run.start_mv, run.los_before) for run in chosen])


def switch(runs, branch):
    """Last amplitude with LOS set and first with LOS cleared on one branch, mV at the pins."""
    points = branch_points(runs, branch)
    states = [los for _, los in points]
    if states != sorted(states, reverse=True):
        raise MeasurementError(f"LOS is not monotonic in amplitude on the {NAMES[branch]} branch")
    if not states or states[0] != 1 or states[-1] != 0:
        raise MeasurementError(f"LOS does not switch within the {NAMES[branch]} branch's amplitudes")
    last_set = max(amplitude for amplitude, los in points if los)
    first_clear = min(amplitude for amplitude, los in points if not los)
    return last_set, first_clear


def plot(runs, static, caption, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    styles = {RISING: ("from no input (LOS set)", "tab:blue", "^", 0.03),
              FALLING: ("from 90 mV (LOS cleared)", "tab:red", "v", -0.03)}
    for branch, (label, colour, marker, offset) in styles.items():
        points = branch_points(runs, branch)
        axes.plot([amplitude for amplitude, _ in points], [los + offset for _, los in points],
                  drawstyle="steps-mid", marker=marker, color=colour, label=label)
    swept = [run.pin_mv for run in runs] + list(static or [])
    axes.set_xlim(min(swept) - 2, max(swept) + 2)
    if static:
        for level, name in zip(static, ("clear", "set")):
            axes.axvline(level, color="0.4", linestyle="--", linewidth=1)
            axes.text(level, 0.55, f" static {name}\n {level:.1f} mV", fontsize=8, color="0.3")
    axes.set_yticks([0, 1])
    axes.set_yticklabels(["0 (signal)", "1 (loss)"])
    axes.set_ylim(-0.2, 1.2)
    axes.set_xlabel("62.5 MHz sine at the pins, mV peak differential", fontsize=8)
    axes.set_ylabel("LOS 4.5 us after the step", fontsize=8)
    axes.tick_params(labelsize=8)
    axes.set_title(textwrap.fill(caption, 90), fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("runs", nargs="+", help="output of signoff sim for the sweep bench")
    parser.add_argument("--levels", help="output of signoff sim for the threshold bench")
    parser.add_argument("--commit", default="uncommitted")
    parser.add_argument("--caption", help="title; by default the main run's, with the commit")
    options = parser.parse_args(argv)
    try:
        runs = [run for path in options.runs for run in read_runs(path)]
        rising, falling = switch(runs, RISING), switch(runs, FALLING)
        static = read_levels(options.levels) if options.levels else None
    except MeasurementError as error:
        sys.exit(f"plot_sweep: {error}")
    print(f"clear_between_mv = {rising[0]:.2f} {rising[1]:.2f}")
    print(f"set_between_mv = {falling[0]:.2f} {falling[1]:.2f}")
    if static:
        print(f"static_clear_mv = {static[0]:.2f}")
        print(f"static_set_mv = {static[1]:.2f}")
    caption = options.caption or f"RIMDET whole circuit, extracted core, tt, {options.commit}"
    plot(runs, static, caption, options.target)


if __name__ == "__main__":
    main(sys.argv[1:])
