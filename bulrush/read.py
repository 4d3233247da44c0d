"""Read bench on transistors"""

import argparse
import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

from bulrush import corner as corners
from bulrush import caption, measure, receiver
from bulrush.corner import ROOT, SimulationError
from bulrush.decks import CHANNELS, bias_operating_point, channel_shift, channel_subcircuit, decibels, front_file

UI = 78.125e-12
DECK = ROOT / "bench" / "read.sp"
START_DECK = ROOT / "bench" / "read_start.sp"
STIMULUS = "read_stimulus.sp"
START = "read_start.ic"
WAVES = "read.dat"

# Each phase crosses VDD/2 6 ps after its slot, and each stream changes 1.5 UI before its
# window opens, as the 8:4 mux's retiming does
PHASE_LEAD = 6e-12
STREAM_LEAD = 1.5 * UI
EDGE = 15e-12

# Ones in front of PRBS7, so the pad idles high as a terminated read bus does. The strobe reaches
# the pad with the first idle bit and its slicer clocks hold their period within 0.3 ps from
# the fourth edge on, before PRBS7 arrives.
IDLE_BITS = 8

# From a window opening at the fixture to the same bit's crossing at the pad: the 4:1 mux, the
# predrivers, the slices and the 8 dB channel. Another channel's own value differs from it by the
# difference of their line delays.
LAUNCH_TO_PAD = 1.6e-9

# PRBS7 bits that reach the pad before the first compared bit, so its eye holds no idle ones. At
# tt and ss, 254-bit eyes that began 8 to 12 UI after LAUNCH_TO_PAD agreed exactly, and those that
# began at 4 or 6 UI were 4.6 and 6.5 mV lower; at ff they agreed from 6 UI on. The check after
# the run finds the pad's first toggle, at PRBS7's first bit, in the eight UI from HISTORY_MIN
# before the first compared bit, which proves at least 7.5 bits.
HISTORY = 10
HISTORY_MIN = 16
LONGEST_RUN = 7

# Compared bits, two above the 254 the specification asks, and the UIs after them that the last
# decision needs. A decision's clock edge comes an amplifier delay after its bit at the pad,
# however long the strobe path, so the run ends a read and a UI after the last bit, and the
# first COMPARED_BITS decisions are kept wherever the slicer clocks fall.
COMPARED_BITS = 256
TAIL = 2

# Maximum time step, 1.5 ps at every corner. At ff both 2 ps and 1.75 ps collapsed the step to
# about 2e-24 s on pad_dq, near 1.57 and 2.31 ns. At tt and ss the slicers' sampling instant moves
# by about 0.5 ps for each ps of step, and 2 ps raised the delay error by 0.005 and 0.0035 UI
# against 1.5 ps, more than 1.5 ps differs from 1 ps (0.004 and 0.003 UI).
MAX_STEP = 1.5e-12

# A slicer is read 1.5 UI after its clock rises: after its slowest decision, before its next one
READ_AFTER = 1.5 * UI

# Read model runs at once: its four step runs and the two block tables
MODEL_WORKERS = 6

# The other seven DQs' pads sit this far above the VREF code's level
OTHER_PAD_ABOVE = 0.05

# Nodes that the start's operating point must give, and the groups whose nodes are started there
START_NEEDED = ("vref", "amp_dq_p", "amp_dq_n", "other_p", "other_n", "xamp_dq.tail", "xamp_other.tail",
                "xvref.node5_0", "xvref.node5_1", "xvref.code5_t", "xvref.tap63")
START_GROUPS = ("xvref", "xamp_dq", "xamp_other")
START_NODES = ("vref", "amp_dq_p", "amp_dq_n", "other_dq", "other_p", "other_n")

# Starts of the VREF generator, and how near its operating point vref must be 2 ns on
START_ATTEMPTS = 4
START_TOLERANCE = 0.05e-3

# Training figures printed beside the trained codes
TRAINED_FIGURES = ("window_first", "window_last", "window_at_end", "vref_low", "vref_high", "train_word_clocks")

# VREF drift is the mean over this many UI at the end of the compare window less that at its start
DRIFT_SPAN = 32

SAVED = ["v(pad_dq)", "v(pad_st)", "v(pad_sc)", "v(vref)", "v(amp_dq_p)", "v(amp_dq_n)", "v(ck)", "v(ckb)",
         "v(q_rise)", "v(q_fall)"]
CURRENTS = ["i(vq_term_dq)", "i(vq_term_strobe)", "i(vq_vref)", "i(vd_amp_dq)", "i(vd_slicers)", "i(vd_strobe)",
            "i(vd_other_amp)", "i(vd_other_slicers)"]

# Supply currents of each read-side block and the share of each that one DQ's bits carry. The
# strobe path, both strobe pins' terminations and the VREF generator serve all eight DQs.
PINS = 8
ENERGY_SHARES = {
    "termination": (("i(vq_term_dq)", 1.0),),
    "amplifier": (("i(vd_amp_dq)", 1.0),),
    "slicers": (("i(vd_slicers)", 1.0),),
    "strobe": (("i(vd_strobe)", 1.0 / PINS), ("i(vq_term_strobe)", 1.0 / PINS)),
    "vref": (("i(vq_vref)", 1.0 / PINS),),
}
OTHER_SUPPLIES = ("i(vd_other_amp)", "i(vd_other_slicers)")
OTHER_PINS = 7
CODE_NAMES = ("zq_code", "trim", "weight_read", "vref_code", "delay_code")
SLICER_NAMES = ("rise", "fall")
VREF_BITS = 6
DELAY_BITS = 6


class ReadError(RuntimeError):
    pass


# Stimulus

def sent_bits(count):
    """Idle ones, then PRBS7 from its seed, count bits in all."""
    if count <= IDLE_BITS:
        raise ReadError(f"a run of {count} bits holds no PRBS7 after {IDLE_BITS} idle bits")
    pattern = measure.prbs7(127)
    return np.concatenate((np.ones(IDLE_BITS, dtype=np.uint8), np.resize(pattern, count - IDLE_BITS)))


def stimulus(bits, vdd):
    """Subckt read_streams: four PWL sources, stream k carrying bits k, k + 4, ... of bits.

    Bit j goes out in window j mod 4, which opens PHASE_LEAD after j UI, and its stream moves
    STREAM_LEAD before that with an EDGE-long ramp.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 8 or not np.all((bits == 0) | (bits == 1)):
        raise ReadError("the stimulus needs at least eight bits of 0 and 1")
    lines = ["* DQ streams of one read run, written by bulrush.read", ".subckt read_streams q0 q1 q2 q3 vss"]
    for stream in range(4):
        own = bits[stream::4]
        points = [(0.0, own[0])]
        for index in np.flatnonzero(np.diff(own)) + 1:
            change = (4 * index + stream) * UI + PHASE_LEAD - STREAM_LEAD
            points += [(change, own[index - 1]), (change + EDGE, own[index])]
        values = " ".join(f"{instant * 1e12:.3f}p {level * vdd:.6g}" for instant, level in points)
        lines.append(f"Vq{stream} q{stream} vss pwl({values})")
    lines.append(".ends read_streams")
    return "\n".join(lines) + "\n"


def code_bits(prefix, code, width):
    if not 0 <= code < 1 << width:
        raise ReadError(f"{prefix} code {code} is outside 0 to {(1 << width) - 1}")
    return {f"{prefix}_b{index}": code >> index & 1 for index in range(width)}


def vref_nominal(code, vdd):
    """VREF of a code on the generator's string, 0.50 to 0.95 of VDDQ in 63 steps."""
    return vdd * (0.50 + 0.45 * code / ((1 << VREF_BITS) - 1))


# Channel

def launch_to_pad(channel):
    """LAUNCH_TO_PAD on a channel, moved by the difference of its line delay from the 8 dB channel's."""
    return LAUNCH_TO_PAD + channel_shift(channel)


# Decisions

def decisions(time, ck, ckb, q_rise, q_fall, vdd, start, stop):
    """Slicer decisions in time order: the rising VDD/2 crossings of ck and ckb from start, each read
    READ_AFTER later from its own slicer (q_rise on ck, q_fall on ckb), up to those read before stop.

    Returns the clock instants, the bits and the slicer of each (0 rising, 1 falling). The two
    clocks must take turns.
    """
    edges = sorted([(instant, 0) for instant in measure.crossings(time, ck, vdd / 2, +1)]
                   + [(instant, 1) for instant in measure.crossings(time, ckb, vdd / 2, +1)])
    edges = [(instant, slicer) for instant, slicer in edges if start <= instant and instant + READ_AFTER <= stop]
    if len(edges) < 2:
        raise measure.MeasureError("the slicer clocks have fewer than two rising edges in the compared window")
    instants = np.array([instant for instant, _ in edges])
    slicers = np.array([slicer for _, slicer in edges], dtype=np.uint8)
    if np.any(slicers[1:] == slicers[:-1]):
        where = instants[int(np.argmax(slicers[1:] == slicers[:-1])) + 1]
        raise measure.MeasureError(f"the slicer clocks do not take turns at {where * 1e9:.3f} ns")
    outputs = (q_rise, q_fall)
    bits = np.array([np.interp(instant + READ_AFTER, time, outputs[slicer]) > vdd / 2
                     for instant, slicer in edges], dtype=np.uint8)
    return instants, bits, slicers


def amplifier_delay(time, pad, vref, output, start, stop):
    """Mean delay from the pad's VREF crossings to the same-direction zero crossings of the DQ
    amplifier's differential output, over rising and falling edges, each the median of its own."""
    delays = []
    for direction, label in ((+1, "rising"), (-1, "falling")):
        inputs = measure.crossings(time, pad - vref, 0.0, direction)
        outputs = measure.crossings(time, output, 0.0, direction)
        inputs = inputs[(inputs >= start) & (inputs <= stop)]
        found = []
        for instant in inputs:
            later = outputs[(outputs >= instant) & (outputs < instant + UI / 2)]
            if later.size:
                found.append(later[0] - instant)
        if len(found) < max(4, inputs.size // 2):
            raise measure.MeasureError(f"the DQ amplifier's output follows {len(found)} of {inputs.size} {label} "
                                       f"pad crossings within half a UI, so it is inverted, dead or slow")
        delays.append(float(np.median(found)))
    return (delays[0] + delays[1]) / 2, delays


# Pad eye

def bit_grid(time, pad, vref, start, stop):
    """Phase of the pad's bit centres: half a UI after the circular mean of its VREF crossings."""
    crossings = measure.crossings(time, pad, vref, 0)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 8:
        raise measure.MeasureError(f"the pad crosses VREF {crossings.size} times in the compared window")
    phase = np.angle(np.mean(np.exp(2j * np.pi * crossings / UI))) / (2 * np.pi) * UI
    return (phase + UI / 2) % UI


def opening(time, volts, centres, bits, offset):
    """Lowest one and highest zero of the eye sampled at centres + offset."""
    samples = np.interp(np.asarray(centres) + offset, time, volts)
    ones = np.asarray(bits) == 1
    return float(samples[ones].min()), float(samples[~ones].max())


def open_window(time, volts, centres, bits, vref, steps=129):
    """Start and end, from the centres, of the run of offsets around zero where every one lies above
    vref and every zero below; the run nearest zero when zero itself is closed."""
    offsets = np.linspace(-UI, UI, steps)
    margin = np.array([min(low - vref, vref - high)
                       for low, high in (opening(time, volts, centres, bits, offset) for offset in offsets)])
    open_runs, index = [], 0
    while index < steps:
        if margin[index] > 0:
            first = index
            while index + 1 < steps and margin[index + 1] > 0:
                index += 1
            open_runs.append((first, index))
        index += 1
    if not open_runs:
        raise measure.MeasureError("the pad eye is closed at every offset within a UI")
    first, last = min(open_runs, key=lambda run: 0 if offsets[run[0]] <= 0 <= offsets[run[1]]
                      else min(abs(offsets[run[0]]), abs(offsets[run[1]])))

    # Interpolate both edges
    begin, end = offsets[first], offsets[last]
    step = offsets[1] - offsets[0]
    if first > 0:
        begin -= step * margin[first] / (margin[first] - margin[first - 1])
    if last + 1 < steps:
        end += step * margin[last] / (margin[last] - margin[last + 1])
    return float(begin), float(end)


def wrap(offset):
    """An offset folded into half a UI either side of zero."""
    return (offset + UI / 2) % UI - UI / 2


def slicer_errors(time, pad, centres, sent, offsets, vref):
    """Delay error in UI and VREF error in percent of the worse slicer, each slicer sampling the pad
    at its own offset from the bit centres, and each slicer's middle of the opening there.

    The VREF error is the distance of vref from the middle of the pad eye's opening at the
    slicer's offset, in percent of that opening.
    """
    delay_errors, vref_errors, middles = [], [], {}
    for name in SLICER_NAMES:
        offset = offsets[name]
        if not np.isfinite(offset) or not np.isfinite(vref):
            raise measure.MeasureError(f"the {name} slicer's offset {offset} or VREF {vref} is not a number")
        low, high = opening(time, pad, centres, sent, offset)
        if low <= high:
            raise measure.MeasureError(f"the pad eye is closed at the {name} slicer's sampling instant "
                                       f"({offset * 1e12:+.1f} ps)")
        middles[name] = (low + high) / 2
        delay_errors.append(abs(offset) / UI)
        vref_errors.append(abs(vref - middles[name]) / (low - high) * 100)
    return max(delay_errors), max(vref_errors), middles


def read_figures(time, pad, vref, instants, slicers, sent, amplifier):
    """Pad eye at its bit centres, and each slicer's sampling instant and VREF against that eye.

    instants are the slicer clocks' rising crossings, one a bit, and the sampling instant at the
    pad is amplifier earlier. The eye is taken on a grid of whole UIs at the pad's own bit
    phase, moved to the middle of its open width, and each decision is matched with the grid
    centre nearest its instant. The delay error is the worse slicer's mean offset from the
    centres, and the VREF error the worse slicer's, from slicer_errors at that mean offset.
    """
    sampled = np.asarray(instants) - amplifier
    sent = np.asarray(sent)
    slicers = np.asarray(slicers)
    if not sampled.size == sent.size == slicers.size:
        raise measure.MeasureError("instants, slicers and sent bits differ in count")
    if sampled.size < 8:
        raise measure.MeasureError(f"only {sampled.size} decisions to measure")
    stop = sampled[-1] + UI
    if sampled[0] - 2 * UI < time[0] or stop + UI > time[-1]:
        raise measure.MeasureError("the decisions need two UI of pad waveform on either side")

    # Match each decision with a bit centre
    phase = bit_grid(time, pad, vref, sampled[0] - UI, stop)
    slots = np.round((sampled - phase) / UI)
    if np.any(np.diff(slots) != 1):
        raise measure.MeasureError("two decisions fall in one bit, or a bit has none")
    centres = slots * UI + phase
    begin, end = open_window(time, pad, centres, sent, vref)
    centres = centres + (begin + end) / 2

    # Eye at the centres
    found = measure.eye(time, pad, centres, UI, vref, bits=sent)
    figures = {"eye_height_mv": found.height_v * 1e3, "eye_width_ui": found.width_ui}

    # Each slicer against the eye
    offsets = {}
    for slicer, name in enumerate(SLICER_NAMES):
        mine = slicers == slicer
        if not mine.any():
            raise measure.MeasureError(f"the {name} slicer made no decision")
        offsets[name] = float(np.mean(sampled[mine] - centres[mine]))
    delay_error, vref_error, middles = slicer_errors(time, pad, centres, sent, offsets, vref)
    for name in SLICER_NAMES:
        figures[f"sample_offset_{name}_ps"] = offsets[name] * 1e12
        figures[f"eye_middle_{name}_v"] = middles[name]
    figures["delay_error_ui"] = delay_error
    figures["vref_error_pct"] = vref_error
    return figures, centres


def code_table(values, count, label):
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"the {label} table is not numeric") from None
    if table.shape != (count,) or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"the {label} table must hold {count} finite numbers, got shape {table.shape}")
    return table


def moved_codes(offsets, vref, delays, levels, trained, model):
    """Each slicer's offset and VREF moved from the trained codes to the model's, with no second run.

    offsets are the slicers' sampling offsets from the bit centres at the trained delay code (s).
    A slicer moves by its own strobe edge's delay at the model's code less that at the trained
    code, folded into half a UI either side of the centre, and VREF by the VREF table's
    difference between the two codes. trained and model hold vref_code and delay_code.
    """
    levels = code_table(levels, 1 << VREF_BITS, "VREF")
    if not isinstance(delays, dict):
        raise measure.MeasureError("the strobe delay table is not a dict of rise and fall")
    tables = {}
    for name in SLICER_NAMES:
        if name not in delays:
            raise measure.MeasureError(f"the strobe delay table lacks {name}")
        tables[name] = code_table(delays[name], 1 << DELAY_BITS, f"{name} strobe delay")
    (trained_vref, trained_delay), (model_vref, model_delay) = (
        (int(codes["vref_code"]), int(codes["delay_code"])) for codes in (trained, model))
    for vref_code, delay_code in ((trained_vref, trained_delay), (model_vref, model_delay)):
        code_bits("vref", vref_code, VREF_BITS)
        code_bits("delay", delay_code, DELAY_BITS)
    moved = {name: float(wrap(offsets[name] + tables[name][model_delay] - tables[name][trained_delay]))
             for name in SLICER_NAMES}
    return moved, float(vref + levels[model_vref] - levels[trained_vref])


def vref_drift(time, vref, start, stop, span=DRIFT_SPAN * UI):
    """Mean of vref over the last span before stop less its mean over the first span after start."""
    first = (time >= start) & (time <= start + span)
    last = (time >= stop - span) & (time <= stop)
    if stop - start < 2 * span or not first.any() or not last.any():
        raise measure.MeasureError(f"the compare window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns is shorter "
                                   f"than two spans of {span * 1e9:.3f} ns")
    return float(np.mean(vref[last]) - np.mean(vref[first]))


# Energy

def read_energy(time, waves, vdd, t_start, t_stop, bits):
    """Energy of one DQ per bit read, by block and in all, and the other seven DQs' amplifiers and
    slicers a pin, in pJ. waves holds each supply's current as ngspice signs it."""
    def energy(terms):
        return measure.energy_per_bit(time, terms, t_start, t_stop, bits) * 1e12

    def current(name):
        if name not in waves:
            raise measure.MeasureError(f"the run saved no {name}")
        return np.asarray(waves[name], dtype=float)

    figures = {f"energy_{block}_pj_per_bit": energy([(vdd, current(name) * share) for name, share in sources])
               for block, sources in ENERGY_SHARES.items()}
    figures["energy_pj_per_bit"] = sum(figures.values())
    figures["energy_other_dq_pj_per_bit"] = energy([(vdd, current(name) / OTHER_PINS) for name in OTHER_SUPPLIES])
    return figures


# Bench

def read_waves(folder, tstop, names=SAVED):
    waves = measure.read_waveforms(folder / WAVES, names)
    if waves["time"][-1] < tstop * 0.999:
        raise SimulationError(f"the transient ended at {waves['time'][-1] * 1e9:.3f} ns of {tstop * 1e9:.3f} ns")
    return waves


def start_nodes(log):
    """Node voltages of the start's operating point from its log: the VREF generator's and the DQ
    amplifiers' nodes and the named ones between them, every one needed present."""
    found = {name: float(value) for name, value in re.findall(r"(?m)^([a-z_][\w.]*) = ([-+0-9.eE]+)$", log)}
    missing = [name for name in START_NEEDED if name not in found]
    if missing:
        raise SimulationError(f"the start's operating point lacks {', '.join(missing)}")
    return {name: value for name, value in found.items()
            if name in START_NODES or name.split(".")[0] in START_GROUPS}


def settled_vref(log):
    """vref at the end of the start's transient, from its log."""
    found = re.findall(r"(?m)^vref_settled\s+=\s+([-+0-9.eE]+)", log)
    if len(found) != 1:
        raise SimulationError(f"the start's log holds {len(found)} settled VREF levels, not one")
    return float(found[0])


def start_point(setting, folder, vref_code, other_pad):
    """The VREF generator and the DQ amplifiers at their operating point, written as .ic lines to
    START in folder, with vref raised until it holds its operating point through the start's
    transient. Returns the node voltages and the rise of vref."""
    parameters = {**corners.wire_scale(setting.header), **code_bits("vref", vref_code, VREF_BITS),
                  "other_pad": f"{other_pad:.6g}"}
    deck = folder / "read_start_run.sp"

    # Find the operating point
    deck.write_text(front_file(setting, f"* Read bench start at {setting.name}", {**parameters, "transient": 0},
                               START_DECK))
    nodes = start_nodes(corners.run(deck, folder))
    target = nodes["vref"]

    # Raise vref by what the internal nodes draw, until it holds
    deck.write_text(front_file(setting, f"* Read bench start at {setting.name}", {**parameters, "transient": 1},
                               START_DECK, START))
    rise = 0.0
    for attempt in range(1, START_ATTEMPTS + 1):
        (folder / START).write_text("".join(f".ic v({name})={value + (rise if name == 'vref' else 0.0):.7g}\n"
                                            for name, value in sorted(nodes.items())))
        settled = settled_vref(corners.run(deck, folder))
        print(f"read: start {attempt}, vref from {(target + rise) * 1e3:.3f} mV settles at {settled * 1e3:.3f} mV "
              f"against {target * 1e3:.3f} mV", flush=True)
        if abs(settled - target) <= START_TOLERANCE:
            return nodes, rise
        rise += target - settled
    raise SimulationError(f"vref misses its operating point by {(settled - target) * 1e3:.3f} mV after "
                          f"{START_ATTEMPTS} starts")


def read(setting, codes, deck=DECK, plot=None, commit=caption.UNCOMMITTED, model=None, max_step=None,
         channel="8db"):
    """The read bench at codes on a channel. model, when given, holds the model's own codes
    (vref_code and delay_code), the strobe delay table (delays) and the VREF table (levels), and
    adds the errors at the model's codes, moved from this run."""
    folder = setting.folder
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise ReadError(f"codes lack {', '.join(missing)}")
    zq_code, trim, weight, vref_code, delay_code = (int(codes[name]) for name in CODE_NAMES)
    print(f"read: corner {setting.name}, {decibels(channel)} dB channel, n = {zq_code}, trim = {trim}, w = {weight}, "
          f"vref_code = {vref_code}, delay_code = {delay_code}", flush=True)
    vdd = setting.vdd

    # VPD from the bias at its trim code, unless the read model found it at that code
    if model is not None and int(model["codes"]["trim"]) == trim and "vpd" in model:
        vpd = float(model["vpd"])
    else:
        vpd = bias_operating_point(setting, folder, trim)["vpd"]
    print(f"read: bias operating point, VPD {vpd:.4f} V", flush=True)

    # Start VREF and the DQ amplifiers from their operating point
    other_pad = vref_nominal(vref_code, vdd) + OTHER_PAD_ABOVE
    nodes, rise = start_point(setting, folder, vref_code, other_pad)
    print(f"read: start at VREF {nodes['vref']:.4f} V raised by {rise * 1e3:.2f} mV, DQ amplifier outputs "
          f"{nodes['amp_dq_p']:.4f} V, other DQs' outputs {nodes['other_p'] - nodes['other_n']:.4f} V apart, "
          f"{len(nodes)} nodes in {START}", flush=True)

    # Length of the run
    to_pad = launch_to_pad(channel)
    first_at_pad = IDLE_BITS * UI + PHASE_LEAD + to_pad
    settle = first_at_pad + HISTORY * UI
    tstop = settle + (COMPARED_BITS + TAIL) * UI + READ_AFTER
    max_step = max_step or MAX_STEP
    bits = sent_bits(int(np.ceil(tstop / UI)) + 4)
    (folder / STIMULUS).write_text(stimulus(bits, vdd))

    # Write the front file and run
    parameters = {**corners.wire_scale(setting.header), "zq_code": zq_code, "read_weight": weight,
                  "vpd": f"{vpd:.6g}", **code_bits("delay", delay_code, DELAY_BITS), **code_bits("vref", vref_code, VREF_BITS),
                  "other_pad": f"{other_pad:.6g}", "tstop": f"{tstop * 1e12:.3f}p",
                  "max_step": f"{max_step * 1e12:.3f}p"}
    run_deck = folder / "read_run.sp"
    run_deck.write_text(front_file(setting, f"* Read bench at {setting.name}, {decibels(channel)} dB channel", parameters,
                                   deck, START, channel_subcircuit(channel).splitlines()))
    print(f"read: transient to {tstop * 1e9:.2f} ns ({tstop / UI:.0f} UI), compare from {settle * 1e9:.2f} ns, "
          f"maximum step {max_step * 1e12:g} ps", flush=True)
    started = clock.monotonic()
    log = corners.run(run_deck, folder, progress="read", stop_time=tstop)
    wall = clock.monotonic() - started
    waves = read_waves(folder, tstop, SAVED + CURRENTS)
    time = waves["time"]
    cpu_per_ui = log.cpu_seconds / (tstop / UI)
    print(f"read: transient done, {log.cpu_seconds:.0f} CPU-s, {wall:.0f} s, {cpu_per_ui:.2f} CPU-s a UI", flush=True)

    # VREF and the amplifier's delay
    pad = waves["v(pad_dq)"]
    stop = time[-1] - READ_AFTER
    window = (time >= settle) & (time <= stop)
    vref = waves["v(vref)"]
    vref_level = float(np.mean(vref[window]))
    vref_ripple = float(np.ptp(vref[window]))
    drift = vref_drift(time, vref, settle, stop)
    amplifier, edges = amplifier_delay(time, pad, vref, waves["v(amp_dq_p)"] - waves["v(amp_dq_n)"], settle, stop)
    print(f"read: VREF {vref_level:.4f} V ({vref_ripple * 1e3:.2f} mV peak to peak, {drift * 1e3:+.2f} mV drift "
          f"through the compare window), amplifier delay {edges[0] * 1e12:.1f} ps rising, "
          f"{edges[1] * 1e12:.1f} ps falling", flush=True)

    # Decisions on COMPARED_BITS bits from the pad-referred instant settle on, against PRBS7
    instants, received, slicers = decisions(time, waves["v(ck)"], waves["v(ckb)"], waves["v(q_rise)"],
                                            waves["v(q_fall)"], vdd, settle + amplifier, time[-1] - UI)
    if instants.size < COMPARED_BITS:
        raise ReadError(f"the run holds {instants.size} decisions after settling, not {COMPARED_BITS}")
    instants, received, slicers = instants[:COMPARED_BITS], received[:COMPARED_BITS], slicers[:COMPARED_BITS]
    pattern = measure.prbs7(127)
    result = measure.compare(pattern, received)
    print(f"read: {result.bits} bits compared, {result.errors} errors, pattern shift {result.shift}", flush=True)
    first_centre = instants[0] - amplifier
    if not measure.pattern_reached(time, pad, vref_level, first_centre, UI, HISTORY_MIN, LONGEST_RUN):
        raise ReadError(f"the pad did not toggle between {HISTORY_MIN} and "
                        f"{HISTORY_MIN - LONGEST_RUN - 1} UI before the first compared bit at "
                        f"{first_centre * 1e9:.3f} ns, so PRBS7 came later than the channel's launch to pad of "
                        f"{to_pad * 1e9:.3f} ns allows for")

    # Pad eye and the sampling instants against it
    sent = pattern[(np.arange(result.bits) + result.shift) % len(pattern)]
    figures, centres = read_figures(time, pad, vref_level, instants, slicers, sent, amplifier)
    print(f"read: samples {figures['sample_offset_rise_ps']:+.1f} ps rising and "
          f"{figures['sample_offset_fall_ps']:+.1f} ps falling from the pad eye's centre, delay error "
          f"{figures['delay_error_ui']:.3f} UI, VREF error {figures['vref_error_pct']:.2f}%", flush=True)

    # The model's codes, moved from this run
    if model is not None:
        offsets = {name: figures[f"sample_offset_{name}_ps"] * 1e-12 for name in SLICER_NAMES}
        moved, moved_vref = moved_codes(offsets, vref_level, model["delays"], model["levels"],
                                        {"vref_code": vref_code, "delay_code": delay_code}, model["codes"])
        delay_error, vref_error, _ = slicer_errors(time, pad, centres, sent, moved, moved_vref)
        figures.update({"model_codes_delay_error_ui": delay_error, "model_codes_vref_error_pct": vref_error,
                        "model_vref_code": int(model["codes"]["vref_code"]),
                        "model_delay_code": int(model["codes"]["delay_code"])})
        print(f"read: at the model's codes {model['codes']['vref_code']} and {model['codes']['delay_code']} the "
              f"slicers would sample {moved['rise'] * 1e12:+.1f} ps and {moved['fall'] * 1e12:+.1f} ps from the "
              f"centre at VREF {moved_vref:.4f} V, delay error {delay_error:.3f} UI, VREF error {vref_error:.2f}%",
              flush=True)

    # Energy of one DQ over the compared decisions
    t_start = instants[0] - UI / 2
    energy = read_energy(time, waves, vdd, t_start, t_start + result.bits * UI, result.bits)
    one_dq = energy["energy_amplifier_pj_per_bit"] + energy["energy_slicers_pj_per_bit"]
    print(f"read: energy in pJ a bit: termination {energy['energy_termination_pj_per_bit']:.4f}, amplifier "
          f"{energy['energy_amplifier_pj_per_bit']:.4f}, slicers {energy['energy_slicers_pj_per_bit']:.4f}, strobe "
          f"eighth {energy['energy_strobe_pj_per_bit']:.4f}, VREF eighth {energy['energy_vref_pj_per_bit']:.4f}, "
          f"sum {energy['energy_pj_per_bit']:.4f}; amplifier and slicers {one_dq:.4f} on this DQ against "
          f"{energy['energy_other_dq_pj_per_bit']:.4f} a pin on the other seven", flush=True)

    if plot:
        plot_eye(time, pad, centres, vref_level, setting.name, plot, caption.text(commit, setting.name, "schematic"),
                 channel)

    return {
        "errors": result.errors,
        "bits": result.bits,
        "pattern_shift": result.shift,
        "channel_db": decibels(channel),
        **figures,
        **energy,
        "zq_code": zq_code,
        "trim": trim,
        "weight_read": weight,
        "vref_code": vref_code,
        "delay_code": delay_code,
        "vref_v": vref_level,
        "vref_ripple_mv": vref_ripple * 1e3,
        "vref_drift_mv": drift * 1e3,
        "vref_start_rise_mv": rise * 1e3,
        "amplifier_delay_ps": amplifier * 1e12,
        "vpd_v": vpd,
        "cpu_s_per_ui": cpu_per_ui,
        "transient_cpu_s": log.cpu_seconds,
        "transient_wall_s": wall,
        "simulated_ui": tstop / UI,
        "max_step_ps": max_step * 1e12,
    }


def plot_eye(time, volts, centres, vref, name, path, run_caption, channel="8db"):
    caption.draw_eye(time, volts, centres, UI, vref, path, run_caption,
                     ("time from bit centre (UI)", "lane pad (V)",
                      f"Read eye at the pad, {decibels(channel)} dB channel, {name} (schematic)"),
                     size=(5, 3.4))


def hand_codes(text):
    try:
        values = [int(field) for field in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"expected N,TRIM,W,VREF,DELAY as five integers, got {text!r}") from error
    if len(values) != len(CODE_NAMES):
        raise argparse.ArgumentTypeError(f"expected N,TRIM,W,VREF,DELAY as five integers, got {text!r}")
    return dict(zip(CODE_NAMES, values))


def trained_codes(model_codes, outcome):
    """Codes of the transient: the model's ZQ code, trim and read weight with the trained strobe
    delay and VREF codes, and the training's figures. A training that failed or did not finish
    fails the bench with its cause."""
    if not isinstance(outcome, dict):
        raise ReadError("the read training returned no result")
    if outcome.get("fail") or not outcome.get("done"):
        raise ReadError(f"read training failed with cause {outcome.get('cause', 'unknown')} "
                        f"(done {outcome.get('done')}, fail {outcome.get('fail')})")
    missing = [name for name in ("rx_delay_code", "vref_code", *TRAINED_FIGURES) if name not in outcome]
    if missing:
        raise ReadError(f"the read training's result lacks {', '.join(missing)}")
    try:
        codes = {name: int(model_codes[name]) for name in ("zq_code", "trim", "weight_read")}
        codes.update(vref_code=int(outcome["vref_code"]), delay_code=int(outcome["rx_delay_code"]))
        figures = {name: int(outcome[name]) for name in TRAINED_FIGURES}
    except (KeyError, TypeError, ValueError) as error:
        raise ReadError(f"the model's or the training's codes are garbled: {error}") from None
    code_bits("vref", codes["vref_code"], VREF_BITS)
    code_bits("delay", codes["delay_code"], DELAY_BITS)
    return codes, figures


def spent():
    """CPU seconds of this process and its finished children."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def plot_paths(folder, corner_name):
    """Where --plots writes the pad eye, each channel's error scan and the training trace."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {"eye": folder / f"read_eye_{corner_name}.png", "training": folder / f"read_training_{corner_name}.png",
            **{channel: folder / f"read_scan_{channel}_{corner_name}.png" for channel in CHANNELS}}


def trained_run(setting, arguments, commit):
    """The read model, the receiver blocks' limits and the read training, then the transient at the
    trained codes; returns every figure."""
    try:
        from bulrush import read_model, training
    except ImportError as error:
        raise ReadError(f"the read model or the training can't be loaded ({error}), and no --codes were given") from error
    cpu = {}
    channel = arguments.channel
    plots = plot_paths(arguments.plots, setting.name) if arguments.plots else None
    channels = (channel, *(other for other in CHANNELS if other != channel)) if plots else (channel,)

    # Run the read model, the bench's channel first
    print(f"read: running the read model first on {', '.join(channels)}", flush=True)
    begun = spent()
    model = read_model.run(setting, setting.folder / "model", channels=channels, workers=arguments.workers)
    cpu["cpu_read_model_s"] = spent() - begun
    tables = model.tables[channel]
    print(f"read: model codes n = {model.codes['zq_code']}, trim = {model.codes['trim']}, "
          f"w = {model.codes['weight_read']}, vref_code = {model.codes['vref_code']}, "
          f"delay_code = {model.codes['delay_code']} on the {decibels(channel)} dB channel, "
          f"{cpu['cpu_read_model_s']:.0f} CPU-s", flush=True)
    if plots:
        run_caption = caption.text(commit, setting.name, "model")
        for shown in channels:
            read_model.plot_scan(model, shown, setting.name, plots[shown], run_caption)
        print(f"read: error scans in {', '.join(str(plots[shown]) for shown in channels)}", flush=True)

    # Judge every receiver block at this corner
    begun = spent()
    blocks, missed = receiver.checks(setting, setting.folder / "blocks", tables["vref_levels"], tables["strobe_delays"])
    cpu["cpu_blocks_s"] = spent() - begun
    for name, value in blocks.items():
        print(f"read: block figure {name} = {value:.6g}", flush=True)
    if missed:
        raise ReadError("receiver blocks miss their limits: " + "; ".join(missed))

    # Train on the model's table of this channel
    print(f"read: read training on the model's {decibels(channel)} dB errors", flush=True)
    begun = spent()
    calibration = model.calibration
    outcome = training.read_train(calibration.tables, calibration.comparator, tables["errors"],
                                  setting.folder / "training")
    cpu["cpu_training_s"] = spent() - begun
    if plots:
        training.plot_read(outcome, tables["errors"], plots["training"], caption.text(commit, setting.name, "model"))
        print(f"read: training trace in {plots['training']}", flush=True)
    codes, trained = trained_codes(model.codes, outcome)
    print(f"read: trained rx_delay_code {codes['delay_code']} (window {trained['window_first']} to "
          f"{trained['window_last']}), vref_code {codes['vref_code']} (edges {trained['vref_low']} and "
          f"{trained['vref_high']}), {trained['train_word_clocks']} word clocks after bring-up at n = "
          f"{outcome.get('zq_code')} and trim {outcome.get('trim')}, {cpu['cpu_training_s']:.0f} CPU-s", flush=True)

    # Run the transient at the trained codes
    reference = {"codes": model.codes, "delays": tables["strobe_delays"], "levels": tables["vref_levels"],
                 "vpd": model.figures["vpd_v"]}
    step = getattr(arguments, "max_step", None)
    eye = plots["eye"] if plots else arguments.plot
    figures = read(setting, codes, plot=eye, commit=commit, model=reference, max_step=step and step * 1e-12,
                   channel=channel)
    return {**figures, **trained, **blocks, **cpu}


def main():
    parser = argparse.ArgumentParser(description="Run the read model, the receiver blocks' checks and the read "
                                                 "training, then the read bench on transistors at the trained "
                                                 "codes, at one corner")
    parser.add_argument("--corner", default="tt", help="corner for a hand run outside signoff")
    parser.add_argument("--codes", type=hand_codes, metavar="N,TRIM,W,VREF,DELAY",
                        help="run the bench at these codes and skip the model, the blocks and the training, for "
                             "development runs; the sign-off figures come from the trained codes")
    parser.add_argument("--channel", default="8db", choices=list(CHANNELS), help="channel of the read (default 8db)")
    parser.add_argument("--plot", help="write the read eye at the pad to this PNG")
    parser.add_argument("--plots", metavar="FOLDER",
                        help="write the pad eye, both channels' error scans from the read model and the training "
                             "trace into this folder")
    parser.add_argument("--folder", help="hand-run folder (default build/read/CORNER)")
    parser.add_argument("--wscale", type=float, default=1.0, help="wire-load scale of a hand run")
    parser.add_argument("--workers", type=int, default=MODEL_WORKERS, help="read model runs at once")
    parser.add_argument("--max-step", type=float, metavar="PS",
                        help="maximum time step of a hand run in ps (default the corner's own)")
    arguments = parser.parse_args()
    setting = corners.from_environment("read", arguments.corner, folder=arguments.folder, wscale=arguments.wscale)
    commit = caption.tree_commit()

    try:
        if arguments.codes is None:
            figures = trained_run(setting, arguments, commit)
        else:
            print("read: hand codes given, so the read model, the receiver blocks' limits and the training are "
                  "not run", flush=True)
            eye = plot_paths(arguments.plots, setting.name)["eye"] if arguments.plots else arguments.plot
            figures = read(setting, arguments.codes, plot=eye, commit=commit,
                           max_step=arguments.max_step and arguments.max_step * 1e-12, channel=arguments.channel)
    except (RuntimeError, ValueError) as error:
        print(f"read failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
