"""Strobe delay line and strobe clocks bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

from bulrush import corner as corners
from bulrush import dc
from bulrush.corner import ROOT, SimulationError
from bulrush.measure import MeasureError, crossings, read_waveforms

DECK = ROOT / "bench/rx_delay_tb.sp"
CODES = 32
UI = 78.125e-12
STROBE_PERIOD = 2 * UI
VECTORS = ("v(dqs_t)", "v(dqs_c)", "v(amp_p)", "v(amp_n)", "v(delayed)", "v(ck)", "v(ckb)")

# Each deck steps half the codes, so the two halves run side by side
HALVES = ((0, 15), (16, 31))

# Limits of the delay line
STEP_LIMIT_PS = 2.5
HALF_UI_PS = UI / 2 * 1e12

# Fixed delay of the strobe path beyond the amplifier, from the delay line's input to the rising
# slicer clock at code 0, mean of both strobe edges (schematic, hand runs of a74eaf6 in
# build/rx_delay/ss and build/rx_delay/ff). Its spread between ss and ff sets the range limit, and
# the amplifier's own delay is left out because the DQ path has the same amplifier.
FIXED_SS_PS = 76.33
FIXED_FF_PS = 44.37


class DelayError(SimulationError):
    pass


def file_name(code):
    return f"rx_delay_{code}.dat"


def edge_delays(time, start, start_direction, end, end_direction, vdd, start_level=0.0):
    """Delays from each crossing of start through start_level to the next crossing of end through
    VDD/2, in seconds. Each crossing must be answered within one strobe period."""
    launches = crossings(time, start, start_level, start_direction)
    arrivals = crossings(time, end, vdd / 2, end_direction)
    if launches.size == 0:
        raise DelayError("the strobe never crossed in the saved window")
    delays = []
    for launch in launches:
        later = arrivals[arrivals > launch]
        if later.size == 0:
            continue
        delay = later[0] - launch
        if delay >= STROBE_PERIOD:
            raise DelayError(f"no answer within a strobe period to the crossing at {launch * 1e12:.1f} ps")
        delays.append(delay)
    if not delays:
        raise DelayError("no crossing was answered in the saved window")
    return np.array(delays)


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
    """Delays and clock figures of one code's waveforms, in seconds."""
    waves = read_waveforms(path, VECTORS)
    time = waves["time"]
    pin = waves["v(dqs_t)"] - waves["v(dqs_c)"]
    amplified = waves["v(amp_p)"] - waves["v(amp_n)"]
    delayed, ck, ckb = waves["v(delayed)"], waves["v(ck)"], waves["v(ckb)"]
    return {
        "rise": float(np.mean(edge_delays(time, pin, 1, ck, 1, vdd))),
        "fall": float(np.mean(edge_delays(time, pin, -1, ckb, 1, vdd))),
        "line_rise": float(np.mean(edge_delays(time, amplified, 1, delayed, 1, vdd))),
        "line_fall": float(np.mean(edge_delays(time, amplified, -1, delayed, -1, vdd))),
        "fixed_rise": float(np.mean(edge_delays(time, amplified, 1, ck, 1, vdd))),
        "fixed_fall": float(np.mean(edge_delays(time, amplified, -1, ckb, 1, vdd))),
        "skew": skew(time, ck, ckb, vdd),
        "ck_rise_time": transition(time, ck, vdd, 1),
        "ck_fall_time": transition(time, ck, vdd, -1),
        "ckb_rise_time": transition(time, ckb, vdd, 1),
        "ckb_fall_time": transition(time, ckb, vdd, -1),
    }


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


def run_half(setting, folder, first, last):
    """Run one deck over codes first to last and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    for code in range(first, last + 1):
        (folder / file_name(code)).unlink(missing_ok=True)
    deck = folder / "rx_delay_run.sp"
    lines = [f".param first_code={first} last_code={last}"]
    deck.write_text(dc.wrapper(setting, f"Strobe delay, codes {first} to {last}", DECK, lines=lines,
                               source="bulrush.rx_delay"))
    print(f"rx_delay: {setting.name} codes {first} to {last} in {folder}", flush=True)
    return corners.run(deck, folder)


def run_codes(setting, folder):
    """Waveform figures of every code, from both halves run side by side, and the CPU seconds."""
    folder = Path(folder).resolve()
    folders = [folder / f"codes_{first}_{last}" for first, last in HALVES]
    logs = dc.side_by_side([(run_half, setting, where, first, last)
                            for where, (first, last) in zip(folders, HALVES)])
    found = []
    for where, (first, last) in zip(folders, HALVES):
        for code in range(first, last + 1):
            path = where / file_name(code)
            if not path.is_file():
                raise DelayError(f"code {code} left no waveforms in {where}")
            found.append(code_figures(path, setting.vdd))
    return found, sum(log.cpu_seconds for log in logs)


def tables(found):
    return {name: np.array([figures[name] for figures in found]) for name in found[0]}


def strobe_delays(setting, folder):
    """Delay from the strobe pins' differential crossing to the rising slicer clock that samples on
    that edge, for every code, in seconds: ck for a rising strobe, ckb for a falling one."""
    found, _ = run_codes(setting, folder)
    table = tables(found)
    return {"rise": table["rise"], "fall": table["fall"]}


def measure(setting, folder):
    """Delay tables and figures of the delay line and clocks at one corner."""
    found, cpu_seconds = run_codes(setting, folder)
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
        "skew_ps": float(np.max(table["skew"])) * 1e12,
        "clock_rise_ps": float(max(np.max(table["ck_rise_time"]), np.max(table["ckb_rise_time"]))) * 1e12,
        "clock_fall_ps": float(max(np.max(table["ck_fall_time"]), np.max(table["ckb_fall_time"]))) * 1e12,
        "cpu_s": cpu_seconds,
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
    options = parser.parse_args(arguments)
    setting = corners.from_environment("rx_delay", options.corner, folder=options.folder)
    print(f"rx_delay: corner {setting.name}, VDD {setting.vdd:g} V, folder {setting.folder}", flush=True)
    try:
        result = measure(setting, setting.folder)
    except (SimulationError, MeasureError) as error:
        print(f"rx_delay: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    table = result.pop("tables")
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
