"""Serial output check of the serialiser bench"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from bulrush import corner as corners
from bulrush import measure
from bulrush.corner import CORNERS, ROOT

UI_PS = 78.125
PRBS7_PERIOD = 127
SETTLE_NS = 9.0

RTL_SOURCES = ["bench/lane_words.sv", "rtl/bq_wordclk.sv", "rtl/bq_ser16to8.sv"]


class CheckError(RuntimeError):
    pass


def prbs7(count, seed=0x7F):
    """PRBS7 bits as the lane logic sends them, first bit first."""
    return measure.prbs7(count, seed).astype(int)


def read_wrdata(path, columns):
    """Time in ps and the named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise CheckError(f"{path} has no wrdata header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CheckError(f"{path} has an unparsed line: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise CheckError(f"{path} holds {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path} holds values that are not finite")
    time_ps = data[:, 0] * 1e12
    if np.any(np.diff(time_ps) < 0):
        raise CheckError(f"{path} has time running backwards")
    signals = {}
    for name in columns:
        key = f"v({name})"
        if key not in header:
            raise CheckError(f"{path} has no column {key}")
        signals[name] = data[:, header.index(key)]
    return time_ps, signals


def crossings(time_ps, values, level):
    """Interpolated times where values cross level, with +1 for rising and -1 for falling."""
    above = values > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    times = time_ps[index] + fraction * (time_ps[index + 1] - time_ps[index])
    return times, np.where(above[index + 1], 1, -1)


def edge_phase(edge_times, ui=UI_PS):
    """Mean position of the edges within the UI, in ps."""
    if len(edge_times) < 4:
        raise CheckError("too few edges to find the bit phase")
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(edge_times) / ui)))
    return (angle / (2 * np.pi) * ui) % ui


def sample_bits(time_ps, values, level, start_ps, phase_ps=None, ui=UI_PS):
    """Bits sampled at the UI centres after start_ps, with the sample times."""
    if phase_ps is None:
        edges, _ = crossings(time_ps, values, level)
        phase_ps = edge_phase(edges[edges > start_ps], ui)
    first = start_ps + ((phase_ps + ui / 2 - start_ps) % ui)
    centres = np.arange(first, time_ps[-1] - ui / 2, ui)
    return (np.interp(centres, time_ps, values) > level).astype(int), centres


def align_prbs7(bits):
    """Offset into the PRBS7 period at which bits start; fails on any mismatch."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) < PRBS7_PERIOD:
        raise CheckError(f"{len(bits)} bits are fewer than one PRBS7 period")
    reference = prbs7(PRBS7_PERIOD)
    index = np.arange(len(bits))
    best_offset, best_errors = None, len(bits) + 1
    for offset in range(PRBS7_PERIOD):
        errors = int(np.count_nonzero(reference[(index + offset) % PRBS7_PERIOD] != bits))
        if errors < best_errors:
            best_offset, best_errors = offset, errors
    if best_errors:
        complemented = min(
            np.count_nonzero(reference[(index + offset) % PRBS7_PERIOD] != 1 - bits)
            for offset in range(PRBS7_PERIOD))
        if complemented == 0:
            raise CheckError("the stream is the complement of PRBS7")
        raise CheckError(f"{best_errors} of {len(bits)} bits differ from PRBS7 at its best offset")
    return best_offset


def delayed_errors(main_bits, post_bits, delay=1):
    """Bits where post differs from main delayed by delay UI."""
    main_bits, post_bits = np.asarray(main_bits), np.asarray(post_bits)
    if len(main_bits) != len(post_bits) or len(main_bits) <= delay:
        raise CheckError("main and post streams differ in length")
    return int(np.count_nonzero(post_bits[delay:] != main_bits[:-delay]))


def transition_times(time_ps, values, low, high, start_ps=0.0):
    """20-80 style rise and fall times between the low and high levels."""
    low_times, low_dirs = crossings(time_ps, values, low)
    high_times, high_dirs = crossings(time_ps, values, high)
    rises, falls = [], []
    for t_low, direction in zip(low_times, low_dirs):
        if t_low < start_ps:
            continue
        if direction > 0:
            later = high_times[(high_times > t_low) & (high_dirs > 0)]
            if len(later) and later[0] - t_low < UI_PS:
                rises.append(later[0] - t_low)
        else:
            earlier = high_times[(high_times < t_low) & (high_dirs < 0)]
            if len(earlier) and t_low - earlier[-1] < UI_PS:
                falls.append(t_low - earlier[-1])
    if not rises or not falls:
        raise CheckError("no complete rising or falling edge")
    return np.array(rises), np.array(falls)


def isolated_widths(time_ps, values, level, start_ps=0.0, ui=UI_PS):
    """Widths at level of isolated 1s and isolated 0s, pulses between 0.5 and 1.5 UI."""
    times, directions = crossings(time_ps, values, level)
    keep = times >= start_ps
    times, directions = times[keep], directions[keep]
    widths = np.diff(times)
    single = (widths > 0.5 * ui) & (widths < 1.5 * ui)
    ones = widths[single & (directions[:-1] > 0)]
    zeros = widths[single & (directions[:-1] < 0)]
    if not len(ones) or not len(zeros):
        raise CheckError("no isolated 1 or no isolated 0")
    return ones, zeros


def launch_delays(time_ps, clock, data, level, start_ps=0.0):
    """Delay of every data change after the last rising clock edge."""
    clock_times, clock_dirs = crossings(time_ps, clock, level)
    rises = clock_times[clock_dirs > 0]
    changes, _ = crossings(time_ps, data, level)
    changes = changes[(changes > start_ps) & (changes > rises[0])] if len(rises) else changes[:0]
    if not len(changes):
        raise CheckError("no data change after a clock edge")
    return changes - rises[np.searchsorted(rises, changes) - 1]


def window_margins(time_ps, stream, p0, level, window, start_ps=0.0, ui=UI_PS):
    """Least time from a change of stream to the opening of its main window and from the closing
    of its post window, which spans window to window + 2 UI after the p0 edge."""
    p0_times, p0_dirs = crossings(time_ps, p0, level)
    opens = p0_times[p0_dirs > 0] + window * ui
    changes, _ = crossings(time_ps, stream, level)
    changes = changes[(changes > start_ps) & (changes > opens[0]) & (changes < opens[-1])]
    if not len(changes):
        raise CheckError("no stream change between windows")
    index = np.searchsorted(opens, changes)
    before_open = opens[index] - changes
    after_close = changes - (opens[index - 1] + 2 * ui)
    return before_open.min(), after_close.min()


def stop_for_bits(bits, settle_ns=SETTLE_NS):
    """Stop time in ns, on a 0.1 ns grid, that leaves at least bits sampled after settling."""
    return math.ceil((settle_ns * 1e3 + (bits + 1) * UI_PS) / 100) / 10


def build_deck(corner, stop_ns, folder, code=None):
    """The bench deck for one corner or crossing, with absolute includes, written into the run folder.

    A code replaces the deck's n, which splits the 48 predriver loads between main, post and off.
    """
    setting = corners.hand_setting(corner)
    source = (ROOT / "bench" / "ser_tb.sp").read_text()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    replacements = [
        (r"^\.include \$PDK_ROOT/asap7/models/ngspice/7nm_TT\.pm$",
         f".include {pdk}/asap7/models/ngspice/7nm_{setting['process'].upper()}.pm"),
        (r"^\.param vdd=0\.7 rspread=1 wscale=1$",
         f".param vdd={setting['vdd']} rspread={setting['rspread']} wscale=1"),
        (r"^\.temp 25$", f".temp {setting['temp']}"),
        (r"^\.tran 1p \S+ uic$", f".tran 1p {stop_ns}n uic"),
    ]
    if code is not None:
        replacements.append((r"^\.param n=30 w=4$", f".param n={code} w=4"))
    for pattern, text in replacements:
        source, count = re.subn(pattern, text, source, flags=re.MULTILINE)
        if count != 1:
            raise CheckError(f"bench deck line {pattern} not found once")
    source = re.sub(r"^\.include (\.\./\S+|lane_source\.sp)$",
                    lambda match: f".include {(ROOT / 'bench' / match.group(1)).resolve()}",
                    source, flags=re.MULTILINE)
    deck = folder / "ser_tb.sp"
    deck.write_text(source)
    return deck


def run_bench(corner, stop_ns, folder, code=None):
    """Compile the logic, run ngspice and return the waveform file and the CPU time."""
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "ngspice"):
        if not shutil.which(tool):
            raise CheckError(f"{tool} not found")

    # Compile the lane logic next to the deck
    print(f"compiling lane_words.vvp in {folder}", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", "lane_words.vvp"] + [str(ROOT / s) for s in RTL_SOURCES],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise CheckError(f"iverilog failed: {result.stderr.strip()}")

    # Run the deck and check that it reached its end
    deck = build_deck(corner, stop_ns, folder, code)
    output = folder / "ser_tb.txt"
    if output.exists():
        output.unlink()
    print(f"running ngspice on {deck.name} at {corner} for {stop_ns} ns", flush=True)
    try:
        log = corners.run(deck, folder, log_name="ngspice.log")
    except corners.SimulationError as error:
        raise CheckError(str(error)) from None
    return output, log.cpu_seconds


def check(path, vdd, stop_ns, settle_ns=SETTLE_NS):
    """Figures of the serial outputs; raises CheckError on a wrong bit."""
    columns = ["dq_dm", "dq_dp", "st_dm", "st_dp", "p0", "ck", "dq0", "dq_q0", "dq_q1", "dq_q2", "dq_q3"]
    time_ps, signals = read_wrdata(path, columns)
    if time_ps[-1] < stop_ns * 1e3 - 1.0:
        raise CheckError(f"run ended at {time_ps[-1] / 1e3:.3f} ns, before {stop_ns} ns")
    level = vdd / 2
    start = settle_ns * 1e3
    figures = {}

    # Compare the DQ stream with PRBS7, then post against main
    edges, _ = crossings(time_ps, signals["dq_dm"], level)
    phase = edge_phase(edges[edges > start])
    main_bits, _ = sample_bits(time_ps, signals["dq_dm"], level, start, phase)
    post_bits, _ = sample_bits(time_ps, signals["dq_dp"], level, start, phase)
    figures["prbs_offset"] = align_prbs7(main_bits)
    figures["bits"] = len(main_bits)
    figures["post_errors"] = delayed_errors(main_bits, post_bits)
    post_edges, _ = crossings(time_ps, signals["dq_dp"], level)
    post_phase = edge_phase(post_edges[post_edges > start])
    figures["post_skew_ps"] = (post_phase - phase + UI_PS / 2) % UI_PS - UI_PS / 2

    # Check the strobe alternates on its own phase
    strobe_edges, _ = crossings(time_ps, signals["st_dm"], level)
    strobe_phase = edge_phase(strobe_edges[strobe_edges > start])
    strobe_bits, _ = sample_bits(time_ps, signals["st_dm"], level, start, strobe_phase)
    strobe_post, _ = sample_bits(time_ps, signals["st_dp"], level, start, strobe_phase)
    figures["strobe_errors"] = int(np.count_nonzero(strobe_bits[1:] == strobe_bits[:-1]))
    figures["strobe_post_errors"] = delayed_errors(strobe_bits, strobe_post)
    figures["strobe_offset_ps"] = (strobe_phase - phase) % UI_PS

    # Measure edges and isolated pulses of the main output
    rises, falls = transition_times(time_ps, signals["dq_dm"], 0.2 * vdd, 0.8 * vdd, start)
    ones, zeros = isolated_widths(time_ps, signals["dq_dm"], level, start)
    figures.update(rise_ps_max=rises.max(), fall_ps_max=falls.max(), rise_ps_mean=rises.mean(),
                   fall_ps_mean=falls.mean(), one_width_ps_min=ones.min(), one_width_ps_max=ones.max(),
                   zero_width_ps_min=zeros.min(), zero_width_ps_max=zeros.max())

    # Time the byte against the ck edge and the p180 edge 6 UI later that first samples it
    delays = launch_delays(time_ps, signals["ck"], signals["dq0"], level, start)
    figures["byte_hold_ps"] = delays.min()
    figures["byte_setup_ps"] = 6 * UI_PS - delays.max()
    margins = [window_margins(time_ps, signals[f"dq_q{k}"], signals["p0"], level, k, start) for k in range(4)]
    figures["window_setup_ps"] = min(margin[0] for margin in margins)
    figures["window_hold_ps"] = min(margin[1] for margin in margins)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--stop-ns", type=float, default=40.0)
    parser.add_argument("--bits", type=int, help="bits to compare after settling, which sets the stop time instead")
    parser.add_argument("--folder", type=Path, required=True, help="run folder, outside the repository")
    parser.add_argument("--waveform", type=Path, help="check this wrdata file instead of running ngspice")
    arguments = parser.parse_args(argv)
    vdd = CORNERS[arguments.corner]["vdd"]
    if arguments.bits is not None:
        if arguments.bits < PRBS7_PERIOD:
            parser.error(f"--bits must be at least one PRBS7 period, {PRBS7_PERIOD}")
        arguments.stop_ns = stop_for_bits(arguments.bits)

    try:
        if arguments.waveform:
            path, cpu = arguments.waveform, None
        else:
            path, cpu = run_bench(arguments.corner, arguments.stop_ns, arguments.folder.resolve())
        print(f"checking {path}", flush=True)
        figures = check(path, vdd, arguments.stop_ns)
    except CheckError as error:
        print(f"FAIL {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    if cpu is not None:
        ui_count = arguments.stop_ns * 1e3 / UI_PS
        print(f"cpu_s = {cpu:.1f}")
        print(f"cpu_s_per_ui = {cpu / ui_count:.3f}")
    failed = figures["post_errors"] or figures["strobe_errors"] or figures["strobe_post_errors"]
    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
