"""Whole-lane transistor run"""

import argparse
import re
import subprocess
import sys
import time as clock

import numpy as np

from bulrush import corner as corners
from bulrush import caption, fixture, measure
from bulrush.decks import (CHANNELS, bias_operating_point, channel_shift, channel_subcircuit, decibels,
                           front_file, trim_parameters)
from bulrush.corner import ROOT, SimulationError

UI = 78.125e-12
DECK = ROOT / "bench" / "lane.sp"
START_BENCH = ROOT / "bench" / "lane_start_tb.sv"

# Word source that d_cosim runs: the real logic, which enables PRBS7 once reset is released
WORD_SOURCE = "lane_logic"

# Reset is released once every clock buffer has seen a few edges.
RESET_RELEASE = 0.5e-9

# From a byte change at the logic's output to the same bit at the DRAM pin: the d_cosim delay,
# the 8:4 and 4:1 muxes, the driver and the 8 dB channel (2.19 ns at tt). Another channel's own
# value differs from it by the difference of their line delays.
BYTE_TO_PIN = 2.2e-9

# PRBS7 bits that reach the DRAM pin before the first compared bit, so the pin has forgotten
# the idle zeros before the pattern. In runs at tt, ss and ff, 256-bit eyes that began at any of
# PRBS7's bits 8 to 22 at the pin agreed within 1.4 mV, the spread that the serialiser slots give
# windows that end at different bits, while at ff those that began at bits 0 to 6 were 3.9 to
# 4.7 mV lower. The check after the run finds PRBS7's first rising edge (bit 6) in the eight UI
# from HISTORY_MIN before the first compared bit, which proves at least 8.5 bits.
HISTORY = 11
HISTORY_MIN = 11

# VPD starts from the bias alone and settles to its loaded level about 20 UI after PRBS7 reaches
# the pin, later than the pin itself, so its ripple is taken from there on
VPD_SETTLING = 20 * UI

# Idle bits in front of PRBS7 in the model's pattern, longer than the channel's slow tail
IDLE_BITS = 64

# PRBS7 never holds a level for more than seven bits
LONGEST_RUN = 7

# Compared bits, two above the 254 the specification asks, and the UIs after the last compared
# crossing that its slicer decision and eye need
COMPARED_BITS = 256
TAIL = 2

# Maximum time step of each corner. At tt and ss 2 ps moved the eye by 0.3 mV and 0.001 UI at most
# against 1.5 ps on the same bits, with 22% fewer Newton iterations. At ff 2 ps collapsed the step
# to 2.5e-24 s near 9.9 ns on dram_st. 1.75 ps ran through there with 9% fewer iterations, but the
# read bench, on the same channels, collapsed at 1.75 ps, so ff and every crossing stay at 1.5 ps.
MAX_STEP = {"tt": 2e-12, "ss": 2e-12}
SAFE_STEP = 1.5e-12

# The model's four step runs, its mux run and the slicer noise bench go at once, because they
# stand before the transient on the lane's critical path; each is one single-threaded ngspice.
MODEL_WORKERS = 6

SAVED = ["v(dram_dq)", "v(dram_st)", "v(dram_sc)", "v(xdram.dq_late)", "v(q_rise)", "v(q_fall)", "v(vpd)",
         "i(vq_dq)", "i(vd_dq)", "i(vp_dq)", "i(vp_st)", "i(vp_sc)", "i(vp_7)", "i(vd_bias)", "i(vq_bias)"]


class LaneError(RuntimeError):
    pass


def byte_to_pin(channel):
    """BYTE_TO_PIN on a channel, moved by the difference of its line delay from the 8 dB channel's."""
    return BYTE_TO_PIN + channel_shift(channel)


def compile_words(folder):
    """Compile the word source for d_cosim, and a start-up bench of the same source."""
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(ROOT / "bench" / f"{WORD_SOURCE}.sv")]
    for target, top, extra in (("lane_words.vvp", WORD_SOURCE, []), ("lane_start.vvp", "lane_start_tb", [str(START_BENCH)])):
        done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), f"-DWORD_SOURCE={WORD_SOURCE}", "-s", top,
                               "-o", str(folder / target), *sources, *extra], capture_output=True, text=True)
        if done.returncode:
            raise SimulationError(f"iverilog failed on {target}: {done.stderr.strip()[:400]}")


def first_byte_time(folder, release):
    """Time of the first DQ byte that is not zero, from the start-up bench of the word source."""
    done = subprocess.run(["vvp", "-n", str(folder / "lane_start.vvp"), f"+release_ps={round(release * 1e12)}"],
                          cwd=folder, capture_output=True, text=True)
    found = re.findall(r"(?m)^first_byte_ps = (\d+)$", done.stdout)
    if done.returncode or len(found) != 1:
        raise SimulationError(f"the word source start-up bench gave no first byte: {done.stdout.strip()[-300:]}")
    return int(found[0]) * 1e-12


def slicer_decisions(time, strobe, q_rise, q_fall, tdelay, vdd, settle):
    """Strobe crossings after settling, each with a UI of waveform either side, and the slicer bit read
    one UI after that crossing reached the slicer: q_rise on rising crossings, q_fall on falling ones."""
    edges = sorted([(instant, q_rise) for instant in measure.crossings(time, strobe, 0.0, +1)]
                   + [(instant, q_fall) for instant in measure.crossings(time, strobe, 0.0, -1)], key=lambda edge: edge[0])
    edges = [(instant, output) for instant, output in edges if settle <= instant < time[-1] - 2 * UI - tdelay]
    if len(edges) < 2:
        raise measure.MeasureError("the strobe has fewer than two crossings after settling")
    centres = np.array([instant for instant, _ in edges])
    bits = np.array([np.interp(instant + tdelay + UI, time, output) > vdd / 2 for instant, output in edges],
                    dtype=np.uint8)
    return centres, bits


def pattern_reached(time, volts, vref, first_centre):
    """Whether the pin crossed VREF in the eight UIs from HISTORY_MIN before the first compared bit."""
    return measure.pattern_reached(time, volts, vref, first_centre, UI, HISTORY_MIN, LONGEST_RUN)


def model_bits(shift, compared):
    """Bits that the pin carried up to the last compared one: idle zeros, then PRBS7 from its seed.

    The logic restarts PRBS7 from its seed when the lane enables it, so the first compared bit is
    bit number shift of the sequence, and the bits before it went out after the idle words.
    """
    if not 0 <= shift <= 2 * HISTORY:
        raise LaneError(f"the first compared bit is bit {shift} of PRBS7, but about {HISTORY} should have "
                        f"reached the pin before it")
    sequence = measure.prbs7(shift + compared + TAIL)
    return np.concatenate((np.zeros(IDLE_BITS, dtype=np.uint8), sequence))


def percent_error(model, lane):
    if lane <= 0:
        raise measure.MeasureError(f"the lane's eye is closed ({lane:.4g}), so no error can be taken against it")
    return abs(model - lane) / lane * 100


def model_errors(lane_time, lane_volts, model_time, model_volts, centres, sent, vref, align):
    """Height and width errors of the model's pattern eye against the lane's, in percent of the lane.

    The model waveform is moved by the delay that align finds, and then both eyes are measured
    at the lane's strobe centres with the same VREF and the same sent bits.
    """
    inside = (lane_time >= centres[0] - UI) & (lane_time <= centres[-1] + UI)
    delay = float(align(lane_time[inside], lane_volts[inside], model_time, model_volts))
    lane_eye = measure.eye(lane_time, lane_volts, centres, UI, vref, bits=sent)
    model_eye = measure.eye(np.asarray(model_time) + delay, model_volts, centres, UI, vref, bits=sent)
    return {
        "model_height_error_pct": percent_error(model_eye.height_v, lane_eye.height_v),
        "model_width_error_pct": percent_error(model_eye.width_ui, lane_eye.width_ui),
        "model_eye_height_mv": model_eye.height_v * 1e3,
        "model_eye_width_ui": model_eye.width_ui,
        "model_delay_ps": delay * 1e12,
    }


def lane(setting, codes, model=None, deck=DECK, plot=None, commit=caption.UNCOMMITTED, max_step=None, channel="8db"):
    folder = setting.folder
    zq_code, post_weight, trim_code = codes["zq_code"], codes[f"weight_{channel}"], codes["trim"]
    print(f"lane: corner {setting.name}, {decibels(channel)} dB channel, n = {zq_code}, w = {post_weight}, "
          f"trim = {trim_code}", flush=True)

    # Strobe receiver delay and the bias start
    tdelay = fixture.receiver_delay(setting.header, setting.netlist, folder)
    print(f"lane: strobe receiver delay {tdelay * 1e12:.1f} ps", flush=True)
    bias_nodes = bias_operating_point(setting, folder, trim_code)
    print(f"lane: bias operating point, VPD {bias_nodes['vpd']:.4f} V, mid {bias_nodes['mid']:.4f} V", flush=True)

    # Time the word source and set the run's length from it
    compile_words(folder)
    first_byte = first_byte_time(folder, RESET_RELEASE)
    to_pin = byte_to_pin(channel)
    settle = first_byte + to_pin + HISTORY * UI
    vpd_settle = first_byte + to_pin + VPD_SETTLING
    tstop = settle + (COMPARED_BITS + TAIL) * UI + tdelay
    max_step = max_step or MAX_STEP.get(setting.name, SAFE_STEP)
    print(f"lane: first PRBS byte at {first_byte * 1e9:.3f} ns, compare from {settle * 1e9:.2f} ns", flush=True)

    # Write the front file and run
    initial = folder / "lane_bias.ic"
    initial.write_text("".join(f".ic v({name})={value:.6g}\n" for name, value in sorted(bias_nodes.items())))
    parameters = {**corners.wire_scale(setting.header), "zq_code": zq_code, "post_weight": post_weight, **trim_parameters(trim_code),
                  "treset": f"{RESET_RELEASE * 1e12:.3f}p", "tdelay": f"{tdelay * 1e12:.3f}p",
                  "tstop": f"{tstop * 1e12:.3f}p", "max_step": f"{max_step * 1e12:.3f}p"}
    run_deck = folder / "lane_run.sp"
    run_deck.write_text(front_file(setting, f"* Lane at {setting.name}, {decibels(channel)} dB channel", parameters, deck,
                                   initial, channel_subcircuit(channel).splitlines()))
    print(f"lane: transient to {tstop * 1e9:.2f} ns ({tstop / UI:.0f} UI), maximum step {max_step * 1e12:g} ps",
          flush=True)
    started = clock.monotonic()
    log = corners.run(run_deck, folder, progress="lane", stop_time=tstop)
    wall = clock.monotonic() - started

    waves = measure.read_waveforms(folder / "lane.dat", SAVED)
    time = waves["time"]
    if time[-1] < tstop * 0.999:
        raise SimulationError(f"transient ended at {time[-1] * 1e9:.3f} ns of {tstop * 1e9:.3f} ns")
    cpu_per_ui = log.cpu_seconds / (tstop / UI)
    print(f"lane: transient done, {log.cpu_seconds:.0f} CPU-s, {wall:.0f} s, {cpu_per_ui:.2f} CPU-s a UI", flush=True)

    # Strobe crossings at the DRAM pins and the slicer decisions on them
    vdd = setting.vdd
    vref = 0.75 * vdd
    centres, received = slicer_decisions(time, waves["v(dram_st)"] - waves["v(dram_sc)"], waves["v(q_rise)"],
                                         waves["v(q_fall)"], tdelay, vdd, settle)
    pattern = measure.prbs7(127)
    result = measure.compare(pattern, received)
    print(f"lane: {result.bits} bits compared, {result.errors} errors, pattern shift {result.shift}", flush=True)

    # Check that PRBS7 reached the pin early enough
    if not pattern_reached(time, waves["v(dram_dq)"], vref, centres[0]):
        raise LaneError(f"the DQ pin did not toggle between {HISTORY_MIN} and {HISTORY_MIN - LONGEST_RUN - 1} UI "
                        f"before the first compared bit at {centres[0] * 1e9:.3f} ns, so PRBS7 came later than "
                        f"the channel's BYTE_TO_PIN of {to_pin * 1e9:.3f} ns allows for")

    # Far-end eye at the DRAM pin, classified by the bits sent
    sent = pattern[(np.arange(len(centres)) + result.shift) % len(pattern)]
    pin = measure.eye(time, waves["v(dram_dq)"], centres, UI, vref, bits=sent)
    late = measure.eye(time, waves["v(xdram.dq_late)"], centres + tdelay, UI, vref, bits=sent)
    fixture_error = abs(late.height_v - pin.height_v) / max(abs(pin.height_v), 1e-6) * 100

    # Energy of one DQ over the compared bits, currents as ngspice signs them
    t_start, t_stop = centres[0], centres[0] + result.bits * UI
    vpd_loads = waves["i(vp_dq)"] + waves["i(vp_st)"] + waves["i(vp_sc)"] + waves["i(vp_7)"]
    bias_supplies = waves["i(vd_bias)"] + waves["i(vq_bias)"]
    terms = {
        "driver": (vdd, waves["i(vq_dq)"]),
        "termination": (vdd, -(vdd - waves["v(dram_dq)"]) / 50.0),
        "muxes and predrivers": (vdd, waves["i(vd_dq)"]),
        "VPD": (vdd, -waves["i(vp_dq)"]),
        "bias tenth": (vdd, (bias_supplies + vpd_loads) / 10.0),
    }
    energy = measure.energy_per_bit(time, list(terms.values()), t_start, t_stop, result.bits)
    shares = ", ".join(f"{name} {measure.energy_per_bit(time, [term], t_start, t_stop, result.bits) * 1e12:.3f}"
                       for name, term in terms.items())
    print(f"lane: energy in pJ/bit: {shares}", flush=True)
    vpd = waves["v(vpd)"][time >= vpd_settle]
    ripple = float(vpd.max() - vpd.min())

    if plot:
        plot_eye(time, waves["v(dram_dq)"], centres, vref, setting.name, plot,
                 caption.text(commit, setting.name, "schematic"), channel)

    figures = {
        "errors": result.errors,
        "bits": result.bits,
        "eye_height_mv": pin.height_v * 1e3,
        "eye_width_ui": pin.width_ui,
        "energy_pj_per_bit": energy * 1e12,
        "vpd_ripple_mv": ripple * 1e3,
        "vpd_v": float(vpd.mean()),
        "receiver_delay_ps": tdelay * 1e12,
        "fixture_height_error_pct": fixture_error,
        "cpu_s_per_ui": cpu_per_ui,
        "transient_cpu_s": log.cpu_seconds,
        "transient_wall_s": wall,
        "simulated_ui": tstop / UI,
        "max_step_ps": max_step * 1e12,
        "zq_code": zq_code,
        "post_weight": post_weight,
        "trim": trim_code,
        "channel_db": decibels(channel),
    }

    # Model's pattern eye for the same bits, from the idle low before PRBS7 reached the pin
    if model is not None:
        from bulrush import pda
        bits = model_bits(result.shift, len(centres))
        model_time, model_volts = pda.pattern_waveform(model.edges[channel], bits, post_weight, 0.0)
        found = model_errors(time, waves["v(dram_dq)"], np.asarray(model_time), np.asarray(model_volts),
                             centres, sent, vref, pda.align)
        figures.update(found)
        figures["margin_mv"] = model.figures[f"margin_{channel}_mv"]
        figures["margin_ui"] = model.figures[f"margin_{channel}_ui"]
        print(f"lane: model eye {found['model_eye_height_mv']:.1f} mV, {found['model_eye_width_ui']:.3f} UI, "
              f"moved by {found['model_delay_ps']:.1f} ps", flush=True)
    return figures


def plot_eye(time, volts, centres, vref, name, path, run_caption, channel="8db"):
    caption.draw_eye(time, volts, centres, UI, vref, path, run_caption,
                     ("time from strobe crossing (UI)", "DRAM pin (V)",
                      f"Far-end eye, {decibels(channel)} dB channel, {name} (schematic)"))


def hand_codes(text):
    try:
        zq_code, weight, trim = (int(field) for field in text.split(","))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"expected N,W,TRIM as three integers, got {text!r}") from error
    return {"zq_code": zq_code, "weight_8db": weight, "trim": trim}


def main():
    parser = argparse.ArgumentParser(description="Run the model, then the whole lane on transistors at the "
                                                 "model's codes, at one corner")
    parser.add_argument("--corner", default="tt", help="corner for a hand run outside signoff")
    parser.add_argument("--codes", type=hand_codes, metavar="N,W,TRIM",
                        help="run the lane at these codes and skip the model, for development runs; "
                             "the sign-off figures come from the model's codes")
    parser.add_argument("--channel", choices=list(CHANNELS), default="8db",
                        help="channel between the pins and the DRAM (default the 8 dB board channel)")
    parser.add_argument("--workers", type=int, default=MODEL_WORKERS,
                        help=f"model runs at once (default {MODEL_WORKERS})")
    parser.add_argument("--plot", help="write the far-end eye to this PNG")
    parser.add_argument("--folder", help="hand-run folder (default build/lane/CORNER)")
    parser.add_argument("--wscale", type=float, default=1.0, help="wire-load scale of a hand run")
    parser.add_argument("--max-step", type=float, metavar="PS",
                        help="maximum time step of a hand run in ps (default the corner's own)")
    arguments = parser.parse_args()
    setting = corners.from_environment("lane", arguments.corner, folder=arguments.folder, wscale=arguments.wscale)
    commit = caption.tree_commit()

    try:
        model_result = None
        codes = arguments.codes
        channel = arguments.channel
        if codes is not None:
            codes = {"zq_code": codes["zq_code"], f"weight_{channel}": codes["weight_8db"], "trim": codes["trim"]}
        else:
            try:
                from bulrush import model
            except ImportError as error:
                raise LaneError(f"the model can't be loaded ({error}), and no --codes were given") from error
            print(f"lane: running the model first, on the {decibels(channel)} dB channel only", flush=True)
            model_result = model.run(setting, setting.folder / "model", channels=(channel,), workers=arguments.workers)
            codes = model_result.codes
        figures = lane(setting, codes, model=model_result, plot=arguments.plot or setting.folder / "eye.png",
                       commit=commit, max_step=arguments.max_step and arguments.max_step * 1e-12, channel=channel)
    except (RuntimeError, ValueError) as error:
        print(f"lane failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
