"""Logic bench: bring-up and checkers on the model comparators"""

import argparse
import contextlib
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bulrush import comparators
from bulrush.corner import ROOT, SimulationError
from bulrush.timing import TimingError, logic_timing, zq_window
from bulrush.training import TrainingError, model_tables, run_cases

CORNER_NAMES = ("tt", "ss", "ff")
OFFSETS_MV = {"0mv": 0.0, "plus3mv": 3.0, "minus3mv": -3.0}
OUT_OF_RANGE = {"25ohm": 25.0, "100ohm": 100.0, "open": None}

# Slack on the half-step bound for the curvature of the slice table within one step
CODE_SLACK = 0.02

# Op-amp offset beyond the trim range, and the balance point just inside it
TRIM_BEYOND_MV = 10.0
TRIM_INSIDE_CODE = 30.5

CLAMP_CODE = 22
PRBS_DELAY_WORDS = 3
PRBS_IDLE_WORDS = 8
PRBS_WORDS = 64

# Planted errors as (pin, bit, word counted from the first non-zero word)
LOCK_WINDOW_ERROR = (3, 5, 1)
LATER_ERROR = (6, 9, 24)

DEFAULTS = {"zq_code": 30, "trim": 0}


def hand_run_tables(folder):
    """DC tables at tt, ss and ff, each from its own hand-run corner, the three corners side by side."""
    from bulrush.corner import from_environment

    def corner_tables(name):
        corner = from_environment("logic", name, folder=folder / name)
        print(f"logic: DC tables at {name} in {corner.folder}", flush=True)
        found = model_tables(corner, corner.folder)
        print(f"logic: {name}: n_real = {found['n_real']:.3f}, slice table balance at 50 ohm = "
              f"{comparators.balance_slices(found, 50.0):.3f}", flush=True)
        return found

    with without_signoff_corner(), ThreadPoolExecutor(max_workers=len(CORNER_NAMES)) as pool:
        jobs = {name: pool.submit(corner_tables, name) for name in CORNER_NAMES}
        return {name: job.result() for name, job in jobs.items()}


@contextlib.contextmanager
def without_signoff_corner():
    """Hide signoff's corner, because this bench needs all three corners in one run."""
    saved = {name: os.environ.pop(name) for name in list(os.environ) if name in
             ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RSPREAD")}
    try:
        yield
    finally:
        os.environ.update(saved)


def check_window(tables, window):
    """The committed window against floor(n_ff) and ceil(n_ss) from this run's own tables."""
    n_ff, n_ss = tables["ff"]["n_real"], tables["ss"]["n_real"]
    low, high = math.floor(n_ff), math.ceil(n_ss)
    print(f"logic: window from the DC tables: floor(n_ff = {n_ff:.3f}) = {low}, ceil(n_ss = {n_ss:.3f}) = {high}",
          flush=True)
    print(f"logic: committed window in rtl/bq_zq_window.svh: {window['ZQ_CODE_MIN']} to {window['ZQ_CODE_MAX']}",
          flush=True)
    return low == window["ZQ_CODE_MIN"] and high == window["ZQ_CODE_MAX"]


def code_allowance(tables, offset_mv):
    """Codes that a comparator offset moves one search by, at 50 ohm.

    The two searches see the offset with opposite signs. When their codes differ by one, the rounded
    mean can land up to 0.5 plus this allowance from n_real."""
    return abs(offset_mv) * 1e-3 / comparators.slope_per_slice(tables, 50.0) + CODE_SLACK


def resistor_for(tables, slices):
    """The ZQ resistor that puts the pin at VDDQ/2 with a leg of exactly this many slices."""
    half_vddq = float(tables["vdd"]) / 2
    return half_vddq / slices / float(comparators.slice_current(tables, half_vddq))


def opamp_offset_at(tables, code):
    """The op-amp offset that a (real-valued) signed trim code cancels."""
    return -comparators.trim_offset_mv(tables, code)


def build_cases(tables, window, timing):
    span = [window["ZQ_CODE_MIN"], window["ZQ_CODE_MAX"]]
    cases = []

    # Calibrate 50 ohm at every corner and comparator offset
    for corner in CORNER_NAMES:
        for tag, offset_mv in OFFSETS_MV.items():
            allowance = code_allowance(tables[corner], offset_mv)
            cases.append({"name": f"zq_50ohm_{corner}_{tag}", "kind": "bring_up", "corner": corner,
                          "resistor_ohm": 50.0, "zq_offset_mv": offset_mv,
                          "expect": {"ready": True, "n_real": tables[corner]["n_real"], "allowance": allowance,
                                     "window": span}})

    # Refuse resistors outside the window
    for corner in CORNER_NAMES:
        for tag, resistor_ohm in OUT_OF_RANGE.items():
            cases.append({"name": f"zq_{tag}_{corner}", "kind": "bring_up", "corner": corner,
                          "resistor_ohm": resistor_ohm, "expect": {"cause": "zq_window"}})

    # Break the trim range and the comparators
    tt = tables["tt"]
    beyond = {"trim_beyond_plus": opamp_offset_at(tt, -31) + TRIM_BEYOND_MV,
              "trim_beyond_minus": opamp_offset_at(tt, 31) - TRIM_BEYOND_MV}
    for name, offset_mv in beyond.items():
        cases.append({"name": name, "kind": "bring_up", "corner": "tt", "opamp_offset_mv": offset_mv,
                      "expect": {"cause": "trim_range"}})
    last_inside = math.floor(TRIM_INSIDE_CODE)
    inside = {"trim_inside_plus": (opamp_offset_at(tt, TRIM_INSIDE_CODE), last_inside),
              "trim_inside_minus": (opamp_offset_at(tt, -TRIM_INSIDE_CODE), -last_inside)}
    for name, (offset_mv, code) in inside.items():
        cases.append({"name": name, "kind": "bring_up", "corner": "tt", "opamp_offset_mv": offset_mv,
                      "expect": {"ready": True, "trim": code, "n_real": tt["n_real"],
                                 "allowance": CODE_SLACK, "window": span}})
    for level in (0, 1):
        cases.append({"name": f"sense_stuck_{level}", "kind": "bring_up", "corner": "tt", "sense_stuck": level,
                      "expect": {"cause": "trim_range"}})
    cases.append({"name": "sense_chatter", "kind": "bring_up", "corner": "tt", "sense_chatter": True,
                  "expect": {"cause": "trim_watchdog"}})
    cases.append({"name": "zq_chatter", "kind": "bring_up", "corner": "tt", "zq_chatter": True,
                  "expect": {"cause": "zq_watchdog"}})

    # Reset during the first ZQ search, then bring up again
    reset_at = timing["CAL_CLOCKS"] + timing["SETTLE_CLOCKS"] + 4 * timing["ZQ_STEP_CLOCKS"]
    cases.append({"name": "reset_midway", "kind": "reset", "corner": "tt", "resistor_ohm": 50.0,
                  "reset_at": reset_at,
                  "expect": {"ready": True, "n_real": tt["n_real"], "allowance": CODE_SLACK, "window": span}})

    # Clamp the post weights at n = 22, reached with the resistor that balances there at ff
    clamp_ohm = resistor_for(tables["ff"], CLAMP_CODE)
    cases.append({"name": "weight_clamp_n22", "kind": "bring_up", "corner": "ff", "resistor_ohm": clamp_ohm,
                  "weights": 15, "expect": {"ready": True, "zq_code": CLAMP_CODE, "weights": CLAMP_CODE // 3}})

    # Loop PRBS7 back into the checkers
    prbs = {"delay_words": PRBS_DELAY_WORDS, "idle_words": PRBS_IDLE_WORDS, "words": PRBS_WORDS, "kind": "prbs",
            "corner": "tt"}
    cases.append({"name": "prbs_loopback", **prbs, "errors": [], "expect": {"counts": [0] * 8}})
    cases.append({"name": "prbs_error_in_lock_window", **prbs, "errors": [LOCK_WINDOW_ERROR],
                  "expect": {"counts": [0] * 8}})
    later = [0] * 8
    later[LATER_ERROR[0]] = 1
    cases.append({"name": "prbs_error_later", **prbs, "errors": [LATER_ERROR], "expect": {"counts": later}})
    return cases


def judge(case, result):
    """Whether one case's result meets its expectation, and a line that says what was seen."""
    expect = case["expect"]
    if case["kind"] == "prbs":
        counts = result["error_counts"]
        locks = result["locks"]
        text = f"locks 0x{locks:03x}, error counts {counts}"
        passed = locks == 0xFF and counts[:8] == expect["counts"] and counts[8:] == [0, 0]
        return passed, text

    seen = (f"ready {int(result['ready'])}, fail {int(result['fail'])}, cause {result['cause']}, "
            f"zq_code {result['zq_code']}, trim {result['trim']}, {result['cal_word_clocks']} word clocks")
    passed = result["stopped"] == "done"
    if result["stopped"] != "done":
        seen += f", stopped at the {result['stopped']}"

    # Expect a failure, with the codes back at their defaults
    if "cause" in expect:
        passed &= (result["fail"] and not result["ready"] and result["cause"] == expect["cause"]
                   and result["zq_code"] == DEFAULTS["zq_code"] and result["trim"] == DEFAULTS["trim"])
        return bool(passed), seen

    # Expect ready, with the code near n_real and inside the window
    passed &= result["ready"] and not result["fail"] and result["cause"] == "none"
    if "n_real" in expect:
        error = abs(result["zq_code"] - expect["n_real"])
        low, high = expect["window"]
        passed &= error <= 0.5 + expect["allowance"] and low <= result["zq_code"] <= high
        seen += f", |code - n_real| = {error:.3f} against {0.5 + expect['allowance']:.3f}"
    if "trim" in expect:
        passed &= result["trim"] == expect["trim"]
        seen += f", trim expected {expect['trim']}"
    if "zq_code" in expect:
        passed &= result["zq_code"] == expect["zq_code"]
    if "weights" in expect:
        passed &= result["weights"] == [expect["weights"]] * 10 and result["weights_port"] == [expect["weights"]] * 10
        seen += f", weights read back {result['weights']}"

    # Check that reset restored every default before the clean bring-up
    if case["kind"] == "reset":
        after = result["after_reset"]
        cleared = (after["ready"] == 0 and after["fail"] == 0 and after["cal"] == 0 and after["zq_clk"] == 0
                   and after["zq_swap"] == 0 and after["zq_half"] == 0 and not after["busy"]
                   and after["cause"] == "none" and after["zq_code"] == DEFAULTS["zq_code"]
                   and after["trim"] == DEFAULTS["trim"])
        searching = result["interrupted"]["zq_half"] == 1
        passed &= cleared and searching
        seen = (f"reset at word clock {result['interrupted_at']} during the ZQ search "
                f"({'yes' if searching else 'no'}), defaults after reset ({'yes' if cleared else 'no'}), then " + seen)
    return bool(passed), seen


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Logic bench on the model comparators at tt, ss and ff")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/logic)")
    options = parser.parse_args(arguments)
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    print(f"logic: folder {folder}", flush=True)

    # Build the tables, the window check and the cases
    timing = logic_timing()
    window = zq_window()
    tables = hand_run_tables(folder)
    window_matches = check_window(tables, window)
    cases = build_cases(tables, window, timing)
    for name in CORNER_NAMES:
        slope = comparators.slope_per_slice(tables[name], 50.0)
        print(f"logic: {name}: the pin moves {slope * 1e3:.2f} mV a slice at 50 ohm, so a 3 mV comparator offset "
              f"allows |code - n_real| up to 0.5 + {code_allowance(tables[name], 3.0):.3f} "
              f"(0.5 + {CODE_SLACK} without offset)", flush=True)

    # Run every case in one simulator process
    print(f"logic: {len(cases)} cases in one Icarus run", flush=True)
    results = run_cases(tables, cases, folder / "cocotb")

    # Count the failed cases
    failed = [] if window_matches else ["zq_window_committed"]
    for case, result in zip(cases, results):
        passed, _ = judge(case, result)
        if not passed:
            failed.append(case["name"])
    out_of_range = [case["name"] for case in cases if case.get("expect", {}).get("cause") == "zq_window"]
    flagged = int(all(name not in failed for name in out_of_range))
    ready = [result for result in results if result.get("ready") and result.get("cause") == "none"]
    print(f"logic: failed cases: {', '.join(failed) if failed else 'none'}", flush=True)
    if ready:
        print(f"logic: bring-up took {min(r['cal_word_clocks'] for r in ready)} to "
              f"{max(r['cal_word_clocks'] for r in ready)} word clocks", flush=True)
    print(f"failures = {len(failed)}", flush=True)
    print(f"zq_out_of_range_flagged = {flagged}", flush=True)
    print(f"logic: done in {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (TrainingError, SimulationError, TimingError, comparators.TableError) as error:
        print(f"logic: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
