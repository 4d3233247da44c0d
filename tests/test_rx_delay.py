"""Strobe delay line bench tests"""

from pathlib import Path

import numpy as np
import pytest

from bulrush import rx_delay
from bulrush.measure import MeasureError
from bulrush.rx_delay import DelayError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
UI = rx_delay.UI


def ps(value):
    return value * 1e12


def square(time, edges, start_high=False):
    """Zero to VDD levels that switch at each edge time, for hand-made waveforms."""
    level = np.full(time.shape, VDD if start_high else 0.0)
    for edge in edges:
        level = np.where(time >= edge, VDD - level, level)
    return level


# Delays from waveforms

def test_known_waveforms():
    # Three codes, the last answered later than a strobe period, and a two-bit change between them
    codes, clocks = rx_delay.code_figures(CASES / "rx_delay_known.dat", VDD)
    print({code: {name: round(ps(value), 3) for name, value in found.items()} for code, found in codes.items()})
    assert sorted(codes) == [0, 1, 2]
    for code, rise, fall, line_rise, line_fall in [(0, 60, 70, 20, 23), (1, 100, 110, 40, 43), (2, 170, 180, 75, 78)]:
        assert ps(codes[code]["rise"]) == pytest.approx(rise, abs=0.01)
        assert ps(codes[code]["fall"]) == pytest.approx(fall, abs=0.01)
        assert ps(codes[code]["line_rise"]) == pytest.approx(line_rise, abs=0.01)
        assert ps(codes[code]["line_fall"]) == pytest.approx(line_fall, abs=0.01)
        assert ps(codes[code]["fixed_rise"]) == pytest.approx(rise - 5, abs=0.01)
        assert ps(codes[code]["fixed_fall"]) == pytest.approx(fall - 5, abs=0.01)
    assert ps(clocks["skew"]) == pytest.approx(2.0, abs=0.01)
    assert ps(clocks["ck_rise_time"]) == pytest.approx(6.0, abs=0.01)
    assert ps(clocks["ckb_fall_time"]) == pytest.approx(6.0, abs=0.01)


def test_rise_takes_ck_and_fall_takes_ckb():
    # A rising strobe is answered by ck rising, a falling one by ckb rising, never the other way
    time = np.arange(0, 300e-12, 1e-12)
    strobe = np.where((time > 50e-12) & (time < 128e-12), 0.1, -0.1)
    ck = np.where((time > 80e-12) & (time < 170e-12), VDD, 0.0)
    _, rise = rx_delay.paired_delays(time, strobe, 1, ck, 1, VDD)
    _, fall = rx_delay.paired_delays(time, strobe, -1, ck, -1, VDD)
    print(ps(rise), ps(fall))
    assert ps(rise[0]) == pytest.approx(30.0, abs=1.0)
    assert ps(fall[0]) == pytest.approx(42.0, abs=1.0)


def test_answers_pair_in_order():
    # Delays longer than a strobe period still pair each edge with its own answer
    time = np.arange(0, 1500e-12, 1e-12)
    launches = 100e-12 + np.arange(6) * rx_delay.STROBE_PERIOD
    strobe = square(time, np.sort(np.concatenate([launches, launches + UI]))) - VDD / 2
    ck = square(time, np.sort(np.concatenate([launches + 200e-12, launches + UI + 200e-12])))
    found, delays = rx_delay.paired_delays(time, strobe, 1, ck, 1, VDD)
    print(ps(found), ps(delays))
    assert ps(delays) == pytest.approx([200.0] * delays.size, abs=1.0)
    assert found.size == 6


def test_late_answer_fails():
    # An answer later than the longest delay taken for real is refused
    time = np.arange(0, 1200e-12, 1e-12)
    strobe = np.where(time > 50e-12, 0.1, -0.1)
    ck = np.where(time > 50e-12 + rx_delay.LONGEST + 5e-12, VDD, 0.0)
    with pytest.raises(DelayError):
        rx_delay.paired_delays(time, strobe, 1, ck, 1, VDD)


def test_extra_clock_edge_fails():
    # More answers than strobe edges means a glitch, not a delay
    time = np.arange(0, 600e-12, 1e-12)
    strobe = np.where(time > 50e-12, 0.1, -0.1)
    ck = square(time, [100e-12, 200e-12, 300e-12])
    with pytest.raises(DelayError):
        rx_delay.paired_delays(time, strobe, 1, ck, 1, VDD)


@pytest.mark.parametrize("name, error", [("rx_delay_truncated.dat", DelayError), ("rx_delay_garbled.dat", MeasureError),
                                         ("rx_delay_no_ckb.dat", MeasureError), ("rx_delay_absent.dat", MeasureError),
                                         ("rx_delay_short_code.dat", DelayError),
                                         ("rx_delay_code_twice.dat", DelayError)])
def test_bad_waveforms_fail(name, error):
    with pytest.raises(error):
        rx_delay.code_figures(CASES / name, VDD)


# Code windows

def test_code_windows():
    # Code 1, then 2 through a change of two bits 3 ps apart, whose gap is dropped, then 3
    time = np.arange(0, 2000e-12, 1e-12)
    bit0 = square(time, [500e-12, 1000e-12, 1500e-12])
    bit1 = square(time, [1003e-12])
    levels = [bit0, bit1] + [np.zeros(time.shape)] * 4
    windows = rx_delay.code_windows(time, levels, VDD)
    print([(code, round(ps(start)), round(ps(end))) for code, start, end in windows])
    assert [code for code, _, _ in windows] == [0, 1, 2, 3]
    assert ps(windows[2][1]) == pytest.approx(1003.0, abs=1.0)
    assert ps(windows[2][2]) == pytest.approx(1500.0, abs=1.0)


def test_code_five_is_the_most_significant():
    time = np.arange(0, 100e-12, 1e-12)
    levels = [np.zeros(time.shape)] * 5 + [np.full(time.shape, VDD)]
    assert rx_delay.code_windows(time, levels, VDD)[0][0] == 32


def test_settled_delay_takes_only_settled_edges():
    # The edge too soon after the change and the one answered after the next change are left out
    launches = np.array([100e-12, 200e-12, 300e-12, 400e-12])
    delays = np.array([10e-12, 20e-12, 30e-12, 150e-12])
    assert ps(rx_delay.settled_delay(launches, delays, 50e-12, 500e-12)) == pytest.approx(25.0)
    assert rx_delay.settled_delay(launches, delays, 350e-12, 500e-12) is None


# Tables

def test_even_table():
    rise = np.arange(64) * 2e-12 + 40e-12
    fall = np.arange(64) * 2e-12 + 41e-12
    found = rx_delay.table_figures(rise, fall)
    print(found)
    assert found["monotonic"]
    assert found["step_max_ps"] == pytest.approx(2.0)
    assert found["step_min_ps"] == pytest.approx(2.0)
    assert found["range_ps"] == pytest.approx(126.0)
    assert found["rise_fall_ps"] == pytest.approx(1.0)


def test_non_monotonic_table_is_caught():
    rise = np.arange(64) * 2e-12
    rise[32] = rise[31] - 0.5e-12
    found = rx_delay.table_figures(rise, np.arange(64) * 2e-12)
    print(found)
    assert not found["monotonic"]
    assert found["step_min_ps"] == pytest.approx(-0.5)


@pytest.mark.parametrize("where", ["rise", "fall"])
@pytest.mark.parametrize("code", [1, 32, 62])
def test_worst_step_in_either_table(where, code):
    # One step of 3 ps among steps of 2 ps, early, at the middle or late, in either edge's table
    tables = {"rise": np.arange(64) * 2e-12, "fall": np.arange(64) * 2e-12}
    tables[where][code:] += 1e-12
    found = rx_delay.table_figures(tables["rise"], tables["fall"])
    assert found["step_max_ps"] == pytest.approx(3.0)
    assert found["step_min_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("shorter, expected", [("rise", 100.0), ("fall", 110.0)])
def test_range_is_the_shorter_edge(shorter, expected):
    rise = np.linspace(0, 100e-12 if shorter == "rise" else 120e-12, 64)
    fall = np.linspace(0, 120e-12 if shorter == "rise" else 110e-12, 64)
    assert rx_delay.table_figures(rise, fall)["range_ps"] == pytest.approx(expected)


@pytest.mark.parametrize("table", [[1e-12], [1e-12, np.nan, 3e-12], [[1e-12, 2e-12]]])
def test_bad_table_fails(table):
    with pytest.raises(DelayError):
        rx_delay.steps(table)


# Data centre

def test_centre_known_answer():
    # A table of 100 to 194.5 ps at 1.5 ps a code holds one centre, 39.0625 + 78.125 + 6 = 123.19 ps
    rise = 100e-12 + np.arange(64) * 1.5e-12
    fall = rise + 0.5e-12
    middle = rx_delay.centre(rise, fall, 6e-12)
    print(middle)
    assert ps(middle["target"]) == pytest.approx(123.1875)
    assert middle["cycle"] == 1
    assert middle["code"] == 15
    assert ps(middle["below"]) == pytest.approx(22.6875)
    assert ps(middle["above"]) == pytest.approx(194.5 - 123.1875)


@pytest.mark.parametrize("late", ["rise", "fall"])
def test_centre_takes_the_worse_edge(late):
    tables = {"rise": 100e-12 + np.arange(64) * 1.5e-12, "fall": 100e-12 + np.arange(64) * 1.5e-12}
    tables[late] = tables[late] + 10e-12
    middle = rx_delay.centre(tables["rise"], tables["fall"], 6e-12)
    assert ps(middle["below"]) == pytest.approx(123.1875 - 110.0)
    assert ps(middle["above"]) == pytest.approx(194.5 - 123.1875)


def test_centre_with_more_table_on_both_sides_wins():
    # The table reaches the centres at 123 and 201 ps; the second has more on its shorter side
    rise = 150e-12 + np.arange(64) * 2.4e-12
    middle = rx_delay.centre(rise, rise, 6e-12)
    found = rx_delay.centres(rise, rise, 6e-12)
    print(found)
    assert [item["cycle"] for item in found] == [2]
    rise = 110e-12 + np.arange(64) * 2.4e-12
    found = rx_delay.centres(rise, rise, 6e-12)
    assert [item["cycle"] for item in found] == [1, 2]
    assert rx_delay.centre(rise, rise, 6e-12)["cycle"] == 2
    assert middle["cycle"] == 2


@pytest.mark.parametrize("amplifier", [float("nan"), -1e-12, 80e-12])
def test_centre_bad_amplifier_delay_fails(amplifier):
    rise = 100e-12 + np.arange(64) * 2e-12
    with pytest.raises(DelayError):
        rx_delay.centre(rise, rise, amplifier)


def test_no_centre_in_table_fails():
    rise = 130e-12 + np.arange(64) * 1e-12
    with pytest.raises(DelayError):
        rx_delay.centre(rise, rise, 6e-12)


# Limits

def test_range_limit():
    assert rx_delay.range_limit_ps(60.0, 40.0) == pytest.approx(20.0 + 39.0625)
    with pytest.raises(DelayError):
        rx_delay.range_limit_ps(60.0, float("nan"))


def test_failures():
    passing = {"monotonic": True, "step_max_ps": 2.4, "range_ps": 90.0, "range_limit_ps": 80.0}
    assert rx_delay.failures(passing) == []
    assert len(rx_delay.failures({**passing, "monotonic": False})) == 1
    assert len(rx_delay.failures({**passing, "step_max_ps": 2.6})) == 1
    assert len(rx_delay.failures({**passing, "range_ps": 79.0})) == 1
