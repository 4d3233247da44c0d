"""Pin edge balance bench"""

import argparse
import resource
import sys

import numpy as np

from bulrush import corner as corners
from bulrush import measure
from bulrush.corner import ROOT, SimulationError
from bulrush.decks import bias_operating_point
from bulrush.measure import MeasureError

UI = 78.125e-12
TSTOP = 12e-9
START = 5.0e-9
TAIL = 2 * UI
LONG_RUN = 4

# Codes that give 50 ohm at each corner
CODES = {"tt": 30, "ss": 40, "ff": 23}
POST_WEIGHT = 4

# Clock-and-run pattern of the deck, first bit first, repeated every 64 bits
PATTERN = np.array([int(bit) for bit in
                    "11111111" "00000000" "10101000" "00111110" "01111110" "11000010" "00000110" "11110000"],
                   dtype=np.uint8)

PARENTS = ["spice/bq_dq_drv.sp", "spice/bq_dq_tx.sp", "spice/bq_bias.sp", "bench/lane_source.sp", "channel/ch8db.sp"]
SAVED = ["v(dram)", "v(pad)", "v(vpd)"]


def boundary_phase(time, volts, level, ui):
    """Mean time of the crossings of level, modulo one UI, as a circular mean."""
    moments = measure.crossings(time, volts, level, 0)
    if moments.size < 4:
        raise MeasureError(f"only {moments.size} crossings of {level:.4f} V")
    angles = 2 * np.pi * np.mod(moments, ui) / ui
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(np.mod(mean, 2 * np.pi) / (2 * np.pi) * ui)


def bit_centres(time, volts, level, ui, start, stop):
    """Sampling instants half a UI from the data crossings, one a UI from start to stop."""
    first = boundary_phase(time, volts, level, ui) + ui / 2
    first += np.ceil((start - first) / ui) * ui
    count = int(np.floor((stop - first) / ui)) + 1
    if count < 8:
        raise MeasureError(f"only {count} bits between {start:g} s and {stop:g} s")
    return first + ui * np.arange(count)


def crossing_level(time, volts, boundaries, rising, ui, steps=129):
    """Level where the mean rising and mean falling transitions cross.

    Each boundary lies between two unequal bits, rising where the second bit is a one. The
    waveform is taken over half a UI either side of each boundary.
    """
    time, volts = measure._waveform(time, volts)
    boundaries = measure._vector(boundaries, "boundaries")
    rising = np.asarray(rising, dtype=bool)
    if rising.shape != boundaries.shape:
        raise MeasureError("rising needs one flag a boundary")
    if rising.all() or not rising.any():
        raise MeasureError("the crossing needs both rising and falling transitions")
    if boundaries[0] - ui / 2 < time[0] or boundaries[-1] + ui / 2 > time[-1]:
        raise MeasureError("every boundary needs half a UI of waveform on either side")

    # Average each direction
    phases = np.linspace(-ui / 2, ui / 2, steps)
    samples = np.interp(boundaries[:, None] + phases[None, :], time, volts)
    up = samples[rising].mean(axis=0)
    down = samples[~rising].mean(axis=0)

    # Find where rising passes falling
    difference = up - down
    index = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    if index.size != 1:
        raise MeasureError(f"the mean edges cross {index.size} times in the UI around the boundary")
    k = index[0]
    fraction = -difference[k] / (difference[k + 1] - difference[k])
    return float(up[k] + fraction * (up[k + 1] - up[k]))


def runs(bits):
    """Start index and length of every run of equal bits."""
    bits = measure._bits(bits, "bits")
    starts = np.concatenate(([0], np.flatnonzero(np.diff(bits)) + 1))
    lengths = np.diff(np.concatenate((starts, [bits.size])))
    return starts, lengths


def edge_times(time, volts, centres, bits, ui, long_run=LONG_RUN):
    """Mean 20-80% rise and fall times of the edges between two runs of long_run or more bits.

    The 0% and 100% levels are the mean samples at the last bit of those runs.
    """
    time, volts = measure._waveform(time, volts)
    centres = measure._vector(centres, "centres")
    bits = measure._bits(bits, "bits")
    if bits.size != centres.size:
        raise MeasureError(f"bits has {bits.size} values, centres {centres.size}")
    starts, lengths = runs(bits)

    # Settled levels at the end of long runs
    ends = starts + lengths - 1
    settled = {level: [np.interp(centres[end], time, volts)
                       for end, length, start in zip(ends, lengths, starts)
                       if length >= long_run and bits[start] == level and end + 1 < bits.size]
               for level in (0, 1)}
    if not settled[0] or not settled[1]:
        raise MeasureError(f"no run of {long_run} zeros or ones to settle on")
    low, high = float(np.mean(settled[0])), float(np.mean(settled[1]))
    if high - low <= 0:
        raise MeasureError(f"the settled high {high:.4f} V is not above the settled low {low:.4f} V")
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)

    # Time each edge between long runs
    found = {1: [], 0: []}
    for run in range(1, starts.size):
        if lengths[run - 1] < long_run or lengths[run] < long_run:
            continue
        boundary = centres[starts[run]] - ui / 2
        window = (time >= boundary - ui) & (time <= boundary + 1.5 * ui)
        span, wave = time[window], volts[window]
        direction = 1 if bits[starts[run]] else -1
        first_level, second_level = (lower, upper) if direction == 1 else (upper, lower)
        first = measure.crossings(span, wave, first_level, direction)
        second = measure.crossings(span, wave, second_level, direction)
        if first.size == 0 or second.size == 0 or second[-1] <= first[0]:
            raise MeasureError(f"edge at {boundary:g} s does not cross 20% and 80%")
        later = second[second > first[0]]
        found[bits[starts[run]]].append(float(later[0] - first[0]))
    if not found[1] or not found[0]:
        raise MeasureError("the pattern has no rising or no falling edge between long runs")
    return float(np.mean(found[1])), float(np.mean(found[0])), low, high


def wrapper(setting, zq_code, post_weight, bias_nodes):
    """Front file of the deck: models, cells, parents, codes and the bias operating point."""
    lines = [f"* pin edges at {setting.name}, generated by bulrush.edges",
             f".include {setting.header}", f".include {setting.netlist}"]
    lines += [f".include {ROOT / path}" for path in PARENTS]
    lines += [f".param n={zq_code} w={post_weight}"]
    lines += [f".ic v({name})={value:.6g}" for name, value in sorted(bias_nodes.items())]
    lines += [f".include {ROOT / 'bench/pin_edges.sp'}", ".end", ""]
    return "\n".join(lines)


def measure_pin(time, volts, vref, pattern=PATTERN, start=START, ui=UI):
    """Edge times, crossing level and eye of the DRAM pin from start to the end less a tail."""
    stop = time[-1] - TAIL
    centres = bit_centres(time, volts, vref, ui, start, stop)
    received = (np.interp(centres, time, volts) > vref).astype(np.uint8)
    result = measure.compare(pattern, received)
    if result.errors:
        raise MeasureError(f"{result.errors} of {result.bits} bits at the DRAM pin differ from the pattern")
    sent = pattern[(np.arange(centres.size) + result.shift) % pattern.size]

    # Boundaries between unequal bits
    changes = np.flatnonzero(np.diff(sent)) + 1
    boundaries = centres[changes] - ui / 2
    level = crossing_level(time, volts, boundaries, sent[changes] == 1, ui)

    rise, fall, low, high = edge_times(time, volts, centres, sent, ui)
    opened = measure.eye(time, volts, centres, ui, vref, bits=sent)
    return {"errors": result.errors, "bits": result.bits, "rise_ps": rise * 1e12, "fall_ps": fall * 1e12,
            "fall_to_rise": fall / rise, "low_v": low, "high_v": high, "crossing_v": level,
            "crossing_offset_mv": (level - vref) * 1e3, "eye_height_mv": opened.height_v * 1e3,
            "eye_width_ui": opened.width_ui}


def pin_edges(setting, zq_code, post_weight):
    folder = setting.folder
    print(f"edges: corner {setting.name}, n = {zq_code}, w = {post_weight}, folder {folder}", flush=True)
    bias_nodes = bias_operating_point(setting, folder, 0)
    print(f"edges: bias operating point, VPD {bias_nodes['vpd']:.4f} V", flush=True)

    deck = folder / "pin_edges_run.sp"
    deck.write_text(wrapper(setting, zq_code, post_weight, bias_nodes))
    print(f"edges: transient to {TSTOP * 1e9:g} ns", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = corners.run(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    end = corners.measures(log, ["t_end"])["t_end"]
    if end < TSTOP * (1 - 1e-6):
        raise SimulationError(f"transient ended at {end:g} s of {TSTOP:g} s")

    waves = measure.read_waveforms(folder / "pin_edges.dat", SAVED)
    if waves["time"][-1] < TSTOP * (1 - 1e-6):
        raise SimulationError(f"waveform ends at {waves['time'][-1]:g} s of {TSTOP:g} s")
    figures = measure_pin(waves["time"], waves["v(dram)"], 0.75 * setting.vdd)
    figures["vpd_v"] = float(np.mean(waves["v(vpd)"][waves["time"] >= START]))
    figures["cpu_s"] = cpu
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Rising and falling edges of one pin at the DRAM pin")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--code", type=int, help="ZQ code n (default: the 50 ohm code of the corner)")
    parser.add_argument("--weight", type=int, default=POST_WEIGHT, help="post-cursor weight w")
    parser.add_argument("--folder", help="run folder (default build/edges/CORNER)")
    options = parser.parse_args(arguments)
    setting = corners.from_environment("edges", options.corner, folder=options.folder)
    code = options.code if options.code is not None else CODES[setting.name]
    try:
        figures = pin_edges(setting, code, options.weight)
    except (SimulationError, MeasureError) as error:
        print(f"edges: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"edges: 20-80% at the DRAM pin, rise {figures['rise_ps']:.1f} ps, fall {figures['fall_ps']:.1f} ps "
          f"(fall/rise {figures['fall_to_rise']:.3f})", flush=True)
    print(f"edges: crossing {figures['crossing_v']:.4f} V, {figures['crossing_offset_mv']:+.1f} mV from VREF", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
