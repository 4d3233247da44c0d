"""Logic bench verdicts on known results"""

from pathlib import Path

import pytest

from bulrush import comparators, logic_bench, training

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


# Read training verdicts

def read_result(**changes):
    base = {"stopped": "done", "bring_up_stopped": "done", "done": True, "fail": False, "busy": False,
            "cause": "none", "rx_delay_code": 14, "vref_code": 36, "read_mode": 1, "terminated": True,
            "window_first": 8, "window_last": 21, "window_at_end": False, "vref_low": 27, "vref_high": 45,
            "train_word_clocks": 2494, "ready": True, "bring_up_fail": False, "bring_up_cause": "none",
            "zq_code": 30, "trim": 3, "zq_code_before": 30, "trim_before": 3,
            "registers": {"rx_delay_code": 14, "vref_code": 36}}
    result = {**base, **changes}
    result["registers"] = {"rx_delay_code": result["rx_delay_code"], "vref_code": result["vref_code"],
                           **changes.get("registers", {})}
    return result


def equal_windows():
    errors = logic_bench.synthetic_errors(0.7, logic_bench.delay_ratios([(8, 21, 1e-30), (36, 49, 1e-30)]))
    return {"name": "read_equal_windows", "kind": "read_train",
            "expect": {"reference": training.reference_training(errors)}}


def test_read_reference_codes():
    case = equal_windows()
    assert logic_bench.judge(case, read_result())[0]
    assert not logic_bench.judge(case, read_result(rx_delay_code=42, window_first=36, window_last=49))[0]
    assert not logic_bench.judge(case, read_result(vref_code=35))[0]
    assert not logic_bench.judge(case, read_result(window_at_end=True))[0]


@pytest.mark.parametrize("change", [{"zq_code": 31}, {"trim": -3}, {"ready": False}, {"bring_up_fail": True},
                                    {"stopped": "bound"}, {"terminated": False}, {"read_mode": 0}, {"busy": True},
                                    {"registers": {"rx_delay_code": 15}}])
def test_read_result_faults(change):
    passed, text = logic_bench.judge(equal_windows(), read_result(**change))
    print(text)
    assert not passed


def test_read_failure_restores_the_codes():
    case = {"name": "read_closed_eye", "kind": "read_train",
            "expect": {"reference": {"done": False, "fail": True, "cause": "read_window"}}}
    failed = read_result(done=False, fail=True, cause="read_window", rx_delay_code=32, vref_code=36)
    assert logic_bench.judge(case, failed)[0]
    assert not logic_bench.judge(case, {**failed, "cause": "read_timeout"})[0]
    assert not logic_bench.judge(case, read_result(done=False, fail=True, cause="read_window", rx_delay_code=0,
                                                   vref_code=36))[0]
    assert not logic_bench.judge(case, {**failed, "zq_code": 30, "zq_code_before": 33})[0]


def test_read_frequent_errors_avoided():
    case = {"name": "read_frequent_errors", "kind": "read_train", "expect": {"avoid": [22, 52]}}
    assert logic_bench.judge(case, read_result(rx_delay_code=10))[0]
    assert not logic_bench.judge(case, read_result(rx_delay_code=37))[0]


def test_read_limits():
    table = {"vref_v": [0.40 + 0.005 * code for code in range(64)], "vref_centre_v": 0.58, "pda_height_mv": 100.0,
             "phase_centre_ps": 28.0, "sample_phase_ps": {"rise": [2.0 * code for code in range(64)],
                                                          "fall": [2.0 * code + 1 for code in range(64)]}}
    case = {"name": "read_tt_8db", "kind": "read_train", "expect": {"done": True, "limits": table}}
    assert logic_bench.judge(case, read_result(rx_delay_code=14, vref_code=36))[0]
    assert not logic_bench.judge(case, read_result(rx_delay_code=19, vref_code=36))[0]
    assert not logic_bench.judge(case, read_result(rx_delay_code=14, vref_code=39))[0]


def test_read_aborted_needs_bring_up_again():
    case = {"name": "read_aborted", "kind": "read_aborted", "expect": {"cause": "read_aborted"}}
    aborted = read_result(done=False, fail=True, cause="read_aborted", rx_delay_code=32, vref_code=36,
                          stopped="aborted", rerun_stopped="done", rerun_word_clocks=1150,
                          interrupted_ports={"busy": True})
    assert logic_bench.judge(case, aborted)[0]
    assert not logic_bench.judge(case, {**aborted, "rerun_stopped": "bound"})[0]
    assert not logic_bench.judge(case, {**aborted, "ready": False})[0]
    assert not logic_bench.judge(case, {**aborted, "interrupted_ports": {"busy": False}})[0]


def test_read_not_ready_leaves_bring_up_alone():
    case = {"name": "read_not_ready", "kind": "read_not_ready", "expect": {"cause": "read_not_ready"}}
    early = read_result(done=False, fail=True, cause="read_not_ready", rx_delay_code=32, vref_code=36, ready=False,
                        zq_code=30, trim=0, zq_code_before=30, trim_before=0, bring_up_stopped="none")
    assert logic_bench.judge(case, early)[0]
    assert not logic_bench.judge(case, {**early, "bring_up_fail": True})[0]
    assert not logic_bench.judge(case, {**early, "cause": "read_window"})[0]


def test_read_cases_and_their_tables(linear):
    tables = {corner: dict(linear, corner=corner) for corner in logic_bench.CORNER_NAMES}
    model = {"tt_8db": logic_bench.synthetic_errors(0.7, logic_bench.delay_ratios([(10, 40, 1e-30)]))}
    cases, errors = logic_bench.build_read_cases(tables, model)
    assert all(case["errors"] in errors for case in cases)
    expected = {case["name"]: case["expect"] for case in cases}
    assert expected["read_closed_eye"]["reference"]["cause"] == "read_window"
    assert expected["read_frequent_errors"]["reference"]["rx_delay_code"] == 10
    assert expected["read_frequent_errors_no_window"]["reference"]["cause"] == "read_window"
    assert expected["read_equal_windows"]["reference"]["window_first"] == 8
    assert expected["read_window_at_end"]["reference"]["window_at_end"]
    assert expected["read_inner_before_end"]["reference"]["rx_delay_code"] == 45
    assert len({case["seed"] for case in cases}) == len(cases)


def test_missing_read_table_fails(tmp_path):
    with pytest.raises(training.TrainingError):
        logic_bench.committed_errors(tmp_path)
