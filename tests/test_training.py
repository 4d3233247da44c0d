"""Bring-up on the model in Icarus"""

from pathlib import Path

import pytest

from bulrush import comparators, training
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
