#!/usr/bin/env python3
"""Clear and set levels of RIMDET from the averaged-voltage sweep and the comparator trip runs."""

import math
import sys


class MeasurementError(ValueError):
    pass


def read_table(path, columns):
    """Rows of an ngspice wrdata file as lists of floats, each with exactly `columns` values and the first
    column (time or frequency) rising."""
    rows = []
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != columns:
            raise MeasurementError(f"{path}:{number}: {len(words)} values, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        if rows and values[0] <= rows[-1][0]:
            raise MeasurementError(f"{path}:{number}: the first column does not increase")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    return rows


def window_mean(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(moment):
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - time[index - 1]) / span

        area += 0.5 * (at(left) + at(right)) * (right - left)
    return area / (stop - start)


def sweep_points(rows, windows, ratio):
    """(amplitude at the pins, mean V_a) for each window; rows hold time, v(va) and the source amplitude,
    and ratio is the pin amplitude over the source's."""
    if not 0 < ratio <= 1:
        raise MeasurementError(f"pin ratio {ratio:g} is not in (0, 1]")
    time = [row[0] for row in rows]
    average = [row[1] for row in rows]
    source = [row[2] for row in rows]
    return [(ratio * window_mean(time, source, start, stop), window_mean(time, average, start, stop))
            for start, stop in windows]


def trip_voltage(rows, vdd, falling):
    """V_a at the first crossing of the comparator output through vdd/2; rows hold time, v(va), output."""
    level = 0.5 * vdd
    for before, after in zip(rows, rows[1:]):
        crossed = before[2] > level >= after[2] if falling else before[2] < level <= after[2]
        if crossed:
            share = (before[2] - level) / (before[2] - after[2])
            return before[1] + share * (after[1] - before[1])
    raise MeasurementError("the comparator never switched")


def amplitude_at(points, target):
    """Amplitude at which the mean V_a reaches target. A quadratic in amplitude squared is laid through
    the two points that bracket the target and the nearer of their neighbours."""
    points = sorted(points)
    if len(points) < 3:
        raise MeasurementError("at least three sweep points are needed")
    for (a0, v0), (a1, v1) in zip(points, points[1:]):
        if a1 <= a0:
            raise MeasurementError("two sweep points share an amplitude")
        if v1 <= v0:
            raise MeasurementError("mean V_a does not rise with amplitude")
    voltages = [voltage for _, voltage in points]
    if not voltages[0] <= target <= voltages[-1]:
        raise MeasurementError(f"V_a of {target:.6g} V lies outside the sweep")
    lower = max(index for index, voltage in enumerate(voltages[:-1]) if voltage <= target)
    if lower + 2 < len(points) and (lower == 0 or voltages[lower + 1] - target < target - voltages[lower]):
        first = lower
    else:
        first = lower - 1
    squares = [amplitude ** 2 for amplitude, _ in points[first:first + 3]]
    values = voltages[first:first + 3]

    def curve(square):
        total = 0.0
        for i in range(3):
            term = values[i]
            for j in range(3):
                if j != i:
                    term *= (square - squares[j]) / (squares[i] - squares[j])
            total += term
        return total

    low, high = points[lower][0] ** 2, points[lower + 1][0] ** 2
    for _ in range(100):
        middle = 0.5 * (low + high)
        if curve(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(0.5 * (low + high))


def levels(points, clear_trip, set_trip):
    """Clear and set levels in V peak differential, and the hysteresis in dB."""
    clear = amplitude_at(points, clear_trip)
    lowest = min(points)[1]
    if set_trip <= lowest:
        raise MeasurementError("LOS would never set: the set trip lies below V_a with no input")
    set_level = amplitude_at(points, set_trip)
    if set_level <= 0 or clear <= set_level:
        raise MeasurementError(f"set level {set_level:.6g} V is not below clear level {clear:.6g} V")
    return clear, set_level, 20 * math.log10(clear / set_level)


def main(arguments):
    if len(arguments) < 7 or (len(arguments) - 5) % 2:
        print("usage: levels.py SWEEP CLEAR_TRIP SET_TRIP VDD RATIO START STOP [START STOP ...]", file=sys.stderr)
        return 2
    sweep, clear_file, set_file = arguments[0], arguments[1], arguments[2]
    vdd, ratio = float(arguments[3]), float(arguments[4])
    bounds = [float(value) for value in arguments[5:]]
    windows = list(zip(bounds[0::2], bounds[1::2]))
    try:
        points = sweep_points(read_table(sweep, 3), windows, ratio)
        clear_trip = trip_voltage(read_table(clear_file, 3), vdd, falling=False)
        set_trip = trip_voltage(read_table(set_file, 3), vdd, falling=True)
        clear, set_level, hysteresis = levels(points, clear_trip, set_trip)
    except MeasurementError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    print(f"clear_mv = {1000 * clear:.4f}")
    print(f"set_mv = {1000 * set_level:.4f}")
    print(f"hysteresis_db = {hysteresis:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
