"""Lane measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from bulrush import measure
from bulrush.measure import (
    MeasureError, compare, crossings, energy_per_bit, eye, eye_at_best, prbs7, read_waveforms)

CASES = Path(__file__).parent / "cases"
UI = 78.125e-12
LOW, HIGH, VREF = 0.35, 0.7, 0.525
SWING = HIGH - LOW


def nrz(bits, rise, fall, launch=0.0, ui=UI):
    """Piecewise-linear NRZ whose edge into bit k starts at k*ui + launch."""
    assert max(rise, fall) < ui
    levels = np.where(np.asarray(bits) == 1, HIGH, LOW)
    time, volts = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = k * ui + launch
            time += [start, start + (rise if levels[k] > levels[k - 1] else fall)]
            volts += [levels[k - 1], levels[k]]
    time.append(len(levels) * ui)
    volts.append(levels[-1])
    return np.array(time), np.array(volts)


def bit_centres(count, offset=0.0):
    # Leave two bits at each end so every centre has a UI of waveform either side
    return (np.arange(2, count - 2) + 0.5) * UI + offset


# Waveform files

def test_read_waveforms_hand_file():
    waves = read_waveforms(CASES / "wrdata_rc.dat", ["v(out)", "i(V1)"])
    assert sorted(waves) == ["i(V1)", "time", "v(out)"]
    assert waves["time"] == pytest.approx([0, 10e-12, 15e-12, 20e-12, 30e-12, 40e-12])
    assert waves["v(out)"][3] == pytest.approx(0.1107)
    assert waves["i(V1)"][2] == pytest.approx(-3.215e-4)


def test_read_waveforms_ignores_case():
    waves = read_waveforms(CASES / "wrdata_rc.dat", "I(v1)")
    assert waves["I(v1)"][-1] == pytest.approx(-2.657e-4)


def test_read_waveforms_missing_name():
    with pytest.raises(MeasureError, match="no vector"):
        read_waveforms(CASES / "wrdata_rc.dat", ["v(out)", "v(pad)"])


@pytest.mark.parametrize("name", [
    "wrdata_missing.dat", "wrdata_empty.dat", "wrdata_header_only.dat", "wrdata_no_header.dat",
    "wrdata_short_row.dat", "wrdata_nan.dat", "wrdata_inf.dat", "wrdata_appended.dat",
    "wrdata_time_repeat.dat"])
def test_read_waveforms_rejects_bad_file(name):
    with pytest.raises(MeasureError):
        read_waveforms(CASES / name, ["v(out)"])


# PRBS7

def test_prbs7_first_bits():
    # s=1111111: s6^s5 is 0 while the ones shift out, six 0s then 1 (s=0000001).
    # That 1 reaches s5 after five more 0s, giving 1, 1 (s=0000011), then 0, 0.
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16).tolist() == expected
    assert prbs7(16).dtype == np.uint8


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[127:], bits[:-127])
    assert int(bits[:127].sum()) == 64

    # Check that no shorter shift repeats the period
    period = bits[:127]
    assert all(not np.array_equal(np.roll(period, shift), period) for shift in range(1, 127))


def test_prbs7_other_seed_is_a_shift():
    result = compare(prbs7(127), prbs7(300, seed=0x15))
    assert result.errors == 0


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (10, 0), (10, 128), (2.5, 0x7F)])
def test_prbs7_rejects_bad_arguments(count, seed):
    with pytest.raises(MeasureError):
        prbs7(count, seed)


# Bit compare

PERIOD = prbs7(127)


@pytest.mark.parametrize("shift", [0, 5, 120])
def test_compare_finds_shift(shift):
    received = np.tile(np.roll(PERIOD, -shift), 3)[:300]
    assert compare(PERIOD, received) == (0, 300, shift)


def test_compare_complement_is_not_a_shift():
    # PRBS7 agrees with any other shift of itself on 63 bits of 127, so its complement
    # leaves at least 63 errors a period
    received = 1 - np.tile(PERIOD, 3)
    result = compare(PERIOD, received)
    assert result.errors == 3 * 63
    assert result.bits == 381


@pytest.mark.parametrize("shift, position", [(7, 0), (7, 299), (90, 150)])
def test_compare_single_error(shift, position):
    received = np.tile(np.roll(PERIOD, -shift), 3)[:300]
    received[position] ^= 1
    assert compare(PERIOD, received) == (1, 300, shift)


def test_compare_matches_brute_force():
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 13)
    for _ in range(20):
        received = rng.integers(0, 2, int(rng.integers(1, 60)))
        counts = [int(np.sum(received != sent[(np.arange(received.size) + shift) % sent.size]))
                  for shift in range(sent.size)]
        expected = (min(counts), received.size, counts.index(min(counts)))
        assert compare(sent, received) == expected


@pytest.mark.parametrize("sent, received", [
    ([], [0, 1]), ([0, 1], []), ([0, 1], [0, 2]), ([0, 1], [0.5, 1]),
    ([0, 1], [np.nan, 1]), ([0, 2], [0, 1]), ([[0, 1]], [0, 1]), ([0, 1], ["a", "b"])])
def test_compare_rejects_bad_bits(sent, received):
    with pytest.raises(MeasureError):
        compare(sent, received)


# Eye

T2080 = 12e-12
EDGE = T2080 / 0.6
PATTERN = prbs7(127)


@pytest.mark.parametrize("with_bits", [False, True])
def test_eye_known_answer(with_bits):
    # Edges centred on the bit boundaries cross vref there and leave the tops flat around
    # the centre, so the eye is 0.35 V high and 1.0 UI wide, best at phase 0
    time, volts = nrz(PATTERN, EDGE, EDGE, launch=-EDGE / 2)
    centres = bit_centres(PATTERN.size)
    bits = PATTERN[2:-2] if with_bits else None
    result = eye(time, volts, centres, UI, VREF, bits=bits)
    assert result.height_v == pytest.approx(SWING, abs=1e-6)
    assert result.width_ui == pytest.approx(1.0, abs=1e-4)
    assert result.best_phase_s == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("vref", [VREF + 0.035, VREF - 0.035])
def test_eye_width_off_midpoint(vref):
    # 35 mV off the midpoint each edge crosses 0.1*EDGE away from the boundary, rising and
    # falling on opposite sides, which leaves 1 - 0.2*EDGE/UI = 0.94880 UI
    time, volts = nrz(PATTERN, EDGE, EDGE, launch=-EDGE / 2)
    result = eye(time, volts, bit_centres(PATTERN.size), UI, vref)
    assert result.height_v == pytest.approx(SWING, abs=1e-6)
    assert result.width_ui == pytest.approx(1 - 0.2 * EDGE / UI, abs=1e-4)
    assert result.width_ui == pytest.approx(0.94880, abs=1e-5)


@pytest.mark.parametrize("offset", [UI / 4, -UI / 4])
def test_eye_shifted_centres(offset):
    # Centres a quarter UI off the middle still sit on the flat top, so the eye stays
    # 0.35 V high and 1.0 UI wide, and the best phase points back to the middle (-offset)
    time, volts = nrz(PATTERN, EDGE, EDGE, launch=-EDGE / 2)
    result = eye(time, volts, bit_centres(PATTERN.size, offset), UI, VREF)
    assert result.height_v == pytest.approx(SWING, abs=1e-6)
    assert result.width_ui == pytest.approx(1.0, abs=1e-4)
    assert result.best_phase_s == pytest.approx(-offset, abs=1e-15)


SLOW, FAST, LOW_VREF = 60e-12, 15e-12, 0.49


@pytest.mark.parametrize("rise, fall, width", [
    (SLOW, FAST, 1 - (0.4 * SLOW - 0.6 * FAST) / UI),
    (FAST, SLOW, 1 - (0.6 * SLOW - 0.4 * FAST) / UI)])
def test_eye_unequal_edges(rise, fall, width):
    # Edges start at the boundary. At the midpoint a swap only mirrors the eye about vref,
    # so vref sits 40% up the swing. A rising edge crosses it after 0.4*rise and a falling
    # one after 0.6*fall. Slow rise gives 0.808 UI, slow fall 0.616 UI. At the centre the
    # slow edge has covered UI/2 of its 60 ps, so both give 0.35*UI/(2*SLOW) = 0.22786 V.
    time, volts = nrz(PATTERN, rise, fall)
    centres = bit_centres(PATTERN.size)
    result = eye(time, volts, centres, UI, LOW_VREF, bits=PATTERN[2:-2])
    assert result.height_v == pytest.approx(SWING * UI / (2 * SLOW), abs=1e-6)
    assert result.width_ui == pytest.approx(width, abs=1e-4)

    # Both settle from SLOW to UI after the boundary, so the top is best at about +30 ps
    assert result.best_phase_s == pytest.approx((SLOW + UI) / 2 - UI / 2, abs=UI / 64)
    best = eye_at_best(time, volts, centres, UI, LOW_VREF, bits=PATTERN[2:-2])
    assert best.height_v == pytest.approx(SWING, abs=1e-6)
    assert best.width_ui == pytest.approx(width, abs=1e-4)
    assert best.best_phase_s == result.best_phase_s


def test_eye_unequal_edges_differ_by_swap():
    centres = bit_centres(PATTERN.size)
    slow_rise = eye(*nrz(PATTERN, SLOW, FAST), centres, UI, LOW_VREF)
    slow_fall = eye(*nrz(PATTERN, FAST, SLOW), centres, UI, LOW_VREF)
    assert slow_rise.width_ui - slow_fall.width_ui == pytest.approx(
        (0.2 * SLOW + 0.2 * FAST) / UI, abs=1e-4)


def test_eye_closed_by_wrong_bits():
    # A one sent low and a zero sent high close the eye to 0.35 - 0.7 = -0.35 V
    shown = PATTERN.copy()
    ones, zeros = np.flatnonzero(PATTERN[2:-2] == 1), np.flatnonzero(PATTERN[2:-2] == 0)
    shown[2 + ones[3]] = 0
    shown[2 + zeros[5]] = 1
    time, volts = nrz(shown, EDGE, EDGE, launch=-EDGE / 2)
    centres = bit_centres(PATTERN.size)
    result = eye(time, volts, centres, UI, VREF, bits=PATTERN[2:-2])
    assert result.height_v == pytest.approx(-SWING, abs=1e-6)
    assert result.height_v <= 0
    assert result.width_ui == 0

    # Classified by its own samples the same waveform looks open, hence the bits argument
    assert eye(time, volts, centres, UI, VREF).height_v == pytest.approx(SWING, abs=1e-6)


def test_eye_closed_by_slow_edges():
    # A 70 ps edge launched 10 ps after the boundary has covered 29.06/70 of the swing at
    # the centre, so lone bits stay on the wrong side of vref (height -0.0594 V)
    time, volts = nrz(PATTERN, 70e-12, 70e-12, launch=10e-12)
    result = eye(time, volts, bit_centres(PATTERN.size), UI, VREF, bits=PATTERN[2:-2])
    assert result.height_v == pytest.approx(2 * SWING * (UI / 2 - 10e-12) / 70e-12 - SWING,
                                            abs=1e-6)
    assert result.height_v == pytest.approx(-0.0594, abs=1e-4)
    assert result.height_v <= 0
    assert result.width_ui == 0


def _eye_inputs():
    time, volts = nrz(PATTERN, EDGE, EDGE, launch=-EDGE / 2)
    return dict(time=time, volts=volts, centres=bit_centres(PATTERN.size), ui=UI, vref=VREF)


@pytest.mark.parametrize("change", [
    dict(vref=0.9),
    dict(vref=0.2),
    dict(bits=np.zeros(123)),
    dict(bits=np.ones(123)),
    dict(bits=np.ones(10)),
    dict(bits=np.full(123, 2)),
    dict(centres=bit_centres(PATTERN.size)[:7]),
    dict(centres=bit_centres(PATTERN.size)[::-1]),
    dict(centres=bit_centres(PATTERN.size) + 1.6 * UI),
    dict(centres=bit_centres(PATTERN.size) - 1.6 * UI),
    dict(centres=np.append(bit_centres(PATTERN.size), np.nan)),
    dict(volts=np.zeros(5)),
    dict(ui=0.0),
    dict(ui=np.nan),
    dict(steps=64),
    dict(steps=1)])
def test_eye_rejects_bad_inputs(change):
    inputs = _eye_inputs()
    inputs.update(change)
    with pytest.raises(MeasureError):
        eye(**inputs)


def test_eye_rejects_garbled_waveform():
    inputs = _eye_inputs()
    inputs["volts"] = inputs["volts"].copy()
    inputs["volts"][40] = np.inf
    with pytest.raises(MeasureError):
        eye(**inputs)
    inputs = _eye_inputs()
    inputs["time"] = inputs["time"][::-1]
    with pytest.raises(MeasureError):
        eye(**inputs)


# Energy

BITS = 100
WINDOW = BITS * UI


def test_energy_constant_current():
    # 0.7 V * 3.5 mA * 78.125 ps is 0.19141 pJ a bit (current negative as ngspice shows it)
    time = np.linspace(0, WINDOW, 101)
    amps = np.full(time.size, -3.5e-3)
    expected = 0.7 * 3.5e-3 * UI
    energy = energy_per_bit(time, [(0.7, amps)], 0, WINDOW, BITS)
    assert energy == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.1914e-12, abs=1e-16)
    volts = np.full(time.size, 0.7)
    energy = energy_per_bit(time, [(volts, amps)], 0, WINDOW, BITS)
    assert energy == pytest.approx(expected, rel=1e-9)


def test_energy_square_current_is_half():
    # 3.5 mA for one UI in two, 1 ps linear edges, window from mid-pulse to mid-pulse
    time, amps = [], []
    for k in range(BITS + 2):
        level = -3.5e-3 if k % 2 == 0 else 0.0
        time += [k * UI + 0.5e-12, (k + 1) * UI - 0.5e-12]
        amps += [level, level]
    time, amps = np.array(time), np.array(amps)
    energy = energy_per_bit(time, [(0.7, amps)], UI / 2, WINDOW + UI / 2, BITS)
    assert energy == pytest.approx(0.5 * 0.7 * 3.5e-3 * UI, rel=1e-9)


@pytest.mark.parametrize("first, second", [(-3.5e-3, -1.0e-3), (-1.0e-3, -3.5e-3)])
def test_energy_sums_terms(first, second):
    time = np.linspace(0, WINDOW, 11)
    terms = [(0.7, np.full(time.size, first)), (0.7, np.full(time.size, second))]
    assert energy_per_bit(time, terms, 0, WINDOW, BITS) == pytest.approx(
        0.7 * 4.5e-3 * UI, rel=1e-9)


@pytest.mark.parametrize("currents", [
    [3.5e-3],
    [-3.5e-3, 1.0e-3],
    [1.0e-3, -3.5e-3],
    [0.0]])
def test_energy_rejects_absorbing_supply(currents):
    time = np.linspace(0, WINDOW, 11)
    terms = [(0.7, np.full(time.size, current)) for current in currents]
    with pytest.raises(MeasureError):
        energy_per_bit(time, terms, 0, WINDOW, BITS)


@pytest.mark.parametrize("t_start, t_stop, bits", [
    (-UI, WINDOW, BITS), (0, WINDOW + UI, BITS), (WINDOW, 0, BITS), (UI, UI, BITS),
    (0, WINDOW, 0), (0, np.nan, BITS)])
def test_energy_rejects_bad_window(t_start, t_stop, bits):
    time = np.linspace(0, WINDOW, 11)
    with pytest.raises(MeasureError):
        energy_per_bit(time, [(0.7, np.full(time.size, -3.5e-3))], t_start, t_stop, bits)


@pytest.mark.parametrize("terms", [
    [],
    [(0.7, np.full(5, -3.5e-3))],
    [(np.full(5, 0.7), np.full(11, -3.5e-3))],
    [(0.7, np.append(np.full(10, -3.5e-3), np.nan))],
    [(0.7,)],
    [(np.nan, np.full(11, -3.5e-3))]])
def test_energy_rejects_garbled_terms(terms):
    time = np.linspace(0, WINDOW, 11)
    with pytest.raises(MeasureError):
        energy_per_bit(time, terms, 0, WINDOW, BITS)


# Crossings

FREQUENCY = 1e9
SINE_TIME = np.linspace(0, 3 / FREQUENCY, 3001)
SINE = 0.35 + 0.175 * np.sin(2 * np.pi * FREQUENCY * SINE_TIME)
SINE_LEVEL = 0.35 + 0.0875
SINE_RISING = (np.arange(3) + 1 / 12) / FREQUENCY
SINE_FALLING = (np.arange(3) + 5 / 12) / FREQUENCY


def test_crossings_sine():
    # sin = 1/2 rises at 1/12 and falls at 5/12 of each period
    rising = crossings(SINE_TIME, SINE, SINE_LEVEL, 1)
    falling = crossings(SINE_TIME, SINE, SINE_LEVEL, -1)
    both = crossings(SINE_TIME, SINE, SINE_LEVEL, 0)
    assert rising == pytest.approx(SINE_RISING, abs=1e-15)
    assert falling == pytest.approx(SINE_FALLING, abs=1e-15)
    assert both == pytest.approx(np.sort(np.concatenate([SINE_RISING, SINE_FALLING])), abs=1e-15)


def test_crossings_swap_with_inverted_signal():
    # Inverting the signal about the level swaps the two sets
    mirrored = 2 * SINE_LEVEL - SINE
    assert crossings(SINE_TIME, mirrored, SINE_LEVEL, 1) == pytest.approx(SINE_FALLING, abs=1e-15)
    assert crossings(SINE_TIME, mirrored, SINE_LEVEL, -1) == pytest.approx(SINE_RISING, abs=1e-15)


def test_crossings_exact_samples_and_touches():
    time = np.arange(7) * 1e-12
    volts = np.array([0.0, 0.5, 0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossings(time, volts, 0.5, 1) == pytest.approx([3e-12], abs=1e-18)
    assert crossings(time, volts, 0.5, -1) == pytest.approx([5e-12], abs=1e-18)
    assert crossings(time, volts, 0.25, 0) == pytest.approx([0.5e-12, 1.5e-12, 2.5e-12, 5.5e-12])


@pytest.mark.parametrize("time, volts, level, direction", [
    (SINE_TIME, SINE, SINE_LEVEL, 2),
    (SINE_TIME, SINE[:-1], SINE_LEVEL, 1),
    (SINE_TIME[::-1], SINE, SINE_LEVEL, 1),
    (SINE_TIME, np.where(SINE > 0.4, np.nan, SINE), SINE_LEVEL, 1),
    (SINE_TIME, SINE, np.nan, 0),
    ([0.0], [0.0], 0.0, 0)])
def test_crossings_reject_bad_inputs(time, volts, level, direction):
    with pytest.raises(MeasureError):
        crossings(time, volts, level, direction)


def test_command_figures_known_answer():
    print("figures printed by a bench command, other lines passed over")
    output = "lane: transient done\nerrors = 0\neye_height_mv = 137.78\ncpu_s_per_ui = 0.92\n"
    assert measure.command_figures("lane", output, 0) == {"errors": 0.0, "eye_height_mv": 137.78, "cpu_s_per_ui": 0.92}


@pytest.mark.parametrize("output, returncode, reason", [
    ("errors = 0\nlane failed: no operating point\n", 1, "exited 1: lane failed: no operating point"),
    ("", 2, "exited 2: no output"),
    ("errors = 0\neye_height_mv = wide\n", 0, "lane: garbled figure line"),
    ("errors = inf\n", 0, "lane: figure line without a finite value"),
    ("lane: transient done\n", 0, "lane printed no figures"),
])
def test_command_figures_refuses_failed_or_garbled_output(output, returncode, reason):
    print(f"bench output {output!r}, exit {returncode}")
    with pytest.raises(measure.MeasureError, match=reason):
        measure.command_figures("lane", output, returncode)


def test_missed_limit_on_each_side_and_corner():
    print("a figure under its lowest, over its highest, or outside its corners")
    limits = {("lane", "bits"): [(254, None, None)], ("lane", "eye_height_mv"): [(60, None, ("ss",))],
              ("read", "delay_error_ui"): [(None, 0.1, None)]}
    assert measure.missed_limit(limits, "tt", "lane", "bits", 253) == (254, None)
    assert measure.missed_limit(limits, "tt", "lane", "bits", 254) is None
    assert measure.missed_limit(limits, "ff", "read", "delay_error_ui", 0.11) == (None, 0.1)
    assert measure.missed_limit(limits, "ff", "read", "delay_error_ui", 0.1) is None
    assert measure.missed_limit(limits, "ss", "lane", "eye_height_mv", 55) == (60, None)
    assert measure.missed_limit(limits, "tt", "lane", "eye_height_mv", 55) is None
    assert measure.missed_limit(limits, "tt", "lane", "errors", 5) is None
    assert [measure.limit_text(254, None), measure.limit_text(None, 0.1), measure.limit_text(45, 55)] == [
        "254 or more", "0.1 or less", "45 to 55"]
