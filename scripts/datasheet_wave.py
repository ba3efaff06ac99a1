#!/usr/bin/env python3
"""Runs a by-hand wave deck on the models and cells of a signoff run of a whole-circuit deck."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import bench_run  # noqa: E402
from levels import MeasurementError  # noqa: E402
from plot_sweep import read_lines  # noqa: E402

# figures that each deck must print
FIGURES = {
    "response_wave.sp": ["wake_us", "down_us", "up_us", "analog_on_ua", "digital_on_ua", "analog_off_ua",
                         "digital_off_ua"],
    "settle_wave.sp": ["los_before", "los", "pin_mv", "va_before_mv", "vr_before_mv", "va_less_vr_mv"],
}


def header_lines(run_deck):
    """The lines of a signoff deck before its cells, without the title: models, corner and parameters."""
    try:
        lines = Path(run_deck).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{run_deck}: {error.strerror}") from None
    for index, line in enumerate(lines):
        if line.split() == [".include", "cells.spice"]:
            return lines[1:index]
    raise MeasurementError(f"{run_deck}: no '.include cells.spice' line")


def step_levels(path):
    """Source amplitudes 3 dB below the set level and 3 dB above the clear level of a threshold run."""
    values = read_lines(path, "threshold")[0][1]
    try:
        clear, set_level, ratio = values["clear_mv"], values["set_mv"], values["pin_ratio"]
    except KeyError as error:
        raise MeasurementError(f"{path}: the threshold run lacks {error}") from None
    if not 0 < set_level < clear or not 0.5 < ratio <= 1:
        raise MeasurementError(f"{path}: levels {clear} and {set_level} mV at a pin ratio of {ratio}")
    return 1e-3 * set_level * 10 ** (-3 / 20) / ratio, 1e-3 * clear * 10 ** (3 / 20) / ratio


def parameter(text):
    name, equals, value = text.partition("=")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not NAME=NUMBER: {text}") from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff sim --out folder of a whole-circuit deck bench, such as nobias")
    parser.add_argument("--levels", help="output of signoff sim for the threshold bench at the same corner, "
                                         "which sets the steps of response_wave.sp")
    parser.add_argument("--deck", default="response_wave.sp", choices=sorted(FIGURES))
    parser.add_argument("--param", type=parameter, action="append", default=[], help="NAME=NUMBER for a .param")
    parser.add_argument("--bench", default="nobias")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    run = Path(options.run).resolve()
    deck_folder = run / "spec" / options.bench / options.corner
    out = Path(options.out).resolve()
    values = dict(options.param)
    try:
        if options.deck == "response_wave.sp":
            if not options.levels:
                raise MeasurementError("response_wave.sp needs --levels")
            values["low"], values["high"] = step_levels(options.levels)
        header = header_lines(deck_folder / "run.sp")
        cells = deck_folder / "cells.spice"
        if not cells.is_file() or not (run / "spice" / ".spiceinit").is_file():
            raise MeasurementError(f"{run}: no cells.spice or spice/.spiceinit")
        out.mkdir(parents=True, exist_ok=True)
        (out / "header.spice").write_text("\n".join(header) + "\n")

        # signoff's own init file, without which the kit's model check stops ngspice at some corners
        os.environ["SPICE_USERINIT_DIR"] = str(run / "spice")
        os.environ["SIGNOFF_HEADER"] = str(out / "header.spice")
        os.environ["SIGNOFF_NETLIST"] = str(cells)
        figures = bench_run.simulate(options.deck, out, **values)

        missing = [name for name in FIGURES[options.deck] if name not in figures]
        if missing:
            raise MeasurementError(f"{out}: no {', '.join(missing)} in the log")
        waves = out / options.deck.replace(".sp", ".txt")
        if not waves.is_file():
            raise MeasurementError(f"{out}: no {waves.name}")
    except MeasurementError as error:
        sys.exit(f"datasheet_wave: {error}")

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name in FIGURES[options.deck]:
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
