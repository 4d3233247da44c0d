"""Reset test of the lane logic in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL_SOURCES = ["rtl/bq_wordclk.sv", "rtl/bq_ser16to8.sv", "rtl/bq_prbs7.sv", "rtl/bq_prbs7_check.sv",
               "rtl/bq_sync.sv", "rtl/bq_ctrl.sv", "rtl/bq_logic.sv"]
TESTBENCH = "bench/reset_tb.sv"

FIGURE = re.compile(r"^unknown_outputs\s*=\s*(\S*)\s*$", re.M)


class ResetCheckError(RuntimeError):
    pass


def parse_figure(text):
    """The unknown output count of a reset test log, and the names of the unknown bits."""
    lines = FIGURE.findall(text)
    if not lines:
        raise ResetCheckError("the reset test printed no unknown_outputs line")
    if len(lines) > 1:
        raise ResetCheckError(f"the reset test printed unknown_outputs {len(lines)} times")
    if not re.fullmatch(r"[0-9]+", lines[0]):
        raise ResetCheckError(f"garbled figure: unknown_outputs = {lines[0]}")
    count = int(lines[0])
    names = re.findall(r"^unknown (\S+)\s*$", text, re.M)
    if len(names) != count:
        raise ResetCheckError(f"the reset test names {len(names)} unknown bits but counts {count}")
    return count, names


def run(folder, sources=None, testbench=TESTBENCH):
    """Compile and run the reset test in folder; return the count and names of unknown output bits."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ResetCheckError(f"{tool} not found")
    files = [ROOT / path for path in (sources or RTL_SOURCES)] + [ROOT / testbench]
    for path in files:
        if not path.is_file():
            raise ResetCheckError(f"missing source {path}")

    # Compile
    print(f"compiling {Path(testbench).name} in {folder}", flush=True)
    image = folder / "reset_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image)] + [str(path) for path in files],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ResetCheckError(f"iverilog failed: {done.stderr.strip()[:2000]}")

    # Run and keep the log
    print("running the reset test", flush=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if not FIGURE.match(line):
            print(f"  {line}", flush=True)
    if done.returncode:
        raise ResetCheckError(f"vvp exited with {done.returncode}: {done.stderr.strip()[:2000]}")
    return parse_figure(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder; $SIGNOFF_DIR or build/reset by default")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")

    try:
        count, _ = run(folder)
    except ResetCheckError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
