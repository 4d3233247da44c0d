"""8:4 mux input timing"""

import argparse
import concurrent.futures
import math
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

from bulrush import corner as corners
from bulrush import serial_check, wires
from bulrush.corner import CORNERS, ROOT
from bulrush.serial_check import CheckError

DECK = ROOT / "bench" / "ser8to4_timing.sp"
CELLS = ["spice/bq_ser8to4.sp", "spice/bq_mux4to1.sp", "spice/bq_predrv.sp"]
WAVEFORM = "ser8to4_timing.txt"

UI_PS = serial_check.UI_PS
GROUPS = {"latch": (4, 5, 6, 7), "p180": (1, 2, 3), "p270": (0,)}
PHASES = ("p0", "p90", "p180", "p270")

# Bits that first rise on byte 2; the others rise on byte 1
LATE_BITS = (2, 5, 7)

# Bytes compared, and the byte after them, whose early change can spoil the last one
FIRST_BYTE, LAST_BYTE = 2, 5

# Data delay at which every group passes, and the delay one byte early or late at which each
# bound's bracket must fail before the bisection starts
SAFE_PS = 100.0
FAILING_PS = {
    ("latch", "setup"): 700.0,
    ("latch", "hold"): -100.0,
    ("p180", "setup"): 625.0,
    ("p180", "hold"): -300.0,
    ("p270", "setup"): 625.0,
    ("p270", "hold"): -200.0,
}
STEPS = 9
WORKERS = 3

# The level at each window's centre must be within this fraction of VDD of its rail
SETTLED = 0.2

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """Value of a SPICE number such as 625p, 1k or 3.5f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise CheckError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def deck_parameters(text):
    """Clock period, first ck crossing, data edge, route and source resistance of the deck, in ps, fF and ohms."""
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = value
    resistors = set(re.findall(r"(?im)^Rd[0-7]\s+d[0-7]_src\s+d[0-7]\s+(\S+)\s*$", text))
    if len(re.findall(r"(?im)^Rd[0-7]\s", text)) != 8 or len(resistors) != 1:
        raise CheckError("the deck has no single source resistance on the eight bits")
    try:
        return {"tck_ps": spice_number(values["tck"]) * 1e12, "tfirst_ps": spice_number(values["tfirst"]) * 1e12,
                "tedge_ps": spice_number(values["tedge"]) * 1e12, "croute_ff": spice_number(values["croute"]) * 1e15,
                "source_ohm": spice_number(resistors.pop())}
    except KeyError as error:
        raise CheckError(f"the deck has no parameter {error}") from None


def build_deck(setting, delays, folder, source=None):
    """The bench deck at one corner with the given data delays in ps, written into folder."""
    text = DECK.read_text() if source is None else source
    wscale_line = "" if not corners.wire_scale(setting.header) else ".param wscale=1"
    replacements = [
        (r"^\.include \$PDK_ROOT/asap7/models/ngspice/7nm_TT\.pm$", f".include {setting.header}"),
        (r"^\.param vdd=0\.7 rspread=1$", ""),
        (r"^\.temp 25$", ""),
        (r"^\.param wscale=1$", wscale_line),
        (r"^\.include \.\./spice/bq_ser8to4\.sp$", f".include {setting.netlist}"),
        (r"^\.include \.\./spice/bq_mux4to1\.sp$", ""),
        (r"^\.include \.\./spice/bq_predrv\.sp$", ""),
        (r"^\.include lane_source\.sp$", f".include {ROOT / 'bench' / 'lane_source.sp'}"),
        (r"^\.param delay_latch=\S+ delay_p180=\S+ delay_p270=\S+$",
         " ".join([".param"] + [f"delay_{group}={delays[group]:.4f}p" for group in GROUPS])),
    ]
    for pattern, line in replacements:
        text, count = re.subn(pattern, lambda match: line, text, flags=re.MULTILINE)
        if count != 1:
            raise CheckError(f"deck line {pattern} not found once")
    deck = Path(folder) / DECK.name
    deck.write_text(text)
    return deck


def expected_bit(bit, byte):
    """The value of one bit in one byte, as the deck's pulse sources send it."""
    return (byte + 1) % 2 if bit in LATE_BITS else byte % 2


def launch_edges(time_ps, ck, level, parameters):
    """Rising ck crossings at the mux's pin, by byte: byte k's is the first within half a period after
    the source's crossing k."""
    times, directions = serial_check.crossings(time_ps, ck, level)
    rises = times[directions > 0]
    period, first = parameters["tck_ps"], parameters["tfirst_ps"]
    edges = {}
    for byte in range(int((time_ps[-1] - first) // period) + 1):
        start = first + byte * period
        found = rises[(rises > start) & (rises < start + period / 2)]
        if len(found):
            edges[byte] = found[0]
    return edges


def window_errors(time_ps, signals, vdd, parameters):
    """Wrong or unsettled bits in the 4:1 muxes' windows, as (byte, bit, reason); an empty list passes.

    Bit j of byte k leaves on q(j mod 4) in the main window that opens at the phase edge nearest
    to j UI after the next rising ck edge. The post window closes 2 UI after that opening.
    """
    level = vdd / 2
    edges = launch_edges(time_ps, signals["ck"], level, parameters)
    openings = {}
    for phase in PHASES:
        times, directions = serial_check.crossings(time_ps, signals[phase], level)
        openings[phase] = times[directions > 0]
    errors = []
    for byte in range(FIRST_BYTE, LAST_BYTE + 1):
        if byte + 1 not in edges:
            raise CheckError(f"no rising ck edge after byte {byte}")
        for bit in range(8):
            stream = bit % 4
            nominal = edges[byte + 1] + bit * UI_PS
            if nominal + 2.5 * UI_PS > time_ps[-1]:
                raise CheckError(f"run ends before the windows of byte {byte} bit {bit}")
            rises = openings[PHASES[stream]]
            if not len(rises):
                raise CheckError(f"no rising edge of {PHASES[stream]}")
            opening = rises[np.argmin(np.abs(rises - nominal))]
            if abs(opening - nominal) > UI_PS / 2:
                raise CheckError(f"no {PHASES[stream]} edge within half a UI of {nominal:.1f} ps")

            # Check the bit stays on its side through both windows and is restored at their middle
            output = signals[f"q{stream}"]
            inside = (time_ps >= opening) & (time_ps <= opening + 2 * UI_PS)
            want = expected_bit(bit, byte)
            correct = output[inside] > level if want else output[inside] < level
            middle = np.interp(opening + UI_PS, time_ps, output)
            if not np.all(correct):
                errors.append((byte, bit, f"q{stream} not {want} in its windows"))
            elif abs(middle - want * vdd) > SETTLED * vdd:
                errors.append((byte, bit, f"q{stream} at {middle:.3f} V in the middle of its windows"))
    return errors


def change_delays(time_ps, signals, bits, vdd, delay_ps, parameters):
    """Each change of the given bits at the mux's pins from the rising ck edge that launched its byte, in ps."""
    level = vdd / 2
    edges = launch_edges(time_ps, signals["ck"], level, parameters)
    found = []
    for bit in bits:
        changes, _ = serial_check.crossings(time_ps, signals[f"d{bit}"], level)
        for change in changes:
            byte = round((change - delay_ps - parameters["tfirst_ps"]) / parameters["tck_ps"])
            if FIRST_BYTE <= byte <= LAST_BYTE + 1 and byte in edges:
                found.append(change - edges[byte])
    if not found:
        raise CheckError(f"no change of bits {bits} near a compared byte")
    return np.array(found)


def input_load(time_ps, signals, vdd, parameters):
    """Largest charge a bit's source puts into its pin on one edge, over the swing, less the route, in fF."""
    loads = []
    resistance, edge = parameters["source_ohm"], parameters["tedge_ps"]
    for bit in range(8):
        source, pin = signals[f"d{bit}_src"], signals[f"d{bit}"]
        changes, _ = serial_check.crossings(time_ps, source, vdd / 2)
        for change in changes[changes > parameters["tfirst_ps"] + parameters["tck_ps"]]:
            inside = (time_ps >= change - edge) & (time_ps <= change + 6 * edge)
            if np.count_nonzero(inside) < 10 or time_ps[inside][-1] < change + 5 * edge:
                continue
            current = (source[inside] - pin[inside]) / resistance
            charge = np.trapezoid(current, time_ps[inside] * 1e-12)
            swing = pin[inside][-1] - pin[inside][0]
            if abs(swing) < 0.8 * vdd:
                raise CheckError(f"d{bit} swings only {swing:.3f} V on the edge at {change:.1f} ps")
            loads.append(charge / swing * 1e15 - parameters["croute_ff"])
    if not loads:
        raise CheckError("no whole data edge to measure the input load on")
    return max(loads)


def clock_transition(time_ps, ck, vdd, parameters):
    """Slowest 10-90% transition of ck at the mux's pin after the first period, in ps."""
    rises, falls = serial_check.transition_times(time_ps, ck, 0.1 * vdd, 0.9 * vdd,
                                                 parameters["tfirst_ps"] + parameters["tck_ps"])
    return max(rises.max(), falls.max())


def read_run(path, vdd, stop_ps):
    """Time and signals of one run; a run that ended early fails."""
    columns = ["ck", *PHASES, "q0", "q1", "q2", "q3"] + [f"d{bit}" for bit in range(8)] + [f"d{bit}_src" for bit in range(8)]
    time_ps, signals = serial_check.read_wrdata(path, columns)
    if time_ps[-1] < stop_ps - 1.0:
        raise CheckError(f"{path} ends at {time_ps[-1]:.1f} ps, before {stop_ps:.1f} ps")
    return time_ps, signals


def stop_time(text):
    match = re.search(r"(?im)^\.tran\s+\S+\s+(\S+)", text)
    if not match:
        raise CheckError("the deck has no .tran line")
    return spice_number(match[1]) * 1e12


class Bench:
    """One corner's trials, each a run of the deck in a folder of its own."""

    def __init__(self, setting, parameters, stop_ps, source):
        self.setting, self.parameters, self.stop_ps, self.source = setting, parameters, stop_ps, source
        self.cpu_seconds, self.runs = 0.0, 0
        self.lock = threading.Lock()

    def trial(self, name, delays):
        """Errors of one trial, with its waveform's time and signals."""
        folder = self.setting.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / WAVEFORM).unlink(missing_ok=True)
        deck = build_deck(self.setting, delays, folder, self.source)
        try:
            log = corners.run(deck, folder, log_name="ngspice.log")
        except corners.SimulationError as error:
            raise CheckError(str(error)) from None
        with self.lock:
            self.cpu_seconds += log.cpu_seconds
            self.runs += 1
        time_ps, signals = read_run(folder / WAVEFORM, self.setting.vdd, self.stop_ps)
        return window_errors(time_ps, signals, self.setting.vdd, self.parameters), time_ps, signals


def bound_figure(delays, bound):
    """The change time that a passing trial vouches for: its earliest change for setup, its latest for hold."""
    return float(np.min(delays) if bound == "setup" else np.max(delays))


def bisect(check, passing, failing, steps=STEPS):
    """Passing and failing ends after a fixed number of halvings, with the last passing result.

    check(delay) returns (passed, result). The failing end is tried first and must fail.
    """
    passed, _ = check(failing)
    if passed:
        raise CheckError(f"the bracket's failing end at {failing:.1f} ps passes")
    result = None
    for _ in range(steps):
        middle = (passing + failing) / 2
        passed, outcome = check(middle)
        if passed:
            passing, result = middle, outcome
        else:
            failing = middle
    return passing, failing, result


def measure_bound(bench, group, bound, safe, stop):
    """Bisect one bound of one group from the safe delay to its failing end."""
    label = f"{bench.setting.name} {group} {bound}"
    step = iter(range(STEPS + 1))

    def check(delay):
        if stop.is_set():
            raise CheckError(f"{label} stopped after a failure elsewhere")
        index = next(step)
        delays = {name: SAFE_PS for name in GROUPS}
        delays[group] = delay
        errors, time_ps, signals = bench.trial(f"{group}_{bound}_{index}", delays)
        changes = change_delays(time_ps, signals, GROUPS[group], bench.setting.vdd, delay, bench.parameters)
        verdict = "passes" if not errors else f"fails ({errors[0][2]}, byte {errors[0][0]} bit {errors[0][1]})"
        print(f"{label} {index}/{STEPS}: data {delay:.2f} ps after the source's ck {verdict}", flush=True)
        return not errors, changes

    passing, failing, changes = bisect(check, SAFE_PS, FAILING_PS[(group, bound)])
    if changes is None:
        changes = safe[group]
    return {"figure": bound_figure(changes, bound), "resolution": abs(passing - failing)}


def safe_trial(bench):
    """Every group at the safe delay, which must pass; its changes, the input load and the ck edge."""
    print(f"{bench.setting.name}: safe trial, every group at {SAFE_PS:.0f} ps", flush=True)
    errors, time_ps, signals = bench.trial("safe", {group: SAFE_PS for group in GROUPS})
    if errors:
        raise CheckError(f"{bench.setting.name}: the safe trial fails: {errors[0]}")
    vdd, parameters = bench.setting.vdd, bench.parameters
    safe = {group: change_delays(time_ps, signals, bits, vdd, SAFE_PS, parameters) for group, bits in GROUPS.items()}
    figures = {"input_load_ff": input_load(time_ps, signals, vdd, parameters),
               "ck_transition_ps": clock_transition(time_ps, signals["ck"], vdd, parameters)}
    return safe, figures


def measure(corner_names, folder):
    """Figures of each corner, with every bound bisected and at most WORKERS runs at once."""
    source = DECK.read_text()
    parameters = deck_parameters(source)
    benches = {}
    for name in corner_names:
        setting = corners.from_environment("mux_timing", name, cells=CELLS, folder=folder / name)
        benches[name] = Bench(setting, parameters, stop_time(source), source)
    started = time.monotonic()
    stop = threading.Event()
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        # Safe trials side by side, then every bisection of every corner
        safe_jobs = {name: pool.submit(safe_trial, bench) for name, bench in benches.items()}
        jobs, results = {}, {}
        for name, job in safe_jobs.items():
            safe, results[name] = job.result()
            for group, bound in FAILING_PS:
                jobs[(name, group, bound)] = pool.submit(measure_bound, benches[name], group, bound, safe, stop)
        for (name, group, bound), job in jobs.items():
            found = job.result()
            results[name][f"{group}_{'latest' if bound == 'setup' else 'earliest'}_ps"] = found["figure"]
            results[name][f"{group}_{bound}_resolution_ps"] = found["resolution"]
    except BaseException:
        stop.set()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    for name, figures in results.items():
        figures.update(output_delays(figures, parameters["tck_ps"]))
        figures["runs"] = benches[name].runs
        figures["cpu_s"] = benches[name].cpu_seconds
    return results, time.monotonic() - started


def output_delays(figures, period_ps):
    """Output delays of each group against clk_1g6: the period less the latest change, and minus the earliest."""
    delays = {}
    for group in GROUPS:
        delays[f"{group}_output_max_ps"] = period_ps - figures[f"{group}_latest_ps"]
        delays[f"{group}_output_min_ps"] = -figures[f"{group}_earliest_ps"]
    delays["latch_setup_ps"] = period_ps - figures["latch_latest_ps"]
    delays["latch_hold_ps"] = figures["latch_earliest_ps"]
    return delays


def worst_output_delays(by_corner):
    """Output delays over corners: the largest maximum and the smallest minimum of each group, in whole ps."""
    if not by_corner:
        raise CheckError("no corner to take the output delays from")
    worst = {}
    for group in GROUPS:
        worst[f"{group}_output_max_ps"] = math.ceil(max(f[f"{group}_output_max_ps"] for f in by_corner.values()))
        worst[f"{group}_output_min_ps"] = math.floor(min(f[f"{group}_output_min_ps"] for f in by_corner.values()))
    worst["input_load_ff"] = max(f["input_load_ff"] for f in by_corner.values())
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", choices=sorted(CORNERS), default=["ss"])
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "mux_timing",
                        help="run folder, one subfolder a corner")
    arguments = parser.parse_args(argv)
    corners.background()
    print(f"mux timing from {wires.commit_name()}, corners {' '.join(arguments.corner)}, "
          f"{STEPS} halvings a bound, {WORKERS} ngspice runs at once", flush=True)

    try:
        results, wall = measure(arguments.corner, arguments.folder.resolve())
    except CheckError as error:
        print(f"FAIL {error}")
        return 1

    for corner, figures in results.items():
        print(f"corner {corner}")
        for name, value in figures.items():
            print(f"{corner}_{name} = {value:.2f}" if isinstance(value, float) else f"{corner}_{name} = {value}")
    for name, value in worst_output_delays(results).items():
        print(f"worst_{name} = {value:.2f}" if isinstance(value, float) else f"worst_{name} = {value}")
    print(f"wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
