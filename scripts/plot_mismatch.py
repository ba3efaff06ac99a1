#!/usr/bin/env python3
"""Clear level over mismatch samples and the no-input set margin in sigma, from a signoff run's threshold samples."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from levels import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>\w+)_sample_(?P<sample>\d+)$")
CLEAR_LIMITS = (31.82, 63.63)


def read_figures(path):
    figures = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: cannot read '{line.strip()}'") from None
    return figures


def read_samples(threshold_folder, names=("clear_mv", "set_margin_mv")):
    """Corner to a list of {name: value}, one for each sample folder, in sample order."""
    samples = {}
    for folder in Path(threshold_folder).iterdir():
        match = SAMPLE.match(folder.name)
        if not match or not folder.is_dir():
            continue
        figures = read_figures(folder / "command.log")
        missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
        if missing:
            raise MeasurementError(f"{folder}: no {', '.join(missing)}")
        samples.setdefault(match.group("corner"), []).append((int(match.group("sample")), figures))
    if not samples:
        raise MeasurementError(f"{threshold_folder}: no CORNER_sample_N folders")
    for corner, found in samples.items():
        numbers = sorted(number for number, _ in found)
        if numbers != list(range(1, len(numbers) + 1)) or len(numbers) < 3:
            raise MeasurementError(f"{threshold_folder}: samples {numbers} at {corner}")
    return {corner: [figures for _, figures in sorted(found, key=lambda item: item[0])]
            for corner, found in samples.items()}


def margin_sigmas(values):
    """Mean over sample sigma: how many sigmas the mean stands clear of zero."""
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    if sigma <= 0:
        raise MeasurementError("no spread in the samples")
    return mean / sigma


def summary(samples):
    rows = []
    for corner in [name for name in CORNERS if name in samples] + sorted(set(samples) - set(CORNERS)):
        clear = [figures["clear_mv"] for figures in samples[corner]]
        margin = [figures["set_margin_mv"] for figures in samples[corner]]
        rows.append({"corner": corner, "count": len(clear), "clear_mean": statistics.mean(clear),
                     "clear_sigma": statistics.stdev(clear), "margin_mean": statistics.mean(margin),
                     "margin_sigma": statistics.stdev(margin), "margin_sigmas": margin_sigmas(margin)})
    return rows


def plot(samples, rows, caption, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(len(rows), 2, figsize=(7.2, 1.2 + 1.1 * len(rows)), dpi=100, sharex="col",
                                  squeeze=False)
    clear_all = [figures["clear_mv"] for found in samples.values() for figures in found]
    margin_all = [figures["set_margin_mv"] for found in samples.values() for figures in found]
    clear_bins = list(range(math.floor(min(clear_all)) - 1, math.ceil(max(clear_all)) + 2))
    margin_bins = list(range(min(math.floor(min(margin_all)), 0) - 1, math.ceil(max(margin_all)) + 2))
    for (left, right), row in zip(panels, rows):
        corner = row["corner"]
        colour = COLOURS.get(corner, "0.3")
        left.hist([figures["clear_mv"] for figures in samples[corner]], bins=clear_bins, color=colour, alpha=0.7)
        for level in (row["clear_mean"] - 3 * row["clear_sigma"], row["clear_mean"] + 3 * row["clear_sigma"]):
            left.axvline(level, color=colour, linestyle=":", linewidth=1)
        left.text(0.01, 0.95, f"{corner}: mean {row['clear_mean']:.1f} mV, sigma {row['clear_sigma']:.2f} mV",
                  transform=left.transAxes, fontsize=7, va="top",
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
        right.hist([figures["set_margin_mv"] for figures in samples[corner]], bins=margin_bins, color=colour,
                   alpha=0.7)
        right.axvline(0, color="0.3", linestyle="--", linewidth=1)
        right.text(0.99, 0.95, f"{corner}: {row['margin_sigmas']:.2f} sigma clear of zero",
                   transform=right.transAxes, fontsize=7, va="top", ha="right")
        for axes in (left, right):
            axes.set_ylabel("samples", fontsize=7)
            axes.grid(True, alpha=0.3)
            axes.tick_params(labelsize=7)
            axes.set_ylim(0, 1.35 * axes.get_ylim()[1])
    panels[-1][0].set_xlabel("clear level at the pins (mV peak differential), dotted: mean and 3 sigma", fontsize=7)
    panels[-1][1].set_xlabel("set trip above the resting V_a with no input (mV)", fontsize=7)
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("spec", help="spec folder of a signoff run, which holds threshold/CORNER_sample_N")
    parser.add_argument("--caption", required=True, help="the run and source, printed above the plots")
    options = parser.parse_args(argv)
    try:
        samples = read_samples(Path(options.spec) / "threshold")
        rows = summary(samples)
    except MeasurementError as error:
        sys.exit(f"plot_mismatch: {error}")
    for row in rows:
        print(f"{row['corner']}: {row['count']} samples, clear {row['clear_mean']:.2f} mV sigma "
              f"{row['clear_sigma']:.2f} mV, set margin {row['margin_mean']:.2f} mV sigma {row['margin_sigma']:.2f} mV, "
              f"{row['margin_sigmas']:.2f} sigma")
    plot(samples, rows, options.caption, options.target)


if __name__ == "__main__":
    main(sys.argv[1:])
