"""Strobe delay line and strobe clocks bench"""

import argparse
import sys
import time as clock
from pathlib import Path

import numpy as np

from bulrush import corner as corners
from bulrush import dc
from bulrush.corner import ROOT, SimulationError
from bulrush.measure import MeasureError, crossings, read_waveforms

DECK = ROOT / "bench/rx_delay_tb.sp"
CODE_BITS = 6
CODES = 1 << CODE_BITS
UI = 78.125e-12
STROBE_PERIOD = 2 * UI
STROBE_VECTORS = ("v(dqs_t)", "v(dqs_c)", "v(amp_p)", "v(amp_n)", "v(delayed)", "v(ck)", "v(ckb)")
CODE_VECTORS = tuple(f"v(code{bit})" for bit in range(CODE_BITS))
VECTORS = STROBE_VECTORS + CODE_VECTORS

# Each deck steps half the codes, so the two halves run side by side
HALVES = (0, 32)
HALF_CODES = CODES // len(HALVES)

# A strobe edge counts for a code only if it crosses at the pins this long after the code's last
# bit changed, and its clock edge arrives before the next change. The bench changes the code 50 ps
# before a strobe edge, and that first edge is not taken, because each edge's delay depends on the
# edge before it, which the change disturbed.
SETTLE = 120e-12
SHORTEST = 40e-12

# UI a code, enough for the skipped edge and one settled edge of each direction at ss
WINDOW_UI = 6

# Longest delay from the pins to the slicer clock that is taken for real, three times the last
# code's at ss
LONGEST = 750e-12

# Limits of the delay line
STEP_LIMIT_PS = 2.5
HALF_UI_PS = UI / 2 * 1e12

# Fixed delay of the strobe path beyond the amplifier, from the delay line's input to the rising
# slicer clock at code 0, mean of both strobe edges (schematic, hand runs in build/rx_delay/ss_w1
# and build/rx_delay/ff_w1). Its spread between ss and ff sets the range limit, and the amplifier's
# own delay is left out because the DQ path has the same amplifier.
FIXED_SS_PS = 97.46
FIXED_FF_PS = 56.83


class DelayError(SimulationError):
    pass


def file_name(first):
    return f"rx_delay_{first}.dat"


def paired_delays(time, start, start_direction, end, end_direction, vdd, start_level=0.0):
    """Launch times and delays from each crossing of start through start_level to the crossing of end
    through VDD/2 that answers it, in seconds.

    The n-th crossing of end after the first launch answers the n-th launch, since the strobe starts
    on a settled line. The last few launches may still be in flight when the waveforms end."""
    launches = crossings(time, start, start_level, start_direction)
    if launches.size == 0:
        raise DelayError("the strobe never crossed in the saved window")
    arrivals = crossings(time, end, vdd / 2, end_direction)
    arrivals = arrivals[arrivals > launches[0]]
    if arrivals.size == 0:
        raise DelayError("no strobe crossing was answered in the saved window")
    if arrivals.size > launches.size:
        raise DelayError(f"{arrivals.size} clock edges answer {launches.size} strobe crossings")
    in_flight = launches.size - arrivals.size
    if in_flight > LONGEST / STROBE_PERIOD + 1:
        raise DelayError(f"{in_flight} strobe crossings are never answered")
    launches = launches[:arrivals.size]
    delays = arrivals - launches
    if np.any(delays <= 0) or np.any(delays > LONGEST):
        worst = delays[np.argmax(np.abs(delays))]
        raise DelayError(f"a strobe crossing is answered after {worst * 1e12:.1f} ps")
    return launches, delays


def code_windows(time, levels, vdd):
    """Code held between successive code changes, as (code, start, end) in seconds. A change of
    several bits at once leaves short windows between their crossings, which are dropped."""
    changes = np.sort(np.concatenate([crossings(time, volts, vdd / 2, 0) for volts in levels]))
    edges = np.concatenate([[time[0]], changes, [time[-1]]])
    windows = []
    for start, end in zip(edges[:-1], edges[1:]):
        if end - start < SHORTEST:
            continue
        middle = (start + end) / 2
        code = sum(1 << bit for bit, volts in enumerate(levels) if np.interp(middle, time, volts) > vdd / 2)
        windows.append((code, float(start), float(end)))
    if not windows:
        raise DelayError("no code was held long enough to measure")
    return windows


def settled_delay(launches, delays, start, end):
    """Mean delay of the launches that leave a settled code window and are answered within it."""
    keep = (launches >= start + SETTLE) & (launches + delays <= end)
    if not np.any(keep):
        return None
    return float(np.mean(delays[keep]))


def transition(time, volts, vdd, direction):
    """Mean 20% to 80% transition time of one direction of edge, in seconds."""
    low = crossings(time, volts, 0.2 * vdd, direction)
    high = crossings(time, volts, 0.8 * vdd, direction)
    first, second = (low, high) if direction == 1 else (high, low)
    times = [second[second > edge][0] - edge for edge in first if np.any(second > edge)]
    if not times:
        raise DelayError("no complete clock edge in the saved window")
    return float(np.mean(times))


def skew(time, ck, ckb, vdd):
    """Largest gap between a VDD/2 crossing of ck and the nearest opposite crossing of ckb, in seconds."""
    gaps = []
    for direction in (1, -1):
        ck_edges = crossings(time, ck, vdd / 2, direction)
        ckb_edges = crossings(time, ckb, vdd / 2, -direction)
        if ck_edges.size == 0 or ckb_edges.size == 0:
            raise DelayError("ck or ckb never switched in the saved window")
        for edge in ck_edges:
            gaps.append(np.min(np.abs(ckb_edges - edge)))
    return float(max(gaps))


def code_figures(path, vdd):
    """Delays of every code held in one run's waveforms, and the run's clock figures, in seconds."""
    waves = read_waveforms(path, VECTORS)
    time = waves["time"]
    pin = waves["v(dqs_t)"] - waves["v(dqs_c)"]
    amplified = waves["v(amp_p)"] - waves["v(amp_n)"]
    delayed, ck, ckb = waves["v(delayed)"], waves["v(ck)"], waves["v(ckb)"]

    # Pair every strobe crossing with its answer
    paths = {
        "rise": paired_delays(time, pin, 1, ck, 1, vdd),
        "fall": paired_delays(time, pin, -1, ckb, 1, vdd),
        "line_rise": paired_delays(time, amplified, 1, delayed, 1, vdd),
        "line_fall": paired_delays(time, amplified, -1, delayed, -1, vdd),
        "fixed_rise": paired_delays(time, amplified, 1, ck, 1, vdd),
        "fixed_fall": paired_delays(time, amplified, -1, ckb, 1, vdd),
    }

    # Sort the delays into code windows
    codes = {}
    for code, start, end in code_windows(time, [waves[name] for name in CODE_VECTORS], vdd):
        if code in codes:
            raise DelayError(f"code {code} is held twice in {path}")
        found = {name: settled_delay(*paths[name], start, end) for name in paths}
        missing = [name for name, value in found.items() if value is None]
        if missing:
            raise DelayError(f"code {code} has no settled {' or '.join(missing)} edge in {path}")
        codes[code] = found

    # Take the clock figures after the first strobe edge
    after = time >= crossings(time, pin, 0.0, 0)[0]
    clocks = {
        "skew": skew(time[after], ck[after], ckb[after], vdd),
        "ck_rise_time": transition(time[after], ck[after], vdd, 1),
        "ck_fall_time": transition(time[after], ck[after], vdd, -1),
        "ckb_rise_time": transition(time[after], ckb[after], vdd, 1),
        "ckb_fall_time": transition(time[after], ckb[after], vdd, -1),
    }
    return codes, clocks


def steps(table):
    """Steps between neighbouring codes of one delay table, in seconds."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 2:
        raise DelayError("a delay table needs at least two codes")
    if not np.all(np.isfinite(table)):
        raise DelayError("a delay table holds nan or inf")
    return np.diff(table)


def table_figures(rise, fall):
    """Monotonicity, steps and range over both strobe edges' tables, in ps."""
    rise_steps, fall_steps = steps(rise), steps(fall)
    both = np.concatenate([rise_steps, fall_steps])
    return {
        "monotonic": bool(np.all(both > 0)),
        "step_max_ps": float(np.max(both)) * 1e12,
        "step_min_ps": float(np.min(both)) * 1e12,
        "range_ps": float(min(rise[-1] - rise[0], fall[-1] - fall[0])) * 1e12,
        "range_rise_ps": float(rise[-1] - rise[0]) * 1e12,
        "range_fall_ps": float(fall[-1] - fall[0]) * 1e12,
        "rise_fall_ps": float(np.max(np.abs(np.asarray(rise) - np.asarray(fall)))) * 1e12,
    }


def range_limit_ps(fixed_ss_ps=None, fixed_ff_ps=None):
    """Range the line must cover: the fixed delay's spread between ss and ff plus half a UI."""
    fixed_ss_ps = FIXED_SS_PS if fixed_ss_ps is None else fixed_ss_ps
    fixed_ff_ps = FIXED_FF_PS if fixed_ff_ps is None else fixed_ff_ps
    if fixed_ss_ps is None or fixed_ff_ps is None or not np.isfinite([fixed_ss_ps, fixed_ff_ps]).all():
        raise DelayError("the fixed delay at ss or ff is not known")
    return fixed_ss_ps - fixed_ff_ps + HALF_UI_PS


def centres(rise, fall, amplifier_delay, cycles=3):
    """Every data centre that both edges' tables reach, with the code nearest it and the table left
    below and above it, in seconds.

    The slicer must sample half a UI plus a whole number of UI after the data's pin crossing, plus
    the DQ amplifier's delay. The worse edge sets each figure."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    steps(rise), steps(fall)
    if rise.shape != fall.shape:
        raise DelayError("the rise and fall tables differ in length")
    if not np.isfinite(amplifier_delay) or not 0 <= amplifier_delay < UI:
        raise DelayError(f"an amplifier delay of {amplifier_delay * 1e12:g} ps is outside one UI")
    found = []
    for cycle in range(cycles):
        target = UI / 2 + cycle * UI + amplifier_delay
        below = min(target - rise[0], target - fall[0])
        above = min(rise[-1] - target, fall[-1] - target)
        if below >= 0 and above >= 0:
            code = int(np.argmin(np.maximum(np.abs(rise - target), np.abs(fall - target))))
            found.append({"cycle": cycle, "target": target, "code": code, "below": below, "above": above})
    return found


def centre(rise, fall, amplifier_delay):
    """The centre with the most table on its shorter side."""
    found = centres(rise, fall, amplifier_delay)
    if not found:
        raise DelayError(f"no data centre lies inside the table of {min(rise[0], fall[0]) * 1e12:.1f} to "
                         f"{max(rise[-1], fall[-1]) * 1e12:.1f} ps")
    return max(found, key=lambda middle: min(middle["below"], middle["above"]))


def run_half(setting, folder, first, window_ui=WINDOW_UI):
    """Run the deck that steps the codes from first on and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / file_name(first)).unlink(missing_ok=True)
    deck = folder / "rx_delay_run.sp"
    lines = [f".param first_code={first} window_ui={window_ui}"]
    deck.write_text(dc.wrapper(setting, f"Strobe delay, codes {first} to {first + HALF_CODES - 1}", DECK,
                               lines=lines, source="bulrush.rx_delay"))
    print(f"rx_delay: {setting.name} codes {first} to {first + HALF_CODES - 1} in {folder}", flush=True)
    log = corners.run(deck, folder)
    print(f"rx_delay: {setting.name} codes {first} to {first + HALF_CODES - 1} took {log.cpu_seconds:.1f} CPU-s, "
          f"{log.wall_seconds:.1f} s", flush=True)
    return log


def run_codes(setting, folder, window_ui=WINDOW_UI):
    """Figures of every code from both halves run side by side, the clock figures, and the run's
    CPU and wall seconds."""
    folder = Path(folder).resolve()
    folders = [folder / f"codes_{first}_{first + HALF_CODES - 1}" for first in HALVES]
    started = clock.monotonic()
    logs = dc.side_by_side([(run_half, setting, where, first, window_ui) for where, first in zip(folders, HALVES)])
    wall = clock.monotonic() - started
    found, clocks = {}, []
    for where, first in zip(folders, HALVES):
        path = where / file_name(first)
        if not path.is_file():
            raise DelayError(f"codes {first} on left no waveforms in {where}")
        codes, figures = code_figures(path, setting.vdd)
        expected = set(range(first, first + HALF_CODES))
        if set(codes) != expected:
            raise DelayError(f"{path} holds codes {sorted(set(codes) ^ expected)} it should not, or lacks them")
        found.update(codes)
        clocks.append(figures)
    figures = [found[code] for code in range(CODES)]
    return figures, clocks, sum(log.cpu_seconds for log in logs), wall


def tables(found):
    return {name: np.array([figures[name] for figures in found]) for name in found[0]}


def strobe_delays(setting, folder):
    """Delay from the strobe pins' differential crossing to the rising slicer clock that samples on
    that edge, for every code, in seconds: ck for a rising strobe, ckb for a falling one."""
    found, _, _, _ = run_codes(setting, folder)
    table = tables(found)
    return {"rise": table["rise"], "fall": table["fall"]}


def amplifier_delay(setting, folder):
    """The DQ amplifier's own delay at the corner, in seconds, from its bench."""
    from bulrush import rx_amp
    return rx_amp.measure(setting, Path(folder) / "rx_amp")["delay_ps"] * 1e-12


def measure(setting, folder, window_ui=WINDOW_UI):
    """Delay tables and figures of the delay line and clocks at one corner."""
    found, clocks, cpu_seconds, wall_seconds = run_codes(setting, folder, window_ui)
    table = tables(found)
    result = table_figures(table["rise"], table["fall"])
    line = table_figures(table["line_rise"], table["line_fall"])
    result.update({
        "line_step_max_ps": line["step_max_ps"],
        "line_rise_fall_ps": line["rise_fall_ps"],
        "delay_rise_first_ps": table["rise"][0] * 1e12,
        "delay_rise_last_ps": table["rise"][-1] * 1e12,
        "delay_fall_first_ps": table["fall"][0] * 1e12,
        "delay_fall_last_ps": table["fall"][-1] * 1e12,
        "fixed_delay_ps": (table["fixed_rise"][0] + table["fixed_fall"][0]) / 2 * 1e12,
        "skew_ps": max(figures["skew"] for figures in clocks) * 1e12,
        "clock_rise_ps": max(max(figures["ck_rise_time"], figures["ckb_rise_time"]) for figures in clocks) * 1e12,
        "clock_fall_ps": max(max(figures["ck_fall_time"], figures["ckb_fall_time"]) for figures in clocks) * 1e12,
        "cpu_s": cpu_seconds,
        "wall_s": wall_seconds,
    })

    # Place the data centre in the table
    amplifier = amplifier_delay(setting, folder)
    middle = centre(table["rise"], table["fall"], amplifier)
    result["centres"] = centres(table["rise"], table["fall"], amplifier)
    result.update({
        "amplifier_delay_ps": amplifier * 1e12,
        "centre_ps": middle["target"] * 1e12,
        "centre_code": middle["code"],
        "centre_below_ps": middle["below"] * 1e12,
        "centre_above_ps": middle["above"] * 1e12,
    })
    result["range_limit_ps"] = range_limit_ps()
    result["tables"] = table
    return result


def failures(result):
    """Missed limits of one corner's figures."""
    missed = []
    if not result["monotonic"]:
        missed.append("the delay is not monotonic in the code")
    if result["step_max_ps"] > STEP_LIMIT_PS:
        missed.append(f"step_max_ps {result['step_max_ps']:.3f} is above {STEP_LIMIT_PS}")
    if result["range_ps"] < result["range_limit_ps"]:
        missed.append(f"range_ps {result['range_ps']:.2f} is below {result['range_limit_ps']:.2f}")
    return missed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Strobe delay line and clocks at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS), help="hand-run corner without signoff")
    parser.add_argument("--folder", help="hand-run folder (default build/rx_delay/CORNER)")
    parser.add_argument("--wscale", type=float, default=1.0, help="wire-load scale of a hand run")
    parser.add_argument("--window", type=int, default=WINDOW_UI, help="UI a code, more for a line slower than at ss")
    options = parser.parse_args(arguments)
    setting = corners.from_environment("rx_delay", options.corner, folder=options.folder, wscale=options.wscale)
    print(f"rx_delay: corner {setting.name}, VDD {setting.vdd:g} V, folder {setting.folder}", flush=True)
    try:
        result = measure(setting, setting.folder, options.window)
    except (SimulationError, MeasureError) as error:
        print(f"rx_delay: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    table = result.pop("tables")
    for middle in result.pop("centres"):
        print(f"rx_delay: centre {middle['target'] * 1e12:.1f} ps (half a UI and {middle['cycle']} UI after the data) "
              f"nearest code {middle['code']}, {middle['below'] * 1e12:.1f} ps below and "
              f"{middle['above'] * 1e12:.1f} ps above", flush=True)
    for code in range(CODES):
        print(f"rx_delay: code {code:2d}  rise {table['rise'][code] * 1e12:7.2f} ps  "
              f"fall {table['fall'][code] * 1e12:7.2f} ps", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if not isinstance(value, bool) else f"{name} = {int(value)}", flush=True)
    missed = failures(result)
    for text in missed:
        print(f"rx_delay: FAILED: {text}", file=sys.stderr, flush=True)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
