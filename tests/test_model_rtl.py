import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import levels  # noqa: E402
import model_fit  # noqa: E402
import model_sim  # noqa: E402

SUPPLY, REFERENCE = 1.8, 0.0286


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    return model_sim.compile_model(tmp_path_factory.mktemp("model"))


def model(image, params=CASES / "model_params.txt"):
    return model_sim.Model(image, params, SUPPLY, REFERENCE)


def expected_clear(feed=0.0):
    """Sine amplitude at which the averaged law of the case's parameters passes V_r by the rising trip,
    with a share feed of the pin difference on both replica gates."""
    values = model_fit.read_figures((CASES / "model_params.txt").read_text())

    def mean_square_law(amplitude, beta, c2, c4):
        peak = beta * amplitude
        return c2 * peak ** 2 / 2 + c4 * 3 * peak ** 4 / 8

    reference = (values["vr_rest"] + values["law_n2"] * REFERENCE ** 2 + values["law_n4"] * REFERENCE ** 4
                 + values["law_p2"] * REFERENCE ** 2 + values["law_p4"] * REFERENCE ** 4)
    target = reference + values["trip_rise"] - values["va_rest"]
    low, high = 0.01, 0.1
    for _ in range(60):
        middle = 0.5 * (low + high)
        total = (mean_square_law(middle, values["beta_n"], values["law_n2"], values["law_n4"])
                 + mean_square_law(middle, values["beta_p"], values["law_p2"], values["law_p4"])
                 - mean_square_law(middle, 2 * feed, values["law_n2"], values["law_n4"])
                 - mean_square_law(middle, 2 * feed, values["law_p2"], values["law_p4"]))
        low, high = (middle, high) if total < target else (low, middle)
    return low


def test_clear_level_known_answer(image):
    level = model_fit.clear_level(model(image).clears, 0.02, 0.1, 10)
    assert level == pytest.approx(expected_clear(), rel=0.005)


def test_replica_share_of_the_signal_raises_the_clear_level(image, tmp_path):
    text = (CASES / "model_params.txt").read_text()
    path = tmp_path / "model.params"
    path.write_text(text.replace("feed_n = 0\n", "feed_n = 0.2\n").replace("feed_p = 0\n", "feed_p = 0.2\n"))
    level = model_fit.clear_level(model(image, path).clears, 0.02, 0.1, 10)
    assert level == pytest.approx(expected_clear(0.2), rel=0.01)
    assert level > 1.1 * expected_clear()


def test_hysteresis_from_the_set_tap(image):
    rtl = model(image)
    clear = model_fit.clear_level(rtl.clears, 0.02, 0.1, 8)
    set_level = model_fit.set_level(lambda amplitude: rtl.sets(amplitude, 2 * clear), 0.01, clear, 8)
    assert 2.5 < 20 * math.log10(clear / set_level) < 3.5


def test_power_down_and_no_bias_hold_los(image):
    rtl = model(image)
    assert rtl.run(0.1)["los"] == 0
    assert rtl.run(0.1, enable=False)["los"] == 1
    assert rtl.run(0.1, bias=0.0)["los"] == 1


def test_prbs_clears_well_above_the_level(image, tmp_path):
    pattern = model_sim.write_pattern(tmp_path)
    assert model(image).run(0.1, pattern=pattern)["los"] == 0
    assert model(image).run(0.02, pattern=pattern)["los"] == 1


@pytest.mark.parametrize("edit", ["drop", "garble", "unknown"])
def test_bad_parameter_file_stops_the_model(image, tmp_path, edit):
    lines = (CASES / "model_params.txt").read_text().splitlines()
    if edit == "drop":
        lines = [line for line in lines if not line.startswith("tau_average")]
    elif edit == "garble":
        lines[3] = "law_n4 = two hundred"
    else:
        lines.append("law_n6 = 1")
    path = tmp_path / "model.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(levels.MeasurementError):
        model(image, path).run(0.1)


def test_missing_parameter_file_stops_the_model(image, tmp_path):
    with pytest.raises(levels.MeasurementError):
        model(image, tmp_path / "absent.params").run(0.1)
