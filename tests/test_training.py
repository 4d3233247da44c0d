"""Bring-up and read training on the model in Icarus"""

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from bulrush import comparators, logic_bench, training
from bulrush.timing import TimingError, logic_timing

CASES = Path(__file__).parent / "cases"
SLICE_OHM = 1000.0


@pytest.fixture(scope="module")
def linear():
    return comparators.load_tables(CASES / "comparator_linear.json")


@pytest.fixture(scope="module")
def inside(linear, tmp_path_factory):
    # Resistor leg balanced at 30.3 slices, op-amp balanced at trim code 6.6
    print("bring-up with the ZQ balance at 30.3 slices")
    return training.bring_up(linear, tmp_path_factory.mktemp("inside"), resistor_ohm=SLICE_OHM / 30.3,
                             opamp_offset_mv=-2.6, weights=15)


def test_bring_up_known_answer(inside):
    timing = logic_timing()
    assert inside["ready"] and not inside["fail"] and inside["cause"] == "none"
    assert inside["zq_code"] == 30
    assert inside["trim"] == 6
    assert inside["weights"] == [10] * 10
    assert not inside["timed_out"]
    assert timing["CAL_CLOCKS"] + timing["SETTLE_CLOCKS"] < inside["cal_word_clocks"] < training.bound_clocks(timing)


def test_trace_follows_both_searches(inside):
    rows = inside["trace"]
    assert rows[0][1] == 1
    assert rows[-1][3] == 30 and rows[-1][4] == 0
    assert any(row[4] == 1 for row in rows)
    assert all(later[0] > earlier[0] for earlier, later in zip(rows, rows[1:]))


def test_plot(inside, linear, tmp_path):
    path = tmp_path / "trace.png"
    training.plot(inside, linear, path, "commit abc1234, corner tt, from the model")
    assert path.stat().st_size > 1000


def test_out_of_window_fails_with_defaults(linear, tmp_path):
    # 50 ohm needs 20 resistor slices and an open pin none, both outside the window
    cases = [{"name": name, "kind": "bring_up", "corner": "tt", "resistor_ohm": resistor_ohm, "weights": 15}
             for name, resistor_ohm in (("low", 50.0), ("open", None))]
    results = training.run_cases({"tt": linear}, cases, tmp_path)
    for result in results:
        print(result["name"], result["cause"], result["zq_code"])
        assert result["fail"] and not result["ready"] and result["cause"] == "zq_window"
        assert result["zq_code"] == 30 and result["trim"] == 0
        assert result["weights"] == [10] * 10


def test_bad_table_fails_before_the_simulator(linear, tmp_path):
    broken = dict(linear, slice_amps=linear["slice_amps"][:-1])
    with pytest.raises(comparators.TableError):
        training.bring_up(broken, tmp_path)
    assert not (tmp_path / "sim_build").exists()


def test_compile_failure_raises(linear, tmp_path, monkeypatch):
    monkeypatch.setattr(training, "rtl_sources", lambda: [CASES / "logic_syntax_error.sv"])
    with pytest.raises(training.TrainingError):
        training.bring_up(linear, tmp_path)


def test_failing_cocotb_test_raises(linear, tmp_path):
    with pytest.raises(training.TrainingError):
        training.run_cases({"tt": linear}, [{"name": "bad", "kind": "nokind", "corner": "tt"}], tmp_path)


def test_missing_timing_raises(linear, tmp_path, monkeypatch):
    def missing():
        raise TimingError("no header")
    monkeypatch.setattr(training, "logic_timing", missing)
    with pytest.raises(training.TrainingError):
        training.bring_up(linear, tmp_path)


# Read training

def errors_with(runs, vref_passing=range(28, 45), vdd=0.7):
    return logic_bench.synthetic_errors(vdd, logic_bench.delay_ratios(runs), vref_passing=vref_passing)


@pytest.fixture(scope="module")
def centred(linear):
    # Slices of 1515 ohm, so 50 ohm balances at 30.3 slices, inside the window
    return dict(linear, slice_amps=[amps * 20 / 30.3 for amps in linear["slice_amps"]])


def test_window_rule_prefers_inner_runs():
    passing = [False] * 64
    for code in list(range(0, 31)) + list(range(40, 52)):
        passing[code] = True
    assert training.choose_window(passing, 12) == (40, 51, False)
    assert training.choose_window(passing, 13) == (0, 30, True)
    assert training.choose_window(passing, 32) is None


def test_window_rule_takes_the_lower_of_equal_runs():
    passing = [8 <= code <= 21 or 36 <= code <= 49 for code in range(64)]
    assert training.choose_window(passing, 12) == (8, 21, False)
    longer = [8 <= code <= 21 or 36 <= code <= 50 for code in range(64)]
    assert training.choose_window(longer, 12) == (36, 50, False)
    ends = [code <= 13 or code >= 50 for code in range(64)]
    assert training.choose_window(ends, 12) == (0, 13, True)
    assert training.choose_window([True] * 64, 12) == (0, 63, True)


def test_reference_training_codes():
    found = training.reference_training(errors_with([(8, 21, 1e-30), (36, 49, 1e-30)]))
    assert found == {"done": True, "fail": False, "cause": "none", "rx_delay_code": 14, "vref_code": 36,
                     "vref_low": 27, "vref_high": 45, "window_first": 8, "window_last": 21, "window_at_end": False}


def test_reference_training_counts_frequent_errors_as_failing():
    found = training.reference_training(errors_with([(4, 17, 1e-30), (22, 52, 0.1)]))
    assert found["rx_delay_code"] == 10
    found = training.reference_training(errors_with([(4, 13, 1e-30), (22, 52, 0.1)]))
    assert found["cause"] == "read_window" and found["rx_delay_code"] == 32 and found["vref_code"] == 36


def test_reference_training_takes_range_ends_as_edges():
    found = training.reference_training(errors_with([(10, 30, 1e-30)], vref_passing=range(0, 64)))
    assert (found["vref_low"], found["vref_high"], found["vref_code"]) == (0, 63, 31)
    found = training.reference_training(errors_with([(10, 30, 1e-30)], vref_passing=range(20, 64)), vref_start=50)
    assert (found["vref_low"], found["vref_high"], found["vref_code"]) == (19, 63, 41)


def test_vref_interpolation_in_log_ratio():
    errors = errors_with([(0, 63, 1e-30)])
    errors["ber"][10][5], errors["ber"][11][5] = 1e-2, 1e-6
    low, high = errors["vref_v"][10], errors["vref_v"][11]
    assert training.error_ratio(errors, low, 5) == pytest.approx(1e-2, rel=1e-9)
    assert training.error_ratio(errors, (low + high) / 2, 5) == pytest.approx(1e-4, rel=1e-6)
    assert training.error_ratio(errors, low + (high - low) / 4, 5) == pytest.approx(1e-3, rel=1e-6)
    assert training.error_ratio(errors, errors["vref_v"][0] - 0.1, 5) == pytest.approx(0.5)
    errors["ber"][11][5] = 0.0
    assert training.error_ratio(errors, high, 5) == pytest.approx(1e-300)


def test_error_injection_rate():
    generator = np.random.default_rng(7)
    words = 20000
    flips = sum(bin(mask).count("1") for _ in range(words) for mask in training.flip_masks(generator, 0.01))
    print(f"{flips} flips in {words * 128} bits")
    assert flips == pytest.approx(0.01 * words * 128, rel=0.03)
    assert all(mask == 0 for _ in range(2000) for mask in training.flip_masks(generator, 1e-30))


def test_read_source_sends_prbs7_with_latency():
    errors = errors_with([(10, 20, 1e-30)])
    source = training.ReadSource(errors, seed=3)
    words = [source.step(15, 36) for _ in range(40)]
    assert source.ratio < 1e-29
    stream = [(word >> bit) & 1 for pin_words in words for word in pin_words[:1] for bit in range(16)]
    assert all(stream[k] == stream[k - 7] ^ stream[k - 6] for k in range(7, len(stream)))
    assert all(len(set(pin_words)) == 1 for pin_words in words)

    # Move to a failing code, which arrives two words later
    ratios = []
    for _ in range(4):
        source.step(40, 36)
        ratios.append(source.ratio)
    assert ratios[0] < 1e-29 and ratios[1] < 1e-29 and ratios[2] == pytest.approx(0.5)


def test_read_source_vref_approach():
    errors = errors_with([(0, 63, 1e-30)])
    errors["vref_tau_ns"] = training.WORD_NS
    source = training.ReadSource(errors, seed=1)
    for _ in range(3):
        source.step(5, 20)
    start, target = errors["vref_v"][20], errors["vref_v"][30]
    levels = []
    for _ in range(4):
        source.step(5, 30)
        levels.append(source.level)
    assert levels[1] == pytest.approx(start)
    assert (levels[2] - start) / (target - start) == pytest.approx(1 - math.exp(-1), rel=1e-9)
    assert (levels[3] - start) / (target - start) == pytest.approx(1 - math.exp(-2), rel=1e-9)


def test_error_table_loading(tmp_path):
    errors = errors_with([(8, 21, 1e-30)])
    path = tmp_path / "table.json"
    path.write_text(json.dumps(errors))
    assert training.load_errors(path)["ber"] == errors["ber"]
    with pytest.raises(training.TrainingError):
        training.load_errors(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text(json.dumps(errors)[:-40])
    with pytest.raises(training.TrainingError):
        training.load_errors(tmp_path / "garbled.json")


@pytest.mark.parametrize("change", ["no_tau", "short_ber", "short_row", "no_fall", "falling_vref", "ratio_above_one",
                                    "code_out_of_range", "tau_zero", "nan_level"])
def test_broken_error_table_fails(change):
    errors = copy.deepcopy(errors_with([(8, 21, 1e-30)]))
    if change == "no_tau":
        del errors["vref_tau_ns"]
    elif change == "short_ber":
        errors["ber"] = errors["ber"][:-1]
    elif change == "short_row":
        errors["ber"][5] = errors["ber"][5][:-1]
    elif change == "no_fall":
        del errors["sample_phase_ps"]["fall"]
    elif change == "falling_vref":
        errors["vref_v"][10], errors["vref_v"][11] = errors["vref_v"][11], errors["vref_v"][10]
    elif change == "ratio_above_one":
        errors["ber"][3][3] = 1.5
    elif change == "code_out_of_range":
        errors["delay_code"] = 64
    elif change == "tau_zero":
        errors["vref_tau_ns"] = 0
    else:
        errors["vref_v"][0] = float("nan")
    with pytest.raises(training.TrainingError):
        training.check_errors(errors)


def limit_table():
    return {"vref_v": [0.40 + 0.005 * code for code in range(64)], "vref_centre_v": 0.50, "pda_height_mv": 110.0,
            "phase_centre_ps": 45.0, "sample_phase_ps": {"rise": [50.0] * 64, "fall": [44.0] * 64}}


def test_limits_known_answer():
    # VREF codes are 5 mV apart, so 10 mV off a 110 mV eye is 9.1%
    table = limit_table()
    found = training.limits(table, 5, 22)
    assert found["vref_error"] == pytest.approx(10 / 110) and found["passed"]

    # Catch the centre added to the sampling instant instead of taken from it
    assert found["phase_error_ui"]["rise"] == pytest.approx(5 / 78.125)
    assert found["phase_error_ui"]["fall"] == pytest.approx(1 / 78.125)
    assert training.limits(table, 5, 18)["passed"]
    assert not training.limits(table, 5, 23)["passed"]
    assert not training.limits(table, 5, 17)["passed"]

    # Catch a height taken as half
    assert not training.limits(dict(table, pda_height_mv=55.0), 5, 22)["passed"]

    # Catch an edge 0.12 UI late or early
    for sign in (1, -1):
        table["sample_phase_ps"]["rise"] = [45.0 + sign * 0.08 * 78.125] * 64
        assert training.limits(table, 5, 20)["passed"]
        table["sample_phase_ps"]["rise"] = [45.0 + sign * 0.12 * 78.125] * 64
        assert not training.limits(table, 5, 20)["passed"]


def test_limits_wrap_a_unit_interval():
    table = dict(limit_table(), phase_centre_ps=2.0)
    table["sample_phase_ps"] = {"rise": [75.0] * 64, "fall": [4.0] * 64}
    found = training.limits(table, 0, 20)
    assert found["phase_error_ui"]["rise"] == pytest.approx(5.125 / 78.125)
    assert found["passed"]


def test_limits_pick_the_worse_edge_in_both_orders():
    table = limit_table()
    table["sample_phase_ps"] = {"rise": [45.0 + 9.0] * 64, "fall": [45.0 - 3.0] * 64}
    found = training.limits(table, 0, 20)
    assert found["worst_edge"] == "rise" and not found["passed"]
    table["sample_phase_ps"] = {"rise": [45.0 + 3.0] * 64, "fall": [45.0 - 9.0] * 64}
    found = training.limits(table, 0, 20)
    assert found["worst_edge"] == "fall" and not found["passed"]


def test_read_timing_missing_fails(tmp_path):
    header = tmp_path / "timing.svh"
    header.write_text("localparam int READ_LATENCY_CLOCKS = 4;\n")
    with pytest.raises(training.TrainingError):
        training.read_timing(header)


@pytest.fixture(scope="module")
def trained(centred, tmp_path_factory):
    print("bring-up and read training on two equal windows")
    errors = errors_with([(8, 21, 1e-30), (36, 49, 1e-30)])
    comparator = {"offset_mv": 0.4, "offset_swapped_mv": -0.3, "min_input_mv": 0.1}
    return training.read_train(centred, comparator, errors, tmp_path_factory.mktemp("read"))


def test_read_train_known_answer(trained):
    assert trained["ready"] and trained["done"] and not trained["fail"] and trained["cause"] == "none"
    assert (trained["rx_delay_code"], trained["vref_code"]) == (14, 36)
    assert (trained["window_first"], trained["window_last"], trained["window_at_end"]) == (8, 21, False)
    assert (trained["vref_low"], trained["vref_high"]) == (27, 45)
    assert 2000 < trained["train_word_clocks"] < training.read_timing()["READ_WATCHDOG_CLOCKS"]


def test_read_train_trace(trained):
    rows = trained["trace"]
    judged = [row for row in rows if row[3] is not None]
    passed = sorted({row[1] for row in judged if row[3] and row[2] == 36})
    assert passed == list(range(8, 22)) + list(range(36, 50))
    assert all(later[0] >= earlier[0] for earlier, later in zip(rows, rows[1:]))
    assert rows[-1][1:3] == [14, 36]


def test_read_train_refuses_bad_inputs(centred, tmp_path):
    errors = errors_with([(8, 21, 1e-30)])
    with pytest.raises(training.TrainingError):
        training.read_train(centred, {"offset_mv": 0.0}, errors, tmp_path)
    broken = dict(errors, ber=errors["ber"][:10])
    with pytest.raises(training.TrainingError):
        training.read_train(centred, {"offset_mv": 0.0, "offset_swapped_mv": 0.0, "min_input_mv": 0.0}, broken,
                            tmp_path)
    assert not (tmp_path / "sim_build").exists()


def test_numpy_table_is_handed_over(centred, tmp_path):
    errors = errors_with([(8, 21, 1e-30)])
    errors = dict(errors, ber=np.asarray(errors["ber"]), vref_v=np.asarray(errors["vref_v"]), vref_code=np.int64(36))
    case = {"name": "early", "kind": "read_not_ready", "corner": "tt", "errors": "table", "seed": 1}
    result = training.run_cases({"tt": centred}, [case], tmp_path, {"table": errors})[0]
    assert result["fail"] and result["cause"] == "read_not_ready"


# Read training trace plot

def small_trace():
    """Delay codes 0 to 5 at VREF code 36, passing 2 to 4, then VREF down to 34 and up to 38 at delay code 3."""
    rows, clock = [], 0
    for code in range(6):
        rows += [[clock, code, 36, None], [clock + 20, code, 36, 2 <= code <= 4]]
        clock += 21
    for vref, passed in ((36, True), (35, True), (34, False), (37, True), (38, False), (36, None)):
        rows.append([clock, 3, vref, None])
        if passed is not None:
            rows.append([clock + 30, 3, vref, passed])
        clock += 31
    return rows


def read_outcome(trace):
    return {"done": True, "fail": False, "cause": "none", "rx_delay_code": 3, "vref_code": 36, "window_first": 2,
            "window_last": 4, "vref_low": 34, "vref_high": 38, "train_word_clocks": 320, "trace": trace}


def test_read_trace_parts_of_a_known_trace():
    print("splitting a small read training trace")
    sweep, steps = training.read_trace_parts(small_trace())
    assert [row[1] for row in sweep] == list(range(6))
    assert [row[3] for row in sweep] == [False, False, True, True, True, False]
    judged = [(row[2], row[3]) for row in steps if row[3] is not None]
    assert judged == [(36, True), (35, True), (34, False), (37, True), (38, False)]
    assert steps[-1][1:] == [3, 36, None]


def test_read_training_plot(tmp_path):
    print("plotting a small read training trace")
    path = tmp_path / "read_training_tt.png"
    training.plot_read(read_outcome(small_trace()), {"corner": "tt", "channel": "3db"}, path,
                       "commit abc1234, corner tt, from the model")
    assert path.stat().st_size > 1000


def garbled_traces():
    trace = small_trace()
    return {
        "empty": [],
        "none": None,
        "short row": [trace[0][:3], *trace[1:]],
        "text code": [[0, "1", 36, None], *trace[1:]],
        "number verdict": [trace[0], [20, 0, 36, 1], *trace[2:]],
        "code 64": [[0, 64, 36, None], *trace[1:]],
        "clock back": [*trace[:3], [5, 1, 36, True], *trace[4:]],
        "nothing judged": [row[:3] + [None] for row in trace],
    }


@pytest.mark.parametrize("case", list(garbled_traces()))
def test_empty_or_garbled_read_trace_fails(case, tmp_path):
    print(f"plotting a read training trace that is {case}")
    path = tmp_path / "read_training_tt.png"
    with pytest.raises(training.TrainingError):
        training.plot_read(read_outcome(garbled_traces()[case]), {"corner": "tt", "channel": "3db"}, path, "caption")
    assert not path.exists()


def test_read_training_plot_without_codes_fails(tmp_path):
    outcome = read_outcome(small_trace())
    del outcome["vref_code"]
    with pytest.raises(training.TrainingError):
        training.plot_read(outcome, {"corner": "tt", "channel": "3db"}, tmp_path / "plot.png", "caption")
