"""Logic bench: bring-up and checkers on the model comparators"""

import argparse
import contextlib
import math
import os
import sys
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bulrush import comparators, training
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

# Read model tables, one a corner and channel, and the ss eye shrunk to the read rows' limits
READ_TABLES = ROOT / "bench" / "logic" / "read_tables"
CHANNEL_NAMES = ("8db", "3db")
SHRUNK_TABLE = "ss_8db_shrunk"

# Synthetic tables: ratios far on either side of what a count of 2,048 bits can tell apart
PASS_BER = 1e-30
FREQUENT_BER = 0.1
CLOSED_BER = 0.5
SYNTHETIC_VREF_PASSING = range(28, 45)

# VREF settles within a word clock on a synthetic table, so the reference needs no settling model
SYNTHETIC_TAU_NS = 0.1

# Word clocks into training at which a bring-up start or a reset arrives, both inside the sweep
ABORT_AT = 500
READ_RESET_AT = 700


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


def committed_errors(folder=READ_TABLES):
    """The read model's committed error tables, by name (CORNER_CHANNEL and the shrunk ss eye)."""
    names = [f"{corner}_{channel}" for corner in CORNER_NAMES for channel in CHANNEL_NAMES] + [SHRUNK_TABLE]
    return {name: training.load_errors(Path(folder) / f"read_errors_{name}.json") for name in names}


def synthetic_errors(vdd, delay_ratios, corner="tt", vref_passing=SYNTHETIC_VREF_PASSING):
    """An error table with a ratio a delay code at the passing VREF codes, and a closed eye elsewhere."""
    codes = range(training.CODES)
    if len(delay_ratios) != training.CODES:
        raise ValueError(f"{len(delay_ratios)} ratios for {training.CODES} delay codes")
    levels = [round(vdd * (0.50 + 0.45 * code / (training.CODES - 1)), 6) for code in codes]
    middle = (vref_passing[0] + vref_passing[-1]) // 2
    return {"corner": corner, "channel": "synthetic", "vdd": vdd, "weight_read": 0, "vref_code": middle,
            "delay_code": training.DELAY_RESET, "vref_v": levels,
            "ber": [[float(ratio) if code in vref_passing else CLOSED_BER for ratio in delay_ratios] for code in codes],
            "vref_centre_v": levels[middle], "phase_centre_ps": 2.0 * training.DELAY_RESET, "pda_height_mv": 100.0,
            "pda_width_ui": 0.5, "sample_phase_ps": {"rise": [2.0 * code for code in codes],
                                                     "fall": [2.0 * code + 1.0 for code in codes]},
            "vref_tau_ns": SYNTHETIC_TAU_NS}


def delay_ratios(runs, outside=CLOSED_BER):
    """Ratios at every delay code from (first, last, ratio) runs, and outside elsewhere."""
    ratios = [outside] * training.CODES
    for first, last, ratio in runs:
        ratios[first:last + 1] = [ratio] * (last - first + 1)
    return ratios


def limit_inputs(errors):
    """The part of an error table that judging the read rows' limits needs."""
    names = ("vref_v", "vref_centre_v", "pda_height_mv", "sample_phase_ps", "phase_centre_ps")
    return {name: errors[name] for name in names}


def case_seed(name):
    return zlib.crc32(name.encode())


def build_read_cases(tables, model_errors):
    """Read training cases, and every error table that they name."""
    errors = dict(model_errors)
    cases = []

    # Train on the read model's tables, each at its own corner
    for name, table in model_errors.items():
        cases.append({"name": f"read_{name}", "kind": "read_train", "corner": table["corner"], "errors": name,
                      "seed": case_seed(name), "expect": {"done": True, "limits": limit_inputs(table)}})

    # Synthetic eyes with exact expected codes
    # The run at a ratio of 0.1 is the longest, and it would be taken by checkers that pass a code
    # that never locks.
    vdd = float(tables["tt"]["vdd"])
    frequent = (22, 52)
    synthetic = {
        "frequent_errors": [(4, 17, PASS_BER), (*frequent, FREQUENT_BER)],
        "frequent_errors_no_window": [(4, 13, PASS_BER), (*frequent, FREQUENT_BER)],
        "closed_eye": [],
        "equal_windows": [(8, 21, PASS_BER), (36, 49, PASS_BER)],
        "window_at_end": [(0, 15, PASS_BER), (30, 38, PASS_BER)],
        "inner_before_end": [(0, 30, PASS_BER), (40, 51, PASS_BER)],
    }
    for name, runs in synthetic.items():
        table = synthetic_errors(vdd, delay_ratios(runs))
        errors[name] = table
        expect = {"reference": training.reference_training(table)}
        if name.startswith("frequent_errors"):
            expect["avoid"] = list(frequent)
        cases.append({"name": f"read_{name}", "kind": "read_train", "corner": "tt", "errors": name,
                      "seed": case_seed(name), "expect": expect})

    # Interrupt training, or start it too early, on the tt 8 dB table
    tt = "tt_8db"
    common = {"corner": "tt", "errors": tt, "resistor_ohm": 50.0}
    cases.append({"name": "read_aborted", "kind": "read_aborted", "abort_at": ABORT_AT, "seed": case_seed("aborted"),
                  **common, "expect": {"cause": "read_aborted"}})
    cases.append({"name": "read_not_ready", "kind": "read_not_ready", "seed": case_seed("not_ready"), **common,
                  "expect": {"cause": "read_not_ready"}})
    cases.append({"name": "read_reset", "kind": "read_reset", "reset_at": READ_RESET_AT, "seed": case_seed("reset"),
                  **common, "expect": {"done": True, "limits": limit_inputs(model_errors[tt])}})
    return cases, errors


READ_DEFAULTS = {"rx_delay_code": training.DELAY_RESET, "vref_code": training.VREF_RESET}


def judge_read(case, result):
    """Whether one read case meets its expectation, and a line that says what was seen."""
    expect = case["expect"]
    registers = result["registers"]
    seen = (f"done {int(result['done'])}, fail {int(result['fail'])}, cause {result['cause']}, "
            f"rx_delay_code {result['rx_delay_code']}, vref_code {result['vref_code']}, window "
            f"{result['window_first']} to {result['window_last']}{' at an end' if result['window_at_end'] else ''}, "
            f"VREF edges {result['vref_low']} and {result['vref_high']}, {result['train_word_clocks']} word clocks")
    stop = "aborted" if case["kind"] == "read_aborted" else "done"
    passed = result["stopped"] == stop and result["bring_up_stopped"] in ("done", "none")
    if result["stopped"] != stop:
        seen += f", stopped at the {result['stopped']}"

    # Check that the registers agree with the ports and that the pins terminate
    passed &= registers["rx_delay_code"] == result["rx_delay_code"] and registers["vref_code"] == result["vref_code"]
    passed &= result["read_mode"] == 1 and result["terminated"] and not result["busy"]
    if not result["terminated"]:
        seen += ", pins not terminated in read mode"

    # Check that training leaves bring-up alone
    untouched = result["zq_code"] == result["zq_code_before"] and result["trim"] == result["trim_before"]
    if case["kind"] == "read_not_ready":
        untouched &= not result["ready"] and not result["bring_up_fail"] and result["bring_up_cause"] == "none"
    elif case["kind"] == "read_aborted":
        untouched = (result["rerun_stopped"] == "done" and result["ready"] and not result["bring_up_fail"]
                     and result["interrupted_ports"]["busy"])
        seen += (f", bring-up after the abort {'ready' if result['ready'] else 'not ready'} in "
                 f"{result['rerun_word_clocks']} word clocks")
    else:
        untouched &= result["ready"] and not result["bring_up_fail"] and result["bring_up_cause"] == "none"
    passed &= untouched
    seen += f", zq_code {result['zq_code_before']} to {result['zq_code']}, trim {result['trim_before']} to {result['trim']}"

    # Expect a training failure with the codes back at their reset values
    reference = expect.get("reference", {})
    cause = expect.get("cause", reference.get("cause", "none"))
    if cause != "none":
        passed &= (result["fail"] and not result["done"] and result["cause"] == cause
                   and all(result[name] == value for name, value in READ_DEFAULTS.items()))
        return bool(passed), seen

    # Expect done, with the codes of the reference or within the read rows' limits
    passed &= result["done"] and not result["fail"] and result["cause"] == "none"
    for name, value in reference.items():
        if name not in ("done", "fail", "cause") and result[name] != value:
            passed = False
            seen += f", {name} expected {value}"
    if "avoid" in expect:
        first, last = expect["avoid"]
        passed &= not first <= result["rx_delay_code"] <= last
    if "limits" in expect:
        found = training.limits(expect["limits"], result["rx_delay_code"], result["vref_code"])
        passed &= found["passed"]
        seen += (f", VREF {100 * found['vref_error']:.1f}% of the eye height off centre, worst edge "
                 f"{found['worst_edge']} {found['phase_error_ui'][found['worst_edge']]:.3f} UI off centre")

    # Check that reset restored every read default before the clean training
    if case["kind"] == "read_reset":
        after = result["after_reset"]
        cleared = (after["read_status"] == 0 and after["read_control"] == 0 and after["read_mode"] == 0
                   and after["registers"]["vref_start"] == training.VREF_RESET
                   and after["registers"]["min_run"] == training.MIN_RUN_RESET
                   and after["window_first"] == 0 and after["window_last"] == 0
                   and all(after[name] == value and after["registers"][name] == value
                           for name, value in READ_DEFAULTS.items())
                   and not after["bring_up_ready"] and not after["bring_up_fail"]
                   and after["bring_up_zq_code"] == DEFAULTS["zq_code"] and after["bring_up_trim"] == DEFAULTS["trim"])
        passed &= cleared and result["interrupted_busy"]
        seen = (f"reset at word clock {result['interrupted_at']} of training (busy "
                f"{'yes' if result['interrupted_busy'] else 'no'}), defaults after reset "
                f"({'yes' if cleared else 'no'}), then " + seen)
    return bool(passed), seen


def judge(case, result):
    """Whether one case's result meets its expectation, and a line that says what was seen."""
    expect = case["expect"]
    if case["kind"] in training.READ_KINDS:
        return judge_read(case, result)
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
    model_errors = committed_errors()
    read_cases, errors = build_read_cases(tables, model_errors)
    cases += read_cases
    for name, table in model_errors.items():
        print(f"logic: read table {name}: model codes {table['vref_code']} and {table['delay_code']}, "
              f"eye {table['pda_height_mv']:.1f} mV by {table['pda_width_ui']:.3f} UI, VREF time constant "
              f"{table['vref_tau_ns']:g} ns", flush=True)
    for name in CORNER_NAMES:
        slope = comparators.slope_per_slice(tables[name], 50.0)
        print(f"logic: {name}: the pin moves {slope * 1e3:.2f} mV a slice at 50 ohm, so a 3 mV comparator offset "
              f"allows |code - n_real| up to 0.5 + {code_allowance(tables[name], 3.0):.3f} "
              f"(0.5 + {CODE_SLACK} without offset)", flush=True)

    # Run every case in one simulator process
    print(f"logic: {len(cases)} cases in one Icarus run", flush=True)
    results = run_cases(tables, cases, folder / "cocotb", errors)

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
    channel_runs = [result for case, result in zip(cases, results)
                    if case["kind"] == "read_train" and case["errors"] in model_errors and case["errors"] != SHRUNK_TABLE]
    if len(channel_runs) != len(CORNER_NAMES) * len(CHANNEL_NAMES):
        raise TrainingError(f"{len(channel_runs)} read trainings on the channel tables")
    print(f"failures = {len(failed)}", flush=True)
    print(f"train_word_clocks = {max(result['train_word_clocks'] for result in channel_runs)}", flush=True)
    print(f"zq_out_of_range_flagged = {flagged}", flush=True)
    print(f"logic: done in {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (TrainingError, SimulationError, TimingError, comparators.TableError) as error:
        print(f"logic: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
