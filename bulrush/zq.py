"""ZQ calibration bench"""

import argparse
import dataclasses
import sys
import time
from pathlib import Path

from bulrush import comparators, dc, model, training, zqcmp
from bulrush import corner as corners
from bulrush.corner import ROOT, SimulationError
from bulrush.measure import MeasureError
from bulrush.timing import TimingError

LEG_DECK = ROOT / "bench/zq_leg.sp"
ZQ_PARENT = ROOT / "spice/bq_zq.sp"
ZQ_OHM = 50.0

# Legs of the leg deck and their codes around the calibrated one
LEGS = {"below": -1, "at": 0, "above": 1}
SWAPS = (0, 1)


class ZqError(SimulationError):
    pass


@dataclasses.dataclass(frozen=True)
class LegDecision:
    code: int
    swap: int
    pin_v: float
    ref_v: float
    out_high: bool


def read_legs(log, code, vdd):
    """Pin, reference and decision of each leg and swap setting from the leg deck's measures."""
    names = [f"{kind}_{leg}_{swap}" for leg in LEGS for swap in SWAPS for kind in ("pin", "ref", "out")]
    try:
        found = corners.measures(log, names)
    except ValueError as error:
        raise ZqError(f"a leg measure is garbled: {error}") from None
    decisions = []
    for leg, step in LEGS.items():
        for swap in SWAPS:
            out = found[f"out_{leg}_{swap}"]
            if out >= (1 - zqcmp.RAIL_SHARE) * vdd:
                high = True
            elif out <= zqcmp.RAIL_SHARE * vdd:
                high = False
            else:
                raise ZqError(f"the leg at code {code + step} with swap {swap} ended the clk-high phase at "
                              f"{out:.3f} V, between the rails")
            decisions.append(LegDecision(code + step, swap, found[f"pin_{leg}_{swap}"], found[f"ref_{leg}_{swap}"], high))
    return decisions


def check_legs(decisions, comparator):
    """Print each transistor decision beside the model comparator's at the same code and swap, and
    raise when any disagrees.

    Inside the comparator's unresolved band the model decides the wrong way by rule, so a decision
    there is shown and not compared. Returns the number compared.
    """
    tables = comparator.tables
    half_vddq = float(tables["vdd"]) / 2
    thresholds = comparator.zq_threshold_mv or (-comparator.zq_offset_mv, comparator.zq_offset_mv)
    compared, disagreements = 0, 0
    for decision in decisions:
        model_pin = comparators.pin_voltage(tables, comparators.leg_slices(decision.code, True), comparator.resistor_ohm)
        expected = comparator.zq_out(decision.code, True, decision.swap, 0)
        beyond_mv = (model_pin - half_vddq) * 1e3 - thresholds[decision.swap]
        if abs(beyond_mv) < comparator.zq_min_input_mv:
            verdict = "inside the unresolved band, not compared"
        elif expected == decision.out_high:
            verdict = "agrees"
            compared += 1
        else:
            verdict = "DISAGREES"
            compared += 1
            disagreements += 1
        print(f"zq: code {decision.code:2d}, swap {decision.swap}: pin {(decision.pin_v - decision.ref_v) * 1e3:+8.3f} mV "
              f"from ref on transistors, {(model_pin - half_vddq) * 1e3:+8.3f} mV on the model; out "
              f"{int(decision.out_high)} on transistors, {int(expected)} on the model, {verdict}", flush=True)
    if disagreements:
        raise ZqError(f"{disagreements} of {compared} transistor decisions disagree with the model comparator")
    return compared


def run_legs(setting, folder, code):
    """Decisions of the transistor leg and comparator at code - 1, code and code + 1."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if code - 1 < 1 or code + 1 > comparators.SLICES:
        raise ZqError(f"code {code} leaves no leg at code - 1 or code + 1 within 1 to {comparators.SLICES}")
    deck = folder / "zq_leg_run.sp"
    deck.write_text(dc.wrapper(setting, "ZQ leg decisions around the calibrated code", LEG_DECK, [ZQ_PARENT],
                               [f".param code={code}"], source="bulrush.zq"))
    log = corners.run(deck, folder)
    corners.measures(log, ["end_time"])
    return read_legs(log, code, setting.vdd), log.cpu_seconds


def driver_at(setting, folder, code, trim):
    """The driver deck at one code and trim; returns its rows and its CPU seconds."""
    log = dc.driver_deck(setting, folder, codes=(code, code, 1), trim_code=trim)
    _, _, driver = dc.read_driver(setting, folder, log, codes=(code, code, 1))
    return driver, log.cpu_seconds


def calibrate(setting, folder, workers=None):
    """Model tables and comparator figures, the logic's codes on the model, the transistor leg's
    decisions around the code, and the driver at that code and trim, up to workers ngspice runs at a
    time (default all). Returns the figures."""
    folder = Path(folder).resolve()
    started, begun = model.child_cpu(), time.monotonic()
    cpu, wall = {}, {}

    # Codes from the logic on the model with the measured comparator
    found = model.calibrate(setting, folder, "zq", workers)
    tables, figures, code, trim = found.tables, found.comparator, found.zq_code, found.trim
    thresholds = (figures["offset_mv"], figures["offset_swapped_mv"])
    cpu["calibration"], wall["calibration"] = model.child_cpu() - started, time.monotonic() - begun
    print(f"zq: logic on the model gives n = {code} (n_real {tables['n_real']:.3f}), trim {trim}, slowest comparator "
          f"decision {figures['decision_ps']:.0f} ps", flush=True)

    # Run the transistor leg beside the driver at the code and trim found
    print(f"zq: transistor leg and comparator at codes {code - 1} to {code + 1}, half-strength slice on, beside the "
          f"driver DC at n = {code}, trim {trim}", flush=True)
    mark = time.monotonic()
    (decisions, cpu["leg"]), (driver, cpu["driver"]) = dc.side_by_side([
        (dc.timed, "zq: leg deck", run_legs, setting, folder / "leg", code),
        (dc.timed, "zq: driver deck", driver_at, setting, folder / "driver", code, trim)], workers)
    wall["leg and driver"] = time.monotonic() - mark

    # Check the leg against the model comparator
    comparator = comparators.Comparators(tables, resistor_ohm=ZQ_OHM, zq_threshold_mv=thresholds,
                                         zq_min_input_mv=figures["min_input_mv"])
    compared = check_legs(decisions, comparator)
    print("zq: CPU seconds: " + ", ".join(f"{name} {value:.0f}" for name, value in cpu.items()) + "; wall seconds: "
          + ", ".join(f"{name} {value:.0f}" for name, value in wall.items()), flush=True)
    return {
        "r_pu_ohm": driver["r_pu_ohm"][0],
        "r_pd_ohm": driver["r_pd_ohm"][0],
        "zq_code": code,
        "trim": trim,
        "n_real": tables["n_real"],
        "comparator_offset_mv": figures["offset_mv"],
        "comparator_offset_swapped_mv": figures["offset_swapped_mv"],
        "comparator_min_input_mv": figures["min_input_mv"],
        "leg_decisions_compared": compared,
        "vpd_v": driver["vpd_v"][0],
        "cpu_s": model.child_cpu() - started,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="ZQ calibration on the model, checked on the transistor leg")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS), help="hand-run corner without signoff")
    parser.add_argument("--folder", help="hand-run folder (default build/zq/CORNER)")
    parser.add_argument("--workers", type=int, help="ngspice runs at a time (default all that are ready)")
    options = parser.parse_args(arguments)
    setting = corners.from_environment("zq", options.corner, folder=options.folder)
    try:
        result = calibrate(setting, setting.folder, options.workers)
    except (SimulationError, MeasureError, model.ModelError, training.TrainingError, comparators.TableError,
            TimingError, ValueError) as error:
        print(f"zq: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
