#!/usr/bin/env python3
"""LOS loop of the sweep bench's runs with the static levels, captioned with the run and netlist."""

import argparse
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from levels import MeasurementError  # noqa: E402
from plot_sweep import FALLING, RISING, branch_points, read_levels, read_runs, switch  # noqa: E402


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
    swept = [run.pin_mv for run in runs] + list(static)
    axes.set_xlim(min(swept) - 2, max(swept) + 2)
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
    parser.add_argument("--levels", required=True, help="output of signoff sim for the threshold bench")
    parser.add_argument("--caption", required=True)
    options = parser.parse_args(argv)
    try:
        runs = [run for path in options.runs for run in read_runs(path)]
        rising, falling = switch(runs, RISING), switch(runs, FALLING)
        static = read_levels(options.levels)
    except MeasurementError as error:
        sys.exit(f"plot_loop: {error}")
    print(f"clear_between_mv = {rising[0]:.2f} {rising[1]:.2f}")
    print(f"set_between_mv = {falling[0]:.2f} {falling[1]:.2f}")
    print(f"static_clear_mv = {static[0]:.2f}")
    print(f"static_set_mv = {static[1]:.2f}")
    plot(runs, static, options.caption, options.target)


if __name__ == "__main__":
    main(sys.argv[1:])
