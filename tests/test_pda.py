"""Peak distortion analysis tests"""

import math

import numpy as np
import pytest

from bulrush import pda
from bulrush.pda import UI, Edges, Eye, PdaError

STEP = 0.5e-12
DURATION = 1.5e-9
DELAY = 100e-12
LOW, HIGH = 0.40, 0.70
VREF = 0.55


def single_pole(tau, delay=DELAY):
    """Unit step of one pole, starting at delay."""
    def response(moments):
        late = np.maximum(moments - delay, 0.0)
        return np.where(moments >= delay, 1.0 - np.exp(-late / tau), 0.0)
    return response


def ringing(moments, delay=DELAY, tau=30e-12, period=120e-12):
    """Unit step with overshoot and ringing, so its pulse has cursors of both signs."""
    late = np.maximum(moments - delay, 0.0)
    shape = 1.0 - np.exp(-late / tau) * (np.cos(2 * np.pi * late / period) + 0.3 * np.sin(2 * np.pi * late / period))
    return np.where(moments >= delay, shape, 0.0)


def make_edges(rise_shape, fall_shape=None, low=LOW, high=HIGH, n=30):
    """Edges whose post tap is the inverted main tap one UI later."""
    fall_shape = fall_shape or rise_shape
    time = np.arange(0.0, DURATION + STEP / 2, STEP)
    swing = high - low
    main_rise = low + swing * rise_shape(time)
    main_fall = high - swing * fall_shape(time)
    post_rise = high - swing * fall_shape(time - UI)
    post_fall = low + swing * rise_shape(time - UI)
    return Edges(time, main_rise, main_fall, post_rise, post_fall, n)


def test_single_pole_known_answer():
    # A zero after long ones, or a one after long zeros, is the worst for one pole
    tau = 40e-12
    edges = make_edges(single_pole(tau))
    phases = DELAY + np.array([30e-12, 60e-12, 75e-12])
    eye = pda.worst_case(edges, 0, phases)
    expected = (HIGH - LOW) * (1 - np.exp(-(phases - DELAY) / tau))
    assert eye.worst_one == pytest.approx(LOW + expected, abs=1e-6)
    assert eye.worst_zero == pytest.approx(HIGH - expected, abs=1e-6)


def test_linear_response_matches_pulse_sum():
    # With equal edges the search must equal the classic sum over pulse cursors
    edges = make_edges(ringing)
    phases = DELAY + np.linspace(10e-12, 150e-12, 15)
    eye = pda.worst_case(edges, 0, phases)
    swing = HIGH - LOW
    for index, phase in enumerate(phases):
        ks = np.arange(-40, 4)
        pulse = swing * (ringing(phase - ks * UI) - ringing(phase - (ks + 1) * UI))
        others = pulse[ks != 0]
        one = LOW + pulse[ks == 0][0] + np.minimum(others, 0).sum()
        zero = LOW + np.maximum(others, 0).sum()
        assert eye.worst_one[index] == pytest.approx(one, abs=5e-5)
        assert eye.worst_zero[index] == pytest.approx(zero, abs=5e-5)


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_worst_follows_weaker_edge(slow):
    fast_shape, slow_shape = single_pole(12e-12), single_pole(45e-12)
    if slow == "rise":
        edges = make_edges(slow_shape, fast_shape)
    else:
        edges = make_edges(fast_shape, slow_shape)
    eye = pda.worst_case(edges, 0, pda.eye_phases(edges))
    found = pda.margins(eye, VREF)
    one = np.interp(found.sample_phase, eye.phase, eye.worst_one) - VREF
    zero = VREF - np.interp(found.sample_phase, eye.phase, eye.worst_zero)
    if slow == "rise":
        assert one < zero - 5e-3
    else:
        assert zero < one - 5e-3


def test_unequal_edges_mirror_in_both_orders():
    fast_shape, slow_shape = single_pole(12e-12), single_pole(45e-12)
    first = make_edges(slow_shape, fast_shape)
    second = make_edges(fast_shape, slow_shape)
    first_margins = pda.margins(pda.worst_case(first, 0, pda.eye_phases(first)), VREF)
    second_margins = pda.margins(pda.worst_case(second, 0, pda.eye_phases(second)), VREF)
    assert first_margins.voltage_v == pytest.approx(second_margins.voltage_v, abs=0.2e-3)
    assert first_margins.width_s == pytest.approx(second_margins.width_s, abs=0.5e-12)

    # Slower edges close the eye and faster ones open it
    both_slow = make_edges(slow_shape, slow_shape)
    both_fast = make_edges(fast_shape, fast_shape)
    slow_margins = pda.margins(pda.worst_case(both_slow, 0, pda.eye_phases(both_slow)), VREF)
    fast_margins = pda.margins(pda.worst_case(both_fast, 0, pda.eye_phases(both_fast)), VREF)
    assert slow_margins.height_v < first_margins.height_v - 20e-3
    assert fast_margins.height_v > first_margins.height_v + 20e-3


def test_swapped_edge_fails():
    edges = make_edges(single_pole(20e-12))
    with pytest.raises(PdaError, match="swapped"):
        Edges(edges.time, edges.main_fall, edges.main_rise, edges.post_rise, edges.post_fall, 30)
    with pytest.raises(PdaError, match="swapped"):
        Edges(edges.time, edges.main_rise, edges.main_fall, edges.post_fall, edges.post_rise, 30)


def test_unsettled_edge_fails():
    edges = make_edges(single_pole(20e-12))
    with pytest.raises(PdaError, match="settled"):
        Edges(edges.time, edges.main_rise, edges.main_fall - 0.05, edges.post_rise, edges.post_fall, 30)


@pytest.mark.parametrize("change", ["nan", "short", "missing", "time", "code", "text"])
def test_garbled_edges_fail(change):
    edges = make_edges(single_pole(20e-12))
    arrays = [edges.time, edges.main_rise, edges.main_fall, edges.post_rise, edges.post_fall]
    n = 30
    if change == "nan":
        arrays[1] = arrays[1].copy()
        arrays[1][100] = np.nan
    elif change == "short":
        arrays[2] = arrays[2][:-5]
    elif change == "missing":
        arrays[3] = None
    elif change == "time":
        arrays[0] = arrays[0].copy()
        arrays[0][50] = arrays[0][49]
    elif change == "code":
        n = 49
    elif change == "text":
        arrays[4] = ["0.4"] * 10 + ["high"] * (arrays[4].size - 10)
    with pytest.raises(PdaError):
        Edges(*arrays, n)


def test_weight_out_of_range_fails():
    edges = make_edges(single_pole(20e-12))
    with pytest.raises(PdaError):
        edges.responses(31)
    with pytest.raises(PdaError):
        edges.responses(-1)


def test_weight_superposition():
    # Weight w takes w of n slices to the post tap: the steady one falls by 2 w / n of the swing
    edges = make_edges(single_pole(20e-12))
    zero, one, rise, fall = edges.responses(6)
    assert one - zero == pytest.approx((HIGH - LOW) * (30 - 12) / 30, abs=1e-9)
    assert rise[-1] == pytest.approx(one - zero, abs=1e-9)
    assert fall[-1] == pytest.approx(zero - one, abs=1e-9)


def triangle_eye(height=50e-3, slope=1e-3 / 1e-12):
    phases = np.arange(-50e-12, 50.01e-12, 0.1e-12)
    return Eye(phases, VREF + height - slope * np.abs(phases), VREF - height + slope * np.abs(phases))


def test_margin_arithmetic_on_known_eye():
    found = pda.margins(triangle_eye(), VREF)
    contour = 8e-3 + 7.03 * 1e-3
    width = 2 * (50e-3 - contour) / 1e-3 * 1e-12
    assert found.contour_v == pytest.approx(contour)
    assert found.width_s == pytest.approx(width, abs=0.01e-12)
    assert found.sample_phase == pytest.approx(0.0, abs=0.05e-12)
    assert found.voltage_v == pytest.approx(50e-3 - 7.03e-3 - 5e-3 - 3e-3, abs=1e-6)
    assert found.timing_ui == pytest.approx((width - 2 * 7.03 * 0.5e-12 - 5e-12) / 2 / UI, abs=1e-4)
    assert found.score() == pytest.approx(min(found.voltage_v / 20e-3, found.timing_ui / 0.15))


def test_margin_takes_larger_jitter_and_closed_eye():
    wider = pda.margins(triangle_eye(), VREF, dj=12e-12)
    assert wider.timing_ui == pytest.approx((wider.width_s - 7.03e-12 - 12e-12) / 2 / UI, abs=1e-6)
    closed = pda.margins(triangle_eye(height=10e-3), VREF)
    assert closed.width_s == 0.0
    assert closed.timing_ui < 0
    assert closed.voltage_v == pytest.approx(10e-3 - 15.03e-3, abs=1e-6)


def test_margin_garbled_eye_fails():
    eye = triangle_eye()
    with pytest.raises(PdaError):
        pda.margins(Eye(eye.phase[::-1], eye.worst_one, eye.worst_zero), VREF)
    with pytest.raises(PdaError):
        pda.margins(Eye(eye.phase, eye.worst_one[:-1], eye.worst_zero), VREF)
    with pytest.raises(PdaError):
        pda.margins(eye, float("nan"))


def flat_eye(opening, middle=VREF):
    phases = np.arange(0.0, 2 * UI, 0.25e-12)
    return Eye(phases, np.full(phases.size, middle + opening), np.full(phases.size, middle - opening))


def q_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def test_error_rate_of_flat_eye():
    eye = flat_eye(3e-3)
    rates = pda.bit_error_rate(eye, [VREF, VREF + 1e-3], [UI])
    assert rates[0, 0] == pytest.approx(q_tail(3.0), rel=1e-3)
    assert rates[1, 0] == pytest.approx(0.5 * (q_tail(2.0) + q_tail(4.0)), rel=1e-3)
    doubled = pda.bit_error_rate(eye, [VREF], [UI], noise=2e-3)
    assert doubled[0, 0] == pytest.approx(q_tail(1.5), rel=1e-3)


def test_error_rate_sees_the_jitter():
    # An eye shut for a window: a phase just outside it fails half the time from the deterministic jitter
    eye = flat_eye(20e-3)
    shut = (eye.phase > 70e-12) & (eye.phase < 90e-12)
    eye.worst_one[shut], eye.worst_zero[shut] = VREF - 20e-3, VREF + 20e-3
    near = pda.bit_error_rate(eye, [VREF], [70e-12 - 0.5e-12])[0, 0]
    edge = pda.bit_error_rate(eye, [VREF], [70e-12 + 0.125e-12 - pda.DJ_S / 2])[0, 0]
    far = pda.bit_error_rate(eye, [VREF], [40e-12])[0, 0]
    print(f"error rates {near:.4f} near the shut window, {edge:.4f} with its jitter on the edge, {far:.3g} far")
    assert near == pytest.approx(0.5, rel=1e-3)
    assert edge == pytest.approx(0.25, abs=0.01)
    assert far == pda.SMALLEST_RATE


def test_error_rate_garbled_input_fails():
    eye = flat_eye(3e-3)
    with pytest.raises(PdaError):
        pda.bit_error_rate(Eye(eye.phase[::-1], eye.worst_one, eye.worst_zero), [VREF], [UI])
    with pytest.raises(PdaError):
        pda.bit_error_rate(Eye(eye.phase, eye.worst_one[:-1], eye.worst_zero), [VREF], [UI])
    with pytest.raises(PdaError):
        pda.bit_error_rate(eye, [float("nan")], [UI])
    for noise in (0.0, -1e-3, float("nan")):
        with pytest.raises(PdaError):
            pda.bit_error_rate(eye, [VREF], [UI], noise=noise)


def test_pattern_waveform_matches_direct_sum():
    edges = make_edges(ringing)
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1])
    start = 20e-12
    time, volts = pda.pattern_waveform(edges, bits, 0, start)
    swing = HIGH - LOW

    # Sum the edges, with the line resting at the first bit before it
    expected = LOW + swing * bits[0] * np.ones_like(time)
    for k in range(1, bits.size):
        expected += swing * (bits[k] - bits[k - 1]) * ringing(time - start - k * UI)
    assert time[0] == pytest.approx(start)
    assert time[-1] >= start + bits.size * UI + DURATION - STEP
    assert np.max(np.abs(volts - expected)) < 1e-4


def test_pattern_waveform_uses_each_edge():
    # With a slow rise and a fast fall, a lone one after zeros stays lower than a lone zero after ones falls
    edges = make_edges(single_pole(45e-12), single_pole(12e-12))
    _, ones = pda.pattern_waveform(edges, [0, 0, 0, 1, 0, 0, 0], 0, 0.0)
    _, zeros = pda.pattern_waveform(edges, [1, 1, 1, 0, 1, 1, 1], 0, 0.0)
    assert ones.max() - LOW < HIGH - zeros.min() - 20e-3


def test_pattern_waveform_garbled_bits_fail():
    edges = make_edges(single_pole(20e-12))
    for bits in ([], [0, 2, 1], "0101", [[0, 1], [1, 0]]):
        with pytest.raises(PdaError):
            pda.pattern_waveform(edges, bits, 0, 0.0)


def random_waveform(seed, count=200):
    edges = make_edges(single_pole(25e-12))
    bits = np.random.default_rng(seed).integers(0, 2, count)
    return pda.pattern_waveform(edges, bits, 0, 0.0)


@pytest.mark.parametrize("shift", [23.4e-12, -61.7e-12, 0.0])
def test_align_known_shift(shift):
    time, volts = random_waveform(1)
    moved_time = time[200:-200] + shift
    delay = pda.align(moved_time, volts[200:-200], time, volts)
    assert delay == pytest.approx(shift, abs=0.05e-12)

    # The other way round gives the opposite sign
    back = pda.align(time, volts, moved_time, volts[200:-200])
    assert back == pytest.approx(-shift, abs=0.05e-12)


def test_align_garbled_fails():
    time, volts = random_waveform(2)
    with pytest.raises(PdaError):
        pda.align(time, volts, time[:-3], volts)
    with pytest.raises(PdaError):
        pda.align(time[::-1], volts, time, volts)
    with pytest.raises(PdaError):
        pda.align(time[:4], volts[:4], time, volts)
    with pytest.raises(PdaError):
        pda.align(time, np.full(time.size, 0.5), time, volts)
    with pytest.raises(PdaError):
        pda.align(time, volts, time, volts, max_shift=-1.0)


def test_best_weight_prefers_post_cursor_on_a_slow_channel():
    # One slow pole leaves a long post-cursor, which the post tap cancels
    edges = make_edges(single_pole(60e-12))
    weight, _, found = pda.best_weight(edges, VREF, range(0, 11))
    plain = pda.margins(pda.worst_case(edges, 0, pda.eye_phases(edges, 0)), VREF)
    assert weight > 0
    assert found.score() > plain.score()


def test_best_weight_prefers_lighter_on_a_tie():
    edges = make_edges(single_pole(5e-12))
    weight, _, _ = pda.best_weight(edges, VREF, [0, 0])
    assert weight == 0
    with pytest.raises(PdaError):
        pda.best_weight(edges, VREF, [])


def test_doubled_noise_lowers_the_voltage_margin():
    print("doubling the slicer noise on a known eye")
    plain = pda.margins(triangle_eye(), VREF)
    doubled = pda.margins(triangle_eye(), VREF, noise=2e-3)
    assert plain.voltage_v - doubled.voltage_v == pytest.approx(7.03e-3, abs=1e-6)
    assert doubled.contour_v - plain.contour_v == pytest.approx(7.03e-3, abs=1e-9)
    assert plain.width_s - doubled.width_s == pytest.approx(2 * 7.03e-12, abs=0.01e-12)

    # The weight search passes the noise on, and its default is the stated 1 mV
    print("doubling it in the weight search")
    edges = make_edges(single_pole(30e-12))
    weight, _, default = pda.best_weight(edges, VREF, range(0, 8))
    _, _, stated = pda.best_weight(edges, VREF, range(0, 8), noise=1e-3)
    heavy_weight, _, heavy = pda.best_weight(edges, VREF, range(0, 8), noise=2e-3)
    assert stated == default
    assert heavy_weight == weight
    assert default.voltage_v - heavy.voltage_v == pytest.approx(7.03e-3, abs=0.3e-3)
    assert heavy.contour_v - default.contour_v == pytest.approx(7.03e-3, abs=1e-9)
    for bad in (-1e-3, float("nan")):
        with pytest.raises(PdaError):
            pda.best_weight(edges, VREF, [0], noise=bad)


def test_extend_tail_recovers_exponential():
    # A record cut 3 ns into a 5 ns tail is continued to its final level along the same curve
    time = np.arange(0.0, 3e-9, 1e-12)
    final, tau = 0.70, 5e-9
    volts = final - 0.02 * np.exp(-time / tau)
    longer, continued, fitted = pda.extend_tail(time, volts, final)
    assert fitted == pytest.approx(tau, rel=1e-3)
    expected = final - 0.02 * np.exp(-longer / tau)
    assert np.max(np.abs(continued - expected)) < 1e-6
    assert longer[-1] == pytest.approx(3e-9 + 6 * tau, abs=2e-12)
    assert abs(continued[-1] - final) < 0.02 * np.exp(-6.5)


def test_extend_tail_falling_and_settled():
    time = np.arange(0.0, 2e-9, 1e-12)
    volts = 0.35 + 0.01 * np.exp(-time / 2e-9)
    _, continued, fitted = pda.extend_tail(time, volts, 0.35)
    assert fitted == pytest.approx(2e-9, rel=1e-3)
    assert continued[-1] == pytest.approx(0.35, abs=1e-4)

    # A record already at its final level is held there
    _, held, _ = pda.extend_tail(time, np.full(time.size, 0.35), 0.35)
    assert np.all(held == pytest.approx(0.35))


def test_extend_tail_refuses_ringing_or_growth():
    time = np.arange(0.0, 2e-9, 1e-12)
    ringing_tail = 0.7 - 0.01 * np.cos(2 * np.pi * time / 0.4e-9)
    with pytest.raises(PdaError):
        pda.extend_tail(time, ringing_tail, 0.7)
    growing = 0.7 - 0.01 * np.exp(time / 2e-9)
    with pytest.raises(PdaError):
        pda.extend_tail(time, growing, 0.7)
    with pytest.raises(PdaError):
        pda.extend_tail(time, growing, float("nan"))
    with pytest.raises(PdaError):
        pda.extend_tail(time[:5], growing[:5], 0.7)


def test_slow_tail_counts_in_full():
    # A 3% tail with a 10 ns time constant closes the worst case by about its whole size on each side
    time = np.arange(0.0, 1.5e-9, 1e-12)
    swing = HIGH - LOW

    def shape(moments, tail):
        late = np.maximum(moments - DELAY, 0.0)
        return np.where(moments >= DELAY, (1 - tail) * (1 - np.exp(-late / 15e-12)) + tail * (1 - np.exp(-late / 10e-9)), 0.0)

    def edges_with(tail):
        rise = LOW + swing * shape(time, tail)
        fall = HIGH - swing * shape(time, tail)
        post_rise = HIGH - swing * shape(time - UI, tail)
        post_fall = LOW + swing * shape(time - UI, tail)
        records = [pda.extend_tail(time, rise, HIGH), pda.extend_tail(time, fall, LOW),
                   pda.extend_tail(time, post_rise, LOW), pda.extend_tail(time, post_fall, HIGH)]
        size = max(record[0].size for record in records)
        longest = max(records, key=lambda record: record[0].size)[0]
        padded = [np.concatenate((record[1], np.full(size - record[1].size, final)))
                  for record, final in zip(records, (HIGH, LOW, LOW, HIGH))]
        return Edges(longest, *padded, 30, settle_tolerance=0.05)

    clean = pda.worst_case(edges_with(0.0), 0, [DELAY + UI / 2])
    tailed = pda.worst_case(edges_with(0.03), 0, [DELAY + UI / 2])
    loss = 0.03 * swing
    assert clean.worst_one[0] - tailed.worst_one[0] == pytest.approx(loss, rel=0.1)
    assert tailed.worst_zero[0] - clean.worst_zero[0] == pytest.approx(loss, rel=0.1)


def test_symmetric_tails_keep_the_record_and_cancel_later():
    print("making unequal tails odd after the record")
    time = np.arange(0, 60e-9, 1e-12)
    rise = 1.0 - 0.012 * np.exp(-time / 2.6e-9)
    fall = 0.5 + 0.010 * np.exp(-time / 2.3e-9)
    new_rise, new_fall = pda.symmetric_tails(time, rise, fall, 2e-9, blend=0.5e-9)
    early = time < 1.5e-9
    assert np.array_equal(new_rise[early], rise[early]) and np.array_equal(new_fall[early], fall[early])
    late = time >= 2e-9
    assert np.allclose((new_rise - new_rise[-1])[late] + (new_fall - new_fall[-1])[late], 0.0, atol=1e-12)
    middle = late & (time < 20e-9)
    assert np.all(new_rise[middle] < new_rise[-1]) and np.all(new_fall[middle] > new_fall[-1])
    assert np.max(np.abs(np.diff(new_rise))) < 2e-4


def test_symmetric_tails_in_both_orders():
    print("swapping which tail is longer")
    time = np.arange(0, 60e-9, 1e-12)
    long_tail = 0.012 * np.exp(-time / 2.6e-9)
    short_tail = 0.006 * np.exp(-time / 2.6e-9)
    first = pda.symmetric_tails(time, 1.0 - long_tail, 0.5 + short_tail, 2e-9)
    second = pda.symmetric_tails(time, 1.0 - short_tail, 0.5 + long_tail, 2e-9)
    late = time >= 2e-9
    assert np.allclose(first[0][late], second[0][late]) and np.allclose(first[1][late], second[1][late])
    assert np.allclose(1.0 - first[0][late], 0.009 * np.exp(-time[late] / 2.6e-9), atol=1e-9)


def test_symmetric_tails_refuse_a_start_outside_the_record():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(pda.PdaError):
        pda.symmetric_tails(time, time * 0 + 1.0, time * 0, 2e-9)
    with pytest.raises(pda.PdaError):
        pda.symmetric_tails(time, np.ones(5), np.zeros(5), 0.5e-9)
