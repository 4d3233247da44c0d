"""Logic timing constants and the ZQ window from the RTL headers"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TIMING_NAMES = ("TRIM_STEP_CLOCKS", "CAL_CLOCKS", "SETTLE_CLOCKS", "ZQ_STEP_CLOCKS", "STABLE_CLOCKS",
                "TRIM_WATCHDOG_CLOCKS", "SETTLE_WATCHDOG_CLOCKS", "ZQ_WATCHDOG_CLOCKS")
WINDOW_NAMES = ("ZQ_CODE_MIN", "ZQ_CODE_MAX")

LOCALPARAM = re.compile(r"^localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*([0-9]+)\s*;\s*(//.*)?$")


class TimingError(ValueError):
    pass


def read_localparams(path):
    """Every `localparam int NAME = value;` line of a header, as a dict. Any other code line is refused."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"no header {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        match = LOCALPARAM.match(text)
        if not match:
            raise TimingError(f"{path}:{number}: garbled line: {text}")
        name, value = match.group(1), int(match.group(2))
        if name in values:
            raise TimingError(f"{path}:{number}: {name} given twice")
        values[name] = value
    return values


def require(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise TimingError(f"{path} lacks {', '.join(missing)}")
    return values


def logic_timing(path=ROOT / "rtl/bq_timing.svh"):
    """Bring-up timing of the logic in word clocks."""
    values = require(read_localparams(path), TIMING_NAMES, path)
    for name in TIMING_NAMES:
        if values[name] < 1:
            raise TimingError(f"{path}: {name} = {values[name]} must be at least 1")
    return values


def zq_window(path=ROOT / "rtl/bq_zq_window.svh"):
    """The codes that 50 ohm can give over corners, ZQ_CODE_MIN to ZQ_CODE_MAX."""
    values = require(read_localparams(path), WINDOW_NAMES, path)
    if not 0 <= values["ZQ_CODE_MIN"] <= values["ZQ_CODE_MAX"] <= 63:
        raise TimingError(f"{path}: window {values['ZQ_CODE_MIN']} to {values['ZQ_CODE_MAX']} "
                          "is not an ordered pair of 6-bit codes")
    return values
