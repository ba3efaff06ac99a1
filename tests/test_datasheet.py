import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_wave  # noqa: E402
import plot_mismatch  # noqa: E402
from levels import MeasurementError  # noqa: E402


def script(name, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, arguments)],
                          capture_output=True, text=True)


def table_rows(text):
    """Row name to its cells, from the generated list-table."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = rows.setdefault(line[7:].strip("`"), [])
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return rows


def spec_folder(tmp_path, values=CASES / "datasheet_values.csv", extracted=True):
    folder = tmp_path / "spec"
    (folder / "threshold" / "tt").mkdir(parents=True)
    shutil.copy(values, folder / "values.csv")
    head = "* rimdet_core, extracted by Magic\n" if extracted else "* rimdet_core\n"
    (folder / "threshold" / "tt" / "cells.spice").write_text(head)
    return folder


# table of specification rows

def test_table_known_answer(tmp_path):
    result = script("datasheet_table.py", spec_folder(tmp_path), "--run", "run X",
                    "--pending", CASES / "datasheet_pending.txt")
    assert result.returncode == 0, result.stderr
    rows = table_rows(result.stdout)
    assert rows["clear_threshold"][1:5] == ["31.82 to 63.63", "36 (ff_hot)", "45", "56 (ff_hot)"]
    assert rows["hysteresis"][2:5] == ["3 (ss_cold)", "3.2", "3.2 (tt)"]
    assert rows["detect_every_corner"][2] == "1 (every corner)"
    assert rows["powerdown_current"][1:5] == ["at most 2 at ff_hot", "0.5 (ff_hot)", "", "0.5 (ff_hot)"]
    assert rows["hysteresis"][-1] == "extracted core, no mismatch, met"
    assert rows["no_input_set_margin"][-1].endswith("missed, open")
    assert rows["set_with_no_input"][-1].endswith("missed")
    assert rows["response_time"][-1] == "not measured in this run"
    assert rows["wakeup_time_hot_slow"][1:5] == ["at most 5 at ss_cold temp=125", "4.6 (ss_cold temp=125.0)", "",
                                                 "4.6 (ss_cold temp=125.0)"]
    assert "Generated from run X" in result.stdout


def test_table_rows_in_either_order(tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    (tmp_path / "reversed.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward = script("datasheet_table.py", spec_folder(tmp_path / "a"), "--run", "run X")
    backward = script("datasheet_table.py", spec_folder(tmp_path / "b", tmp_path / "reversed.csv"), "--run", "run X")
    assert backward.returncode == 0, backward.stderr
    assert backward.stdout == forward.stdout


def test_table_schematic_run(tmp_path):
    result = script("datasheet_table.py", spec_folder(tmp_path, extracted=False), "--run", "run X")
    assert table_rows(result.stdout)["hysteresis"][-1].startswith("schematic,")


def test_table_missing_pending_fails(tmp_path):
    result = script("datasheet_table.py", spec_folder(tmp_path), "--run", "run X", "--pending", tmp_path / "none")
    assert result.returncode != 0
    assert "none" in result.stderr


def test_table_garbled_value_fails(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text().replace("3.0,dB", "three,dB")
    (tmp_path / "garbled.csv").write_text(text)
    result = script("datasheet_table.py", spec_folder(tmp_path, tmp_path / "garbled.csv"), "--run", "run X")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_table_missing_file_fails(tmp_path):
    result = script("datasheet_table.py", tmp_path, "--run", "run X")
    assert result.returncode != 0
    assert "values.csv" in result.stderr


def test_table_written_between_markers(tmp_path):
    document = tmp_path / "sheet.rst"
    document.write_text("Head\n\n.. begin of the table written by scripts/datasheet_table.py\nold\n"
                        ".. end of the table written by scripts/datasheet_table.py\n\nTail\n")
    result = script("datasheet_table.py", spec_folder(tmp_path), "--run", "run X", "--write", document)
    assert result.returncode == 0, result.stderr
    text = document.read_text()
    assert text.startswith("Head\n") and text.endswith("\nTail\n") and "\nold\n" not in text
    assert "``hysteresis``" in text


# mismatch samples

def write_samples(folder, corner, margins, clear=45.0):
    for number, margin in enumerate(margins, 1):
        sample = folder / "threshold" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(f"set_margin_mv = {margin}\nclear_mv = {clear + number}\n")


def test_margin_in_sigma_known_answer(tmp_path):
    write_samples(tmp_path, "tt", [8, 10, 12])
    write_samples(tmp_path, "ff_hot", [2, 6, 4])
    rows = {row["corner"]: row for row in plot_mismatch.summary(plot_mismatch.read_samples(tmp_path / "threshold"))}
    assert rows["tt"]["margin_sigmas"] == pytest.approx(5.0)
    assert rows["ff_hot"]["margin_sigmas"] == pytest.approx(2.0)
    assert rows["tt"]["clear_mean"] == pytest.approx(47.0)
    assert rows["tt"]["clear_sigma"] == pytest.approx(1.0)


def test_margin_below_zero_keeps_its_sign():
    assert plot_mismatch.margin_sigmas([-8, -10, -12]) == pytest.approx(-5.0)


def test_missing_sample_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [8, 10, 12])
    (tmp_path / "threshold" / "tt_sample_2" / "command.log").write_text("clear_mv = 45\n")
    with pytest.raises(MeasurementError, match="set_margin_mv"):
        plot_mismatch.read_samples(tmp_path / "threshold")


def test_missing_sample_folder_fails(tmp_path):
    write_samples(tmp_path, "tt", [8, 10, 12, 9])
    shutil.rmtree(tmp_path / "threshold" / "tt_sample_3")
    with pytest.raises(MeasurementError, match="samples"):
        plot_mismatch.read_samples(tmp_path / "threshold")


def test_mismatch_plot_is_small(tmp_path):
    write_samples(tmp_path, "tt", [8, 10, 12])
    result = script("plot_mismatch.py", tmp_path / "mismatch.png", tmp_path, "--caption", "run X")
    assert result.returncode == 0, result.stderr
    assert 5_000 < (tmp_path / "mismatch.png").stat().st_size < 100_000


# levels over temperature and supply

def threshold_output(path, corner, clear, set_level):
    path.write_text(f"threshold {corner}: pin_ratio=0.97, clear_mv={clear}, set_mv={set_level}, hysteresis_db=3\n")
    return path


def test_levels_plot(tmp_path):
    runs = [threshold_output(tmp_path / f"{corner}.txt", corner, clear, 32)
            for corner, clear in (("tt", 46), ("tt_m40c", 45.5), ("tt_125c", 46.5), ("tt_1v62", 46.1))]
    result = script("plot_levels.py", tmp_path / "levels.png", *runs, "--config", ROOT / "crossings" /
                    "rimdet_crossings.toml", "--caption", "run X")
    assert result.returncode == 0, result.stderr
    assert "tt -40 C 1.8 V: clear 45.50 mV, set 32.00 mV" in result.stdout
    assert (tmp_path / "levels.png").stat().st_size < 100_000


def test_levels_swapped_or_unknown_fail(tmp_path):
    config = ROOT / "crossings" / "rimdet_crossings.toml"
    swapped = threshold_output(tmp_path / "swapped.txt", "tt", 32, 46)
    unknown = threshold_output(tmp_path / "unknown.txt", "nokit_corner", 46, 32)
    for run in (swapped, unknown):
        result = script("plot_levels.py", tmp_path / "levels.png", run, "--config", config, "--caption", "x")
        assert result.returncode != 0
    assert not (tmp_path / "levels.png").exists()


# by-hand waveform run and its plot

def test_step_levels_known_answer(tmp_path):
    low, high = datasheet_wave.step_levels(threshold_output(tmp_path / "tt.txt", "tt", 46, 32))
    assert low == pytest.approx(0.032 * 10 ** (-3 / 20) / 0.97)
    assert high == pytest.approx(0.046 * 10 ** (3 / 20) / 0.97)


def test_step_levels_swapped_fail(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet_wave.step_levels(threshold_output(tmp_path / "tt.txt", "tt", 32, 46))


def test_header_stops_at_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.temp 27\n.param vdd=1.8\n.include cells.spice\nx1 a b c\n")
    assert datasheet_wave.header_lines(deck) == [".temp 27", ".param vdd=1.8"]
    deck.write_text("* run at tt\n.temp 27\n")
    with pytest.raises(MeasurementError, match="cells.spice"):
        datasheet_wave.header_lines(deck)


def wave_file(path, rows=200):
    names = ["time", "v(en)", "v(los)", "v(sineamp)", "v(xdut.va)", "v(xdut.vr)", "v(xdut.pre)", "v(xdut.pd)"]
    lines = [" ".join(names)]
    for index in range(rows):
        time = 22e-6 * index / (rows - 1)
        lines.append(" ".join(f"{value:.6e}" for value in (time, 1.8, 1.8 * (time < 4e-6), 0.09, 0.5, 0.49, 0, 0)))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waves_plot(tmp_path):
    result = script("plot_waves.py", tmp_path / "waves.png", wave_file(tmp_path / "waves.txt"), "--caption", "x")
    assert result.returncode == 0, result.stderr
    assert 5_000 < (tmp_path / "waves.png").stat().st_size < 100_000


def test_waves_garbled_or_short_fail(tmp_path):
    garbled = wave_file(tmp_path / "garbled.txt")
    garbled.write_text(garbled.read_text().replace("4.999", "x.999", 1).replace("1.800000e+00", "nan", 1))
    short = wave_file(tmp_path / "short.txt", rows=20)
    for path in (garbled, short, tmp_path / "absent.txt"):
        result = script("plot_waves.py", tmp_path / "waves.png", path, "--caption", "x")
        assert result.returncode != 0
    assert not (tmp_path / "waves.png").exists()


def test_wave_parameters():
    import argparse

    assert datasheet_wave.parameter("amplitude=0.036") == ("amplitude", 0.036)
    with pytest.raises(argparse.ArgumentTypeError):
        datasheet_wave.parameter("amplitude=36mV")


def test_response_wave_without_levels_fails(tmp_path):
    result = script("datasheet_wave.py", tmp_path, "--out", tmp_path / "wave")
    assert result.returncode != 0
    assert "--levels" in result.stderr
