"""Pin edge measurements on known answers"""

import numpy as np
import pytest

from bulrush import edges
from bulrush.measure import MeasureError

UI = edges.UI
LOW, HIGH = 0.35, 0.70
STEP = 0.25e-12


def ramp_wave(bits, rise, fall, start=0.5e-9, lead=0.0):
    """Bits one a UI from start, each edge a straight ramp that begins lead before the boundary."""
    time = np.arange(0.0, start + (len(bits) + 2) * UI, STEP)
    volts = np.full_like(time, HIGH if bits[0] else LOW)
    level = bits[0]
    for index in range(1, len(bits)):
        if bits[index] == level:
            continue
        begin = start + index * UI - lead
        duration = rise if bits[index] else fall
        target = HIGH if bits[index] else LOW
        origin = HIGH if level else LOW
        after = time >= begin
        progress = np.clip((time[after] - begin) / duration, 0.0, 1.0)
        volts[after] = origin + (target - origin) * progress
        level = bits[index]
    centres = start + (np.arange(len(bits)) + 0.5) * UI
    return time, volts, centres


def transitions(bits, centres):
    bits = np.asarray(bits)
    changes = np.flatnonzero(np.diff(bits)) + 1
    return centres[changes] - UI / 2, bits[changes] == 1


def test_crossing_level_of_unequal_ramps():
    # Ramps that start together cross at LOW + (HIGH - LOW) * fall / (rise + fall)
    print("crossing level of a 20 ps rise and a 30 ps fall")
    bits = list(edges.PATTERN) * 2
    time, volts, centres = ramp_wave(bits, 20e-12, 30e-12, lead=20e-12)
    boundaries, rising = transitions(bits, centres)
    level = edges.crossing_level(time, volts, boundaries, rising, UI)
    assert level == pytest.approx(LOW + (HIGH - LOW) * 0.6, abs=1e-3)


def test_crossing_level_of_swapped_ramps():
    print("crossing level with the edges swapped")
    bits = list(edges.PATTERN) * 2
    time, volts, centres = ramp_wave(bits, 30e-12, 20e-12, lead=20e-12)
    boundaries, rising = transitions(bits, centres)
    level = edges.crossing_level(time, volts, boundaries, rising, UI)
    assert level == pytest.approx(LOW + (HIGH - LOW) * 0.4, abs=1e-3)


def test_crossing_level_of_equal_ramps_is_the_middle():
    bits = list(edges.PATTERN) * 2
    time, volts, centres = ramp_wave(bits, 25e-12, 25e-12, lead=12.5e-12)
    boundaries, rising = transitions(bits, centres)
    level = edges.crossing_level(time, volts, boundaries, rising, UI)
    assert level == pytest.approx((LOW + HIGH) / 2, abs=1e-3)


def test_crossing_level_needs_both_directions():
    bits = list(edges.PATTERN) * 2
    time, volts, centres = ramp_wave(bits, 20e-12, 30e-12)
    boundaries, rising = transitions(bits, centres)
    with pytest.raises(MeasureError):
        edges.crossing_level(time, volts, boundaries[rising], rising[rising], UI)


def test_crossing_level_with_garbled_waveform_fails():
    bits = list(edges.PATTERN) * 2
    time, volts, centres = ramp_wave(bits, 20e-12, 30e-12)
    boundaries, rising = transitions(bits, centres)
    volts[100] = np.nan
    with pytest.raises(MeasureError):
        edges.crossing_level(time, volts, boundaries, rising, UI)


def test_edge_times_of_known_ramps():
    # A straight ramp spends 60% of its length between 20% and 80%
    print("edge times of a 20 ps rise and a 30 ps fall")
    bits = list(edges.PATTERN) * 2
    time, volts, centres = ramp_wave(bits, 20e-12, 30e-12)
    rise, fall, low, high = edges.edge_times(time, volts, centres, bits, UI)
    assert rise == pytest.approx(12e-12, abs=0.3e-12)
    assert fall == pytest.approx(18e-12, abs=0.3e-12)
    assert (low, high) == pytest.approx((LOW, HIGH), abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_edge_times_keep_their_direction(rise, fall):
    bits = list(edges.PATTERN) * 2
    time, volts, centres = ramp_wave(bits, rise, fall)
    measured_rise, measured_fall, _, _ = edges.edge_times(time, volts, centres, bits, UI)
    assert measured_rise == pytest.approx(0.6 * rise, abs=0.3e-12)
    assert measured_fall == pytest.approx(0.6 * fall, abs=0.3e-12)


def test_edge_times_without_long_runs_fail():
    bits = [1, 0] * 40
    time, volts, centres = ramp_wave(bits, 20e-12, 20e-12)
    with pytest.raises(MeasureError):
        edges.edge_times(time, volts, centres, bits, UI)


def test_measure_pin_finds_the_pattern_and_the_offset():
    print("whole pin measurement on a ramp waveform with a slow fall")
    bits = list(edges.PATTERN) * 3
    time, volts, centres = ramp_wave(bits, 20e-12, 30e-12, start=0.1e-9, lead=20e-12)
    vref = 0.75 * 0.7
    figures = edges.measure_pin(time, volts, vref, start=1.0e-9)
    assert figures["errors"] == 0
    assert figures["crossing_v"] == pytest.approx(LOW + (HIGH - LOW) * 0.6, abs=2e-3)
    assert figures["crossing_offset_mv"] == pytest.approx((LOW + 0.21 - vref) * 1e3, abs=2)
    assert figures["fall_to_rise"] == pytest.approx(1.5, abs=0.05)
    assert figures["eye_width_ui"] > 0.5


def test_measure_pin_rejects_a_complemented_stream():
    bits = list(1 - edges.PATTERN) * 3
    time, volts, centres = ramp_wave(bits, 20e-12, 20e-12, start=0.1e-9)
    with pytest.raises(MeasureError):
        edges.measure_pin(time, volts, 0.525, start=1.0e-9)


def test_bit_centres_sit_between_the_crossings():
    print("bit centres of a ramp waveform")
    bits = list(edges.PATTERN) * 2
    time, volts, centres = ramp_wave(bits, 20e-12, 20e-12, lead=10e-12)
    found = edges.bit_centres(time, volts, (LOW + HIGH) / 2, UI, 1.0e-9, 5.0e-9)
    expected = centres[(centres >= 1.0e-9) & (centres <= 5.0e-9)]
    assert found.size == expected.size
    assert np.allclose(found, expected, atol=0.5e-12)


def test_bit_centres_of_a_flat_line_fail():
    time = np.arange(0.0, 5e-9, STEP)
    with pytest.raises(MeasureError):
        edges.bit_centres(time, np.full_like(time, LOW), (LOW + HIGH) / 2, UI, 1e-9, 4e-9)


def test_wrapper_sets_the_codes_and_the_bias_start():
    class Setting:
        name = "tt"
        header = "header.spice"
        netlist = "cells.spice"
    text = edges.wrapper(Setting(), 30, 4, {"vpd": 0.48, "xbias.gate": 0.46})
    lines = text.split("\n")
    assert lines[0].startswith("*")
    assert ".param n=30 w=4" in lines
    assert ".ic v(vpd)=0.48" in lines and ".ic v(xbias.gate)=0.46" in lines
    assert lines.index(".param n=30 w=4") < next(k for k, line in enumerate(lines) if "pin_edges.sp" in line)
