"""Bring-up cases on the model comparators"""

import json
import math
from pathlib import Path

import cocotb

from bulrush.comparators import Comparators
from harness import CONTROL, CHECK_CLEAR, PRBS_ENABLE, LogicBench

CASES_FILE = "cases.json"
RESULTS_FILE = "results.json"


def comparators_for(plan, case):
    resistor_ohm = case.get("resistor_ohm", 50.0)
    if resistor_ohm is not None and math.isinf(resistor_ohm):
        resistor_ohm = None
    return Comparators(plan["tables"][case["corner"]], resistor_ohm=resistor_ohm,
                       zq_offset_mv=case.get("zq_offset_mv", 0.0), zq_threshold_mv=case.get("zq_threshold_mv"),
                       zq_min_input_mv=case.get("zq_min_input_mv", 0.0), opamp_offset_mv=case.get("opamp_offset_mv", 0.0),
                       sense_stuck=case.get("sense_stuck"), sense_chatter=case.get("sense_chatter", False),
                       zq_chatter=case.get("zq_chatter", False))


async def bring_up_case(bench, plan, case):
    run = await bench.bring_up(comparators_for(plan, case), plan["bound_clocks"])
    result = {**run, **await bench.read_result()}
    result["weights"], result["weights_port"] = await bench.weights(case.get("weights"))
    return result


async def reset_case(bench, plan, case):
    """Reset while the ZQ search runs, check the defaults, then bring up again."""
    run = await bench.bring_up(comparators_for(plan, case), plan["bound_clocks"], abort_at=case["reset_at"])
    interrupted = bench.outputs()
    await bench.reset()
    after_reset = {**bench.outputs(), **await bench.read_result()}
    result = await bring_up_case(bench, plan, case)
    result.update(interrupted_at=run["cal_word_clocks"], interrupted=interrupted, after_reset=after_reset)
    return result


async def prbs_case(bench, plan, case):
    """Idle words first, then prbs_enable and check_clear in one write, looped back with a delay."""
    bench.comparators = None
    await bench.write(CONTROL, 0)
    bench.start_loopback(case["delay_words"], [tuple(error) for error in case.get("errors", [])])
    for _ in range(case["idle_words"]):
        await bench.clock()
    await bench.write(CONTROL, PRBS_ENABLE | CHECK_CLEAR)
    for _ in range(case["words"]):
        await bench.clock()
    locks, counts = await bench.checker_registers()
    bench.stop_loopback()
    await bench.write(CONTROL, 0)
    return {"locks": locks, "error_counts": counts}


KINDS = {"bring_up": bring_up_case, "reset": reset_case, "prbs": prbs_case}


@cocotb.test()
async def bring_up_cases(dut):
    """Run every case of cases.json in turn and write results.json after each."""
    plan = json.loads(Path(CASES_FILE).read_text())

    # Judge the cases as they finish when they carry an expectation
    judge = None
    if any("expect" in case for case in plan["cases"]):
        from bulrush.logic_bench import judge

    bench = LogicBench(dut)
    await bench.start()
    results = []
    for case in plan["cases"]:
        # Run one case, save every result so far, then reset for the next
        result = await KINDS[case["kind"]](bench, plan, case)
        result["name"] = case["name"]
        results.append(result)
        Path(RESULTS_FILE).write_text(json.dumps(results))
        if judge:
            passed, text = judge(case, result)
            print(f"logic: {case['name']}: {'pass' if passed else 'FAIL'}: {text}", flush=True)
        else:
            print(f"logic: {case['name']}: ready {int(result['ready'])}, fail {int(result['fail'])}, "
                  f"cause {result['cause']}, zq_code {result['zq_code']}, trim {result['trim']}, "
                  f"{result['cal_word_clocks']} word clocks", flush=True)
        await bench.reset()
