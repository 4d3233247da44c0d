"""Lane bit reading and trim coding on known answers."""

import re
import shutil

import numpy as np
import pytest

from bulrush import decks, lane, measure
from bulrush.corner import ROOT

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


# Pattern eyes for the model comparison

LOW, HIGH = 0.35, 0.70
VREF_EYE = 0.525
RISE = 20e-12


def pin_waveform(bits, start, step=1e-12):
    """NRZ bits with smooth edges, bit k centred on start + k UI."""
    time = np.arange(start - 2 * UI, start + (len(bits) + 2) * UI, step)
    volts = np.full_like(time, LOW if bits[0] == 0 else HIGH)
    for index in np.flatnonzero(np.diff(bits)) + 1:
        edge = start + (index - 0.5) * UI
        swing = (HIGH - LOW) * (1 if bits[index] else -1)
        volts += swing * (0.5 + 0.5 * np.tanh((time - edge) / RISE))
    return time, volts


def model_case(scale=1.0, delay=0.0):
    bits = measure.prbs7(140)
    time, volts = pin_waveform(bits, 2e-9)
    centres = 2e-9 + np.arange(10, 130) * UI
    sent = bits[10:130]
    model_time = time - delay
    model_volts = VREF_EYE + scale * (volts - VREF_EYE)
    return time, volts, model_time, model_volts, centres, sent


def test_equal_eyes_give_no_error():
    print("comparing a pattern eye with itself moved by 37 ps")
    from bulrush import pda
    time, volts, model_time, model_volts, centres, sent = model_case(delay=37e-12)
    found = lane.model_errors(time, volts, model_time, model_volts, centres, sent, VREF_EYE, pda.align)
    assert found["model_delay_ps"] == pytest.approx(37.0, abs=0.5)
    assert found["model_height_error_pct"] == pytest.approx(0.0, abs=0.5)
    assert found["model_width_error_pct"] == pytest.approx(0.0, abs=0.5)


def test_wrong_alignment_shows():
    print("comparing with the model left 30 ps off")
    time, volts, model_time, model_volts, centres, sent = model_case(delay=30e-12)
    found = lane.model_errors(time, volts, model_time, model_volts, centres, sent, VREF_EYE, lambda *_: 0.0)
    assert found["model_height_error_pct"] > 20


@pytest.mark.parametrize("scale, expected", [(2.0, 100.0), (0.5, 50.0)])
def test_height_error_against_the_lane(scale, expected):
    print(f"comparing a model eye {scale} times the lane's height")
    from bulrush import pda
    time, volts, model_time, model_volts, centres, sent = model_case(scale=scale, delay=12e-12)
    found = lane.model_errors(time, volts, model_time, model_volts, centres, sent, VREF_EYE, pda.align)
    assert found["model_height_error_pct"] == pytest.approx(expected, rel=0.02)
    assert found["model_width_error_pct"] == pytest.approx(0.0, abs=1.0)


def test_closed_lane_eye_fails():
    print("comparing against a lane eye that is closed")
    time, volts, model_time, model_volts, centres, sent = model_case()
    with pytest.raises(measure.MeasureError):
        lane.model_errors(time, np.full_like(volts, VREF_EYE), model_time, model_volts, centres, sent, VREF_EYE,
                          lambda *_: 0.0)


def test_garbled_model_waveform_fails():
    print("comparing against a model waveform with a nan in it")
    time, volts, model_time, model_volts, centres, sent = model_case()
    model_volts[len(model_volts) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        lane.model_errors(time, volts, model_time, model_volts, centres, sent, VREF_EYE, lambda *_: 0.0)


# Deck and word source

def test_deck_uses_only_the_front_file_parameters():
    print("matching the deck's parameters with the front file's")
    text = lane.DECK.read_text()
    body = "\n".join(line for line in text.split("\n") if not line.startswith("*"))
    names = set(re.findall(r"[A-Za-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", body))))
    given = {"vdd", "wscale", "zq_code", "post_weight", "treset", "tdelay", "tstop", "max_step",
             *decks.trim_parameters(0)}
    assert names <= given, f"the deck uses {sorted(names - given)}, which no front file sets"
    assert {"zq_code", "post_weight", "treset", "tdelay", "tstop", "max_step"} <= names


def test_word_source_starts_after_reset(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    print("timing the first PRBS byte of the word source")
    lane.compile_words(tmp_path)
    early = lane.first_byte_time(tmp_path, 0.5e-9)
    late = lane.first_byte_time(tmp_path, 3.0e-9)
    clock_period = 625e-12
    assert 0.5e-9 < early < 0.5e-9 + 16 * clock_period
    assert late - early == pytest.approx(4 * clock_period, abs=1e-12)
    assert early / clock_period == pytest.approx(round(early / clock_period), abs=1e-6)


def test_pattern_reached_the_pin_in_time():
    print("telling PRBS7 from idle zeros before the first compared bit")
    bits = np.concatenate([np.zeros(60, dtype=np.uint8), measure.prbs7(200)])
    start = 2e-9
    time, volts = pin_waveform(bits, start)
    first_prbs = start + 60 * UI
    assert lane.pattern_reached(time, volts, VREF_EYE, first_prbs + lane.HISTORY * UI)
    assert not lane.pattern_reached(time, volts, VREF_EYE, first_prbs + 4 * UI)


def test_start_up_glitch_is_no_pattern():
    print("ignoring a glitch long before the first compared bit")
    bits = np.zeros(100, dtype=np.uint8)
    bits[3] = 1
    time, volts = pin_waveform(bits, 2e-9)
    assert not lane.pattern_reached(time, volts, VREF_EYE, 2e-9 + 90 * UI)


def test_model_bits_start_idle_then_follow_prbs7_from_its_seed():
    print("building the model's bits for a known shift")
    bits = lane.model_bits(20, 30)
    assert np.array_equal(bits[:lane.IDLE_BITS], np.zeros(lane.IDLE_BITS))
    sequence = measure.prbs7(127)
    assert np.array_equal(bits[lane.IDLE_BITS:], sequence[:20 + 30 + lane.TAIL])
    assert np.array_equal(bits[lane.IDLE_BITS + 20:lane.IDLE_BITS + 50], sequence[20:50])


def test_model_bits_refuse_a_shift_the_pin_could_not_have_had():
    with pytest.raises(lane.LaneError):
        lane.model_bits(2 * lane.HISTORY + 1, 30)
    with pytest.raises(lane.LaneError):
        lane.model_bits(-1, 30)


# Channel choice

def test_byte_to_pin_follows_the_line_delay():
    print("the 3 dB channel's byte-to-pin time, from the two channels' line delays")
    assert lane.byte_to_pin("8db") == lane.BYTE_TO_PIN
    assert lane.byte_to_pin("3db") == pytest.approx(2.2e-9 - 1417.2265e-12 + 273.5293e-12, abs=1e-15)


def test_deck_takes_its_channel_from_the_front_file():
    print("the deck instantiates the subcircuit channel three times and names no channel model itself")
    text = lane.DECK.read_text()
    body = [line for line in text.split("\n") if not line.startswith("*")]
    assert sum(line.split()[-1:] == ["channel"] for line in body if line.lower().startswith("xch_")) == 3
    assert not re.search(r"ch[38]db", "\n".join(body))
    for channel in lane.CHANNELS:
        lines = lane.channel_subcircuit(channel).splitlines()
        assert lines[0] == f".include {ROOT / 'channel' / f'ch{channel}.sp'}"
        assert lines[1:] == [".subckt channel in out", f"xline in out ch{channel}", ".ends channel"]
