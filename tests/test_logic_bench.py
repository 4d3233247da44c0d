"""Logic bench verdicts on known results"""

from pathlib import Path

import pytest

from bulrush import comparators, logic_bench

CASES = Path(__file__).parent / "cases"
WINDOW = [22, 40]


@pytest.fixture(scope="module")
def linear():
    return comparators.load_tables(CASES / "comparator_linear.json")


def ready_case(n_real=30.0, allowance=0.02):
    return {"name": "zq", "kind": "bring_up",
            "expect": {"ready": True, "n_real": n_real, "allowance": allowance, "window": WINDOW}}


def result(**changes):
    base = {"stopped": "done", "ready": True, "fail": False, "cause": "none", "zq_code": 30, "trim": 2,
            "cal_word_clocks": 2248, "weights": [10] * 10, "weights_port": [10] * 10}
    return {**base, **changes}


def test_code_within_half_a_step_passes():
    assert logic_bench.judge(ready_case(30.4), result())[0]
    assert logic_bench.judge(ready_case(29.6), result())[0]


@pytest.mark.parametrize("code", [29, 31])
def test_code_a_step_off_fails(code):
    passed, text = logic_bench.judge(ready_case(30.0), result(zq_code=code))
    print(text)
    assert not passed


def test_code_outside_the_window_fails():
    assert not logic_bench.judge(ready_case(40.9, allowance=0.5), result(zq_code=41))[0]


def test_ready_at_the_bound_fails():
    assert not logic_bench.judge(ready_case(), result(stopped="bound"))[0]


def test_expected_cause():
    case = {"name": "zq_25ohm", "kind": "bring_up", "expect": {"cause": "zq_window"}}
    failed = result(ready=False, fail=True, cause="zq_window", trim=0)
    assert logic_bench.judge(case, failed)[0]
    assert not logic_bench.judge(case, {**failed, "cause": "zq_watchdog"})[0]
    assert not logic_bench.judge(case, {**failed, "zq_code": 44})[0]
    assert not logic_bench.judge(case, result())[0]


def test_weights_read_back():
    case = {"name": "clamp", "kind": "bring_up", "expect": {"ready": True, "zq_code": 22, "weights": 7}}
    assert logic_bench.judge(case, result(zq_code=22, weights=[7] * 10, weights_port=[7] * 10))[0]
    assert not logic_bench.judge(case, result(zq_code=22, weights=[11] * 10, weights_port=[11] * 10))[0]
    assert not logic_bench.judge(case, result(zq_code=22, weights=[7] * 10, weights_port=[7] * 9 + [11]))[0]


def test_error_counted_once():
    case = {"name": "prbs", "kind": "prbs", "expect": {"counts": [0, 0, 0, 0, 0, 0, 1, 0]}}
    counts = [0] * 10
    counts[6] = 1
    assert logic_bench.judge(case, {"locks": 0xFF, "error_counts": counts})[0]
    counts[6] = 3
    assert not logic_bench.judge(case, {"locks": 0xFF, "error_counts": counts})[0]
    counts[6] = 1
    assert not logic_bench.judge(case, {"locks": 0xF7, "error_counts": counts})[0]
    assert not logic_bench.judge(case, {"locks": 0x1FF, "error_counts": counts})[0]


def test_allowance_of_a_resistor_leg(linear):
    # 3 mV over 8.75 mV a slice at 20 slices of 1 kohm into 50 ohm
    assert logic_bench.code_allowance(linear, 3.0) == pytest.approx(3 / 8.75 + logic_bench.CODE_SLACK, rel=1e-3)
    assert logic_bench.code_allowance(linear, -3.0) == logic_bench.code_allowance(linear, 3.0)


def test_window_check(linear):
    tables = {"ff": dict(linear, n_real=22.6), "ss": dict(linear, n_real=39.2)}
    assert logic_bench.check_window(tables, {"ZQ_CODE_MIN": 22, "ZQ_CODE_MAX": 40})
    assert not logic_bench.check_window(tables, {"ZQ_CODE_MIN": 23, "ZQ_CODE_MAX": 40})
    assert not logic_bench.check_window(tables, {"ZQ_CODE_MIN": 22, "ZQ_CODE_MAX": 39})


def test_resistor_for_a_code(linear):
    # 20 slices of 1 kohm balance 50 ohm, so 22 slices balance 1000/22 ohm
    assert logic_bench.resistor_for(linear, 22) == pytest.approx(1000 / 22, rel=1e-9)
