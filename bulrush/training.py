"""Bring-up of the lane logic on the model"""

import argparse
import collections
import json
import math
import sys
from pathlib import Path

import numpy as np

from bulrush import caption, comparators, measure, pda
from bulrush.corner import CORNERS, ROOT, SimulationError
from bulrush.timing import TimingError, logic_timing, read_localparams, require

TOPLEVEL = "bq_logic"
TEST_MODULE = "bringup"
BENCH_FOLDER = ROOT / "bench" / "logic"

# Word clocks after the last watchdog has expired, before a run counts as hung
SPARE_CLOCKS = 256

READ_TIMING_NAMES = ("READ_LATENCY_CLOCKS", "READ_LOCK_CLOCKS", "READ_COUNT_CLOCKS", "READ_STEP_CLOCKS",
                     "READ_JUMP_CLOCKS", "READ_WATCHDOG_CLOCKS")
READ_KINDS = ("read_train", "read_not_ready", "read_aborted", "read_reset")
READ_CAUSES = ("none", "read_window", "read_aborted", "read_not_ready", "read_timeout")

# Codes and reset values of read training
CODES = 64
DELAY_RESET = 32
VREF_RESET = 36
MIN_RUN_RESET = 12

WORD_NS = 1.25
UI_PS = 78.125
EDGES = ("rise", "fall")

# Read rows: VREF within 10% of the PDA height and each strobe edge within 0.1 UI of the centre
VREF_LIMIT = 0.10
PHASE_LIMIT_UI = 0.10

# Code change at the read source to the word it sends, in word clocks
SOURCE_LATENCY_WORDS = 2

# The reference counts a code as passing below this ratio, which 2,048 counted bits can't tell from zero
REFERENCE_PASS_BER = 1e-6

# Floor on the ratio before its logarithm, since the model writes exact zeros deep inside the eye
BER_FLOOR = 1e-300


class TrainingError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(source.stem == TOPLEVEL for source in sources):
        raise TrainingError(f"no {TOPLEVEL}.sv in {ROOT / 'rtl'}")
    return sources


def bound_clocks(timing):
    """Word clocks after start within which every step either finishes or its watchdog fires."""
    return timing["CAL_CLOCKS"] + timing["SETTLE_WATCHDOG_CLOCKS"] + timing["ZQ_WATCHDOG_CLOCKS"] + SPARE_CLOCKS


def read_timing(path=ROOT / "rtl/bq_timing.svh"):
    """Read training timing of the logic in word clocks."""
    try:
        values = require(read_localparams(path), READ_TIMING_NAMES, path)
    except TimingError as error:
        raise TrainingError(str(error)) from None
    for name in READ_TIMING_NAMES:
        if values[name] < 1:
            raise TrainingError(f"{path}: {name} = {values[name]} must be at least 1")
    return values


def read_bound_clocks(timing):
    """Word clocks after read_start within which training either finishes or its watchdog fires."""
    return timing["READ_WATCHDOG_CLOCKS"] + SPARE_CLOCKS


# Error tables

def check_errors(errors):
    """Return an error table unchanged, or raise TrainingError on anything the read source can't use."""
    from bulrush import read_model

    # Check the format, then what the read source needs beyond it
    try:
        read_model.check_errors(errors, "error table")
    except read_model.ReadModelError as error:
        raise TrainingError(str(error)) from None
    delay_codes = np.shape(errors["ber"])[1]
    if delay_codes != CODES:
        raise TrainingError(f"error table ber holds {delay_codes} delay codes, not {CODES}")
    if np.any(np.diff(np.asarray(errors["vref_v"], dtype=float)) <= 0):
        raise TrainingError("error table vref_v is not strictly increasing")
    return errors


def load_errors(path):
    """An error table from a JSON file, checked."""
    from bulrush import read_model

    try:
        return check_errors(read_model.read_errors(path))
    except read_model.ReadModelError as error:
        raise TrainingError(str(error)) from None


def error_ratio(errors, level_v, delay_code):
    """Bit error ratio at a VREF level, log10 of the ratio interpolated between the two rows around it."""
    levels = np.asarray(errors["vref_v"], dtype=float)
    logs = np.log10(np.clip(np.asarray(errors["ber"], dtype=float)[:, delay_code], BER_FLOOR, 1.0))
    return float(10 ** np.interp(level_v, levels, logs))


def prbs7_words():
    """One period of PRBS7 as 127 words of 16 bits, first bit in bit 0."""
    bits = measure.prbs7(127 * 16).reshape(127, 16).astype(np.int64)
    return [int(word) for word in bits @ (1 << np.arange(16))]


def flip_masks(generator, ratio, pins=8, bits=16):
    """One word a pin with each bit set independently at ratio."""
    flips = (generator.random((pins, bits)) < ratio).astype(np.int64)
    return [int(mask) for mask in flips @ (1 << np.arange(bits))]


class ReadSource:
    """The DRAM's PRBS7 words on eight pins, with the model's bit errors at the codes the logic drives."""

    def __init__(self, errors, seed, latency=SOURCE_LATENCY_WORDS):
        check_errors(errors)
        self.levels = np.asarray(errors["vref_v"], dtype=float)
        self.logs = np.log10(np.clip(np.asarray(errors["ber"], dtype=float), BER_FLOOR, 1.0))
        self.approach = 1.0 - math.exp(-WORD_NS / float(errors["vref_tau_ns"]))
        self.generator = np.random.default_rng(seed)
        self.latency = latency
        self.line = collections.deque()
        self.words = prbs7_words()
        self.count = 0
        self.level = None
        self.ratio = None

    def step(self, delay_code, vref_code):
        """The eight words of one word clock, for the codes driven now."""
        # Delay the codes
        if not self.line:
            self.line.extend([(delay_code, vref_code)] * self.latency)
        self.line.append((delay_code, vref_code))
        delay, vref = self.line.popleft()

        # Let VREF approach its code's level, starting settled
        target = self.levels[vref]
        if self.level is None:
            self.level = target
        self.level += (target - self.level) * self.approach
        self.ratio = float(10 ** np.interp(self.level, self.levels, self.logs[:, delay]))

        # Send the next word with its errors
        word = self.words[self.count % len(self.words)]
        self.count += 1
        return [word ^ mask for mask in flip_masks(self.generator, self.ratio)]


# Reference of the training rule

def choose_window(passing, min_run=MIN_RUN_RESET):
    """The passing run that training takes, as (first, last, at_end), or None.

    The longest run that reaches neither end and is at least min_run long wins, the lower of two
    equal ones. A run at an end is taken only when no such run exists.
    """
    runs = pda.open_runs(list(passing))
    last_code = len(passing) - 1
    for at_end in (False, True):
        found = [(first, last) for first, last in runs if (first == 0 or last == last_code) == at_end
                 and last - first + 1 >= min_run]
        if found:
            first, last = max(found, key=lambda run: (run[1] - run[0], -run[0]))
            return first, last, at_end
    return None


def reference_training(errors, vref_start=VREF_RESET, min_run=MIN_RUN_RESET, pass_ber=REFERENCE_PASS_BER):
    """Codes that training should end with on a settled table, where a code passes below pass_ber."""
    ratios = np.asarray(errors["ber"], dtype=float)
    passes = ratios < pass_ber
    failed = {"done": False, "fail": True, "cause": "read_window", "rx_delay_code": DELAY_RESET,
              "vref_code": VREF_RESET}

    # Sweep the delay at the start code
    window = choose_window(passes[vref_start], min_run)
    if window is None:
        return failed
    first, last, at_end = window
    delay = (first + last) // 2
    found = {"window_first": first, "window_last": last, "window_at_end": at_end}
    if not passes[vref_start, delay]:
        return {**failed, **found}

    # Step VREF down, then up, to the first failing code
    low = next((code for code in range(vref_start - 1, -1, -1) if not passes[code, delay]), 0)
    high = next((code for code in range(vref_start + 1, CODES) if not passes[code, delay]), CODES - 1)
    return {"done": True, "fail": False, "cause": "none", "rx_delay_code": delay, "vref_code": (low + high) // 2,
            "vref_low": low, "vref_high": high, **found}


def wrap_ps(offset_ps):
    """An offset folded into half a UI either side of zero."""
    return (offset_ps + UI_PS / 2) % UI_PS - UI_PS / 2


def limits(errors, rx_delay_code, vref_code):
    """Trained codes against the read rows' limits on the model: VREF in PDA heights, each edge in UI."""
    vref_error = abs(errors["vref_v"][vref_code] - errors["vref_centre_v"]) / (errors["pda_height_mv"] * 1e-3)
    phase_error = {edge: abs(wrap_ps(errors["sample_phase_ps"][edge][rx_delay_code] - errors["phase_centre_ps"]))
                   / UI_PS for edge in EDGES}
    worst = max(EDGES, key=lambda edge: phase_error[edge])
    return {"vref_error": float(vref_error), "phase_error_ui": phase_error, "worst_edge": worst,
            "passed": bool(vref_error <= VREF_LIMIT and phase_error[worst] <= PHASE_LIMIT_UI)}


def plain(value):
    """Lists and numbers from numpy values, for JSON."""
    if isinstance(value, (np.ndarray, np.generic)):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} can't be written to the cases file")


def run_cases(tables_by_corner, cases, folder, errors_by_name=None):
    """Run cases in one Icarus run through cocotb, in folder; return one result a case.

    A read case names its error table, one of errors_by_name."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tables in tables_by_corner.values():
        comparators.check_tables(tables)
    try:
        bound = bound_clocks(logic_timing())
    except TimingError as error:
        raise TrainingError(str(error)) from None

    # Check the read cases' tables and timing
    errors_by_name = errors_by_name or {}
    for name, errors in errors_by_name.items():
        try:
            check_errors(errors)
        except TrainingError as error:
            raise TrainingError(f"{name}: {error}") from None
    read_bound = None
    if any(case["kind"] in READ_KINDS for case in cases):
        read_bound = read_bound_clocks(read_timing())
        for case in cases:
            if case["kind"] in READ_KINDS and case.get("errors") not in errors_by_name:
                raise TrainingError(f"case {case['name']} names no known error table")

    # Hand the cases over
    plan = {"tables": tables_by_corner, "bound_clocks": bound, "read_bound_clocks": read_bound,
            "errors": errors_by_name, "cases": cases}
    try:
        (folder / "cases.json").write_text(json.dumps(plan, indent=1, default=plain))
    except (TypeError, ValueError) as error:
        raise TrainingError(f"the cases can't be handed over: {error}") from None
    results_file = folder / "results.json"
    results_file.unlink(missing_ok=True)

    # Compile, with the run's own build folder
    print(f"training: compiling {TOPLEVEL} in Icarus into {folder / 'sim_build'}", flush=True)
    try:
        runner = get_runner("icarus")
        runner.build(sources=rtl_sources(), includes=[ROOT / "rtl"], hdl_toplevel=TOPLEVEL,
                     build_dir=folder / "sim_build", always=True, timescale=("1ps", "1fs"),
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        log = (folder / "build.log").read_text(errors="replace") if (folder / "build.log").is_file() else ""
        raise TrainingError(f"Icarus compile failed ({error}): {log[-2000:]}") from None

    # Run every case in one simulator process
    print(f"training: {len(cases)} case(s), each bounded at {bound} word clocks"
          + (f" and {read_bound} more for read training" if read_bound else ""), flush=True)
    for path in (str(ROOT), str(BENCH_FOLDER)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        results_xml = runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                                  test_dir=folder, results_xml=str(folder / "results.xml"), seed=1,
                                  extra_env={"COCOTB_LOG_LEVEL": "WARNING"})
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"the simulator failed: {error}") from None
    try:
        tests, failed = get_results(Path(results_xml))
    except RuntimeError as error:
        raise TrainingError(str(error)) from None
    if tests != 1 or failed:
        raise TrainingError(f"the cocotb test failed ({failed} of {tests} failed)")

    # Read the results back
    if not results_file.is_file():
        raise TrainingError(f"no {results_file}")
    results = json.loads(results_file.read_text())
    if [result.get("name") for result in results] != [case["name"] for case in cases]:
        raise TrainingError(f"{len(results)} results for {len(cases)} cases")
    return results


def model_tables(setting, folder):
    """The comparators' DC tables at one corner, from the model's decks."""
    from bulrush import dc

    return comparators.check_tables(dc.tables(setting, folder))


def bring_up(tables, folder, resistor_ohm=50.0, zq_offset_mv=0.0, opamp_offset_mv=0.0, sense_stuck=None,
             weights=None, sense_chatter=False, zq_chatter=False, zq_threshold_mv=None, zq_min_input_mv=0.0):
    """The logic's bring-up against the model comparators of one corner, then the post weights.

    zq_threshold_mv (straight and swapped) and zq_min_input_mv are the ZQ comparator's bench
    figures, which replace the stated zq_offset_mv.
    """
    comparators.check_tables(tables)
    corner = str(tables.get("corner", "model"))
    if resistor_ohm is not None and math.isinf(resistor_ohm):
        resistor_ohm = None
    resistor = "open" if resistor_ohm is None else f"{resistor_ohm:g} ohm"
    if zq_threshold_mv is None:
        comparator = f"comparator offset {zq_offset_mv:g} mV"
    else:
        zq_threshold_mv = [float(value) for value in zq_threshold_mv]
        comparator = (f"comparator thresholds {zq_threshold_mv[0]:.3f} mV straight and {zq_threshold_mv[1]:.3f} mV "
                      f"swapped")
    if zq_min_input_mv:
        comparator += f", smallest input {zq_min_input_mv:.3f} mV"
    print(f"training: corner {corner}, ZQ {resistor}, {comparator}, op-amp offset {opamp_offset_mv:g} mV", flush=True)
    case = {"name": "bring_up", "kind": "bring_up", "corner": corner, "resistor_ohm": resistor_ohm,
            "zq_offset_mv": zq_offset_mv, "zq_threshold_mv": zq_threshold_mv, "zq_min_input_mv": zq_min_input_mv,
            "opamp_offset_mv": opamp_offset_mv, "sense_stuck": sense_stuck,
            "sense_chatter": sense_chatter, "zq_chatter": zq_chatter, "weights": weights}
    result = run_cases({corner: tables}, [case], folder)[0]
    outcome = {"ready": result["ready"], "fail": result["fail"], "cause": result["cause"],
               "zq_code": result["zq_code"], "trim": result["trim"], "weights": result["weights"],
               "cal_word_clocks": result["cal_word_clocks"], "timed_out": result["stopped"] == "bound",
               "trace": result["trace"]}
    print(f"training: ready {int(outcome['ready'])}, fail {int(outcome['fail'])}, cause {outcome['cause']}, "
          f"zq_code {outcome['zq_code']}, trim {outcome['trim']}, {outcome['cal_word_clocks']} word clocks"
          + (", timed out" if outcome["timed_out"] else ""), flush=True)
    return outcome


def read_train(dc_tables, comparator, errors, folder, seed=1, vref_start=VREF_RESET, min_run=MIN_RUN_RESET):
    """Bring-up on the model comparators at one corner, then read training on an error table.

    comparator holds the ZQ comparator's bench figures (offset_mv, offset_swapped_mv and
    min_input_mv), as model.calibrate finds them.
    """
    comparators.check_tables(dc_tables)
    check_errors(errors)
    try:
        thresholds = [float(comparator["offset_mv"]), float(comparator["offset_swapped_mv"])]
        min_input_mv = float(comparator["min_input_mv"])
    except (KeyError, TypeError, ValueError) as error:
        raise TrainingError(f"the ZQ comparator's figures are incomplete: {error!r}") from None
    corner = str(dc_tables.get("corner", errors["corner"]))
    print(f"training: read training at {corner} on the {errors['corner']} {errors['channel']} error table, "
          f"VREF start {vref_start}, minimum run {min_run}, seed {seed}", flush=True)
    case = {"name": "read_train", "kind": "read_train", "corner": corner, "errors": "table", "seed": seed,
            "zq_threshold_mv": thresholds, "zq_min_input_mv": min_input_mv, "vref_start": vref_start,
            "min_run": min_run}
    result = run_cases({corner: dc_tables}, [case], folder, {"table": errors})[0]
    outcome = {name: result[name] for name in
               ("done", "fail", "cause", "rx_delay_code", "vref_code", "window_first", "window_last",
                "window_at_end", "vref_low", "vref_high", "train_word_clocks", "trace", "ready", "zq_code", "trim")}
    outcome["timed_out"] = result["stopped"] == "bound"
    if outcome["timed_out"]:
        raise TrainingError(f"read training neither finished nor failed within {result['train_word_clocks']} word clocks")
    print(f"training: done {int(outcome['done'])}, fail {int(outcome['fail'])}, cause {outcome['cause']}, "
          f"rx_delay_code {outcome['rx_delay_code']}, vref_code {outcome['vref_code']}, window "
          f"{outcome['window_first']} to {outcome['window_last']}, VREF edges {outcome['vref_low']} and "
          f"{outcome['vref_high']}, {outcome['train_word_clocks']} word clocks", flush=True)
    return outcome


def plot(outcome, tables, path, run_caption):
    """Trim and ZQ codes against word clocks."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = outcome["trace"] + [[outcome["cal_word_clocks"]] + outcome["trace"][-1][1:]]
    clocks = [row[0] for row in rows]
    figure, (trim_axis, zq_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)

    # Plot the trim search while cal is high
    trim_axis.step(clocks, [row[2] for row in rows], where="post", color="tab:blue")
    cal_end = next((row[0] for row in rows if not row[1]), clocks[-1])
    trim_axis.axvspan(0, cal_end, color="tab:blue", alpha=0.08, label="cal")
    trim_axis.set_ylabel("trim code")
    trim_axis.legend(loc="lower right", fontsize=8)

    # Plot both ZQ searches and the final code
    zq_axis.step(clocks, [row[3] for row in rows], where="post", color="tab:red")
    swap_start = next((k for k, row in enumerate(rows) if row[4]), None)
    if swap_start is not None:
        swap_end = next((row[0] for row in rows[swap_start:] if not row[4]), clocks[-1])
        zq_axis.axvspan(rows[swap_start][0], swap_end, color="tab:red", alpha=0.08, label="zq_swap")
    zq_axis.axhline(tables["n_real"], color="gray", linestyle="--", linewidth=0.8, label=f"n_real {tables['n_real']:.2f}")
    zq_axis.set_ylabel("ZQ code")
    zq_axis.set_xlabel("word clocks after start")
    zq_axis.legend(loc="center left", fontsize=8)
    figure.suptitle(f"Bring-up on the model, {tables.get('corner', '')}: ZQ code {outcome['zq_code']}, "
                    f"trim {outcome['trim']}, {outcome['cal_word_clocks']} word clocks", fontsize=9)
    caption.draw(figure, run_caption)
    figure.savefig(path)
    plt.close(figure)


def read_trace_parts(trace):
    """A read training trace split into the delay sweep's judged rows and the rows after it.

    Each row is [word_clock, delay_code, vref_code, passed], passed None where no code was
    judged. The sweep is the run of judged rows at the first row's VREF code whose delay codes
    rise, and the VREF steps are every row after its last."""
    def whole(value):
        return isinstance(value, int) and not isinstance(value, bool)

    if not isinstance(trace, (list, tuple)) or not trace:
        raise TrainingError("the read training trace is empty")
    for index, row in enumerate(trace):
        if (not isinstance(row, (list, tuple)) or len(row) != 4 or not all(whole(value) for value in row[:3])
                or not 0 <= row[1] < CODES or not 0 <= row[2] < CODES
                or not (row[3] is None or isinstance(row[3], bool))):
            raise TrainingError(f"read training trace row {index} is not [word_clock, delay_code, vref_code, "
                                f"passed]: {row!r}")
    if any(later[0] < earlier[0] for earlier, later in zip(trace, trace[1:])):
        raise TrainingError("the read training trace goes back in word clocks")

    # Take the sweep up to the first judged row that breaks it
    sweep, last = [], None
    for index, row in enumerate(trace):
        if row[3] is None:
            continue
        if row[2] != trace[0][2] or (sweep and row[1] <= sweep[-1][1]):
            break
        sweep.append(row)
        last = index
    if not sweep:
        raise TrainingError("the read training trace judges no delay code")
    return sweep, list(trace[last + 1:])


def plot_read(outcome, errors, path, run_caption):
    """Read training's delay sweep and VREF steps, with the chosen codes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not isinstance(outcome, dict):
        raise TrainingError("the read training returned no result to plot")
    sweep, steps = read_trace_parts(outcome.get("trace"))
    try:
        delay, vref = int(outcome["rx_delay_code"]), int(outcome["vref_code"])
        clocks = int(outcome["train_word_clocks"])
    except (KeyError, TypeError, ValueError) as error:
        raise TrainingError(f"the read training's result lacks its codes: {error!r}") from None
    figure, (sweep_axis, vref_axis) = plt.subplots(2, 1, figsize=(6, 4), dpi=100)
    colours = {True: "tab:green", False: "tab:red"}

    # Plot pass and fail against delay code
    for passed, label in ((True, "pass"), (False, "fail")):
        codes = [row[1] for row in sweep if row[3] is passed]
        sweep_axis.plot(codes, [int(passed)] * len(codes), linestyle="none", marker="o" if passed else "x",
                        markersize=4, color=colours[passed], label=label)
    if outcome.get("window_first") is not None and outcome.get("window_last") is not None:
        sweep_axis.axvspan(outcome["window_first"] - 0.5, outcome["window_last"] + 0.5, color="tab:green", alpha=0.08,
                           label="window")
    sweep_axis.axvline(delay, color="tab:purple", linewidth=0.9, label=f"rx_delay_code {delay}")
    sweep_axis.set_xlim(-1, CODES)
    sweep_axis.set_ylim(-0.5, 2.0)
    sweep_axis.set_yticks([0, 1], ["fail", "pass"])
    sweep_axis.set_xlabel(f"delay code, VREF code {sweep[0][2]}")
    sweep_axis.legend(loc="upper center", ncol=4, fontsize=7)

    # Plot the VREF code stepped down and up
    if steps:
        vref_axis.step([row[0] for row in steps], [row[2] for row in steps], where="post", color="tab:blue",
                       linewidth=0.8)
        for passed, label in ((True, "pass"), (False, "fail")):
            judged = [row for row in steps if row[3] is passed]
            vref_axis.plot([row[0] for row in judged], [row[2] for row in judged], linestyle="none",
                           marker="o" if passed else "x", markersize=4, color=colours[passed], label=label)
    vref_axis.axhline(vref, color="tab:purple", linewidth=0.9, label=f"vref_code {vref}")
    vref_axis.set_xlabel("word clocks after read_start")
    vref_axis.set_ylabel("VREF code")
    vref_axis.legend(loc="upper left", ncol=3, fontsize=7)

    verdict = "done" if outcome.get("done") and not outcome.get("fail") else f"failed, {outcome.get('cause')}"
    channel = str(errors.get("channel", "")).removesuffix("db")
    figure.suptitle(f"Read training on the model, {errors.get('corner', '')}, {channel} dB channel, {verdict} "
                    f"in {clocks} word clocks", fontsize=9)
    caption.draw(figure, run_caption)
    figure.savefig(path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Bring-up of the lane logic on the model")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS), help="hand-run corner without signoff")
    parser.add_argument("--folder", help="run folder (default build/training/CORNER)")
    parser.add_argument("--resistor", type=float, default=50.0, help="ZQ resistor in ohm")
    parser.add_argument("--plot", help="write the training trace to this PNG")
    options = parser.parse_args(arguments)

    from bulrush.corner import from_environment

    corner = from_environment("training", options.corner, folder=options.folder)
    commit = caption.tree_commit()
    print(f"training: DC tables at {corner.name} in {corner.folder}", flush=True)
    tables = model_tables(corner, corner.folder / "dc")
    print(f"training: n_real = {tables['n_real']:.3f}", flush=True)
    outcome = bring_up(tables, corner.folder / "logic", resistor_ohm=options.resistor)
    for name in ("ready", "fail", "zq_code", "trim", "cal_word_clocks"):
        print(f"{name} = {int(outcome[name])}", flush=True)
    print(f"cause = {outcome['cause']}", flush=True)
    if options.plot:
        plot(outcome, tables, options.plot, caption.text(commit, corner.name, "model"))
        print(f"training: trace written to {options.plot}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (TrainingError, SimulationError, comparators.TableError) as error:
        print(f"training: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
