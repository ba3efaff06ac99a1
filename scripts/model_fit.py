"""Parameters of the RIMDET model from block simulations, its parameter file, and the level search."""

import math
import re

from levels import MeasurementError, read_table

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def law_fit(rows, span):
    """Resting level and the even law c2 x^2 + c4 x^4 of V_r against the REF level, fitted by least
    squares over 0 < x <= span; rows hold the REF level and V_r, the first at zero."""
    if rows[0][0] != 0:
        raise MeasurementError("the law sweep does not start at zero REF level")
    rest = rows[0][1]
    points = [(x, v - rest) for x, v in rows[1:] if x <= span * (1 + 1e-9)]
    if len(points) < 3:
        raise MeasurementError("fewer than three law points within the span")
    if any(later[1] <= earlier[1] for earlier, later in zip([(0.0, 0.0)] + points, points)):
        raise MeasurementError("V_r does not rise with the REF level")
    s44 = sum(x ** 8 for x, _ in points)
    s24 = sum(x ** 6 for x, _ in points)
    s22 = sum(x ** 4 for x, _ in points)
    b2 = sum(x ** 2 * y for x, y in points)
    b4 = sum(x ** 4 * y for x, y in points)
    determinant = s22 * s44 - s24 * s24
    c2 = (b2 * s44 - b4 * s24) / determinant
    c4 = (s22 * b4 - s24 * b2) / determinant
    if c2 <= 0:
        raise MeasurementError(f"square-law term {c2:.6g} is not positive")
    return rest, c2, c4


def time_constant(rows):
    """Low-frequency resistance and time constant of the averager from its impedance seen at V_a;
    rows hold frequency, magnitude and phase. The -3 dB point is interpolated in log frequency."""
    resistance = rows[0][1]
    if resistance <= 0:
        raise MeasurementError("averager impedance is not positive")
    corner = resistance / math.sqrt(2)
    for before, after in zip(rows, rows[1:]):
        if before[1] >= corner > after[1]:
            share = (before[1] - corner) / (before[1] - after[1])
            frequency = math.exp(math.log(before[0]) + share * (math.log(after[0]) - math.log(before[0])))
            return resistance, 1 / (2 * math.pi * frequency)
    raise MeasurementError("the averager's impedance never falls 3 dB")


def gate_return(rows, stop, tau_average, rest):
    """Gain and time constant of the slow tail that holds V_a up after a burst that ended at stop.
    rows hold time and V_a. The tail is fitted from eight averager time constants after the stop,
    and the gain is the tail's start over the burst's excess, corrected for its charging."""
    fit_start = stop + 8 * tau_average
    tail = [(t, v - rest) for t, v, *_ in rows if t >= fit_start]
    if len(tail) < 10 or tail[-1][0] - tail[0][0] < 4 * tau_average:
        raise MeasurementError("the burst record is too short for the tail")
    if any(value <= 0 for _, value in tail):
        raise MeasurementError("V_a falls below its resting level after the burst")
    count = len(tail)
    mean_t = sum(t for t, _ in tail) / count
    mean_y = sum(math.log(value) for _, value in tail) / count
    slope = (sum((t - mean_t) * (math.log(value) - mean_y) for t, value in tail)
             / sum((t - mean_t) ** 2 for t, _ in tail))
    if slope >= 0:
        raise MeasurementError("the tail after the burst does not decay")
    tau_return = -1 / slope
    start = math.exp(mean_y + slope * (stop - mean_t))
    burst = [v - rest for t, v, *_ in rows if stop - 0.5e-6 <= t < stop]
    if not burst or min(burst) <= 0:
        raise MeasurementError("no burst excess before the stop")
    excess = sum(burst) / len(burst)
    length = stop - next(t for t, v, *_ in rows if v - rest > 0.5 * excess)
    gain = start / (excess * (1 - math.exp(-length / tau_return)))
    return gain, tau_return


def write_params(path, values):
    with open(path, "w") as stream:
        for name, value in values.items():
            if not math.isfinite(value):
                raise MeasurementError(f"parameter {name} is not finite")
            stream.write(f"{name} = {value:.9g}\n")


def read_figures(text):
    """Every 'name = number' line of a run's output."""
    return {match.group(1): float(match.group(2)) for match in map(LINE.match, text.splitlines()) if match}


def clear_level(trial, low, high, steps):
    """Lowest amplitude at which trial(amplitude) reports that LOS clears, bisected in log amplitude
    between low, which must keep LOS set, and high, which must clear it."""
    if not 0 < low < high:
        raise MeasurementError(f"search bounds {low:g} and {high:g} are not rising and positive")
    if trial(low):
        raise MeasurementError(f"LOS already clears at the lower bound {low:g} V")
    if not trial(high):
        raise MeasurementError(f"LOS does not clear at the upper bound {high:g} V")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if trial(middle):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def set_level(trial, low, high, steps):
    """Highest amplitude at which trial(amplitude) reports that LOS sets again after a clearing
    input, bisected in log amplitude between low, which must set it, and high, which must not."""
    if not 0 < low < high:
        raise MeasurementError(f"search bounds {low:g} and {high:g} are not rising and positive")
    if not trial(low):
        raise MeasurementError(f"LOS does not set at the lower bound {low:g} V")
    if trial(high):
        raise MeasurementError(f"LOS still sets at the upper bound {high:g} V")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if trial(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def error_db(model, transistors):
    if model <= 0 or transistors <= 0:
        raise MeasurementError("a clear level is not positive")
    return abs(20 * math.log10(model / transistors))
