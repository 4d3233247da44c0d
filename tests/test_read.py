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


def test_pattern_history_of_the_first_compared_bit():
    print("telling PRBS7 from idle ones before the first compared bit")
    bits = np.concatenate([np.ones(read.IDLE_BITS, dtype=np.uint8), measure.prbs7(60)])
    time, volts = pad_waveform(bits)
    first_prbs = START + read.IDLE_BITS * UI

    def reached(centre):
        return measure.pattern_reached(time, volts, MIDDLE, centre, UI, read.HISTORY_MIN, read.LONGEST_RUN)

    assert reached(first_prbs + read.HISTORY * UI)
    assert reached(first_prbs + (read.HISTORY - 2) * UI)
    assert not reached(first_prbs + 3 * UI)


def eye_case(offsets, vref=MIDDLE, rise=RISE, pieces=False):
    bits = measure.prbs7(200)
    time, pad = pad_waveform(bits, rise)
    index = np.arange(20, 180)
    slicers = (index % 2).astype(np.uint8)
    instants = START + index * UI + AMPLIFIER + np.where(slicers == 0, offsets[0], offsets[1])
    figures, centres = read.read_figures(time, pad, vref, instants, slicers, bits[index], AMPLIFIER)
    if pieces:
        return figures, centres, time, pad, bits[index]
    return figures, centres


def test_clean_eye_is_full_height_and_width():
    print("measuring a clean eye sampled at its centre")
    figures, centres = eye_case((0.0, 0.0))
    assert figures["eye_height_mv"] == pytest.approx((HIGH - LOW) * 1e3, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["delay_error_ui"] == pytest.approx(0.0, abs=0.005)
    assert figures["vref_error_pct"] == pytest.approx(0.0, abs=0.2)
    assert np.allclose(centres - START, np.arange(20, 180) * UI, atol=0.3e-12)


@pytest.mark.parametrize("offsets", [(5e-12, 12e-12), (12e-12, 5e-12), (-12e-12, 5e-12), (5e-12, -12e-12)])
def test_delay_error_is_the_worse_slicer(offsets):
    print(f"sampling {offsets[0] * 1e12:+.0f} ps rising and {offsets[1] * 1e12:+.0f} ps falling")
    figures, _ = eye_case(offsets)
    assert figures["delay_error_ui"] == pytest.approx(12e-12 / UI, abs=0.003)
    assert figures["sample_offset_rise_ps"] == pytest.approx(offsets[0] * 1e12, abs=0.2)
    assert figures["sample_offset_fall_ps"] == pytest.approx(offsets[1] * 1e12, abs=0.2)


@pytest.mark.parametrize("shift", [+0.030, -0.030])
def test_vref_error_on_either_side(shift):
    print(f"placing VREF {shift * 1e3:+.0f} mV from the eye's middle")
    figures, _ = eye_case((0.0, 0.0), vref=MIDDLE + shift)
    assert figures["vref_error_pct"] == pytest.approx(30 / 350 * 100, rel=0.01)


@pytest.mark.parametrize("offsets", [(0.0, 30e-12), (30e-12, 0.0)])
def test_vref_error_is_the_worse_slicer(offsets):
    print("sampling one slicer 30 ps late on slow edges, VREF 20 mV high")
    rise = 20e-12
    figures, _ = eye_case(offsets, vref=MIDDLE + 0.020, rise=rise)
    height = (HIGH - LOW) * np.tanh((UI / 2 - 30e-12) / rise)
    assert figures["vref_error_pct"] == pytest.approx(20e-3 / height * 100, rel=0.02)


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


# Errors at the model's codes

def ramp_tables(rise_step, fall_step, vref_step=5e-3):
    codes = np.arange(64)
    return {"rise": 300e-12 + rise_step * codes, "fall": 310e-12 + fall_step * codes}, 0.45 + vref_step * codes


def model_errors(trained_offsets, trained_vref, delays, levels, trained, model, rise=RISE):
    figures, centres, time, pad, sent = eye_case(trained_offsets, vref=trained_vref, rise=rise, pieces=True)
    offsets = {name: figures[f"sample_offset_{name}_ps"] * 1e-12 for name in read.SLICER_NAMES}
    moved, vref = read.moved_codes(offsets, trained_vref, delays, levels, trained, model)
    delay_error, vref_error, _ = read.slicer_errors(time, pad, centres, sent, moved, vref)
    return figures, moved, vref, delay_error, vref_error


def test_known_shift_moves_the_errors_by_exactly_that():
    print("moving both slicers 10 ps later and VREF 10 mV up from the trained codes")
    delays, levels = ramp_tables(2.5e-12, 2.5e-12)
    figures, moved, vref, delay_error, vref_error = model_errors(
        (5e-12, 5e-12), MIDDLE, delays, levels, {"vref_code": 30, "delay_code": 20}, {"vref_code": 32, "delay_code": 24})
    assert figures["delay_error_ui"] == pytest.approx(5e-12 / UI, abs=0.003)
    assert moved["rise"] == pytest.approx(figures["sample_offset_rise_ps"] * 1e-12 + 10e-12, abs=1e-15)
    assert moved["fall"] == pytest.approx(figures["sample_offset_fall_ps"] * 1e-12 + 10e-12, abs=1e-15)
    assert delay_error - figures["delay_error_ui"] == pytest.approx(10e-12 / UI, abs=1e-6)
    assert vref == pytest.approx(MIDDLE + 10e-3, abs=1e-12)
    assert vref_error == pytest.approx(10 / 350 * 100, rel=0.01)


def test_swapped_sign_is_caught():
    print("trained codes 10 ps late and 10 mV high, model codes back at the centre")
    delays, levels = ramp_tables(2.5e-12, 2.5e-12)
    figures, moved, vref, delay_error, vref_error = model_errors(
        (10e-12, 10e-12), MIDDLE + 10e-3, delays, levels, {"vref_code": 32, "delay_code": 24},
        {"vref_code": 30, "delay_code": 20})
    assert figures["delay_error_ui"] == pytest.approx(10e-12 / UI, abs=0.003)
    assert figures["vref_error_pct"] == pytest.approx(10 / 350 * 100, rel=0.01)
    assert delay_error == pytest.approx(0.0, abs=0.003)
    assert vref_error == pytest.approx(0.0, abs=0.2)
    assert vref == pytest.approx(MIDDLE, abs=1e-12)


@pytest.mark.parametrize("steps", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_model_codes_take_the_worse_slicer(steps):
    print(f"strobe steps of {steps[0] * 1e12:.0f} ps rising and {steps[1] * 1e12:.0f} ps falling, 4 codes apart")
    delays, levels = ramp_tables(*steps)
    _, moved, _, delay_error, _ = model_errors((0.0, 0.0), MIDDLE, delays, levels, {"vref_code": 30, "delay_code": 20},
                                               {"vref_code": 30, "delay_code": 24})
    assert moved["rise"] == pytest.approx(4 * steps[0], abs=0.3e-12)
    assert moved["fall"] == pytest.approx(4 * steps[1], abs=0.3e-12)
    assert delay_error == pytest.approx(12e-12 / UI, abs=0.003)


@pytest.mark.parametrize("offsets", [(0.0, 30e-12), (30e-12, 0.0)])
def test_model_codes_vref_error_is_the_worse_slicer(offsets):
    print("moving one slicer 30 ps late on slow edges, VREF 20 mV up")
    rise = 20e-12
    delays, levels = ramp_tables(*(2.5e-12 if offset else 0.0 for offset in offsets), vref_step=10e-3)
    _, _, _, _, vref_error = model_errors((0.0, 0.0), MIDDLE, delays, levels, {"vref_code": 30, "delay_code": 20},
                                          {"vref_code": 32, "delay_code": 32}, rise=rise)
    height = (HIGH - LOW) * np.tanh((UI / 2 - 30e-12) / rise)
    assert vref_error == pytest.approx(20e-3 / height * 100, rel=0.02)


def test_a_move_past_half_a_ui_folds_back():
    print("moving the slicers by a UI and 3 ps")
    delays, levels = ramp_tables(0.0, 0.0)
    delays["rise"][40] += UI + 3e-12
    delays["fall"][40] += UI + 3e-12
    moved, _ = read.moved_codes({"rise": 0.0, "fall": -1e-12}, MIDDLE, delays, levels,
                                {"vref_code": 30, "delay_code": 20}, {"vref_code": 30, "delay_code": 40})
    assert moved["rise"] == pytest.approx(3e-12, abs=1e-15)
    assert moved["fall"] == pytest.approx(2e-12, abs=1e-15)


def garbled_tables():
    delays, levels = ramp_tables(2.5e-12, 2.5e-12)
    cases = [
        ({"rise": delays["rise"]}, levels, 30, 20),
        ({"rise": delays["rise"], "fall": delays["fall"][:63]}, levels, 30, 20),
        ({"rise": np.where(np.arange(64) == 24, np.nan, delays["rise"]), "fall": delays["fall"]}, levels, 30, 20),
        ({"rise": ["a"] * 64, "fall": delays["fall"]}, levels, 30, 20),
        (list(delays["rise"]), levels, 30, 20),
        (delays, levels[:40], 30, 20),
        (delays, levels, 64, 20),
        (delays, levels, 30, -1),
    ]
    return cases


@pytest.mark.parametrize("index", range(8))
def test_garbled_tables_and_codes_fail(index):
    delays, levels, vref_code, delay_code = garbled_tables()[index]
    print(f"moving the codes on garbled case {index}")
    with pytest.raises((measure.MeasureError, read.ReadError)):
        read.moved_codes({"rise": 0.0, "fall": 0.0}, MIDDLE, delays, levels, {"vref_code": 30, "delay_code": 20},
                         {"vref_code": vref_code, "delay_code": delay_code})


def test_not_a_number_offset_fails():
    print("judging a slicer whose offset is not a number")
    _, centres, time, pad, sent = eye_case((0.0, 0.0), pieces=True)
    with pytest.raises(measure.MeasureError):
        read.slicer_errors(time, pad, centres, sent, {"rise": 0.0, "fall": np.nan}, MIDDLE)


# VREF drift

def test_vref_drift_of_a_known_ramp():
    print("measuring the drift of a 1 mV ramp over 200 UI")
    time = np.arange(0.0, 220 * UI, 1e-12)
    vref = 0.5 + 1e-3 * time / (200 * UI)
    span = read.DRIFT_SPAN * UI
    drift = read.vref_drift(time, vref, 10 * UI, 210 * UI)
    assert drift == pytest.approx(1e-3 * (200 * UI - span) / (200 * UI), rel=1e-4)
    assert read.vref_drift(time, -vref, 10 * UI, 210 * UI) == pytest.approx(-drift, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        read.vref_drift(time, vref, 10 * UI, 10 * UI + 1.5 * span)


# Training result

MODEL_CODES = {"zq_code": 40, "trim": 0, "weight_read": 8, "vref_code": 37, "delay_code": 43}


def outcome(**changes):
    found = {"done": True, "fail": False, "cause": "none", "rx_delay_code": 41, "vref_code": 36, "window_first": 31,
             "window_last": 51, "window_at_end": False, "vref_low": 30, "vref_high": 43, "train_word_clocks": 2600, "trace": []}
    found.update(changes)
    return found


def test_trained_codes_join_the_model_codes():
    print("joining the model's ZQ code, trim and weight with the trained codes")
    codes, figures = read.trained_codes(MODEL_CODES, outcome())
    assert codes == {"zq_code": 40, "trim": 0, "weight_read": 8, "vref_code": 36, "delay_code": 41}
    assert figures == {"window_first": 31, "window_last": 51, "window_at_end": 0, "vref_low": 30, "vref_high": 43,
                       "train_word_clocks": 2600}


@pytest.mark.parametrize("changes", [{"done": False, "fail": True, "cause": "read_window"},
                                     {"done": False, "fail": False}, {"done": True, "fail": True}])
def test_failed_training_fails_the_bench(changes):
    print(f"training ends with {changes}")
    with pytest.raises(read.ReadError, match="read training failed"):
        read.trained_codes(MODEL_CODES, outcome(**changes))


@pytest.mark.parametrize("changes", [{"rx_delay_code": 64}, {"vref_code": None}, {"window_last": "x"}])
def test_garbled_training_result_fails(changes):
    print(f"training result with {changes}")
    with pytest.raises(read.ReadError):
        read.trained_codes(MODEL_CODES, outcome(**changes))


def test_training_result_without_a_code_fails():
    found = outcome()
    del found["vref_high"]
    with pytest.raises(read.ReadError, match="vref_high"):
        read.trained_codes(MODEL_CODES, found)


# Energy

ENERGY_BITS = 256
ENERGY_START = 1e-9

# Supply currents in mA as ngspice signs them, and the energy each block's figure must show in
# mA of one DQ's share
SUPPLY_MA = {"i(vq_term_dq)": -2.0, "i(vd_amp_dq)": -1.0, "i(vd_slicers)": -0.5, "i(vd_strobe)": -8.0,
             "i(vq_term_strobe)": -16.0, "i(vq_vref)": -0.8, "i(vd_other_amp)": -7.0, "i(vd_other_slicers)": -3.5}
SHARE_MA = {"termination": 2.0, "amplifier": 1.0, "slicers": 0.5, "strobe": 3.0, "vref": 0.1}


def supply_waves(scale=None):
    """Each supply's current swinging between 0 and twice its mean once a UI, so whole UIs hold exactly the mean."""
    time = np.arange(0.0, ENERGY_START + (ENERGY_BITS + 4) * UI, 0.25e-12)
    swing = 1.0 + np.sin(2 * np.pi * time / UI)
    waves = {name: value * 1e-3 * swing * (scale or {}).get(name, 1.0) for name, value in SUPPLY_MA.items()}
    return time, waves


def pj_per_bit(milliamps):
    return VDD * milliamps * 1e-3 * UI * 1e12


def energy(waves, time):
    return read.read_energy(time, waves, VDD, ENERGY_START, ENERGY_START + ENERGY_BITS * UI, ENERGY_BITS)


def test_energy_of_known_supply_currents():
    print("integrating supply currents of known means")
    time, waves = supply_waves()
    figures = energy(waves, time)
    for block, milliamps in SHARE_MA.items():
        assert figures[f"energy_{block}_pj_per_bit"] == pytest.approx(pj_per_bit(milliamps), rel=1e-4), block
    assert figures["energy_pj_per_bit"] == pytest.approx(pj_per_bit(sum(SHARE_MA.values())), rel=1e-4)
    assert figures["energy_other_dq_pj_per_bit"] == pytest.approx(pj_per_bit(1.5), rel=1e-4)


@pytest.mark.parametrize("name, block", [("i(vd_strobe)", "strobe"), ("i(vq_term_strobe)", "strobe"),
                                         ("i(vq_vref)", "vref"), ("i(vd_amp_dq)", "amplifier")])
def test_shared_blocks_count_an_eighth(name, block):
    print(f"adding 8 mA to {name}")
    time, waves = supply_waves()
    waves[name] = waves[name] - 8e-3
    figures = energy(waves, time)
    added = 8.0 / read.PINS if block in ("strobe", "vref") else 8.0
    assert figures[f"energy_{block}_pj_per_bit"] == pytest.approx(pj_per_bit(SHARE_MA[block] + added), rel=1e-4)
    others = {key: value for key, value in SHARE_MA.items() if key != block}
    for other, milliamps in others.items():
        assert figures[f"energy_{other}_pj_per_bit"] == pytest.approx(pj_per_bit(milliamps), rel=1e-4)


@pytest.mark.parametrize("name", read.CURRENTS)
def test_negated_supply_current_fails(name):
    print(f"negating {name}")
    time, waves = supply_waves({name: -1.0})
    with pytest.raises(measure.MeasureError):
        energy(waves, time)


@pytest.mark.parametrize("case", ["missing", "nan", "short", "text"])
def test_missing_or_garbled_supply_current_fails(case):
    print(f"integrating with a {case} i(vq_vref)")
    time, waves = supply_waves()
    if case == "missing":
        del waves["i(vq_vref)"]
    elif case == "nan":
        waves["i(vq_vref)"][1000] = np.nan
    elif case == "short":
        waves["i(vq_vref)"] = waves["i(vq_vref)"][:-10]
    else:
        waves["i(vq_vref)"] = ["a"] * time.size
    with pytest.raises((measure.MeasureError, ValueError)):
        energy(waves, time)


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
    given = {"vdd", "wscale", "zq_code", "read_weight", "vpd", "other_pad", "tstop", "max_step",
             *read.code_bits("delay", 0, read.DELAY_BITS), *read.code_bits("vref", 0, read.VREF_BITS)}
    assert names <= given, f"the deck uses {sorted(names - given)}, which no front file sets"
    assert {"zq_code", "read_weight", "vpd", "other_pad", "tstop", "max_step"} <= names
    saved = re.search(r"^wrdata read\.dat (.*)$", text, re.M)[1].split()
    assert saved == read.SAVED + read.CURRENTS
    assert not re.search(r"(?im)^\.ic\b", text), "the deck's start belongs in read_start.ic"


def test_start_deck_matches_the_bench():
    print("matching the start deck's parameters and instances with the bench's")
    text = read.START_DECK.read_text()
    body = "\n".join(line for line in text.split("\n") if not line.startswith("*"))
    names = set(re.findall(r"[A-Za-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", body))))
    assert names <= {"vdd", "wscale", "other_pad", "transient", *read.code_bits("vref", 0, read.VREF_BITS)}
    bench = read.DECK.read_text()
    for instance in ("xvref", "xamp_other"):
        started = re.search(rf"(?m)^{instance} (.*)$", text)[1]
        assert started == re.search(rf"(?m)^{instance} (.*)$", bench)[1], f"{instance} differs between the decks"
    assert re.search(r"(?m)^xamp_dq vref vref amp_dq_p amp_dq_n vdd_amp_dq 0 bq_rx_amp$", text)
    assert re.search(r"(?m)^xamp_dq pad_dq vref amp_dq_p amp_dq_n vdd_amp_dq 0 bq_rx_amp$", bench)
    for source in ("vq_vref", "vd_amp_dq", "vd_other_amp"):
        started = re.search(rf"(?m)^{source} (.*)$", text)[1]
        assert started == re.search(rf"(?m)^{source} (.*)$", bench)[1], f"{source} differs between the decks"


def test_supplies_feed_only_their_own_blocks():
    print("matching each saved supply with its blocks")
    text = read.DECK.read_text()
    blocks = {"vq_term_dq": {"xterm_dq"}, "vq_term_strobe": {"xterm_st", "xterm_sc"}, "vq_vref": {"xvref"},
              "vd_amp_dq": {"xamp_dq"}, "vd_slicers": {"xslicer_rise", "xslicer_fall"},
              "vd_strobe": {"xamp_st", "xdelay", "xclocks"}, "vd_other_amp": {"xamp_other"},
              "vd_other_slicers": {"xslicer7_rise", "xslicer7_fall"}}
    assert {f"i({source})" for source in blocks} == set(read.CURRENTS)
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    for source, expected in blocks.items():
        # A supply at vdd to ground, never a sensing source in a signal path
        net = re.search(rf"(?m)^{source} (\S+) 0 \{{vdd\}}$", text)[1]
        fed = {fields[0] for fields in instances if net in fields[1:]}
        assert fed == expected, f"{source} feeds {sorted(fed)}"


def test_deck_takes_its_channel_from_the_front_file():
    print("finding no channel file in the deck")
    text = read.DECK.read_text()
    body = [line for line in text.splitlines() if not line.startswith("*")]
    assert not any("ch8db" in line or "ch3db" in line for line in body)
    assert sum(bool(re.match(r"^xch_\w+ \S+ \S+ channel$", line)) for line in body) == 3
    lines = read.channel_subcircuit("3db").splitlines()
    assert lines[0] == f".include {read.ROOT / 'channel' / 'ch3db.sp'}"
    assert lines[1:] == [".subckt channel in out", "xline in out ch3db", ".ends channel"]


def test_launch_to_pad_follows_the_line_delay():
    print("moving the launch to pad by the 3 dB channel's shorter line")
    assert read.launch_to_pad("8db") == read.LAUNCH_TO_PAD
    assert read.launch_to_pad("3db") == pytest.approx(read.LAUNCH_TO_PAD - (1417.2265e-12 - 273.5293e-12), abs=1e-16)
    assert read.decibels("3db") == 3 and read.decibels("8db") == 8
    for name in ("nokit", "6db", ""):
        with pytest.raises(ValueError):
            read.launch_to_pad(name)


def test_start_nodes_from_the_operating_point():
    print("reading the start's operating point")
    nodes = read.start_nodes((CASES / "read_start_ok.log").read_text())
    assert nodes["vref"] == pytest.approx(0.5083352)
    assert nodes["xamp_dq.tail"] == pytest.approx(0.3194093)
    assert "vdd" not in nodes and "vref0_src" not in nodes
    assert not any(name.startswith("n.") or "#" in name for name in nodes)
    assert sum(name.startswith("xvref.") for name in nodes) == 138


@pytest.mark.parametrize("case", ["read_start_no_vref.log", "read_start_nan.log", "read_start_empty.log"])
def test_broken_operating_point_fails(case):
    print(f"reading the start's operating point from {case}")
    with pytest.raises(corner.SimulationError):
        read.start_nodes((CASES / case).read_text())


def fake_starts(monkeypatch, tmp_path, loss):
    """ngspice stand-in: the operating point from the case log, and vref settling loss(start) below its start."""
    log = (CASES / "read_start_ok.log").read_text()
    opening_log = re.sub(r"(?m)^vref_settled .*$", "", log)
    setting = corner.Corner("ss", 0.665, 125, 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    setting.header.write_text("* header\n")

    def run(deck, folder, **_):
        initial = tmp_path / read.START
        if ".include read_start.ic" not in deck.read_text():
            return opening_log
        start = float(re.search(r"(?m)^\.ic v\(vref\)=(.*)$", initial.read_text())[1])
        return re.sub(r"(?m)^vref_settled .*$", f"vref_settled        =  {start - loss(start):.7e}", log)

    monkeypatch.setattr(read.corners, "run", run)
    return setting


def test_start_raises_vref_by_the_loss(monkeypatch, tmp_path):
    print("starting vref against a loss of 5.4 mV")
    setting = fake_starts(monkeypatch, tmp_path, lambda start: 5.4e-3)
    nodes, rise = read.start_point(setting, tmp_path, 37, 0.558)
    assert rise == pytest.approx(5.4e-3, abs=1e-9)
    assert nodes["vref"] == pytest.approx(0.5083352)
    lines = (tmp_path / read.START).read_text().splitlines()
    assert ".ic v(vref)=0.5137352" in lines
    assert ".ic v(xamp_dq.tail)=0.3194093" in lines


def test_start_that_never_holds_fails(monkeypatch, tmp_path):
    print("starting vref against a loss that grows with every rise")
    setting = fake_starts(monkeypatch, tmp_path, lambda start: 5.4e-3 + 2 * (start - 0.5083352))
    with pytest.raises(corner.SimulationError, match="misses its operating point"):
        read.start_point(setting, tmp_path, 37, 0.558)


def test_settled_vref_of_the_start():
    print("reading the start's settled VREF")
    assert read.settled_vref((CASES / "read_start_ok.log").read_text()) == pytest.approx(0.5082854)


@pytest.mark.parametrize("case", ["read_start_empty.log", "read_start_twice.log"])
def test_settled_vref_missing_or_twice_fails(case):
    print(f"reading the start's settled VREF from {case}")
    with pytest.raises(corner.SimulationError):
        read.settled_vref((CASES / case).read_text())


def test_hand_codes():
    assert read.hand_codes("40,0,8,36,16") == {"zq_code": 40, "trim": 0, "weight_read": 8, "vref_code": 36,
                                               "delay_code": 16}
    with pytest.raises(Exception):
        read.hand_codes("40,0,8,36")
