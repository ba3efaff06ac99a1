#!/usr/bin/env python3
"""Records of the RIMDET model too long for CI, with the parameters of one model bench run."""

import argparse
import math
import sys
from pathlib import Path

from levels import MeasurementError
import model_fit
import model_sim

FREQUENCIES = [1e6, 2e6, 5e6, 10e6, 20e6, 40e6, 62.5e6]
SEARCH = (0.01, 0.1, 10)
RECORD = 1e-3


def bench_run(folder):
    """Parameter file, supply and REF level of a model bench run folder."""
    folder = Path(folder)
    figures = model_fit.read_figures((folder / "command.log").read_text())
    header = (folder / "header.spice").read_text()
    supply = [line.split("=")[1] for line in header.splitlines() if line.startswith(".param vdd=")]
    if "reference_mv" not in figures or len(supply) != 1:
        raise MeasurementError(f"{folder} does not hold a finished model bench run")
    return folder / "model.params", float(supply[0]), figures["reference_mv"] / 1000


def levels(model, **stimulus):
    low, high, steps = SEARCH
    clear = model_fit.clear_level(lambda amplitude: model.clears(amplitude, **stimulus), low, high, steps)
    set_level = model_fit.set_level(lambda amplitude: model.sets(amplitude, 2 * clear, **stimulus),
                                    low, clear, steps)
    return clear, set_level


def frequency(model, _):
    for value in FREQUENCIES:
        clear, set_level = levels(model, frequency=value)
        print(f"frequency = {value / 1e6:g} MHz: clear_mv = {1000 * clear:.3f}, set_mv = {1000 * set_level:.3f}")


def prbs(model, folder):
    pattern = model_sim.write_pattern(folder)
    sine = levels(model)
    pattern_levels = levels(model, pattern=pattern)
    for name, (clear, set_level) in (("sine", sine), ("prbs7", pattern_levels)):
        print(f"{name}: clear_mv = {1000 * clear:.3f}, set_mv = {1000 * set_level:.3f}")
    print(f"prbs7_against_sine_db = {20 * math.log10(pattern_levels[0] / sine[0]):.3f}")


def record(model, folder):
    pattern = model_sim.write_pattern(folder)
    clear, set_level = levels(model, pattern=pattern)
    above, below = clear * 10 ** (3 / 20), set_level * 10 ** (-3 / 20)
    cases = [("3 dB above clear", above, 0.0, 0), ("3 dB below set", below, above, 1)]
    held = True
    for name, amplitude, first, expected in cases:
        figures = model.run(amplitude, first=first, first_time=6e-6 if first else 0.0, dwell=RECORD,
                            settle=10e-6, pattern=pattern)
        share = figures["los_high_s"] / (RECORD - 10e-6)
        print(f"{name}: amplitude_mv = {1000 * amplitude:.3f}, los = {figures['los']:.0f}, "
              f"edges = {figures['edges']:.0f}, los_high_share = {share:.4f}")
        if figures["edges"] or figures["los"] != expected:
            print(f"{name}: LOS left its expected level")
            held = False
    if not held:
        raise MeasurementError("LOS left its expected level in the long record")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["frequency", "prbs", "record"])
    parser.add_argument("run", help="folder of a model bench run (spec/model/CORNER)")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        params, supply, reference = bench_run(options.run)
        model = model_sim.Model(model_sim.compile_model(out), params, supply, reference)
        {"frequency": frequency, "prbs": prbs, "record": record}[options.record](model, out)
    except MeasurementError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
