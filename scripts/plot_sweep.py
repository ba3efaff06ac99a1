#!/usr/bin/env python3
"""Plots LOS against input amplitude from the sweep bench's sweep_los.txt."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import levels  # noqa: E402


def main(source, target):
    rows = levels.read_table(source, 5)
    peak = max(row[1] for row in rows)
    turn = next(index for index, row in enumerate(rows) if row[1] == peak)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for part, label, colour in ((rows[:turn], "rising amplitude", "tab:blue"),
                                (rows[turn:], "falling amplitude", "tab:red")):
        settled = [row for row in part if row[1] > 0]
        axes.plot([1000 * row[1] for row in settled], [row[2] for row in settled], label=label, color=colour)
    axes.set_xlabel("sine amplitude at the source, mV peak differential")
    axes.set_ylabel("LOS, V")
    axes.set_title("RIMDET at tt, 62.5 MHz sine, 3 mV steps of 1.6 us")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
