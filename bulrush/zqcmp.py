"""ZQ comparator bench"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from bulrush import corner as corners
from bulrush import dc
from bulrush.corner import ROOT, SimulationError
from bulrush.measure import MeasureError, crossings, read_waveforms

DECK = ROOT / "bench/zqcmp_tb.sp"
DATA = "zqcmp.dat"

# Search and probe decisions of each comparator in the deck
DECISIONS = 14

# A decision counts only when out is this close to a rail at the end of the clk-high phase
RAIL_SHARE = 0.1

SWAPS = {0: "xstraight", 1: "xswapped"}


class ComparatorError(SimulationError):
    pass


@dataclasses.dataclass(frozen=True)
class Decision:
    swap: int
    input_v: float
    out_v: float
    delay_s: float | None = None


def says_above(decision, vdd):
    """True or False for a decision at a rail that zq is above ref, or None when out is between the rails."""
    if decision.out_v >= (1 - RAIL_SHARE) * vdd:
        high = True
    elif decision.out_v <= RAIL_SHARE * vdd:
        high = False
    else:
        return None
    return high != bool(decision.swap)


def threshold(decisions, vdd):
    """Offset and smallest resolved input of one swap setting, in volts of zq minus ref.

    Above the lowest input from which every decision says above, and below the highest input up to
    which every decision says below, the comparator was always right at a rail. The offset is the
    middle of the two and the smallest resolved input half their distance, so a decision that went
    the wrong way or stopped between the rails widens it.
    """
    if not decisions:
        raise ComparatorError("no decisions to measure")
    ordered = sorted(decisions, key=lambda decision: decision.input_v)
    verdicts = [says_above(decision, vdd) for decision in ordered]
    inputs = [decision.input_v for decision in ordered]

    # Find the consistent tails at each end
    upper = len(ordered)
    while upper > 0 and verdicts[upper - 1] is True:
        upper -= 1
    lower = 0
    while lower < len(ordered) and verdicts[lower] is False:
        lower += 1
    if upper == len(ordered):
        raise ComparatorError(f"the highest input, {inputs[-1] * 1e3:.3f} mV, was not decided above")
    if lower == 0:
        raise ComparatorError(f"the lowest input, {inputs[0] * 1e3:.3f} mV, was not decided below")
    above_from, below_to = inputs[upper], inputs[lower - 1]
    if above_from <= below_to:
        raise ComparatorError(f"equal inputs of {above_from * 1e3:.4f} mV were decided both ways")
    return (above_from + below_to) / 2, (above_from - below_to) / 2


def read_decisions(path, vdd):
    """Decisions of both comparators from the deck's waveforms.

    Each decision takes zq minus ref when clk rises and out when it falls again, one word clock
    later, and the time from clk rising to out crossing VDD/2 when out changes.
    """
    names = ["v(clock_source)"] + [f"v({instance}.{node})" for instance in SWAPS.values()
                                   for node in ("zq", "ref", "out")]
    waves = read_waveforms(path, names)
    time, clock = waves["time"], waves["v(clock_source)"]
    rises = crossings(time, clock, vdd / 2, 1)
    falls = crossings(time, clock, vdd / 2, -1)
    if rises.size != DECISIONS:
        raise ComparatorError(f"{path} holds {rises.size} clock edges, not {DECISIONS}")
    ends = [falls[falls > rise][:1] for rise in rises]
    if any(end.size == 0 for end in ends):
        raise ComparatorError(f"{path} ends inside the last clk-high phase")
    ends = np.concatenate(ends)

    decisions = []
    for swap, instance in SWAPS.items():
        difference = waves[f"v({instance}.zq)"] - waves[f"v({instance}.ref)"]
        out = waves[f"v({instance}.out)"]
        inputs = np.interp(rises, time, difference)
        outs = np.interp(ends, time, out)
        changes = crossings(time, out, vdd / 2, 0)
        for rise, end, value, level in zip(rises, ends, inputs, outs):
            inside = changes[(changes > rise) & (changes <= end)]
            delay = float(inside[-1] - rise) if inside.size else None
            decisions.append(Decision(swap, float(value), float(level), delay))
    return decisions


def figures(decisions, vdd):
    """Offsets with swap low and high, their mean, the smallest resolved input, in mV, and the
    slowest decision in ps."""
    found = {}
    for swap in SWAPS:
        offset, smallest = threshold([decision for decision in decisions if decision.swap == swap], vdd)
        found[swap] = (offset * 1e3, smallest * 1e3)
    delays = [decision.delay_s for decision in decisions if decision.delay_s is not None]
    if not delays:
        raise ComparatorError("out never changed within a clk-high phase")
    return {
        "offset_mv": found[0][0],
        "offset_swapped_mv": found[1][0],
        "offset_mean_mv": (found[0][0] + found[1][0]) / 2,
        "min_input_mv": max(found[0][1], found[1][1]),
        "min_input_straight_mv": found[0][1],
        "min_input_swapped_mv": found[1][1],
        "decision_ps": max(delays) * 1e12,
    }


def measure(setting, folder, netlist=None):
    """Offset and smallest resolved input of the ZQ comparator at one corner, from a cells netlist
    (setting.netlist unless given)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is not None:
        setting = dataclasses.replace(setting, netlist=Path(netlist).resolve())
    if not re.search(r"(?im)^\s*\.subckt\s+bq_zqcmp\s", Path(setting.netlist).read_text()):
        raise ComparatorError(f"{setting.netlist} holds no bq_zqcmp subcircuit")

    # Run both comparators
    deck = folder / "zqcmp_run.sp"
    deck.write_text(dc.wrapper(setting, "ZQ comparator offset and resolution", DECK))
    (folder / DATA).unlink(missing_ok=True)
    log = corners.run(deck, folder)
    decisions = read_decisions(folder / DATA, setting.vdd)

    result = figures(decisions, setting.vdd)
    result["cpu_s"] = log.cpu_seconds
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="ZQ comparator offset and resolution at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS), help="hand-run corner without signoff")
    parser.add_argument("--folder", help="hand-run folder (default build/zqcmp/CORNER)")
    options = parser.parse_args(arguments)
    setting = corners.from_environment("zqcmp", options.corner, folder=options.folder)
    print(f"zqcmp: corner {setting.name}, VDD {setting.vdd:g} V, folder {setting.folder}", flush=True)
    try:
        result = measure(setting, setting.folder)
    except (SimulationError, MeasureError) as error:
        print(f"zqcmp: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"zqcmp: offset {result['offset_mv']:.3f} mV with swap low, {result['offset_swapped_mv']:.3f} mV with "
          f"swap high, so the two searches leave {result['offset_mean_mv']:.3f} mV", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
