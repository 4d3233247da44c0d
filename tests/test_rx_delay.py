"""Strobe delay line bench tests"""

from pathlib import Path

import numpy as np
import pytest

from bulrush import rx_delay
from bulrush.measure import MeasureError
from bulrush.rx_delay import DelayError

CASES = Path(__file__).parent / "cases"
VDD = 0.7


def ps(value):
    return value * 1e12


# Delays from waveforms

def test_known_waveforms():
    found = rx_delay.code_figures(CASES / "rx_delay_known.dat", VDD)
    print({name: round(ps(value), 3) for name, value in found.items()})
    assert ps(found["rise"]) == pytest.approx(60.0, abs=0.01)
    assert ps(found["fall"]) == pytest.approx(70.0, abs=0.01)
    assert ps(found["line_rise"]) == pytest.approx(25.0, abs=0.01)
    assert ps(found["line_fall"]) == pytest.approx(28.0, abs=0.01)
    assert ps(found["fixed_rise"]) == pytest.approx(55.0, abs=0.01)
    assert ps(found["fixed_fall"]) == pytest.approx(65.0, abs=0.01)
    assert ps(found["skew"]) == pytest.approx(2.0, abs=0.01)
    assert ps(found["ck_rise_time"]) == pytest.approx(6.0, abs=0.01)
    assert ps(found["ckb_fall_time"]) == pytest.approx(6.0, abs=0.01)


def test_rise_takes_ck_and_fall_takes_ckb():
    # A rising strobe is answered by ck rising, a falling one by ckb rising, never the other way
    time = np.arange(0, 300e-12, 1e-12)
    strobe = np.where((time > 50e-12) & (time < 128e-12), 0.1, -0.1)
    ck = np.where((time > 80e-12) & (time < 170e-12), VDD, 0.0)
    rise = rx_delay.edge_delays(time, strobe, 1, ck, 1, VDD)
    fall = rx_delay.edge_delays(time, strobe, -1, ck, -1, VDD)
    print(ps(rise), ps(fall))
    assert ps(rise[0]) == pytest.approx(30.0, abs=1.0)
    assert ps(fall[0]) == pytest.approx(42.0, abs=1.0)


def test_late_answer_fails():
    # An answer a whole strobe period late is not taken for the next edge's
    time = np.arange(0, 600e-12, 1e-12)
    strobe = np.where(time > 50e-12, 0.1, -0.1)
    ck = np.where(time > 50e-12 + rx_delay.STROBE_PERIOD + 5e-12, VDD, 0.0)
    with pytest.raises(DelayError):
        rx_delay.edge_delays(time, strobe, 1, ck, 1, VDD)


@pytest.mark.parametrize("name, error", [("rx_delay_truncated.dat", DelayError), ("rx_delay_garbled.dat", MeasureError),
                                         ("rx_delay_no_ckb.dat", MeasureError), ("rx_delay_absent.dat", MeasureError)])
def test_bad_waveforms_fail(name, error):
    with pytest.raises(error):
        rx_delay.code_figures(CASES / name, VDD)


# Tables

def test_even_table():
    rise = np.arange(32) * 2e-12 + 40e-12
    fall = np.arange(32) * 2e-12 + 41e-12
    found = rx_delay.table_figures(rise, fall)
    print(found)
    assert found["monotonic"]
    assert found["step_max_ps"] == pytest.approx(2.0)
    assert found["step_min_ps"] == pytest.approx(2.0)
    assert found["range_ps"] == pytest.approx(62.0)
    assert found["rise_fall_ps"] == pytest.approx(1.0)


def test_non_monotonic_table_is_caught():
    rise = np.arange(32) * 2e-12
    rise[16] = rise[15] - 0.5e-12
    found = rx_delay.table_figures(rise, np.arange(32) * 2e-12)
    print(found)
    assert not found["monotonic"]
    assert found["step_min_ps"] == pytest.approx(-0.5)


@pytest.mark.parametrize("where", ["rise", "fall"])
@pytest.mark.parametrize("code", [1, 30])
def test_worst_step_in_either_table(where, code):
    # One step of 3 ps among steps of 2 ps, early or late, in either edge's table
    tables = {"rise": np.arange(32) * 2e-12, "fall": np.arange(32) * 2e-12}
    tables[where][code:] += 1e-12
    found = rx_delay.table_figures(tables["rise"], tables["fall"])
    assert found["step_max_ps"] == pytest.approx(3.0)
    assert found["step_min_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("shorter, expected", [("rise", 50.0), ("fall", 55.0)])
def test_range_is_the_shorter_edge(shorter, expected):
    rise = np.linspace(0, 50e-12 if shorter == "rise" else 60e-12, 32)
    fall = np.linspace(0, 60e-12 if shorter == "rise" else 55e-12, 32)
    assert rx_delay.table_figures(rise, fall)["range_ps"] == pytest.approx(expected)


@pytest.mark.parametrize("table", [[1e-12], [1e-12, np.nan, 3e-12], [[1e-12, 2e-12]]])
def test_bad_table_fails(table):
    with pytest.raises(DelayError):
        rx_delay.steps(table)


# Limits

def test_range_limit():
    assert rx_delay.range_limit_ps(60.0, 40.0) == pytest.approx(20.0 + 39.0625)
    with pytest.raises(DelayError):
        rx_delay.range_limit_ps(60.0, float("nan"))


def test_failures():
    passing = {"monotonic": True, "step_max_ps": 2.4, "range_ps": 70.0, "range_limit_ps": 60.0}
    assert rx_delay.failures(passing) == []
    assert len(rx_delay.failures({**passing, "monotonic": False})) == 1
    assert len(rx_delay.failures({**passing, "step_max_ps": 2.6})) == 1
    assert len(rx_delay.failures({**passing, "range_ps": 59.0})) == 1
