import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sequencer_rtl_bench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "rimdet_seq.sv"),
                    str(ROOT / "tests" / "seq" / "tb_rimdet_seq.sv")], check=True)
    output = subprocess.run(["vvp", str(image)], capture_output=True, text=True, check=True).stdout
    checks = re.search(r"^checks = (\d+)$", output, re.MULTILINE)
    failures = re.search(r"^failures = (\d+)$", output, re.MULTILINE)
    assert checks and failures, output
    assert int(checks.group(1)) > 1000
    assert int(failures.group(1)) == 0, output
