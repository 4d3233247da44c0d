"""Read bench stimulus, decisions and eye figures on known answers."""

import re
import shutil

import numpy as np
import pytest

from bulrush import corner, measure, read

UI = read.UI
VDD = 0.7
LOW, HIGH = 0.35, 0.70
MIDDLE = (LOW + HIGH) / 2
RISE = 8e-12
START = 1e-9
AMPLIFIER = 14e-12
CASES = read.ROOT / "tests" / "cases"


# Stimulus

def pwl_points(text, stream):
    line = re.search(rf"^Vq{stream} q{stream} vss pwl\((.*)\)$", text, re.M)[1].split()
    return [(float(instant.rstrip("p")) * 1e-12, float(level)) for instant, level in zip(line[::2], line[1::2])]


def test_streams_change_before_their_windows():
    print("writing the streams of a known pattern")
    bits = np.zeros(16, dtype=np.uint8)
    bits[5] = 1
    text = read.stimulus(bits, VDD)
    change = 5 * UI + 6e-12 - 1.5 * UI
    expected = [(0.0, 0.0), (change, 0.0), (change + 15e-12, VDD), (change + 4 * UI, VDD),
                (change + 4 * UI + 15e-12, 0.0)]
    assert np.array(pwl_points(text, 1)) == pytest.approx(np.array(expected), abs=1e-15)
    for stream in (0, 2, 3):
        assert pwl_points(text, stream) == [(0.0, 0.0)]


def test_sent_bits_idle_high_then_prbs7():
    print("building idle ones and PRBS7")
    bits = read.sent_bits(read.IDLE_BITS + 300)
    assert np.all(bits[:read.IDLE_BITS] == 1)
    pattern = measure.prbs7(127)
    assert np.array_equal(bits[read.IDLE_BITS:read.IDLE_BITS + 127], pattern)
    assert np.array_equal(bits[read.IDLE_BITS + 127:read.IDLE_BITS + 254], pattern)


def test_bad_codes_are_refused():
    with pytest.raises(read.ReadError):
        read.code_bits("delay", 64, read.DELAY_BITS)
    with pytest.raises(read.ReadError):
        read.code_bits("vref", -1, 6)
    assert read.code_bits("vref", 37, 6) == {"vref_b0": 1, "vref_b1": 0, "vref_b2": 1, "vref_b3": 0,
                                             "vref_b4": 0, "vref_b5": 1}


# Decisions

def clocks_and_slicers(bits):
    """ck rising at START + 2k UI, ckb at START + (2k + 1) UI, each slicer taking its bit 40 ps after its
    clock rises; bit k goes to q_rise for even k and q_fall for odd k."""
    time = np.arange(0.0, START + (len(bits) + 4) * UI, 0.5e-12)
    phase = (time - START) / (2 * UI)
    ck = VDD * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * phase)))
    ckb = VDD * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * phase + np.pi)))
    outputs = [np.zeros_like(time), np.zeros_like(time)]
    for index, bit in enumerate(bits):
        decided = START + index * UI + 40e-12
        outputs[index % 2][time >= decided] = VDD * bit
    return time, ck, ckb, outputs[0], outputs[1]


def test_decisions_follow_the_sent_bits():
    print("reading a known pattern through both slicers")
    bits = measure.prbs7(60)
    time, ck, ckb, q_rise, q_fall = clocks_and_slicers(bits)
    instants, received, slicers = read.decisions(time, ck, ckb, q_rise, q_fall, VDD, START - UI / 4, time[-1])
    assert np.allclose(instants[:6], START + np.arange(6) * UI, atol=0.5e-12)
    assert np.array_equal(slicers[:6], [0, 1, 0, 1, 0, 1])
    assert np.array_equal(received[:len(bits)], bits)


def test_swapped_slicers_are_caught():
    print("reading with the rising and falling slicers swapped")
    bits = measure.prbs7(60)
    time, ck, ckb, q_rise, q_fall = clocks_and_slicers(bits)
    _, received, _ = read.decisions(time, ck, ckb, q_fall, q_rise, VDD, START - UI / 4, time[-1])
    assert not np.array_equal(received[:len(bits)], bits)


def test_clocks_that_do_not_take_turns_fail():
    print("reading with ckb at twice its rate")
    bits = measure.prbs7(60)
    time, ck, _, q_rise, q_fall = clocks_and_slicers(bits)
    fast = VDD * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * (time - START) / UI + 1.0)))
    with pytest.raises(measure.MeasureError):
        read.decisions(time, ck, fast, q_rise, q_fall, VDD, START - UI / 4, time[-1])


def test_dead_clock_fails():
    bits = measure.prbs7(60)
    time, ck, _, q_rise, q_fall = clocks_and_slicers(bits)
    with pytest.raises(measure.MeasureError):
        read.decisions(time, np.zeros_like(time), np.zeros_like(time), q_rise, q_fall, VDD, START, time[-1])


# Pad eye

def pad_waveform(bits, rise=RISE, step=0.5e-12):
    """NRZ bits between LOW and HIGH with tanh edges, bit k centred on START + k UI."""
    time = np.arange(START - 3 * UI, START + (len(bits) + 3) * UI, step)
    volts = np.full_like(time, HIGH if bits[0] else LOW)
    for index in np.flatnonzero(np.diff(bits)) + 1:
        swing = (HIGH - LOW) * (1 if bits[index] else -1)
        volts += swing * (0.5 + 0.5 * np.tanh((time - START - (index - 0.5) * UI) / rise))
    return time, volts


def eye_case(offsets, vref=MIDDLE, rise=RISE):
    bits = measure.prbs7(200)
    time, pad = pad_waveform(bits, rise)
    index = np.arange(20, 180)
    slicers = (index % 2).astype(np.uint8)
    instants = START + index * UI + AMPLIFIER + np.where(slicers == 0, offsets[0], offsets[1])
    return read.read_figures(time, pad, vref, instants, slicers, bits[index], AMPLIFIER)


def test_clean_eye_is_full_height_and_width():
    print("measuring a clean eye sampled at its centre")
    figures, centres = eye_case((0.0, 0.0))
    assert figures["eye_height_mv"] == pytest.approx((HIGH - LOW) * 1e3, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["model_codes_delay_error_ui"] == pytest.approx(0.0, abs=0.005)
    assert figures["model_codes_vref_error_pct"] == pytest.approx(0.0, abs=0.2)
    assert np.allclose(centres - START, np.arange(20, 180) * UI, atol=0.3e-12)


@pytest.mark.parametrize("offsets", [(5e-12, 12e-12), (12e-12, 5e-12), (-12e-12, 5e-12), (5e-12, -12e-12)])
def test_delay_error_is_the_worse_slicer(offsets):
    print(f"sampling {offsets[0] * 1e12:+.0f} ps rising and {offsets[1] * 1e12:+.0f} ps falling")
    figures, _ = eye_case(offsets)
    assert figures["model_codes_delay_error_ui"] == pytest.approx(12e-12 / UI, abs=0.003)
    assert figures["sample_offset_rise_ps"] == pytest.approx(offsets[0] * 1e12, abs=0.2)
    assert figures["sample_offset_fall_ps"] == pytest.approx(offsets[1] * 1e12, abs=0.2)


@pytest.mark.parametrize("shift", [+0.030, -0.030])
def test_vref_error_on_either_side(shift):
    print(f"placing VREF {shift * 1e3:+.0f} mV from the eye's middle")
    figures, _ = eye_case((0.0, 0.0), vref=MIDDLE + shift)
    assert figures["model_codes_vref_error_pct"] == pytest.approx(30 / 350 * 100, rel=0.01)


@pytest.mark.parametrize("offsets", [(0.0, 30e-12), (30e-12, 0.0)])
def test_vref_error_is_the_worse_slicer(offsets):
    print("sampling one slicer 30 ps late on slow edges, VREF 20 mV high")
    rise = 20e-12
    figures, _ = eye_case(offsets, vref=MIDDLE + 0.020, rise=rise)
    height = (HIGH - LOW) * np.tanh((UI / 2 - 30e-12) / rise)
    assert figures["model_codes_vref_error_pct"] == pytest.approx(20e-3 / height * 100, rel=0.02)


def test_eye_closed_at_the_sampling_instant_fails():
    print("sampling at the bit edge")
    with pytest.raises(measure.MeasureError):
        eye_case((0.0, UI / 2))


def test_amplifier_delay_and_an_inverted_output():
    print("finding a 14 ps amplifier delay, then an inverted output")
    bits = measure.prbs7(200)
    time, pad = pad_waveform(bits)
    output = 3.0 * (np.interp(time - AMPLIFIER, time, pad) - MIDDLE)
    delay, edges = read.amplifier_delay(time, pad, MIDDLE, output, START, START + 150 * UI)
    assert delay == pytest.approx(AMPLIFIER, abs=0.2e-12)
    assert edges == pytest.approx([AMPLIFIER, AMPLIFIER], abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        read.amplifier_delay(time, pad, MIDDLE, -output, START, START + 150 * UI)


# Waveform file and deck

def test_garbled_waveform_file_fails(tmp_path):
    print("reading a garbled waveform file")
    shutil.copy(CASES / "read_garbled.dat", tmp_path / read.WAVES)
    with pytest.raises(measure.MeasureError):
        read.read_waves(tmp_path, 1e-9)


def test_missing_waveform_file_fails(tmp_path):
    print("reading a run that left no waveform file")
    with pytest.raises(measure.MeasureError):
        read.read_waves(tmp_path, 1e-9)


def test_short_run_fails(tmp_path):
    print("reading a run that stopped early")
    shutil.copy(CASES / "read_short.dat", tmp_path / read.WAVES)
    assert read.read_waves(tmp_path, 2e-12)["time"][-1] == pytest.approx(2e-12)
    with pytest.raises(corner.SimulationError):
        read.read_waves(tmp_path, 1e-9)


def test_deck_uses_only_the_front_file_parameters():
    print("matching the deck's parameters with the front file's")
    text = read.DECK.read_text()
    body = "\n".join(line for line in text.split("\n") if not line.startswith("*"))
    names = set(re.findall(r"[A-Za-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", body))))
    given = {"vdd", "wscale", "zq_code", "read_weight", "vpd", "vref_start", "tstop",
             *read.code_bits("delay", 0, read.DELAY_BITS), *read.code_bits("vref", 0, read.VREF_BITS)}
    assert names <= given, f"the deck uses {sorted(names - given)}, which no front file sets"
    assert {"zq_code", "read_weight", "vpd", "tstop"} <= names
    saved = re.search(r"^wrdata read\.dat (.*)$", text, re.M)[1].split()
    assert saved == read.SAVED


def test_hand_codes():
    assert read.hand_codes("40,0,8,36,16") == {"zq_code": 40, "trim": 0, "weight_read": 8, "vref_code": 36,
                                               "delay_code": 16}
    with pytest.raises(Exception):
        read.hand_codes("40,0,8,36")
