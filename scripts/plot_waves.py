#!/usr/bin/env python3
"""Wake-up and response waveforms from the wrdata file of benches/response_wave.sp."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from levels import MeasurementError  # noqa: E402

COLUMNS = ["time", "v(en)", "v(los)", "v(sineamp)", "v(xdut.va)", "v(xdut.vr)", "v(xdut.pre)", "v(xdut.pd)"]
WAKE = (0, 8e-6)
RESPONSE = (7e-6, 22e-6)


def read_waves(path):
    """Column name to a list of values, checked for the columns the plot needs and for rising time."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasurementError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    waves = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
        for name, value in zip(names, values):
            waves[name].append(value)
    time = waves["time"]
    if len(time) < 100 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time does not rise through at least 100 points")
    return waves


def window(waves, span):
    first = next(index for index, value in enumerate(waves["time"]) if value >= span[0])
    last = max(index for index, value in enumerate(waves["time"]) if value <= span[1])
    return {name: values[first:last + 1] for name, values in waves.items()}


def plot(waves, caption, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(2, 2, figsize=(7.2, 4.2), dpi=100, sharex="col",
                                  gridspec_kw={"height_ratios": [2, 1]})
    for column, (span, title) in enumerate(((WAKE, "wake-up, 90 mV sine from the start"),
                                            (RESPONSE, "steps 3 dB past set and clear, then EN low"))):
        part = window(waves, span)
        time = [1e6 * value for value in part["time"]]
        top, bottom = panels[0][column], panels[1][column]
        top.plot(time, [1000 * value for value in part["v(xdut.va)"]], color="tab:red", linewidth=1, label="V_a")
        top.plot(time, [1000 * value for value in part["v(xdut.vr)"]], color="tab:blue", linewidth=1, label="V_r")
        top.set_title(title, fontsize=8)
        top.set_ylabel("mV", fontsize=8)
        for name, label, colour, offset in (("v(los)", "LOS", "black", 0), ("v(xdut.pre)", "pre (VDDA)", "tab:purple", -2.2),
                                            ("v(en)", "EN", "tab:gray", -4.4)):
            bottom.plot(time, [value + offset for value in part[name]], color=colour, linewidth=1.1)
            bottom.text(time[0], offset + 1.95, label, fontsize=7, color=colour, va="bottom")
        bottom.set_ylim(-4.6, 2.6)
        amplitude = top.twinx()
        amplitude.plot(time, [1000 * value for value in part["v(sineamp)"]], color="tab:green", linewidth=1,
                       linestyle="--")
        amplitude.set_ylabel("source amplitude, mV (dashed)", fontsize=7, color="tab:green")
        amplitude.set_ylim(0, 200)
        amplitude.tick_params(labelsize=7)
        bottom.set_yticks([])
        bottom.set_xlabel("time (us)", fontsize=8)
        for axes in (top, bottom):
            axes.grid(True, alpha=0.3)
            axes.tick_params(labelsize=7)
    panels[0][0].legend(fontsize=7, loc="upper left")
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("waves", help="response_wave.txt")
    parser.add_argument("--caption", required=True)
    options = parser.parse_args(argv)
    try:
        plot(read_waves(options.waves), options.caption, options.target)
    except MeasurementError as error:
        sys.exit(f"plot_waves: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
