"""Bring-up controller against ideal comparators in Icarus"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/bq_wordclk.sv", "rtl/bq_ser16to8.sv", "rtl/bq_prbs7.sv", "rtl/bq_prbs7_check.sv",
           "rtl/bq_sync.sv", "rtl/bq_ctrl.sv", "rtl/bq_logic.sv", "tests/cases/ctrl_tb.sv"]


def test_bring_up_registers_and_checkers(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus not found"

    # Compile
    print("compiling ctrl_tb")
    image = tmp_path / "ctrl_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image)]
                            + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # Run every case and read the verdict
    print("running ctrl_tb")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert not any(line.startswith("FAIL") for line in lines)
    assert "PASS" in lines, "testbench gave no verdict"
    assert sum(line.startswith("case ") for line in lines) == 39
