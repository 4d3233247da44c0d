"""Lane bit reading and trim coding on known answers."""

import numpy as np
import pytest

from bulrush import lane, measure

UI = lane.UI
DELAY = 22e-12
VDD = 0.7
START = 0.3e-9
SETTLE = START - UI / 4


def strobe_and_slicers(bits):
    """A strobe crossing zero every UI from START, rising first, and two slicers that take bit k
    10 ps after crossing k reaches them, q_rise on even k and q_fall on odd k."""
    time = np.arange(0.0, START + (len(bits) + 4) * UI, 0.5e-12)
    strobe = 0.1 * np.sin(np.pi * (time - START) / UI)
    outputs = [np.zeros_like(time), np.zeros_like(time)]
    for index, bit in enumerate(bits):
        decided = START + index * UI + DELAY + 10e-12
        outputs[index % 2][time >= decided] = VDD * bit
    return time, strobe, outputs[0], outputs[1]


def test_decisions_follow_the_sent_bits():
    print("reading a known pattern through both slicers")
    bits = measure.prbs7(40)
    time, strobe, q_rise, q_fall = strobe_and_slicers(bits)
    centres, received = lane.slicer_decisions(time, strobe, q_rise, q_fall, DELAY, VDD, settle=SETTLE)
    assert np.allclose(centres[:5], START + np.arange(5) * UI, atol=0.5e-12)
    assert np.array_equal(received[:len(bits)], bits)
    assert len(received) >= len(bits)


def test_swapped_slicers_are_caught():
    print("swapping the rising and falling slicers")
    bits = measure.prbs7(40)
    time, strobe, q_rise, q_fall = strobe_and_slicers(bits)
    _, received = lane.slicer_decisions(time, strobe, q_fall, q_rise, DELAY, VDD, settle=SETTLE)
    assert not np.array_equal(received[:len(bits)], bits)


def test_inverted_strobe_is_caught():
    print("reading with the strobe pair swapped")
    bits = measure.prbs7(40)
    time, strobe, q_rise, q_fall = strobe_and_slicers(bits)
    _, received = lane.slicer_decisions(time, -strobe, q_rise, q_fall, DELAY, VDD, settle=SETTLE)
    assert not np.array_equal(received[:len(bits)], bits)


def test_dead_strobe_fails():
    print("reading with no strobe crossings")
    bits = measure.prbs7(40)
    time, _, q_rise, q_fall = strobe_and_slicers(bits)
    with pytest.raises(measure.MeasureError):
        lane.slicer_decisions(time, np.full_like(time, 0.1), q_rise, q_fall, DELAY, VDD, settle=SETTLE)


def test_trim_coding():
    print("checking trim bit levels, sign and magnitude")
    assert lane.trim_levels(0) == "0 0 0 0 0 0"
    assert lane.trim_levels(5) == "vdd_bias 0 vdd_bias 0 0 0"
    assert lane.trim_levels(-5) == "vdd_bias 0 vdd_bias 0 0 vdd_bias"
    assert lane.trim_levels(31) == "vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias 0"
    with pytest.raises(ValueError):
        lane.trim_levels(32)
    with pytest.raises(ValueError):
        lane.trim_levels(-32)
