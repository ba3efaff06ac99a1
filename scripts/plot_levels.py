#!/usr/bin/env python3
"""Clear and set levels of threshold runs over temperature at 1.8 V and over VDDA at 27 C."""

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from levels import MeasurementError  # noqa: E402
from plot_sweep import read_lines  # noqa: E402

NOMINAL_VDD, NOMINAL_TEMP = 1.8, 27


def read_corners(config):
    try:
        with open(config, "rb") as stream:
            corners = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{config}: {error}") from None
    return {corner["name"]: corner for corner in corners}


def read_points(paths, corners):
    """(process, temperature, VDDA, clear mV, set mV) of each threshold run."""
    points = []
    for path in paths:
        values = read_lines(path, "threshold")[0][1]
        line = next(line for line in Path(path).read_text().splitlines() if line.startswith("threshold "))
        name = line.split()[1].rstrip(":")
        if name not in corners:
            raise MeasurementError(f"{path}: corner {name} is not in the configuration")
        try:
            clear, set_level = values["clear_mv"], values["set_mv"]
        except KeyError as error:
            raise MeasurementError(f"{path}: the threshold run lacks {error}") from None
        if not 0 < set_level < clear:
            raise MeasurementError(f"{path}: set level {set_level} mV is not below clear level {clear} mV")
        corner = corners[name]
        points.append((corner["process"], corner["temp"], corner["vdd"], clear, set_level))
    return points


def series(points, along):
    """Points of the temperature curve (at nominal VDDA) or the supply curve (at 27 C), sorted."""
    if along == "temp":
        chosen = [(temp, clear, set_level) for _, temp, vdd, clear, set_level in points if vdd == NOMINAL_VDD]
    else:
        chosen = [(vdd, clear, set_level) for _, temp, vdd, clear, set_level in points if temp == NOMINAL_TEMP]
    return sorted(chosen)


def plot(points, caption, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100, sharey=True)
    labels = {"temp": "temperature (C), VDDA 1.8 V", "vdd": "VDDA (V), 27 C"}
    for axes, along in zip(panels, ("temp", "vdd")):
        chosen = series(points, along)
        if len(chosen) < 2:
            raise MeasurementError(f"fewer than two runs along {along}")
        xs = [x for x, _, _ in chosen]
        axes.plot(xs, [clear for _, clear, _ in chosen], marker="o", color="tab:red", label="clear")
        axes.plot(xs, [set_level for _, _, set_level in chosen], marker="s", color="tab:blue", label="set")
        for x, clear, set_level in chosen:
            axes.annotate(f"{clear:.1f}", (x, clear), textcoords="offset points", xytext=(0, 5), ha="center",
                          fontsize=7)
            axes.annotate(f"{set_level:.1f}", (x, set_level), textcoords="offset points", xytext=(0, -11),
                          ha="center", fontsize=7)
        axes.set_xlabel(labels[along], fontsize=8)
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=8)
    panels[0].set_ylabel("level at the pins (mV peak differential)", fontsize=8)
    panels[0].set_ylim(25, 52)
    panels[0].legend(fontsize=7, loc="center right")
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("runs", nargs="+", help="output of signoff sim for the threshold bench, one corner each")
    parser.add_argument("--config", required=True, help="configuration that defines the corners")
    parser.add_argument("--caption", required=True)
    options = parser.parse_args(argv)
    try:
        points = read_points(options.runs, read_corners(options.config))
        for process, temp, vdd, clear, set_level in sorted(points, key=lambda point: (point[2], point[1])):
            print(f"{process} {temp:g} C {vdd:g} V: clear {clear:.2f} mV, set {set_level:.2f} mV")
        plot(points, options.caption, options.target)
    except MeasurementError as error:
        sys.exit(f"plot_levels: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
