"""Bring-up cases on the model comparators"""

import json
import math
from pathlib import Path

import cocotb

from bulrush.comparators import Comparators
from bulrush.training import READ_KINDS
from harness import CONTROL, CHECK_CLEAR, PRBS_ENABLE, READ_CONTROL, READ_MODE, READ_REGISTERS, START, LogicBench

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


async def read_settings(bench, case):
    """Write read mode and any VREF start code or minimum run that the case asks for."""
    await bench.write(READ_CONTROL, READ_MODE)
    for name in ("vref_start", "min_run"):
        if name in case:
            await bench.write(READ_REGISTERS[name], case[name])


async def training(bench, plan, case, stop_at=None):
    """Read training with the read source on, then every read result and bring-up's codes."""
    bench.start_read_source(plan["errors"][case["errors"]], case.get("seed", 1))
    await read_settings(bench, case)
    before = await bench.read_result()
    run = await bench.train(plan["read_bound_clocks"], stop_at=stop_at)
    result = {**run, **await bench.read_training_result(), "trace": bench.read_trace}
    after = await bench.read_result()
    result.update(ready=after["ready"], bring_up_fail=after["fail"], bring_up_cause=after["cause"],
                  zq_code=after["zq_code"], trim=after["trim"], zq_code_before=before["zq_code"],
                  trim_before=before["trim"])
    return result


async def read_train_case(bench, plan, case):
    """Bring-up, then read training on the case's error table."""
    run = await bench.bring_up(comparators_for(plan, case), plan["bound_clocks"])
    result = await training(bench, plan, case)
    bench.stop_read_source()
    result.update(cal_word_clocks=run["cal_word_clocks"], bring_up_stopped=run["stopped"])
    return result


async def read_not_ready_case(bench, plan, case):
    """Read start straight after reset, before any bring-up."""
    bench.comparators = None
    result = await training(bench, plan, case)
    bench.stop_read_source()
    result.update(cal_word_clocks=0, bring_up_stopped="none")
    return result


async def read_aborted_case(bench, plan, case):
    """A bring-up start during the sweep, then bring-up must finish ready."""
    run = await bench.bring_up(comparators_for(plan, case), plan["bound_clocks"])
    result = await training(bench, plan, case, stop_at=case["abort_at"])
    interrupted = dict(result)
    await bench.write(CONTROL, START)
    aborted = await bench.read_training_result()

    # Wait for bring-up, still answering the comparators and the codes
    rerun = {"stopped": "bound", "cal_word_clocks": plan["bound_clocks"]}
    for clock in range(plan["bound_clocks"]):
        state = bench.outputs()
        if state["ready"] or state["fail"]:
            rerun = {"stopped": "done", "cal_word_clocks": clock}
            break
        await bench.clock()
    bench.stop_read_source()
    final = await bench.read_result()
    aborted.update(ready=final["ready"], bring_up_fail=final["fail"], bring_up_cause=final["cause"],
                   zq_code=final["zq_code"], trim=final["trim"], zq_code_before=result["zq_code_before"],
                   trim_before=result["trim_before"], stopped=interrupted["stopped"],
                   train_word_clocks=interrupted["train_word_clocks"], trace=interrupted["trace"],
                   terminated=interrupted["terminated"], interrupted_ports={name: interrupted[name] for name in
                                                                          ("rx_delay_code", "vref_code", "busy")},
                   cal_word_clocks=run["cal_word_clocks"], bring_up_stopped=run["stopped"],
                   rerun_stopped=rerun["stopped"], rerun_word_clocks=rerun["cal_word_clocks"])
    return aborted


async def read_reset_case(bench, plan, case):
    """Reset during the sweep, check every read default, then a clean bring-up and training."""
    await bench.bring_up(comparators_for(plan, case), plan["bound_clocks"])
    interrupted = await training(bench, plan, case, stop_at=case["reset_at"])
    await bench.reset()
    after_reset = {**bench.outputs(), **bench.read_ports()}
    after_reset.update(await bench.read_training_result())
    after_reset.update({f"bring_up_{name}": value for name, value in (await bench.read_result()).items()})
    result = await read_train_case(bench, plan, case)
    result.update(interrupted_at=interrupted["train_word_clocks"], interrupted_busy=interrupted["busy"],
                  after_reset=after_reset)
    return result


KINDS = {"bring_up": bring_up_case, "reset": reset_case, "prbs": prbs_case, "read_train": read_train_case,
         "read_not_ready": read_not_ready_case, "read_aborted": read_aborted_case, "read_reset": read_reset_case}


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
        elif case["kind"] in READ_KINDS:
            print(f"logic: {case['name']}: done {int(result['done'])}, fail {int(result['fail'])}, "
                  f"cause {result['cause']}, rx_delay_code {result['rx_delay_code']}, vref_code {result['vref_code']}, "
                  f"{result['train_word_clocks']} word clocks", flush=True)
        else:
            print(f"logic: {case['name']}: ready {int(result['ready'])}, fail {int(result['fail'])}, "
                  f"cause {result['cause']}, zq_code {result['zq_code']}, trim {result['trim']}, "
                  f"{result['cal_word_clocks']} word clocks", flush=True)
        await bench.reset()
