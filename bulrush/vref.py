"""VREF generator bench"""

import argparse
import dataclasses
import re
import sys
import warnings
from pathlib import Path

import numpy as np

from bulrush import corner as corners
from bulrush import dc
from bulrush.corner import ROOT, SimulationError
from bulrush.measure import MeasureError, read_waveforms

TABLE_DECK = ROOT / "bench/vref_tb.sp"
SETTLE_DECK = ROOT / "bench/vref_settle.sp"
RIPPLE_DECK = ROOT / "bench/vref_ripple.sp"
TABLE_DATA = "vref_table.dat"
SETTLE_DATA = "vref_settle.dat"
RIPPLE_DATA = "vref_ripple.dat"
CELLS = ("bq_vref", "bq_rx_amp", "bq_slicer")

CODES = 64
LOW_RATIO = 0.50
HIGH_RATIO = 0.95
MIDDLE_CODE = 32
WORD_CLOCK = 1.25e-9

# Code sequence of the settling deck, one code each dwell
SETTLE_CODES = (0, 1, 0, 32, 31, 32, 63, 62, 63, 32)

# A segment counts as settled when its last tenth moves less than this share of a step
SETTLED_SHARE = 0.02

# Ripple deck: PRBS7 period and the number of periods run
UI = 78.125e-12
PATTERN_PERIOD = 127 * UI
RIPPLE_PERIODS = 3

LIMITS = {"step_max_mv": 5.5, "ripple_mv": 2.0}

# Linear solvers of the table sweep, tried in turn. With KLU the sweep found no operating point at
# one code at ss models and 0.665 V, both at -40 C and behind fast resistors, and Sparse 1.3
# found every code there; KLU stays first because it found every code at tt, ss and ff.
TABLE_SOLVERS = ("klu", "sparse")

# Largest time step of the ripple deck. At 4 ps the step collapsed in a slicer's output buffer 54 ps
# into the run at ss models, 0.665 V and -40 C, so the crossings run at 2 ps.
RIPPLE_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 4e-12}
RIPPLE_SAFE_STEP = 2e-12


class VrefError(SimulationError):
    pass


@dataclasses.dataclass(frozen=True)
class Change:
    start: int
    end: int
    time: float
    tau_s: float
    settle_s: float


# Table

def read_table(path):
    """VREF at each code from the DC sweep's wrdata file, checked for all 64 codes in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"VREF table {path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            rows = np.loadtxt(path, skiprows=1, ndmin=2)
        header = path.read_text().split("\n", 1)[0].split()
    except (ValueError, UserWarning, IndexError) as error:
        raise MeasureError(f"VREF table {path} is garbled: {error}") from None
    if "v(code)" not in header or "v(vref)" not in header or len(header) != rows.shape[1]:
        raise MeasureError(f"VREF table {path} does not name v(code) and v(vref) in its header")
    codes, volts = rows[:, header.index("v(code)")], rows[:, header.index("v(vref)")]
    if codes.size != CODES or not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"VREF table {path} does not run over codes 0 to {CODES - 1} in order")
    if not np.all(np.isfinite(volts)):
        raise MeasureError(f"VREF table {path} holds a value that is not finite")
    return volts


def table_figures(volts, vdd):
    """Range, steps and monotonicity of a table, with the limits that apply to them."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,):
        raise MeasureError(f"a VREF table needs {CODES} values, has shape {volts.shape}")
    steps = np.diff(volts)
    return {
        "ratio_min": volts[0] / vdd,
        "ratio_max": volts[-1] / vdd,
        "step_max_mv": steps.max() * 1e3,
        "step_min_mv": steps.min() * 1e3,
        "step_max_code": int(np.argmax(steps)),
        "step_min_code": int(np.argmin(steps)),
        "monotonic": int(np.all(steps > 0)),
    }


# Settling

def decode(time, bits, vdd):
    """Code at each sample from the six code bit waveforms, bit 0 first."""
    if len(bits) != 6:
        raise MeasureError(f"a code needs six bits, got {len(bits)}")
    return sum((np.asarray(bit) > vdd / 2).astype(int) << index for index, bit in enumerate(bits))


def settling(time, vref, code, sequence=SETTLE_CODES):
    """Each code change with its time constant and its time to within half a step.

    The change starts where the decoded code first differs, its end value is vref at the end of
    its segment, and the half step is the mean step over the string as the segments at codes 0
    and 63 show it. A segment that still moves at its end, or a code walk other than the
    sequence, fails.
    """
    time, vref, code = (np.asarray(values, dtype=float) for values in (time, vref, code))
    if not (time.size == vref.size == code.size) or time.size < 10:
        raise MeasureError("settling waveforms are empty or of unequal length")
    boundaries = np.flatnonzero(np.diff(code) != 0) + 1
    walk = [int(code[0])] + [int(code[index]) for index in boundaries]
    if tuple(walk) != tuple(sequence):
        raise MeasureError(f"the settling run walked codes {walk}, not {list(sequence)}")
    edges = np.concatenate([[0], boundaries, [time.size]])
    ends = {}
    for first, last in zip(edges[:-1], edges[1:]):
        ends.setdefault(int(code[first]), vref[last - 1])
    if 0 not in ends or CODES - 1 not in ends:
        raise MeasureError("the settling run visits neither end code, so it has no step size")
    half_step = (ends[CODES - 1] - ends[0]) / (CODES - 1) / 2

    changes = []
    for index in range(1, len(edges) - 1):
        first, last = edges[index], edges[index + 1]
        segment_time, segment = time[first:last] - time[first], vref[first:last]
        start_v, end_v = vref[first - 1], segment[-1]
        tail = segment[segment_time >= 0.9 * segment_time[-1]]
        if abs(tail[-1] - tail[0]) > SETTLED_SHARE * 2 * half_step:
            raise MeasureError(f"vref still moves {abs(tail[-1] - tail[0]) * 1e3:.3f} mV at the end of code "
                               f"{int(code[first])}")
        share = (segment - start_v) / (end_v - start_v)
        reached = np.flatnonzero(share >= 1 - np.exp(-1))
        if not reached.size:
            raise MeasureError(f"vref never covers 1 - 1/e of the change to code {int(code[first])}")
        hit = reached[0]
        if hit == 0:
            tau = segment_time[0]
        else:
            tau = np.interp(1 - np.exp(-1), share[hit - 1:hit + 1], segment_time[hit - 1:hit + 1])
        outside = np.flatnonzero(np.abs(segment - end_v) > half_step)
        settle = segment_time[outside[-1] + 1] if outside.size else 0.0
        changes.append(Change(walk[index - 1], walk[index], float(time[first]), float(tau), float(settle)))
    return changes


def settling_figures(changes):
    steps = [change for change in changes if abs(change.end - change.start) == 1]
    jumps = [change for change in changes if abs(change.end - change.start) > 1]
    if not steps or not jumps:
        raise MeasureError("the settling run needs both one-code steps and jumps")
    slowest_step = max(steps, key=lambda change: change.tau_s)
    slowest_jump = max(jumps, key=lambda change: change.tau_s)
    latest_jump = max(jumps, key=lambda change: change.settle_s)
    return {
        "tau_step_ns": slowest_step.tau_s * 1e9,
        "tau_step_word_clocks": slowest_step.tau_s / WORD_CLOCK,
        "tau_step_from_code": slowest_step.start,
        "tau_step_to_code": slowest_step.end,
        "tau_jump_ns": slowest_jump.tau_s * 1e9,
        "settle_jump_ns": latest_jump.settle_s * 1e9,
        "settle_jump_taus": latest_jump.settle_s / slowest_step.tau_s,
        "settle_jump_word_clocks": latest_jump.settle_s / WORD_CLOCK,
        "settle_step_ns": max(change.settle_s for change in steps) * 1e9,
    }


def read_settling(path, vdd):
    names = ["v(vref)"] + [f"v(bit{index})" for index in range(6)]
    waves = read_waveforms(path, names)
    code = decode(waves["time"], [waves[f"v(bit{index})"] for index in range(6)], vdd)
    return settling(waves["time"], waves["v(vref)"], code)


# Ripple

def ripple(time, vref, period=PATTERN_PERIOD, periods=RIPPLE_PERIODS):
    """Peak-to-peak vref over the last pattern period, and its mean's drift from the period before."""
    time, vref = np.asarray(time, dtype=float), np.asarray(vref, dtype=float)
    end = periods * period
    if time.size < 10 or time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"the ripple run ends at {time[-1] * 1e9 if time.size else 0:.3f} ns, "
                           f"not {end * 1e9:.3f} ns")
    last = (time >= end - period) & (time <= end)
    before = (time >= end - 2 * period) & (time < end - period)
    if last.sum() < 10 or before.sum() < 10:
        raise MeasureError("the ripple run has too few samples in its last two periods")
    return {
        "ripple_mv": (vref[last].max() - vref[last].min()) * 1e3,
        "ripple_drift_mv": (vref[last].mean() - vref[before].mean()) * 1e3,
        "ripple_mean_v": float(vref[last].mean()),
    }


def read_ripple(path):
    waves = read_waveforms(path, ["v(vref)"])
    return ripple(waves["time"], waves["v(vref)"])


# Limits

def misses(result, vdd):
    """The limits a result misses, as lines."""
    half = (HIGH_RATIO - LOW_RATIO) / (CODES - 1) / 2
    found = []
    if abs(result["ratio_min"] - LOW_RATIO) > half:
        found.append(f"code 0 sits at {result['ratio_min']:.4f} of VDDQ, more than half a step from {LOW_RATIO}")
    if abs(result["ratio_max"] - HIGH_RATIO) > half:
        found.append(f"code 63 sits at {result['ratio_max']:.4f} of VDDQ, more than half a step from {HIGH_RATIO}")
    if not result["monotonic"]:
        found.append(f"the table falls at code {result['step_min_code']} ({result['step_min_mv']:.3f} mV)")
    for name, limit in LIMITS.items():
        if name in result and result[name] > limit:
            found.append(f"{name} = {result[name]:.4g} is above {limit}")
    return found


# Runs

def checked(setting, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(setting.netlist).read_text()
    for cell in CELLS:
        if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text):
            raise VrefError(f"{setting.netlist} holds no {cell} subcircuit")
    return folder


def ripple_step(setting):
    return RIPPLE_STEP.get(setting.name, RIPPLE_SAFE_STEP)


def run_deck(setting, folder, body, title, data, lines=()):
    deck = folder / body.name.replace(".sp", "_run.sp")
    deck.write_text(dc.wrapper(setting, title, body, lines=lines, source="bulrush.vref"))
    (folder / data).unlink(missing_ok=True)
    return corners.run(deck, folder)


def table_text(setting, solver):
    """The table deck's front file, with the deck's own solver replaced unless it is KLU."""
    text = dc.wrapper(setting, f"VREF generator table, {solver}", TABLE_DECK, source="bulrush.vref")
    if solver == "klu":
        return text

    # Set the solver after the deck, because a later option replaces an earlier one
    include = f".include {TABLE_DECK}\n"
    if text.count(include) != 1:
        raise VrefError(f"the table deck's front file does not include {TABLE_DECK} once")
    return text.replace(include, f"{include}.option {solver}\n")


def run_table(setting, folder, solvers=TABLE_SOLVERS):
    """VREF at each code from the first solver whose sweep finds every operating point, with the
    number of sweeps run and the CPU seconds of the one that found them."""
    errors = []
    for solver in solvers:
        deck = folder / ("vref_tb_run.sp" if solver == "klu" else f"vref_tb_{solver}_run.sp")
        deck.write_text(table_text(setting, solver))
        (folder / TABLE_DATA).unlink(missing_ok=True)
        try:
            log = corners.run(deck, folder)
        except SimulationError as error:
            print(f"vref: table sweep with {solver} failed at {setting.name}: {error}", flush=True)
            errors.append(f"{solver}: {error}")
            continue
        return read_table(folder / TABLE_DATA), {"table_attempts": len(errors) + 1, "cpu_table_s": log.cpu_seconds}
    raise VrefError("the table sweep found no operating point with any solver; " + "; ".join(errors))


def table(setting, folder):
    """VREF at each of the 64 codes at DC, the amplifiers' inputs on vref, in volts."""
    folder = checked(setting, folder)
    return run_table(setting, folder)[0]


def measure(setting, folder):
    """Table, settling and ripple figures of the VREF generator at one corner."""
    folder = checked(setting, folder)
    step = [f".param ripple_step={ripple_step(setting) * 1e12:g}p"]
    runs = [(run_deck, setting, folder, RIPPLE_DECK, "VREF generator ripple", RIPPLE_DATA, step),
            (run_deck, setting, folder, SETTLE_DECK, "VREF generator settling", SETTLE_DATA),
            (run_table, setting, folder)]
    *logs, (volts, attempts) = dc.side_by_side(runs, workers=2)

    result = table_figures(volts, setting.vdd)
    result.update(settling_figures(read_settling(folder / SETTLE_DATA, setting.vdd)))
    result.update(read_ripple(folder / RIPPLE_DATA))
    for name, log in zip(("ripple", "settle"), logs):
        result[f"cpu_{name}_s"] = log.cpu_seconds
    result.update(attempts)
    result["cpu_s"] = result["cpu_ripple_s"] + result["cpu_settle_s"] + result["cpu_table_s"]
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="VREF generator table, settling and ripple at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS), help="hand-run corner without signoff")
    parser.add_argument("--folder", help="hand-run folder (default build/vref/CORNER)")
    options = parser.parse_args(arguments)
    setting = corners.from_environment("vref", options.corner, folder=options.folder)
    print(f"vref: corner {setting.name}, VDD {setting.vdd:g} V, folder {setting.folder}", flush=True)
    print("vref: running the ripple, settling and table decks, two at a time", flush=True)
    try:
        result = measure(setting, setting.folder)
    except (SimulationError, MeasureError) as error:
        print(f"vref: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    failed = misses(result, setting.vdd)
    for line in failed:
        print(f"vref: limit missed: {line}", file=sys.stderr, flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
