"""Lane logic against the lane word source in Icarus"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["bench/lane_words.sv", "bench/lane_logic.sv", "rtl/bq_wordclk.sv", "rtl/bq_ser16to8.sv",
           "rtl/bq_prbs7.sv", "rtl/bq_prbs7_check.sv", "rtl/bq_sync.sv", "rtl/bq_ctrl.sv", "rtl/bq_logic.sv",
           "tests/cases/lane_logic_tb.sv"]


def test_lane_logic_sends_the_lane_stream(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus not found"

    # Compile both word sources into one testbench
    print("compiling lane_logic_tb")
    image = tmp_path / "lane_logic_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image)]
                            + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # Run and read the verdict
    print("running lane_logic_tb")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "PASS" in lines and "FAIL" not in lines
    assert "compared" in result.stdout
