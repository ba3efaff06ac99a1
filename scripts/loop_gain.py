#!/usr/bin/env python3
"""Loop gain, phase margin and gain margin from a Tian probe pair, as written by benches/stability.sp."""

import cmath
import math
import sys
from pathlib import Path

from levels import MeasurementError, read_table


def read_probe(path):
    """Frequencies, the node voltage of the voltage run and the probe current of the current run.

    Each row holds frequency, real and imaginary node voltage, frequency again, real and imaginary
    current through the probe's voltage source (ngspice's sign, from the gate side to the node)."""
    rows = read_table(path, 6)
    for number, row in enumerate(rows, 1):
        if row[3] != row[0]:
            raise MeasurementError(f"{path}: row {number}: the two runs have different frequencies")
    frequency = [row[0] for row in rows]
    node = [complex(row[1], row[2]) for row in rows]
    probe = [complex(row[4], row[5]) for row in rows]
    return frequency, node, probe


def loop_gain(node, probe):
    """Return ratio at the break, from Middlebrook's voltage and current injection ratios.

    The voltage run gives Tv = -v/(v + 1) with v the node voltage, the current run gives
    Ti = (1 - i)/i with i the share of the injected current that flows into the gate side."""
    gains = []
    for voltage, current in zip(node, probe):
        into_gate = -current
        if voltage == -1 or into_gate == 0:
            raise MeasurementError("probe run is degenerate")
        voltage_ratio = -voltage / (voltage + 1)
        current_ratio = (1 - into_gate) / into_gate
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise MeasurementError("loop gain is undefined")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return gains


def decibels(gain):
    if gain == 0:
        raise MeasurementError("loop gain is zero")
    return 20 * math.log10(abs(gain))


def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point, which lies in (-180, 180]."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margins(frequency, gains):
    """(crossover frequency, phase margin in degrees) at every unity-gain crossing."""
    levels = [decibels(gain) for gain in gains]
    phases = unwrapped_phase(gains)
    crossings = []
    for index in range(1, len(gains)):
        low, high = levels[index - 1], levels[index]
        if (low > 0) == (high > 0):
            continue
        share = low / (low - high)
        log_frequency = (1 - share) * math.log10(frequency[index - 1]) + share * math.log10(frequency[index])
        phase = (1 - share) * phases[index - 1] + share * phases[index]
        crossings.append((10 ** log_frequency, 180 + phase))
    return crossings


def gain_margins(frequency, gains):
    """(frequency, gain margin in dB) wherever the phase passes an odd multiple of -180 degrees."""
    levels = [decibels(gain) for gain in gains]
    turns = [(phase + 180) / 360 for phase in unwrapped_phase(gains)]
    crossings = []
    for index in range(1, len(gains)):
        low, high = turns[index - 1], turns[index]
        boundary = math.floor(max(low, high))
        if min(low, high) > boundary or low == high:
            continue
        share = (boundary - low) / (high - low)
        log_frequency = (1 - share) * math.log10(frequency[index - 1]) + share * math.log10(frequency[index])
        level = (1 - share) * levels[index - 1] + share * levels[index]
        crossings.append((10 ** log_frequency, -level))
    return crossings


def margins(path):
    """Worst phase margin with its crossover, worst gain margin (None if the phase never reaches
    -180 degrees) and the loop gain in dB at the lowest frequency."""
    frequency, node, probe = read_probe(path)
    gains = loop_gain(node, probe)
    if abs(cmath.phase(gains[0])) > math.pi / 2:
        raise MeasurementError(f"{path}: the loop is not negative feedback at {frequency[0]:g} Hz")
    crossings = phase_margins(frequency, gains)
    if not crossings:
        raise MeasurementError(f"{path}: no unity-gain crossing from {frequency[0]:g} to {frequency[-1]:g} Hz")
    crossover, phase_margin = min(crossings, key=lambda crossing: crossing[1])
    gain_crossings = gain_margins(frequency, gains)
    gain_margin = min(margin for _, margin in gain_crossings) if gain_crossings else None
    return {"phase_margin_deg": phase_margin, "crossover_hz": crossover, "gain_margin_db": gain_margin,
            "low_frequency_gain_db": decibels(gains[0])}


def report(loops):
    """Prints each loop's figures under its name, then the worst phase margin of them all.
    loops is a list of (name, probe file)."""
    worst = math.inf
    for name, path in loops:
        result = margins(path)
        print(f"{name}_margin_deg = {result['phase_margin_deg']:.4f}")
        print(f"{name}_crossover_mhz = {1e-6 * result['crossover_hz']:.4f}")
        print(f"{name}_low_frequency_gain_db = {result['low_frequency_gain_db']:.4f}")
        if result["gain_margin_db"] is not None:
            print(f"{name}_gain_margin_db = {result['gain_margin_db']:.4f}")
        worst = min(worst, result["phase_margin_deg"])
    print(f"phase_margin_deg = {worst:.4f}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: loop_gain.py PROBE_FILE...")
    try:
        report([(Path(path).stem, path) for path in sys.argv[1:]])
    except MeasurementError as error:
        sys.exit(f"loop_gain: {error}")
