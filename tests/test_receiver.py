"""Receiver blocks' limits"""

import numpy as np
import pytest

from bulrush import receiver, rx_delay, vref

VDD = 0.7


def good_tables():
    codes = np.arange(rx_delay.CODES)
    rise = 80e-12 + codes * 2.0e-12
    fall = rise + 0.5e-12
    levels = VDD * (vref.LOW_RATIO + (vref.HIGH_RATIO - vref.LOW_RATIO) * np.arange(vref.CODES) / (vref.CODES - 1))
    return levels, {"rise": rise, "fall": fall}


def good_benches():
    amplifier = {"offset_sigma_mv": 1.37, "gain_min": 2.2, "bandwidth_ghz": 25.0, "gain_min_common_v": 0.45}
    slicers = {"clock_to_q_ps": 32.6, "amp_clock_to_q_ps": 31.7, "decision_failures": 0, "capture_failures": 0}
    return amplifier, slicers


def test_tables_that_meet_every_limit():
    print("receiver: known tables, 2 ps steps and 5 mV steps")
    levels, delays = good_tables()
    figures, missed = receiver.table_checks(levels, delays, VDD)
    assert missed == []
    assert figures["delay_step_max_ps"] == pytest.approx(2.0)
    assert figures["delay_range_ps"] == pytest.approx(126.0)
    assert figures["vref_step_max_mv"] == pytest.approx(0.45 * VDD / 63 * 1e3)
    assert figures["vref_ratio_min"] == pytest.approx(0.50)
    assert figures["vref_ratio_max"] == pytest.approx(0.95)


def test_a_step_twice_the_size_is_caught_at_either_end():
    levels, delays = good_tables()
    for code in (1, rx_delay.CODES - 1):
        rise = delays["rise"].copy()
        rise[code:] += 2.0e-12
        figures, missed = receiver.table_checks(levels, {"rise": rise, "fall": delays["fall"]}, VDD)
        assert figures["delay_step_max_ps"] == pytest.approx(4.0)
        assert any("step_max_ps" in text for text in missed)


def test_a_falling_delay_or_vref_step_is_caught():
    levels, delays = good_tables()
    fall = delays["fall"].copy()
    fall[10] = fall[9] - 0.1e-12
    _, missed = receiver.table_checks(levels, {"rise": delays["rise"], "fall": fall}, VDD)
    assert any("monotonic" in text for text in missed)
    reversed_levels = levels[::-1].copy()
    _, missed = receiver.table_checks(reversed_levels, delays, VDD)
    assert any(text.startswith("VREF generator") for text in missed)


def test_a_short_range_is_caught():
    levels, delays = good_tables()
    short = {"rise": delays["rise"] / 4 + 60e-12, "fall": delays["fall"] / 4 + 60e-12}
    figures, missed = receiver.table_checks(levels, short, VDD)
    assert figures["delay_range_ps"] < figures["delay_range_limit_ps"]
    assert any("range_ps" in text for text in missed)


def test_benches_that_meet_and_miss_their_limits():
    amplifier, slicers = good_benches()
    figures, missed = receiver.bench_checks(amplifier, slicers)
    assert missed == []
    assert figures["slicer_clock_to_q_ps"] == pytest.approx(32.6)
    for name, value in (("offset_sigma_mv", 3.0), ("bandwidth_ghz", 4.0)):
        _, missed = receiver.bench_checks({**amplifier, name: value}, slicers)
        assert len(missed) == 1 and missed[0].startswith("amplifier")
    for name in ("clock_to_q_ps", "amp_clock_to_q_ps"):
        _, missed = receiver.bench_checks(amplifier, {**slicers, name: 52.9})
        assert len(missed) == 1 and missed[0].startswith("slicer")


def test_garbled_or_missing_inputs_fail():
    levels, delays = good_tables()
    with pytest.raises(receiver.ReceiverError):
        receiver.table_checks(levels, {"rise": delays["rise"][:32], "fall": delays["fall"][:32]}, VDD)
    with pytest.raises(receiver.ReceiverError):
        receiver.table_checks(levels, {"rise": delays["rise"]}, VDD)
    with pytest.raises(receiver.ReceiverError):
        receiver.table_checks(levels[:10], delays, VDD)
    bad = delays["rise"].copy()
    bad[5] = np.nan
    with pytest.raises(receiver.ReceiverError):
        receiver.table_checks(levels, {"rise": bad, "fall": delays["fall"]}, VDD)
    amplifier, slicers = good_benches()
    del amplifier["offset_sigma_mv"]
    with pytest.raises(receiver.ReceiverError):
        receiver.bench_checks(amplifier, slicers)
