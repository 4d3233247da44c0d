"""Corner set-up and ngspice runs"""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Corners of the limits file, for runs outside signoff
CORNERS = {
    "tt": {"process": "tt", "vdd": 0.7, "temp": 25, "rspread": 1.0},
    "ss": {"process": "ss", "vdd": 0.665, "temp": 125, "rspread": 1.2},
    "ff": {"process": "ff", "vdd": 0.735, "temp": -40, "rspread": 0.8},
}

LEAF_BLOCKS = ["spice/bq_ser8to4.sp", "spice/bq_mux4to1.sp", "spice/bq_predrv.sp", "spice/bq_slice.sp",
               "spice/bq_replica.sp", "spice/bq_opamp.sp", "spice/bq_vpdreg.sp",
               "spice/dram/dram_dqs_rx.sp", "spice/dram/dram_slicer.sp"]


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    rspread: float
    header: Path
    netlist: Path
    folder: Path


def from_environment(bench, corner="tt"):
    """The corner that signoff set, or a hand-run corner with its own header and netlist."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      float(os.environ["SIGNOFF_RSPREAD"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))

    # Build a hand-run corner
    setting = CORNERS[corner]
    folder = ROOT / "build" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{setting['process'].upper()}.pm\n"
                      f".temp {setting['temp']}\n.param vdd={setting['vdd']}\n.param rspread={setting['rspread']}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / path).read_text() for path in LEAF_BLOCKS))
    return Corner(corner, setting["vdd"], setting["temp"], setting["rspread"], header, netlist, folder)


def spiceinit(folder):
    """Environment for ngspice: signoff's start-up file, or one written into the run folder."""
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"interrupted due to error|no such command|Unable to open|^Undefined parameter|"
                   r"Too (few|many) parameters", re.M)


def run(deck, folder, log_name=None, timeout_minutes=60):
    """Run one deck in its folder and return the log text. Raise on any error line or a bad exit."""
    folder = Path(folder)
    log = folder / (log_name or Path(deck).with_suffix(".log").name)
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  env=spiceinit(folder), timeout=timeout_minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran past {timeout_minutes} minutes on {deck}") from None
    text = log.read_text(errors="replace")
    fatal = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if done.returncode or fatal:
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(fatal[:3])}")
    return text


def measures(text, names):
    """Values of .meas or print lines, name = number; a failed or missing one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match or re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*failed", text):
            raise SimulationError(f"measure {name} is missing or failed")
        found[name] = float(match[1])
    return found
