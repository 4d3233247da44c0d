"""Bring-up of the lane logic on the model"""

import argparse
import json
import math
import sys
from pathlib import Path

from bulrush import caption, comparators
from bulrush.corner import CORNERS, ROOT, SimulationError
from bulrush.timing import TimingError, logic_timing

TOPLEVEL = "bq_logic"
TEST_MODULE = "bringup"
BENCH_FOLDER = ROOT / "bench" / "logic"

# Word clocks after the last watchdog has expired, before a run counts as hung
SPARE_CLOCKS = 256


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


def run_cases(tables_by_corner, cases, folder):
    """Run cases in one Icarus run through cocotb, in folder; return one result a case."""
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

    # Hand the cases over
    plan = {"tables": tables_by_corner, "bound_clocks": bound, "cases": cases}
    (folder / "cases.json").write_text(json.dumps(plan, indent=1))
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
    print(f"training: {len(cases)} case(s), each bounded at {bound} word clocks", flush=True)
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
