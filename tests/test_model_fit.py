import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import levels  # noqa: E402
import model_fit  # noqa: E402

REST, C2, C4 = 0.5, 30.0, 200.0


def law_rows(c2=C2, c4=C4):
    return [[x, REST + c2 * x ** 2 + c4 * x ** 4] for x in (0.005 * index for index in range(21))]


def test_law_known_answer():
    rest, c2, c4 = model_fit.law_fit(law_rows(), 0.06)
    assert rest == pytest.approx(REST, abs=1e-12)
    assert c2 == pytest.approx(C2, rel=1e-6)
    assert c4 == pytest.approx(C4, rel=1e-4)


@pytest.mark.parametrize("rows", [law_rows(c2=-C2, c4=0.0), law_rows()[1:], law_rows()[:3]])
def test_law_falling_offset_or_short_fails(rows):
    with pytest.raises(levels.MeasurementError):
        model_fit.law_fit(rows, 0.06)


def test_garbled_law_file_fails():
    with pytest.raises(levels.MeasurementError):
        levels.read_table(CASES / "model_garbled_law.txt", 2)


def averager_rows(resistance, tau):
    rows = []
    for index in range(201):
        frequency = 1e3 * 10 ** (index / 40)
        omega = 2 * math.pi * frequency * tau
        rows.append([frequency, resistance / math.sqrt(1 + omega ** 2), -math.atan(omega)])
    return rows


def test_time_constant_known_answer():
    resistance, tau = model_fit.time_constant(averager_rows(2e5, 0.45e-6))
    assert resistance == pytest.approx(2e5, rel=1e-3)
    assert tau == pytest.approx(0.45e-6, rel=5e-3)


def test_averager_without_corner_fails():
    rows = [[1e3 * 10 ** (index / 40), 2e5, 0.0] for index in range(41)]
    with pytest.raises(levels.MeasurementError):
        model_fit.time_constant(rows)


def burst_rows(gain, tau_return, tau_average=0.5e-6, excess=1.0, start=0.5e-6, stop=3.5e-6):
    held = gain * excess * (1 - math.exp(-(stop - start) / tau_return))
    rows = []
    for index in range(12001):
        time = index * 1e-9
        if time < start:
            value = 0.0
        elif time < stop:
            value = excess
        else:
            value = excess * math.exp(-(time - stop) / tau_average) + held * math.exp(-(time - stop) / tau_return)
        rows.append([time, REST + value])
    return rows


def test_gate_return_known_answer():
    gain, tau_return = model_fit.gate_return(burst_rows(0.08, 3.7e-6), 3.5e-6, 0.5e-6, REST)
    assert gain == pytest.approx(0.08, rel=0.03)
    assert tau_return == pytest.approx(3.7e-6, rel=0.03)


def test_gate_return_that_rises_fails():
    rows = [[time, REST + 0.01 * time / 1e-5 + (0.5 if 0.5e-6 <= time < 3.5e-6 else 0.0)]
            for time, _ in burst_rows(0.08, 3.7e-6)]
    with pytest.raises(levels.MeasurementError):
        model_fit.gate_return(rows, 3.5e-6, 0.5e-6, REST)


def test_clear_search_known_answer():
    level = model_fit.clear_level(lambda amplitude: amplitude >= 0.045, 0.02, 0.1, 12)
    assert level == pytest.approx(0.045, rel=1e-3)


def test_set_search_known_answer():
    level = model_fit.set_level(lambda amplitude: amplitude <= 0.032, 0.01, 0.045, 12)
    assert level == pytest.approx(0.032, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.1, 0.02), (0.0, 0.1), (0.05, 0.1), (0.02, 0.04)])
def test_clear_search_bad_bounds_fail(low, high):
    with pytest.raises(levels.MeasurementError):
        model_fit.clear_level(lambda amplitude: amplitude >= 0.045, low, high, 8)


@pytest.mark.parametrize("model, transistors", [(0.05, 0.045), (0.045, 0.05)])
def test_error_in_both_orders(model, transistors):
    assert model_fit.error_db(model, transistors) == pytest.approx(20 * math.log10(0.05 / 0.045), rel=1e-9)


def test_error_of_missing_level_fails():
    with pytest.raises(levels.MeasurementError):
        model_fit.error_db(0.0, 0.045)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_params(path, {"va_rest": 0.493171, "trip_fall": -5.1e-4})
    assert model_fit.read_figures(path.read_text()) == {"va_rest": 0.493171, "trip_fall": -5.1e-4}


def test_parameter_not_finite_fails(tmp_path):
    with pytest.raises(levels.MeasurementError):
        model_fit.write_params(tmp_path / "model.params", {"tau_average": math.nan})
