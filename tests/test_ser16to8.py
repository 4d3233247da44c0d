"""2:1 stage and lane word clock in Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "rtl" / "bq_wordclk.sv",
    ROOT / "rtl" / "bq_ser16to8.sv",
    ROOT / "tests" / "cases" / "ser16to8_tb.sv",
]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not found"
    for source in SOURCES:
        assert source.is_file(), f"missing {source}"

    # Compile the testbench once for every case
    output = tmp_path_factory.mktemp("ser16to8") / "ser16to8_tb.vvp"
    print(f"compiling {output.name}")
    result = subprocess.run(
        [iverilog, "-g2012", "-o", str(output)] + [str(s) for s in SOURCES],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    return output


@pytest.mark.parametrize("case", ["early", "late", "split"])
def test_low_byte_first_and_pins_aligned(compiled, case):
    vvp = shutil.which("vvp")
    assert vvp, "vvp not found"

    # Run one reset case and read the testbench verdict
    print(f"running case {case}")
    result = subprocess.run(
        [vvp, "-n", str(compiled), f"+case={case}"],
        capture_output=True, text=True, timeout=120,
    )
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert not any(line.startswith("FAIL") for line in lines)
    assert "PASS" in lines, "testbench gave no verdict"
    assert f"case {case}: " in result.stdout
