"""Runs the RIMDET model in Icarus: one stimulus a run, LOS reported at the end."""

import shutil
import subprocess
import sys
from pathlib import Path

from levels import MeasurementError
from model_fit import read_figures

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "rimdet_seq.sv", ROOT / "model" / "rimdet.sv", ROOT / "model" / "tb_rimdet.sv"]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))
import prbs7  # noqa: E402

SINE = 62.5e6
TICK = 0.25e-9


def compile_model(folder):
    """Builds the model and its testbench into folder and returns the image."""
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        raise MeasurementError("Icarus Verilog (iverilog, vvp) is not installed")
    image = Path(folder) / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    return image


def write_pattern(folder):
    """PRBS7 bits of scripts/prbs7.py, one a line, for $readmemb."""
    path = Path(folder) / "prbs7.bits"
    path.write_text("".join(f"{bit}\n" for bit in prbs7.bits()))
    return path


class Model:
    def __init__(self, image, params, supply, reference):
        self.image, self.params = Path(image), Path(params)
        self.supply, self.reference = supply, reference
        self.runs = 0

    def run(self, amplitude, first=0.0, first_time=0.0, dwell=6e-6, settle=5e-6, frequency=SINE, pattern=None,
            bias=1e-6, enable=True):
        """One run; returns los (1 set, 0 clear), edges and los_high_s of the last phase after settle."""
        arguments = ["vvp", "-n", str(self.image), f"+params={self.params}", f"+supply={self.supply:.9g}",
                     f"+reference={self.reference:.9g}", f"+amplitude={amplitude:.9g}", f"+first={first:.9g}",
                     f"+first_time={first_time:.9g}", f"+dwell={dwell:.9g}", f"+settle={settle:.9g}",
                     f"+frequency={frequency:.9g}", f"+tick={TICK:.9g}",
                     f"+ibias={bias:.9g}", f"+enable={1 if enable else 0}"]
        if pattern:
            arguments.append(f"+pattern={pattern}")
        result = subprocess.run(arguments, capture_output=True, text=True)
        self.runs += 1
        figures = read_figures(result.stdout)
        if result.returncode != 0 or "FATAL" in result.stdout or not {"los", "edges", "los_high_s"} <= set(figures):
            raise MeasurementError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
        if figures["los"] not in (0, 1):
            raise MeasurementError("LOS is unknown at the end of the model run")
        return figures

    def clears(self, amplitude, **stimulus):
        return self.run(amplitude, **stimulus)["los"] == 0

    def sets(self, amplitude, clearing, **stimulus):
        return self.run(amplitude, first=clearing, first_time=6e-6, **stimulus)["los"] == 1
