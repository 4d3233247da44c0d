"""Edge-response model of the read path"""

import argparse
import dataclasses
import json
import math
import numbers
import shlex
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from bulrush import corner as corners
from bulrush import caption, comparators, dc, measure, model, pda, rx_delay, training, vref
from bulrush.corner import ROOT, SimulationError
from bulrush.decks import bias_operating_point
from bulrush.pda import LARGEST_RATE, bit_error_rate, wrap
from bulrush.timing import TimingError

UI = pda.UI
VREF_RATIO = 0.75
WORKERS = 2
VREF_CODES = 64
FEWEST_DELAY_CODES = 8
EDGE_NAMES = ("rise", "fall")

STEP_DECK = ROOT / "bench/read_step.sp"
PARENTS = [ROOT / "bench/lane_source.sp", ROOT / "bench/model_pin.sp", ROOT / "spice/bq_dq_drv.sp",
           ROOT / "spice/dram/dram_tx.sp", ROOT / "spice/bq_dq_term.sp"]
ERRORS_FILE = "read_errors_{channel}.json"
TABLE_FILE = "read_errors_{corner}_{channel}.json"
SHRUNK_FILE = "read_errors_{corner}_{channel}_shrunk.json"

# Keys of an errors table, and the rates that count as passing for the training's 2,048 bits a code
ERRORS_KEYS = ("corner", "channel", "vdd", "weight_read", "vref_code", "delay_code", "vref_v", "ber",
               "vref_centre_v", "phase_centre_ps", "pda_height_mv", "pda_width_ui", "sample_phase_ps", "vref_tau_ns")
PASSING_RATE = 1e-6
VREF_START_CODE = 36

# Centre search
CENTRE_ROUNDS = 40
CENTRE_TOLERANCE_V = 0.05e-3

# Strobe bits beyond the edge record, whose crossings are averaged
STROBE_TAIL_BITS = 8

# Eye of the ss 8 dB channel shrunk to the read rows' limits, where training must still succeed
SHRUNK_CORNER, SHRUNK_CHANNEL = "ss", "8db"
SHRUNK_HEIGHT_V = 60e-3
SHRUNK_WIDTH_UI = 0.50
SHRINK_ROUNDS = 40
SHRINK_TOLERANCE = 1e-4
SHRINK_STEP = 0.25e-12

# Limits on the chosen codes' distance from the eye's centre, as for the trained codes on the read bench
DELAY_ERROR_UI = 0.1
VREF_ERROR_PCT = 10.0


class ReadModelError(RuntimeError):
    pass


@dataclasses.dataclass
class ReadModel:
    codes: dict
    figures: dict
    edges: dict
    eyes: dict
    tables: dict
    calibration: model.Calibration = None


@dataclasses.dataclass
class Centre:
    vref: float
    phase: float
    margins: pda.Margins


# Step runs

def wrapper(setting, title, channel, params):
    lines = [".subckt channel in out", f"Xline in out ch{channel}", ".ends",
             ".param " + " ".join(f"{name}={value}" for name, value in params.items())]
    return dc.wrapper(setting, title, STEP_DECK, [*PARENTS, model.CHANNELS[channel]], lines,
                      source="bulrush.read_model")


def run_step(setting, folder, channel, tap, start, n, vpd):
    """One data step from a settled start with every fixture slice on one tap."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record, tstop = model.step_time(channel)
    params = {"n": n, "w": n if tap == "post" else 0, "vpd": f"{vpd:.6g}", "start": start,
              "step_bit": model.STEP_BIT, "tstop": f"{tstop * 1e12:.0f}p", "max_step": model.MAX_STEP}
    direction = "falling" if start else "rising"
    deck = folder / "read_step_run.sp"
    deck.write_text(wrapper(setting, f"Read model {tap} tap {direction} edge, {channel} channel", channel, params))
    (folder / "read_step.dat").unlink(missing_ok=True)
    corners.run(deck, folder)
    return read_step(folder / "read_step.dat", record, tstop)


def read_step(path, record, tstop):
    """Record offsets after the step, and the pad and amplifier output (outp - outn) on them."""
    waves = model.read_run(Path(path), ["v(pad)", "v(outp)", "v(outn)"], tstop)
    offsets = np.arange(0.0, record - 0.5e-12, 1e-12)
    moments = model.STEP_BIT * UI + offsets
    pad = np.interp(moments, waves["time"], waves["v(pad)"])
    amplifier = np.interp(moments, waves["time"], waves["v(outp)"] - waves["v(outn)"])
    return offsets, pad, amplifier


def crossing(time, volts, level, direction, label):
    found = measure.crossings(time, volts, level, direction)
    if found.size == 0:
        raise ReadModelError(f"the {label} never crosses {level * 1e3:.1f} mV")
    return float(found[0])


def amplifier_delays(pad_edges, amplifier_edges, level):
    """Delay from the pad's crossing of level to the amplifier output's zero crossing, rising and falling."""
    delays = {}
    for name, direction in (("rise", 1), ("fall", -1)):
        pad = getattr(pad_edges, f"main_{name}")
        out = getattr(amplifier_edges, f"main_{name}")
        start = crossing(pad_edges.time, pad, level, direction, f"pad's {name}")
        delays[name] = crossing(amplifier_edges.time, out, 0.0, direction, f"amplifier output's {name}") - start
    return delays


# Eye and its centre

def eye_of(edges, weight, ui=UI):
    return pda.worst_case(edges, weight, pda.eye_phases(edges, weight, ui), ui)


def centre(eye, noise=pda.NOISE_V_RMS, rj=pda.RJ_S_RMS, dj=pda.DJ_S, ui=UI):
    """VREF and sampling phase at the eye's centre, with the margins there.

    The phase is the centre of the eye's width at VREF, and VREF the middle of the vertical opening
    at that phase. Both are taken in turn from the largest opening until VREF moves less than
    CENTRE_TOLERANCE_V.
    """
    one = np.asarray(eye.worst_one, dtype=float)
    zero = np.asarray(eye.worst_zero, dtype=float)
    if one.size < 3 or one.size != zero.size or not np.all(np.isfinite(one)) or not np.all(np.isfinite(zero)):
        raise pda.PdaError("the eye is garbled")
    widest = int(np.argmax(one - zero))
    level = (one[widest] + zero[widest]) / 2

    # Alternate the two until they agree
    for _ in range(CENTRE_ROUNDS):
        found = pda.margins(eye, level, noise=noise, rj=rj, dj=dj, ui=ui)
        middle = (np.interp(found.sample_phase, eye.phase, one) + np.interp(found.sample_phase, eye.phase, zero)) / 2
        if abs(middle - level) < CENTRE_TOLERANCE_V:
            return Centre(float(middle), found.sample_phase, pda.margins(eye, middle, noise, rj, dj, ui))
        level = middle
    raise pda.PdaError(f"the eye's centre does not settle after {CENTRE_ROUNDS} rounds")


def read_weight(edges, weights, ui=UI):
    """The post-cursor weight whose eye has the best margin at its own centre; ties go to the lighter."""
    weights = list(weights)
    if not weights:
        raise pda.PdaError("no weights to search")
    found = []
    for weight in weights:
        eye = eye_of(edges, weight, ui)
        found.append((weight, eye, centre(eye, ui=ui)))
    return max(found, key=lambda item: (item[2].margins.score(), -item[0]))


def shrink(eye, middle, height=SHRUNK_HEIGHT_V, width_ui=SHRUNK_WIDTH_UI, ui=UI):
    """The eye scaled about middle's VREF and phase until its PDA height and width at its own centre
    are height and width_ui, with that centre.

    The scaled eye lies on a grid of a UI either side of middle's phase, so the error rate folds
    phases about it. Beyond the eye's own phases it takes their end values, where the eye is shut.
    """
    phase = np.asarray(eye.phase, dtype=float)
    one = np.asarray(eye.worst_one, dtype=float)
    zero = np.asarray(eye.worst_zero, dtype=float)
    if middle.margins.height_v <= 0 or middle.margins.width_s <= 0:
        raise pda.PdaError("a shut eye can't be scaled")
    if height <= 0 or width_ui <= 0:
        raise pda.PdaError(f"the eye can't be scaled to {height * 1e3:.1f} mV and {width_ui:.3f} UI")
    offsets = np.arange(-math.ceil(ui / SHRINK_STEP), math.ceil(ui / SHRINK_STEP) + 1) * SHRINK_STEP
    vertical, horizontal = height / middle.margins.height_v, width_ui * ui / middle.margins.width_s

    # Scale both ways until the height and width agree
    for _ in range(SHRINK_ROUNDS):
        source = middle.phase + offsets / horizontal
        scaled = pda.Eye(middle.phase + offsets, middle.vref + vertical * (np.interp(source, phase, one) - middle.vref),
                         middle.vref + vertical * (np.interp(source, phase, zero) - middle.vref))
        found = centre(scaled, ui=ui)
        height_ratio = found.margins.height_v / height
        width_ratio = found.margins.width_s / (width_ui * ui)
        if abs(height_ratio - 1) < SHRINK_TOLERANCE and abs(width_ratio - 1) < SHRINK_TOLERANCE:
            return scaled, found
        vertical /= height_ratio
        horizontal /= width_ratio
    raise pda.PdaError(f"the scaled eye does not reach {height * 1e3:.1f} mV and {width_ui:.3f} UI "
                       f"after {SHRINK_ROUNDS} rounds")


def strobe_crossings(edges, weight, ui=UI):
    """Time from the launch of a strobe edge to the differential crossing of DQS_t and DQS_c at the pads.

    The pair leaves as 1010 and 0101 through the data's own transmitter and channel. Only crossings
    whose every earlier edge lies within the edge record are kept, so they are those of the
    endless pattern.
    """
    count = 2 * (math.ceil(edges.duration / ui / 2) + STROBE_TAIL_BITS)
    bits = np.arange(count) % 2 == 0
    moments, true = pda.pattern_waveform(edges, bits.astype(int), weight, 0.0, ui)
    _, complement = pda.pattern_waveform(edges, (~bits).astype(int), weight, 0.0, ui)
    difference = true - complement
    expected = pda.arrival(edges, weight)
    found = {}
    for name, direction in (("rise", 1), ("fall", -1)):
        times = measure.crossings(moments, difference, 0.0, direction)
        launches = np.round((times - expected) / ui)
        steady = launches * ui > edges.duration
        if np.count_nonzero(steady) < 2:
            raise ReadModelError(f"the strobe pattern has no steady {name} crossing")
        offsets = times[steady] - launches[steady] * ui
        if np.ptp(offsets) > 0.1e-12:
            raise ReadModelError(f"the strobe's steady {name} crossings spread over {np.ptp(offsets) * 1e12:.2f} ps")
        found[name] = float(np.mean(offsets))
    return found


# Tables of the other blocks

def vref_levels(values, vdd):
    """VREF at each of the 64 codes, checked."""
    try:
        levels = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ReadModelError("the VREF table is not numeric") from None
    if levels.shape != (VREF_CODES,) or not np.all(np.isfinite(levels)):
        raise ReadModelError(f"the VREF table must hold {VREF_CODES} numbers, got shape {levels.shape}")
    if levels.min() <= 0 or levels.max() > vdd:
        raise ReadModelError(f"the VREF table runs {levels.min():.4f} to {levels.max():.4f} V, outside 0 to VDDQ")
    return levels


def strobe_delay_table(values):
    """Strobe delay from the amplifier's input crossing to the slicer clock at every code, both edges."""
    if not isinstance(values, dict) or set(values) != set(EDGE_NAMES):
        raise ReadModelError("the strobe delay table must hold exactly rise and fall")
    delays = {}
    for name in EDGE_NAMES:
        try:
            delays[name] = np.asarray(values[name], dtype=float)
        except (TypeError, ValueError):
            raise ReadModelError(f"the strobe delays of the {name} edge are not numeric") from None
        if delays[name].ndim != 1 or delays[name].size < FEWEST_DELAY_CODES or not np.all(np.isfinite(delays[name])):
            raise ReadModelError(f"the strobe delays of the {name} edge must be {FEWEST_DELAY_CODES} numbers or more")
        if delays[name].min() <= 0 or delays[name].max() > 2e-9:
            raise ReadModelError(f"the strobe delays of the {name} edge run {delays[name].min() * 1e12:.1f} to "
                                 f"{delays[name].max() * 1e12:.1f} ps")
    if delays["rise"].size != delays["fall"].size:
        raise ReadModelError(f"the strobe delays hold {delays['rise'].size} rising and {delays['fall'].size} falling codes")
    return delays


def vref_settling(setting, folder):
    """The VREF generator's slowest one-code time constant in seconds, from its own settling deck."""
    folder = vref.checked(setting, folder)
    log = vref.run_deck(setting, folder, vref.SETTLE_DECK, "VREF generator settling", vref.SETTLE_DATA)
    figures = vref.settling_figures(vref.read_settling(folder / vref.SETTLE_DATA, setting.vdd))
    return {"tau_s": figures["tau_step_ns"] * 1e-9, "cpu_s": log.cpu_seconds}


# Codes

def sample_phases(strobe, delays, amplifier_delay):
    """Sampling instant of each strobe edge at every delay code, referred to the data pad and its bit's launch."""
    return {name: strobe[name] + delays[name] - amplifier_delay for name in EDGE_NAMES}


def vref_code(levels, target):
    """The code whose level is nearest target; ties go to the lower code."""
    return int(np.argmin(np.abs(np.asarray(levels) - target)))


def delay_code(phases, target, ui=UI):
    """The code whose worse strobe edge samples nearest target, modulo a UI; then the better edge, then lower."""
    distance = {name: np.abs(wrap(phases[name] - target, ui)) for name in EDGE_NAMES}
    worse = np.maximum(distance["rise"], distance["fall"])
    total = distance["rise"] + distance["fall"]
    order = np.lexsort((np.arange(worse.size), np.round(total / 1e-15), np.round(worse / 1e-15)))
    return int(order[0])


# Error rate

def error_rate(result, vref_code, delay_code, channel=None):
    """Bit error ratio of a VREF code and a strobe delay code, both strobe edges together."""
    channel = channel or next(iter(result.eyes))
    tables = result.tables[channel]
    last = len(tables["strobe_delays"]["rise"]) - 1
    if not 0 <= vref_code < VREF_CODES or not 0 <= delay_code <= last:
        raise ReadModelError(f"codes {vref_code} and {delay_code} are outside 0 to {VREF_CODES - 1} and 0 to {last}")
    _, eye, _ = result.eyes[channel]
    phases = [tables["sample_phases"][name][delay_code] for name in EDGE_NAMES]
    rates = bit_error_rate(eye, [tables["vref_levels"][vref_code]], phases)
    return float(rates.mean())


def error_table(eye, levels, phases):
    """Bit error ratio at every VREF code (rows) and delay code (columns), both strobe edges together."""
    rates = [bit_error_rate(eye, levels, phases[name]) for name in EDGE_NAMES]
    return (rates[0] + rates[1]) / 2


def passing_runs(rates, limit=PASSING_RATE):
    """First and last code of every run of consecutive codes whose rate is below limit."""
    return pda.open_runs(np.asarray(rates, dtype=float) < limit)


def runs_text(runs):
    return ", ".join(f"{first} to {last}" for first, last in runs) or "none"


# Errors tables

def errors_content(corner, vdd, channel, codes, levels, rates, middle, phases, tau):
    """One channel's errors table as the logic bench and the read bench read it, rounded as it is written."""
    return {
        "corner": corner,
        "channel": channel,
        "vdd": float(vdd),
        "weight_read": int(codes["weight_read"]),
        "vref_code": int(codes["vref_code"]),
        "delay_code": int(codes["delay_code"]),
        "vref_v": [round(float(level), 5) for level in levels],
        "ber": [[float(f"{rate:.3g}") for rate in row] for row in rates],
        "vref_centre_v": round(float(middle.vref), 5),
        "phase_centre_ps": round(float(middle.phase) * 1e12, 2),
        "pda_height_mv": round(float(middle.margins.height_v) * 1e3, 2),
        "pda_width_ui": round(float(middle.margins.width_s) / UI, 4),
        "sample_phase_ps": {name: [round(float(value) * 1e12, 2) for value in phases[name]] for name in EDGE_NAMES},
        "vref_tau_ns": round(float(tau) * 1e9, 2),
    }


def check_errors(content, label="the errors table"):
    """The table, after checking that every key is there with its shape and its codes in range."""
    if not isinstance(content, dict):
        raise ReadModelError(f"{label} is not a JSON object")
    missing = [key for key in ERRORS_KEYS if key not in content]
    if missing:
        raise ReadModelError(f"{label} lacks {', '.join(missing)}")

    # Check the numbers and their shapes
    try:
        levels = np.asarray(content["vref_v"], dtype=float)
        rates = np.asarray(content["ber"], dtype=float)
        sample = content["sample_phase_ps"]
        phases = {name: np.asarray(sample[name], dtype=float) for name in EDGE_NAMES}
        scalars = [float(content[key]) for key in ("vdd", "vref_centre_v", "phase_centre_ps", "pda_height_mv",
                                                   "pda_width_ui", "vref_tau_ns")]
    except (TypeError, ValueError, KeyError):
        raise ReadModelError(f"{label} holds a ragged list, a value that is not a number, or a strobe edge "
                             "too few") from None
    if levels.shape != (VREF_CODES,):
        raise ReadModelError(f"{label} has vref_v of shape {levels.shape}, not {VREF_CODES} levels")
    if rates.ndim != 2 or rates.shape[0] != VREF_CODES or rates.shape[1] < FEWEST_DELAY_CODES:
        raise ReadModelError(f"{label} has ber of shape {rates.shape}, not {VREF_CODES} rows of delay codes")
    for name in EDGE_NAMES:
        if phases[name].shape != (rates.shape[1],):
            raise ReadModelError(f"{label} has {phases[name].size} {name} sampling phases for {rates.shape[1]} "
                                 "delay codes")
    if not all(np.all(np.isfinite(values)) for values in (levels, rates, *phases.values(), scalars)):
        raise ReadModelError(f"{label} holds a value that is not finite")
    if rates.min() < 0 or rates.max() > LARGEST_RATE:
        raise ReadModelError(f"{label} holds error ratios from {rates.min():.3g} to {rates.max():.3g}")
    if min(scalars[3:]) <= 0:
        raise ReadModelError(f"{label} gives an eye or time constant that is not positive")

    # Check the codes
    for key, count in (("weight_read", None), ("vref_code", VREF_CODES), ("delay_code", rates.shape[1])):
        value = content[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0 or (count and value >= count):
            raise ReadModelError(f"{label} has {key} {value!r}")
    return content


def read_errors(path):
    """An errors table from its file, checked."""
    path = Path(path)
    if not path.is_file():
        raise ReadModelError(f"errors table {path} is missing")
    try:
        content = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise ReadModelError(f"errors table {path} is garbled: {error}") from None
    return check_errors(content, f"errors table {path}")


def write_errors(path, content, generator=None):
    """Write a checked table, with a generator line first for a committed copy."""
    check_errors(content)
    if generator is not None:
        content = {"generator": generator, **content}
    Path(path).write_text(json.dumps(content, indent=None, separators=(",", ":")) + "\n")


# Run

def run(setting, folder, channels=("8db",), workers=WORKERS):
    """Read model at one corner: codes from the logic on the write model, step runs, read eye and read codes."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    channels = tuple(channels)
    unknown = [channel for channel in channels if channel not in model.CHANNELS]
    if not channels or unknown:
        raise ReadModelError(f"channels must be among {', '.join(model.CHANNELS)}, got {channels}")
    begun = model.total_cpu()
    bench_vref = VREF_RATIO * setting.vdd

    # Find the lane's codes and the fixture's VPD
    cpu = {"calibration": model.child_cpu()}
    found = model.calibrate(setting, folder, "read model", workers)
    zq_code, trim, clamp = found.zq_code, found.trim, found.clamp
    vpd = bias_operating_point(setting, folder, trim)["vpd"]
    print(f"read model: step runs at n = {zq_code}, VPD {vpd:.4f} V, {workers} runs at a time", flush=True)

    # Run the steps beside the VREF table and settling
    started, cpu["steps"] = time.monotonic(), model.child_cpu()
    keys = [(channel, tap, start) for channel in channels for tap in ("main", "post") for start in (0, 1)]
    calls = [(dc.timed, f"read model: step run {channel} {tap} {start}", run_step, setting,
              folder / f"step_{channel}_{tap}_{start}", channel, tap, start, zq_code, vpd)
             for channel, tap, start in keys]
    calls.append((dc.timed, "read model: VREF table", vref.table, setting, folder / "vref"))
    calls.append((dc.timed, "read model: VREF settling", vref_settling, setting, folder / "vref_settle"))
    *records, levels, settling = dc.side_by_side(calls, workers)
    steps = dict(zip(keys, records))
    levels = vref_levels(levels, setting.vdd)
    vref_tau = settling["tau_s"]
    if not 0 < vref_tau < 1e-6:
        raise ReadModelError(f"the VREF generator's one-code time constant is {vref_tau * 1e9:.3g} ns")
    print(f"read model: step runs and VREF table {time.monotonic() - started:.0f} s, "
          f"{model.child_cpu() - cpu['steps']:.0f} CPU-s; VREF one-code time constant {vref_tau * 1e9:.2f} ns",
          flush=True)

    # Take the strobe delays alone, because their bench already runs two decks at a time
    started, cpu["delays"] = time.monotonic(), model.child_cpu()
    delays = strobe_delay_table(dc.timed("read model: strobe delays", rx_delay.strobe_delays, setting, folder / "rx_delay"))
    cpu["end"] = model.child_cpu()
    print(f"read model: VREF {levels[0]:.4f} to {levels[-1]:.4f} V, strobe delay {delays['rise'][0] * 1e12:.1f} to "
          f"{delays['rise'][-1] * 1e12:.1f} ps rising, {delays['fall'][0] * 1e12:.1f} to "
          f"{delays['fall'][-1] * 1e12:.1f} ps falling, {time.monotonic() - started:.0f} s and "
          f"{cpu['end'] - cpu['delays']:.0f} CPU-s for the delays", flush=True)

    figures, codes, edges, eyes, tables = {}, {}, {}, {}, {}
    for channel in channels:
        suffix = "" if channel == channels[0] else f"_{channel}"

        # Continue the edges at the pad and at the amplifier output
        pad_records = {(tap, start): steps[(channel, tap, start)][:2] for tap in ("main", "post") for start in (0, 1)}
        amplifier_records = {(tap, start): (steps[(channel, tap, start)][0], steps[(channel, tap, start)][2])
                             for tap in ("main", "post") for start in (0, 1)}
        pad_edges, settle, tau = model.channel_edges(pad_records, zq_code, channel)
        amplifier_edges, _, _ = model.channel_edges(amplifier_records, zq_code, channel)
        edges[channel] = {"pad": pad_edges, "amplifier": amplifier_edges}
        amplifier = amplifier_delays(pad_edges, amplifier_edges, bench_vref)
        amplifier_delay = (amplifier["rise"] + amplifier["fall"]) / 2
        print(f"read model: {channel} pad levels {pad_edges.main_rise[0]:.4f} and {pad_edges.main_fall[0]:.4f} V, "
              f"record ends {settle * 1e3:.1f} mV from the final level, tail tau up to {tau * 1e9:.2f} ns, "
              f"amplifier delay {amplifier['rise'] * 1e12:.1f} ps rising, {amplifier['fall'] * 1e12:.1f} ps falling",
              flush=True)

        # Find the read eye, its weight and its centre
        weight, eye, middle = read_weight(pad_edges, range(0, clamp + 1))
        eyes[channel] = (weight, eye, middle)
        margins = middle.margins
        print(f"read model: {channel} weight {weight}, centre {middle.vref:.4f} V at {middle.phase * 1e12:.1f} ps, "
              f"PDA height {margins.height_v * 1e3:.1f} mV, width {margins.width_s * 1e12:.1f} ps, margins "
              f"{margins.voltage_v * 1e3:.1f} mV and {margins.timing_ui:.3f} UI", flush=True)

        # Choose the read bench's codes
        strobe = strobe_crossings(pad_edges, weight)
        phases = sample_phases(strobe, delays, amplifier_delay)
        chosen_vref = vref_code(levels, middle.vref)
        chosen_delay = delay_code(phases, middle.phase)
        misses = {name: float(wrap(phases[name][chosen_delay] - middle.phase)) for name in EDGE_NAMES}
        print(f"read model: {channel} strobe crossing {strobe['rise'] * 1e12:.1f} ps rising, "
              f"{strobe['fall'] * 1e12:.1f} ps falling after launch; vref_code {chosen_vref} "
              f"({levels[chosen_vref]:.4f} V), delay_code {chosen_delay} samples {misses['rise'] * 1e12:+.1f} ps and "
              f"{misses['fall'] * 1e12:+.1f} ps from the centre", flush=True)
        tables[channel] = {"vref_levels": levels, "strobe_delays": delays, "strobe_crossings": strobe,
                           "sample_phases": phases, "amplifier_delays": amplifier}

        # Write the errors of every pair of codes for the logic bench
        rates = error_table(eye, levels, phases)
        channel_codes = {"weight_read": weight, "vref_code": chosen_vref, "delay_code": chosen_delay}
        content = errors_content(setting.name, setting.vdd, channel, channel_codes, levels, rates, middle, phases,
                                 vref_tau)
        path = folder / ERRORS_FILE.format(channel=channel)
        write_errors(path, content)
        tables[channel].update({"error_rates": rates, "codes": channel_codes, "errors": content})
        print(f"read model: {channel} errors of every code pair in {path}, {rates[chosen_vref, chosen_delay]:.3g} "
              f"at the chosen codes; passing delay codes at VREF code {VREF_START_CODE}: "
              f"{runs_text(passing_runs(rates[VREF_START_CODE]))}", flush=True)

        # Shrink the ss eye to the read rows' limits
        if setting.name == SHRUNK_CORNER and channel == SHRUNK_CHANNEL:
            shrunk_eye, shrunk = shrink(eye, middle)
            shrunk_rates = error_table(shrunk_eye, levels, phases)
            shrunk_codes = {"weight_read": weight, "vref_code": vref_code(levels, shrunk.vref),
                            "delay_code": delay_code(phases, shrunk.phase)}
            content = errors_content(setting.name, setting.vdd, channel, shrunk_codes, levels, shrunk_rates, shrunk,
                                     phases, vref_tau)
            path = folder / f"read_errors_{channel}_shrunk.json"
            write_errors(path, content)
            tables[channel]["shrunk"] = content
            print(f"read model: {channel} eye shrunk to {shrunk.margins.height_v * 1e3:.1f} mV and "
                  f"{shrunk.margins.width_s / UI:.3f} UI, centre {shrunk.vref:.4f} V at {shrunk.phase * 1e12:.1f} ps, "
                  f"codes {shrunk_codes['vref_code']} and {shrunk_codes['delay_code']}, in {path}; passing delay codes "
                  f"at VREF code {VREF_START_CODE}: {runs_text(passing_runs(shrunk_rates[VREF_START_CODE]))}",
                  flush=True)

        figures.update({
            f"margin_read{suffix}_mv": margins.voltage_v * 1e3,
            f"margin_read{suffix}_ui": margins.timing_ui,
            f"pda_height_read{suffix}_mv": margins.height_v * 1e3,
            f"pda_width_read{suffix}_ui": margins.width_s / UI,
            f"vref_centre{suffix}_v": middle.vref,
            f"phase_centre{suffix}_ps": middle.phase * 1e12,
            f"amp_delay_rise{suffix}_ps": amplifier["rise"] * 1e12,
            f"amp_delay_fall{suffix}_ps": amplifier["fall"] * 1e12,
            f"strobe_crossing{suffix}_ps": (strobe["rise"] + strobe["fall"]) / 2 * 1e12,
            f"sample_error_rise{suffix}_ps": misses["rise"] * 1e12,
            f"sample_error_fall{suffix}_ps": misses["fall"] * 1e12,
            f"vref_error{suffix}_mv": (levels[chosen_vref] - middle.vref) * 1e3,
            f"delay_error{suffix}_ui": max(abs(miss) for miss in misses.values()) / UI,
            f"vref_error{suffix}_pct": abs(levels[chosen_vref] - middle.vref) / margins.height_v * 100,
            f"weight_read{suffix}": weight,
            f"vref_code{suffix}": chosen_vref,
            f"delay_code{suffix}": chosen_delay,
            f"ber_chosen{suffix}": float(rates[chosen_vref, chosen_delay]),
        })
        if not suffix:
            codes = {"zq_code": zq_code, "trim": trim, **channel_codes}

    figures.update({"zq_code": zq_code, "trim": trim, "weight_clamp": clamp, "vpd_v": vpd,
                    "vref_tau_ns": vref_tau * 1e9, "cpu_calibration_s": cpu["steps"] - cpu["calibration"],
                    "cpu_steps_s": cpu["delays"] - cpu["steps"],
                    "cpu_delays_s": cpu["end"] - cpu["delays"], "cpu_s": model.total_cpu() - begun})
    return ReadModel(codes, figures, edges, eyes, tables, found)


def failures(figures):
    """Missed limits of the chosen codes, on every channel."""
    missed = []
    for name, value in figures.items():
        if name.startswith("delay_error") and name.endswith("_ui") and value > DELAY_ERROR_UI:
            missed.append(f"{name} {value:.3f} is above {DELAY_ERROR_UI}")
        if name.startswith("vref_error") and name.endswith("_pct") and value > VREF_ERROR_PCT:
            missed.append(f"{name} {value:.2f} is above {VREF_ERROR_PCT}")
    return missed


# Plot

def plot_scan(result, channel, corner_name, path, run_caption):
    weight, eye, middle = result.eyes[channel]
    tables = result.tables[channel]
    codes = tables["codes"]
    threshold = tables["vref_levels"][codes["vref_code"]]
    figure, scan, tub = model.draw_scan(eye, middle.phase, threshold, pda.NOISE_V_RMS, pda.RJ_S_RMS, pda.DJ_S,
                                        "VREF (V)")
    scan.plot([0.0], [middle.vref], marker="+", color="black", markersize=10, linestyle="none", label="eye centre")
    scan.axhline(threshold, color="tab:purple", linewidth=0.8, label=f"vref_code {codes['vref_code']}")

    # Mark both strobe edges at the chosen delay code
    for name, style in (("rise", "--"), ("fall", ":")):
        offset = float(wrap(tables["sample_phases"][name][codes["delay_code"]] - middle.phase)) / UI
        scan.axvline(offset, color="tab:purple", linewidth=0.8, linestyle=style,
                     label=f"delay_code {codes['delay_code']}, {name} strobe")
        tub.axvline(offset, color="tab:purple", linewidth=0.8, linestyle=style)
    scan.legend(loc="lower left", fontsize=7)
    tub.set_xlabel("sampling phase from the eye centre (UI)")
    tub.set_title(f"Bathtub at vref_code {codes['vref_code']}", fontsize=9)
    scan.set_title(f"Read error rate, {channel[0]} dB channel, w = {weight}, {corner_name}\n"
                   f"{model.assumed(pda.NOISE_V_RMS, pda.RJ_S_RMS, pda.DJ_S)}", fontsize=9)
    caption.draw(figure, run_caption)
    figure.savefig(path)


def generator(arguments, commit, corner_name):
    """How a committed table was made: the command, the tree's commit and the corner."""
    command = " ".join(["python -m bulrush.read_model", *(shlex.quote(argument) for argument in arguments)])
    if commit != caption.UNCOMMITTED and commit == caption.tree_commit():
        origin = f"commit {commit}"
    else:
        try:
            origin = f"uncommitted tree on {caption.git(ROOT, 'rev-parse', '--short', 'HEAD')}"
        except (OSError, subprocess.CalledProcessError):
            origin = "uncommitted tree"
    return f"{command}, {origin}, corner {corner_name}"


def write_tables(result, folder, text):
    """Committed copies of every channel's table, and of the shrunk eye's where there is one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for channel, tables in result.tables.items():
        corner_name = tables["errors"]["corner"]
        for key, name in (("errors", TABLE_FILE), ("shrunk", SHRUNK_FILE)):
            if key in tables:
                path = folder / name.format(corner=corner_name, channel=channel)
                write_errors(path, tables[key], text)
                written.append(path)
    return written


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Edge-response model of the read path at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted({**corners.CORNERS, **corners.CROSSINGS}),
                        help="hand-run corner or crossing without signoff")
    parser.add_argument("--folder", help="hand-run folder (default build/read_model/CORNER)")
    parser.add_argument("--channels", default="8db", help="channels, comma-separated (8db, 3db)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--plot", help="write read_scan_CHANNEL.png into this folder")
    parser.add_argument("--wscale", type=float, default=1.0, help="wire-load scale of a hand run")
    parser.add_argument("--tables", help="write the committed copies read_errors_CORNER_CHANNEL.json into this folder")
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    options = parser.parse_args(arguments)
    corners.background()
    setting = corners.from_environment("read_model", options.corner, folder=options.folder, wscale=options.wscale)
    commit = caption.tree_commit()
    channels = tuple(channel.strip() for channel in options.channels.split(","))
    try:
        result = run(setting, setting.folder, channels, options.workers)
        if options.plot:
            folder = Path(options.plot)
            folder.mkdir(parents=True, exist_ok=True)
            run_caption = caption.text(commit, setting.name, "model")
            for channel in channels:
                plot_scan(result, channel, setting.name, folder / f"read_scan_{channel}.png", run_caption)
            print(f"read model: plots in {folder}", flush=True)
        if options.tables:
            written = write_tables(result, options.tables, generator(arguments, commit, setting.name))
            print(f"read model: tables {', '.join(path.name for path in written)} in {options.tables}", flush=True)
    except (SimulationError, measure.MeasureError, pda.PdaError, training.TrainingError, model.ModelError,
            ReadModelError, comparators.TableError, TimingError) as error:
        print(f"read model: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    missed = failures(result.figures)
    for text in missed:
        print(f"read model: FAILED: {text}", file=sys.stderr, flush=True)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
