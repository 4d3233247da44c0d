"""Slicer bench"""

import argparse
import math
import re
import sys
from pathlib import Path

from bulrush import corner as corners
from bulrush import crossed, dc, fixture
from bulrush.corner import ROOT, SimulationError

AMP_DECK = ROOT / "bench/slicer_amp.sp"
CELL = "bq_slicer"

# Clock-to-q at 1 mV, the specification's limit, on the slicer alone and behind the amplifier
CLOCK_TO_Q_LIMIT_PS = 40.0

# End of the amplifier deck's transient: first edge at 100 ps, then six 156.25 ps periods
AMP_TSTOP_S = 100e-12 + 6 * 156.25e-12
SLICERS = ("rise", "fall")

# The only error lines that a finished deck may leave: measures of an input too small to resolve
MEASURE_MISS = re.compile(r"^Error: measure\s+\w+\s+when\(WHEN\) : out of interval$")
VERDICT = re.compile(r"(?m)^(?:PASS: every check passed|FAIL: \d+ checks failed)$")


class SlicerError(SimulationError):
    pass


def finished_log(log_text, outcome):
    """The log of a deck that ran to its end, even though ngspice or the deck flagged a failure.

    A measure that found no crossing prints an error line, and the decks report that input as not
    resolved, so such lines are let through. Any other error line, or a log without exactly one
    outcome line, fails.
    """
    others = [line for line in corners.fatal_lines(log_text) if not MEASURE_MISS.match(line)]
    if others:
        raise SlicerError(f"the log holds the error line {others[0]!r}")
    found = outcome.findall(log_text)
    if len(found) != 1:
        raise SlicerError(f"the log holds {len(found)} outcome lines, not one")
    return log_text


def run_tolerant(deck, folder, outcome):
    """Log text of one deck; a run that ngspice or the deck failed is read back through finished_log."""
    try:
        return str(corners.run(deck, folder))
    except SimulationError as error:
        log = Path(folder) / Path(deck).with_suffix(".log").name
        if not log.is_file():
            raise
        try:
            return finished_log(log.read_text(errors="replace"), outcome)
        except SlicerError as reason:
            raise SlicerError(f"{error}; {reason}") from None


# Amplifier in front

AMP_OUTCOME = re.compile(r"(?m)^transient_end_s = \S+\s*$")


def parse_amp_log(log, tstop=AMP_TSTOP_S):
    """Worst clock-to-q of each slicer behind the amplifier in ps, infinite when a slicer did not resolve."""
    ends = re.findall(r"(?m)^transient_end_s = (\S+)\s*$", log)
    if len(ends) != 1:
        raise SlicerError(f"the amplifier deck's log holds {len(ends)} end times, not one")
    try:
        end = float(ends[0])
    except ValueError:
        raise SlicerError(f"the end time reads {ends[0]!r}") from None
    if not end >= tstop * (1 - 1e-3):
        raise SlicerError(f"the transient ended at {end:g} s, before {tstop:g} s")

    result = {}
    for side in SLICERS:
        timed = re.findall(rf"(?m)^slicer {side} clock to q fall (\S+) ps rise (\S+) ps\s*$", log)
        missed = re.findall(rf"(?m)^slicer {side} not resolved\s*$", log)
        if len(timed) + len(missed) != 1:
            raise SlicerError(f"the log holds {len(timed) + len(missed)} lines for the {side} slicer, not one")
        if missed:
            result[side] = math.inf
            continue
        try:
            delays = [float(value) for value in timed[0]]
        except ValueError:
            raise SlicerError(f"the {side} slicer's delays read {timed[0]}") from None
        if not all(0 < delay < 156.25 for delay in delays):
            raise SlicerError(f"the {side} slicer's delays {delays} ps are outside one clock period")
        result[side] = max(delays)
    return result


# Runs

def receiver_delay(setting, folder):
    """Mean strobe-to-clock delay of the DRAM end's receiver, which sets the deck's capture line."""
    fixture.receiver_delay(setting.header, setting.netlist, folder)
    rise, fall = fixture.parse_delays((Path(folder) / "dqs_rx_delay.log").read_text(errors="replace"))
    return (rise + fall) / 2


def measure(setting, folder):
    """Clock-to-q at 1 mV on the slicer alone and behind the amplifier, and the slicer deck's other figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not re.search(rf"(?im)^\s*\.subckt\s+{CELL}\s", Path(setting.netlist).read_text()):
        raise SlicerError(f"{setting.netlist} holds no {CELL} subcircuit")

    # Run the slicer deck at this corner
    try:
        tdelay = receiver_delay(setting, folder / "receiver")
        deck = crossed.slicer_deck(setting, tdelay, folder)
        log = run_tolerant(deck, folder, VERDICT)
        figures = crossed.slicer_figures(log)
    except (fixture.FixtureError, crossed.CrossedError) as error:
        raise SlicerError(str(error)) from None
    result = {
        "clock_to_q_ps": figures["resolve_1mv_ps"],
        "sweep_clock_to_q_ps": figures["clock_to_q_ps_max"],
        "smallest_resolved_uv": figures["smallest_resolved_uv"],
        "kickback_mv": figures["kickback_mv"],
        "decision_failures": figures["decision_failures"],
        "capture_failures": figures["capture_failures"],
        "capture_delay_ps": tdelay * 1e12,
    }

    # Run the two slicers behind the amplifier
    deck = folder / "slicer_amp_run.sp"
    deck.write_text(dc.wrapper(setting, "Slicers behind the receiver amplifier", AMP_DECK, source="bulrush.slicer"))
    chain = parse_amp_log(run_tolerant(deck, folder, AMP_OUTCOME))
    result["amp_clock_to_q_ps"] = max(chain.values())
    result["amp_rise_slicer_ps"] = chain["rise"]
    result["amp_fall_slicer_ps"] = chain["fall"]
    return result


def misses(result):
    """The limits that a result misses, as sentences."""
    found = []
    for name, label in (("clock_to_q_ps", "alone"), ("amp_clock_to_q_ps", "behind the amplifier")):
        if not result[name] <= CLOCK_TO_Q_LIMIT_PS:
            found.append(f"clock to q at 1 mV {label} is {result[name]:.2f} ps, above {CLOCK_TO_Q_LIMIT_PS} ps")
    for name in ("decision_failures", "capture_failures"):
        if result[name]:
            found.append(f"{result[name]} {name.replace('_', ' ')}")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Slicer clock-to-q at 1 mV, alone and behind the amplifier, at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS), help="hand-run corner without signoff")
    parser.add_argument("--folder", help="hand-run folder (default build/slicer/CORNER)")
    options = parser.parse_args(arguments)
    setting = corners.from_environment("slicer", options.corner, folder=options.folder)
    print(f"slicer: corner {setting.name}, VDD {setting.vdd:g} V, folder {setting.folder}", flush=True)
    try:
        result = measure(setting, setting.folder)
    except SimulationError as error:
        print(f"slicer: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"slicer: 1 mV resolved in {result['clock_to_q_ps']:.2f} ps alone and in {result['amp_clock_to_q_ps']:.2f} ps "
          f"with 1 mV at the amplifier's input", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    found = misses(result)
    for miss in found:
        print(f"slicer: FAIL: {miss}", flush=True)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
