"""Read model measurement tests"""

import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from bulrush import corner, measure, model, pda, read_model, rx_delay, vref
from bulrush.corner import Corner
from bulrush.pda import UI, Edges, Eye
from bulrush.read_model import ReadModelError

CASES = Path(__file__).parent / "cases"

STEP = 0.25e-12
DURATION = 1.2e-9
DELAY = 100e-12
LOW, HIGH = 0.35, 0.70
MIDDLE = (LOW + HIGH) / 2
SWING = HIGH - LOW


def single_pole(tau, delay=DELAY):
    def response(moments):
        late = np.maximum(moments - delay, 0.0)
        return np.where(moments >= delay, 1.0 - np.exp(-late / tau), 0.0)
    return response


def make_edges(rise_shape, fall_shape=None, low=LOW, high=HIGH, n=30):
    """Edges whose post tap is the inverted main tap one UI later."""
    fall_shape = fall_shape or rise_shape
    time = np.arange(0.0, DURATION + STEP / 2, STEP)
    swing = high - low
    return Edges(time, low + swing * rise_shape(time), high - swing * fall_shape(time),
                 high - swing * fall_shape(time - UI), low + swing * rise_shape(time - UI), n)


def load(name):
    return json.loads((CASES / name).read_text())


# Eye centre

def test_centre_of_single_pole_eye():
    # Worst one after long zeros: the left side of the contour follows one pole from the step,
    # the right side the next bit's falling edge, and the middle sits halfway
    tau = 20e-12
    edges = make_edges(single_pole(tau))
    eye = read_model.eye_of(edges, 0)
    found = read_model.centre(eye)
    contour = pda.CONTOUR_V + pda.Q * pda.NOISE_V_RMS

    def worst_one(moment):
        late = moment - DELAY
        return LOW + SWING * (math.exp(-(late - UI) / tau) - math.exp(-late / tau))

    left = DELAY - tau * math.log(0.5 - contour / SWING)
    right = brentq(lambda moment: worst_one(moment) - MIDDLE - contour, DELAY + UI, DELAY + 2 * UI, xtol=1e-16)
    print(f"centre {found.phase * 1e12:.2f} ps against {(left + right) / 2 * 1e12:.2f} ps")
    assert found.vref == pytest.approx(MIDDLE, abs=0.1e-3)
    assert found.phase == pytest.approx((left + right) / 2, abs=0.3e-12)
    assert found.margins.width_s == pytest.approx(right - left, abs=0.3e-12)


def test_centre_follows_unequal_edges_in_both_orders():
    # A slow fall leaves the worst zero high, so the centre rises; swapped, it falls as far
    slow_fall = read_model.centre(read_model.eye_of(make_edges(single_pole(20e-12), single_pole(35e-12)), 0))
    slow_rise = read_model.centre(read_model.eye_of(make_edges(single_pole(35e-12), single_pole(20e-12)), 0))
    print(f"centre {slow_fall.vref:.4f} V with the slow fall, {slow_rise.vref:.4f} V with the slow rise")
    assert slow_fall.vref - MIDDLE > 5e-3
    assert MIDDLE - slow_rise.vref == pytest.approx(slow_fall.vref - MIDDLE, abs=0.1e-3)
    assert slow_rise.phase == pytest.approx(slow_fall.phase, abs=0.3e-12)


def test_centre_of_garbled_eye_fails():
    phases = np.linspace(0.0, UI, 50)
    with pytest.raises(pda.PdaError):
        read_model.centre(Eye(phases, np.full(50, np.nan), np.zeros(50)))
    with pytest.raises(pda.PdaError):
        read_model.centre(Eye(phases, np.ones(49), np.zeros(50)))


def test_read_weight_helps_a_slow_channel():
    edges = make_edges(single_pole(60e-12))
    weight, _, found = read_model.read_weight(edges, range(0, 11))
    _, _, none = read_model.read_weight(edges, [0])
    print(f"weight {weight}, score {found.margins.score():.3f} against {none.margins.score():.3f} at weight 0")
    assert weight > 0
    assert found.margins.score() > none.margins.score()


# Shrunk eye

def triangle_eye(height, width, centre_v=0.5, centre_phase=100e-12):
    """An eye whose worst one and zero fall linearly from its centre, height high there and width wide at
    the contour."""
    contour = pda.CONTOUR_V + pda.Q * pda.NOISE_V_RMS
    reach = width / 2 / (1 - 2 * contour / height)
    phases = centre_phase + np.arange(-320, 321) * 0.25e-12
    opening = height / 2 * (1 - np.abs(phases - centre_phase) / reach)
    return Eye(phases, centre_v + opening, centre_v - opening), reach


def test_shrink_known_eye():
    # The triangle keeps its shape, so the shrunk eye is known at every phase
    eye, _ = triangle_eye(0.118, 0.61 * UI)
    middle = read_model.centre(eye)
    assert middle.margins.height_v == pytest.approx(0.118, abs=0.05e-3)
    assert middle.margins.width_s / UI == pytest.approx(0.61, abs=1e-3)
    shrunk_eye, shrunk = read_model.shrink(eye, middle)
    expected, reach = triangle_eye(60e-3, 0.50 * UI)
    print(f"shrunk to {shrunk.margins.height_v * 1e3:.3f} mV and {shrunk.margins.width_s / UI:.4f} UI, "
          f"reach {reach * 1e12:.2f} ps")
    assert shrunk.margins.height_v == pytest.approx(60e-3, abs=0.01e-3)
    assert shrunk.margins.width_s / UI == pytest.approx(0.50, abs=1e-4)
    assert shrunk.vref == pytest.approx(0.5, abs=0.01e-3)
    assert shrunk.phase == pytest.approx(100e-12, abs=0.1e-12)
    assert shrunk_eye.phase[0] == pytest.approx(100e-12 - 78.25e-12, abs=0.01e-12)
    for offset in (-20e-12, 10e-12, 30e-12):
        found = np.interp(100e-12 + offset, shrunk_eye.phase, shrunk_eye.worst_one)
        assert found == pytest.approx(np.interp(100e-12 + offset, expected.phase, expected.worst_one), abs=0.05e-3)


def test_shrink_widens_a_narrow_eye():
    eye, _ = triangle_eye(40e-3, 0.30 * UI)
    _, shrunk = read_model.shrink(eye, read_model.centre(eye))
    assert shrunk.margins.height_v == pytest.approx(60e-3, abs=0.01e-3)
    assert shrunk.margins.width_s / UI == pytest.approx(0.50, abs=1e-4)


def test_shrink_of_shut_eye_fails():
    eye, _ = triangle_eye(0.118, 0.61 * UI)
    middle = read_model.centre(eye)
    shut = read_model.Centre(middle.vref, middle.phase, dataclasses.replace(middle.margins, width_s=0.0))
    with pytest.raises(pda.PdaError):
        read_model.shrink(eye, shut)
    with pytest.raises(pda.PdaError):
        read_model.shrink(eye, middle, height=0.0)


# Strobe crossing

def test_strobe_crossing_of_single_pole():
    # An endless 1010 through one pole crosses the middle tau ln(1 + tanh(UI / 2 tau)) after each edge
    tau = 40e-12
    edges = make_edges(single_pole(tau))
    found = read_model.strobe_crossings(edges, 0)
    expected = DELAY + tau * math.log(1 + math.tanh(UI / (2 * tau)))
    print(f"strobe crossings {found['rise'] * 1e12:.2f} and {found['fall'] * 1e12:.2f} ps, "
          f"expected {expected * 1e12:.2f} ps")
    assert found["rise"] == pytest.approx(expected, abs=0.1e-12)
    assert found["fall"] == pytest.approx(expected, abs=0.1e-12)


def test_strobe_crossing_with_unequal_edges_in_both_orders():
    # Each crossing meets one rising and one falling pin, so both edges cross alike in either order
    one = read_model.strobe_crossings(make_edges(single_pole(20e-12), single_pole(40e-12)), 0)
    other = read_model.strobe_crossings(make_edges(single_pole(40e-12), single_pole(20e-12)), 0)
    equal = read_model.strobe_crossings(make_edges(single_pole(20e-12)), 0)
    assert one["rise"] == pytest.approx(one["fall"], abs=0.05e-12)
    assert other["rise"] == pytest.approx(one["rise"], abs=0.05e-12)
    assert one["rise"] - equal["rise"] > 3e-12


# Amplifier delay

def amplifier_pair(rise_delay, fall_delay):
    pad = make_edges(single_pole(20e-12))
    gain = 8.0
    time = pad.time
    level = 0.75 * 0.7

    def output(volts, shift):
        moved = np.interp(time - shift, time, volts, left=volts[0])
        return np.tanh(gain * (moved - level))

    amplifier = Edges(time, output(pad.main_rise, rise_delay), output(pad.main_fall, fall_delay),
                      output(pad.post_rise, fall_delay), output(pad.post_fall, rise_delay), pad.n)
    return pad, amplifier, level


def test_amplifier_delays_unequal_in_both_orders():
    pad, amplifier, level = amplifier_pair(12e-12, 20e-12)
    found = read_model.amplifier_delays(pad, amplifier, level)
    assert found["rise"] == pytest.approx(12e-12, abs=0.05e-12)
    assert found["fall"] == pytest.approx(20e-12, abs=0.05e-12)
    pad, amplifier, level = amplifier_pair(20e-12, 12e-12)
    found = read_model.amplifier_delays(pad, amplifier, level)
    assert found["rise"] == pytest.approx(20e-12, abs=0.05e-12)
    assert found["fall"] == pytest.approx(12e-12, abs=0.05e-12)


def test_amplifier_delay_without_crossing_fails():
    pad, amplifier, _ = amplifier_pair(12e-12, 20e-12)
    with pytest.raises(ReadModelError):
        read_model.amplifier_delays(pad, amplifier, HIGH + 0.05)


# Codes

def test_vref_code_nearest_level():
    levels = read_model.vref_levels(load("read_vref_table.json"), 0.7)
    step = levels[1] - levels[0]
    assert read_model.vref_code(levels, levels[37] + 0.4 * step) == 37
    assert read_model.vref_code(levels, levels[37] - 0.4 * step) == 37
    assert read_model.vref_code(levels, levels[37] + 0.6 * step) == 38
    assert read_model.vref_code(levels, 0.1) == 0
    assert read_model.vref_code(levels, 0.8) == 63


@pytest.mark.parametrize("name", ["read_vref_short.json", "read_vref_garbled.json"])
def test_garbled_vref_table_fails(name):
    with pytest.raises(ReadModelError):
        read_model.vref_levels(load(name), 0.7)


def test_vref_table_beyond_vddq_fails():
    levels = np.array(load("read_vref_table.json"))
    with pytest.raises(ReadModelError):
        read_model.vref_levels(levels * 1.2, 0.7)


@pytest.mark.parametrize("name", ["read_strobe_no_fall.json", "read_strobe_garbled.json"])
def test_garbled_strobe_table_fails(name):
    with pytest.raises(ReadModelError):
        read_model.strobe_delay_table(load(name))


def test_strobe_table_of_any_length():
    delays = load("read_strobe_delays.json")
    longer = {name: values + [value + 70e-12 for value in values] for name, values in delays.items()}
    assert read_model.strobe_delay_table(longer)["fall"].size == 64
    with pytest.raises(ReadModelError):
        read_model.strobe_delay_table({"rise": longer["rise"], "fall": delays["fall"]})


def test_missing_strobe_table_fails():
    with pytest.raises(ReadModelError):
        read_model.strobe_delay_table(None)


def test_delay_code_takes_the_worse_edge_in_both_orders():
    # Alone, the rising edge would take code 10 and the falling edge code 14; the worse of the two
    # is nearest at 12, in either order
    steps = np.arange(32) * 2e-12
    target = 500e-12
    tables = {"rise": target - 20e-12 + steps, "fall": target - 28e-12 + steps}
    strobe = {"rise": 0.0, "fall": 0.0}
    assert read_model.delay_code(read_model.sample_phases(strobe, tables, 0.0), target) == 12
    swapped = {"rise": tables["fall"], "fall": tables["rise"]}
    assert read_model.delay_code(read_model.sample_phases(strobe, swapped, 0.0), target) == 12
    alone = {"rise": tables["rise"], "fall": tables["rise"]}
    assert read_model.delay_code(read_model.sample_phases(strobe, alone, 0.0), target) == 10


def test_delay_code_counts_modulo_a_ui():
    delays = read_model.strobe_delay_table(load("read_strobe_delays.json"))
    strobe = {"rise": 1000e-12, "fall": 1000e-12}
    phases = read_model.sample_phases(strobe, delays, 20e-12)
    # Three UI later, rising code 10 and falling code 11 sample the same bit position
    target = phases["rise"][10] - 3 * UI
    code = read_model.delay_code(phases, target)
    assert code in (10, 11)
    assert abs(read_model.wrap(phases["rise"][code] - target)) < 2.5e-12
    assert read_model.delay_code(phases, target + UI) == code


# Error rate

def synthetic_result():
    edges = make_edges(single_pole(20e-12))
    eye = read_model.eye_of(edges, 0)
    middle = read_model.centre(eye)
    levels = read_model.vref_levels(load("read_vref_table.json"), 0.7)
    delays = read_model.strobe_delay_table(load("read_strobe_delays.json"))
    strobe = read_model.strobe_crossings(edges, 0)
    phases = read_model.sample_phases(strobe, delays, 15e-12)
    tables = {"8db": {"vref_levels": levels, "strobe_delays": delays, "sample_phases": phases}}
    return read_model.ReadModel({}, {}, {"8db": edges}, {"8db": (0, eye, middle)}, tables)


def test_error_table_best_at_the_chosen_codes():
    result = synthetic_result()
    _, eye, middle = result.eyes["8db"]
    tables = result.tables["8db"]
    rates = read_model.error_table(eye, tables["vref_levels"], tables["sample_phases"])
    chosen = read_model.vref_code(tables["vref_levels"], middle.vref), \
        read_model.delay_code(tables["sample_phases"], middle.phase)
    print(f"codes {chosen}, error rate {rates[chosen]:.3g}")
    assert rates.shape == (64, 32)
    assert rates[chosen] == rates.min()
    assert read_model.error_rate(result, *chosen) == pytest.approx(rates[chosen], rel=1e-9)
    assert rates[0, chosen[1]] == pytest.approx(0.5, rel=1e-3)


def test_error_rate_of_codes_out_of_range_fails():
    result = synthetic_result()
    with pytest.raises(ReadModelError):
        read_model.error_rate(result, 64, 0)
    with pytest.raises(ReadModelError):
        read_model.error_rate(result, 0, -1)


def test_scan_plot_writes_png(tmp_path):
    import matplotlib.image

    result = synthetic_result()
    _, _, middle = result.eyes["8db"]
    tables = result.tables["8db"]
    tables["codes"] = {"vref_code": read_model.vref_code(tables["vref_levels"], middle.vref),
                       "delay_code": read_model.delay_code(tables["sample_phases"], middle.phase)}
    path = tmp_path / "read_scan_8db_tt.png"
    read_model.plot_scan(result, "8db", "tt", path, "uncommitted tree, corner tt, from the model")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert matplotlib.image.imread(path).shape[:2] == (540, 540)

    # Drop the codes
    del tables["codes"]
    with pytest.raises(KeyError):
        read_model.plot_scan(result, "8db", "tt", tmp_path / "read_scan_none.png", "caption")
    assert not (tmp_path / "read_scan_none.png").exists()


def known_content(rates=None):
    rates = np.full((64, 32), 1e-3) if rates is None else rates
    middle = read_model.Centre(0.5071, 31.2e-12, pda.Margins(31.2e-12, 0.118, 0.03, 0.61 * UI, 0.2, 0.015, 5e-12))
    phases = {"rise": np.arange(32) * 2e-12, "fall": np.arange(32) * 2e-12 + 1e-12}
    codes = {"weight_read": 8, "vref_code": 10, "delay_code": 20}
    return read_model.errors_content("ss", 0.665, "8db", codes, np.linspace(0.33, 0.63, 64), rates, middle, phases,
                                     23.04e-9)


def test_passing_runs_reach_both_ends():
    rates = [1e-9, 1e-12, 1e-3, 0.5, 1e-7, 2e-6, 1e-30, 1e-30]
    assert read_model.passing_runs(rates) == [(0, 1), (4, 4), (6, 7)]
    assert read_model.passing_runs([0.5, 1e-3]) == []
    assert read_model.runs_text([]) == "none"


def test_errors_file_holds_the_table(tmp_path):
    rates = np.full((64, 32), 1e-3)
    rates[10, 20] = 2.5e-17
    path = tmp_path / "errors.json"
    read_model.write_errors(path, known_content(rates), "python -m bulrush.read_model --corner ss, corner ss")
    content = read_model.read_errors(path)
    assert next(iter(content)) == "generator"
    assert len(content["ber"]) == 64 and {len(row) for row in content["ber"]} == {32}
    assert content["ber"][10][20] == pytest.approx(2.5e-17)
    assert content["vref_code"] == 10 and content["delay_code"] == 20
    assert content["pda_height_mv"] == pytest.approx(118.0) and content["pda_width_ui"] == pytest.approx(0.61)
    assert content["phase_centre_ps"] == pytest.approx(31.2) and content["vref_centre_v"] == pytest.approx(0.5071)
    assert content["sample_phase_ps"]["fall"][3] == pytest.approx(7.0)
    assert content["vref_tau_ns"] == pytest.approx(23.04)


def broken_tables():
    """Tables each with one fault: a missing key, a wrong shape, a value out of range or not a number."""
    def changed(change):
        content = copy.deepcopy(known_content())
        change(content)
        return content

    return {
        "missing ber": changed(lambda content: content.pop("ber")),
        "missing tau": changed(lambda content: content.pop("vref_tau_ns")),
        "63 VREF rows": changed(lambda content: content["ber"].pop()),
        "short row": changed(lambda content: content["ber"][5].pop()),
        "63 levels": changed(lambda content: content["vref_v"].pop()),
        "no fall": changed(lambda content: content["sample_phase_ps"].pop("fall")),
        "short rise": changed(lambda content: content["sample_phase_ps"]["rise"].pop()),
        "text rate": changed(lambda content: content["ber"][3].__setitem__(4, "low")),
        "nan rate": changed(lambda content: content["ber"][3].__setitem__(4, float("nan"))),
        "rate above a half": changed(lambda content: content["ber"][3].__setitem__(4, 0.7)),
        "delay code 32": changed(lambda content: content.__setitem__("delay_code", 32)),
        "vref code 64": changed(lambda content: content.__setitem__("vref_code", 64)),
        "float code": changed(lambda content: content.__setitem__("vref_code", 10.0)),
        "shut eye": changed(lambda content: content.__setitem__("pda_height_mv", 0.0)),
    }


@pytest.mark.parametrize("fault", sorted(broken_tables()))
def test_broken_errors_table_fails(tmp_path, fault):
    content = broken_tables()[fault]
    with pytest.raises(ReadModelError):
        read_model.check_errors(content)
    path = tmp_path / "errors.json"
    path.write_text(json.dumps(content))
    with pytest.raises(ReadModelError):
        read_model.read_errors(path)
    with pytest.raises(ReadModelError):
        read_model.write_errors(tmp_path / "written.json", content)
    assert not (tmp_path / "written.json").exists()


def test_generator_names_command_tree_and_corner(monkeypatch):
    monkeypatch.setattr(read_model.caption, "tree_commit", lambda: "uncommitted")
    monkeypatch.setattr(read_model.caption, "git", lambda root, *arguments: "6319550")
    text = read_model.generator(["--corner", "ss", "--tables", "bench/logic/read_tables"], "uncommitted", "ss")
    assert text == ("python -m bulrush.read_model --corner ss --tables bench/logic/read_tables, "
                    "uncommitted tree on 6319550, corner ss")
    monkeypatch.setattr(read_model.caption, "tree_commit", lambda: "6319550")
    assert read_model.generator(["--corner", "ff"], "6319550", "ff").endswith(", commit 6319550, corner ff")
    assert "uncommitted tree" in read_model.generator(["--corner", "ff"], "5f04310", "ff")


def test_missing_or_garbled_errors_file_fails(tmp_path):
    with pytest.raises(ReadModelError):
        read_model.read_errors(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(known_content())[:-200])
    with pytest.raises(ReadModelError):
        read_model.read_errors(path)
    path.write_text("[1, 2, 3]")
    with pytest.raises(ReadModelError):
        read_model.read_errors(path)


# VREF time constant

def settling_run(path, step_tau, jump_tau, vdd=0.7, dwell=240e-9, sample=0.5e-9):
    """A settling run in wrdata form, one-code steps on step_tau and jumps on jump_tau."""
    codes = vref.SETTLE_CODES
    levels = vdd * (0.5 + 0.45 * np.arange(64) / 63)
    time = np.arange(0, len(codes) * dwell + sample / 2, sample)
    segment = np.minimum((time // dwell).astype(int), len(codes) - 1)
    volts = np.full(time.size, levels[codes[0]])
    for index in range(1, len(codes)):
        inside = segment == index
        tau = step_tau if abs(codes[index] - codes[index - 1]) == 1 else jump_tau
        start = volts[np.flatnonzero(inside)[0] - 1]
        elapsed = time[inside] - index * dwell
        volts[inside] = levels[codes[index]] + (start - levels[codes[index]]) * np.exp(-elapsed / tau)
    bits = [vdd * ((np.asarray(codes)[segment] >> bit) & 1) for bit in range(6)]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(time, volts, *bits)]
    path.write_text("time v(vref) " + " ".join(f"v(bit{bit})" for bit in range(6)) + "\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("step_tau, jump_tau", [(20e-9, 10e-9), (10e-9, 20e-9)])
def test_vref_settling_gives_the_one_code_time_constant(tmp_path, monkeypatch, step_tau, jump_tau):
    # The jumps settle at half or twice the steps' time constant, and only the steps' counts
    def run_deck(setting, folder, body, title, data):
        settling_run(folder / data, step_tau, jump_tau)
        log = corner.RunLog("")
        log.cpu_seconds = 12.0
        return log

    monkeypatch.setattr(vref, "checked", lambda setting, folder: Path(folder))
    monkeypatch.setattr(vref, "run_deck", run_deck)
    setting = Corner("tt", 0.7, 25, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    found = read_model.vref_settling(setting, tmp_path)
    print(f"one-code time constant {found['tau_s'] * 1e9:.2f} ns for steps of {step_tau * 1e9:.0f} ns")
    assert found["tau_s"] == pytest.approx(step_tau, rel=0.02)
    assert found["cpu_s"] == 12.0


def test_vref_settling_without_its_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(vref, "checked", lambda setting, folder: Path(folder))
    monkeypatch.setattr(vref, "run_deck", lambda setting, folder, body, title, data: corner.RunLog(""))
    setting = Corner("tt", 0.7, 25, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(measure.MeasureError):
        read_model.vref_settling(setting, tmp_path)


# Step records

def test_step_record_reads_pad_and_amplifier(tmp_path):
    time = np.arange(0.0, 400e-12, 1e-12)
    pad = 0.35 + 0.35 * (time > model.STEP_BIT * UI + 20e-12)
    lines = [" time v(pad) v(outp) v(outn)"]
    lines += [f" {moment:.6e} {volts:.6e} {0.4 + (volts - 0.5) / 4:.6e} {0.4 - (volts - 0.5) / 4:.6e}"
              for moment, volts in zip(time, pad)]
    path = tmp_path / "read_step.dat"
    path.write_text("\n".join(lines) + "\n")
    offsets, found_pad, amplifier = read_model.read_step(path, 60e-12, 399e-12)
    assert offsets.size == 60
    assert found_pad[0] == pytest.approx(0.35) and found_pad[-1] == pytest.approx(0.70)
    assert amplifier[-1] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("name, error", [("read_step_garbled.dat", measure.MeasureError),
                                         ("read_step_short.dat", model.SimulationError),
                                         ("read_step_no_amplifier.dat", measure.MeasureError),
                                         ("read_step_missing.dat", measure.MeasureError)])
def test_garbled_or_missing_step_record_fails(name, error):
    with pytest.raises(error):
        read_model.read_step(CASES / name, 1e-12, 100e-12)


def test_unknown_channel_fails(tmp_path):
    setting = Corner("tt", 0.7, 25, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ReadModelError):
        read_model.run(setting, tmp_path, channels=("5db",))


# Whole run, with stand-ins for the benches

def stand_in_step(setting, folder, channel, tap, start, n, vpd):
    time = np.arange(0.0, 1.2e-9, 1e-12)
    shape = single_pole(20e-12)
    moved = time - (UI if tap == "post" else 0.0)
    rising = (start == 0) == (tap == "main")
    pad = LOW + SWING * shape(moved) if rising else HIGH - SWING * shape(moved)
    amplifier = np.tanh(8.0 * (np.interp(time - 7e-12, time, pad, left=pad[0]) - 0.75 * setting.vdd))
    return time, pad, amplifier


def stand_ins(monkeypatch, broken=None):
    def step(setting, folder, channel, tap, start, n, vpd):
        if (tap, start) == broken:
            raise model.SimulationError("ngspice failed on read_step_run.sp (exit 1): Timestep too small")
        return stand_in_step(setting, folder, channel, tap, start, n, vpd)

    calibration = model.Calibration({}, {}, 30, 0, 6, 1160)
    monkeypatch.setattr(model, "calibrate", lambda setting, folder, label, workers: calibration)
    monkeypatch.setattr(read_model, "bias_operating_point", lambda setting, folder, trim: {"vpd": 0.48})
    monkeypatch.setattr(read_model, "run_step", step)
    monkeypatch.setattr(vref, "table", lambda setting, folder: load("read_vref_table.json"))
    monkeypatch.setattr(read_model, "vref_settling", lambda setting, folder: {"tau_s": 17.7e-9, "cpu_s": 1.0})
    monkeypatch.setattr(rx_delay, "strobe_delays", lambda setting, folder: load("read_strobe_delays.json"))


def test_run_on_stand_ins(tmp_path, monkeypatch):
    stand_ins(monkeypatch)
    setting = Corner("tt", 0.7, 25, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    result = read_model.run(setting, tmp_path)
    codes = result.codes
    print(f"codes {codes}")
    assert set(codes) == {"zq_code", "trim", "weight_read", "vref_code", "delay_code"}
    assert result.figures["amp_delay_rise_ps"] == pytest.approx(7.0, abs=0.05)
    assert result.figures["vref_centre_v"] == pytest.approx(MIDDLE, abs=0.2e-3)
    assert abs(result.figures["sample_error_rise_ps"]) < 2.5 and abs(result.figures["sample_error_fall_ps"]) < 2.5
    assert result.figures["delay_error_ui"] * UI * 1e12 == pytest.approx(
        max(abs(result.figures["sample_error_rise_ps"]), abs(result.figures["sample_error_fall_ps"])))
    assert read_model.failures(result.figures) == []
    content = read_model.read_errors(tmp_path / "read_errors_8db.json")
    assert content == result.tables["8db"]["errors"]
    assert "generator" not in content
    assert content["vref_code"] == codes["vref_code"] and content["delay_code"] == codes["delay_code"]
    assert content["vref_tau_ns"] == pytest.approx(17.7)
    assert content["vref_centre_v"] == pytest.approx(result.figures["vref_centre_v"], abs=1e-5)
    rate = read_model.error_rate(result, codes["vref_code"], codes["delay_code"])
    assert content["ber"][codes["vref_code"]][codes["delay_code"]] == pytest.approx(rate, rel=1e-2)
    assert result.calibration.zq_code == 30
    assert "shrunk" not in result.tables["8db"]


def test_run_at_ss_shrinks_the_eye(tmp_path, monkeypatch):
    stand_ins(monkeypatch)
    setting = Corner("ss", 0.665, 125, 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    result = read_model.run(setting, tmp_path, channels=("8db", "3db"))
    shrunk = read_model.read_errors(tmp_path / "read_errors_8db_shrunk.json")
    print(f"shrunk eye {shrunk['pda_height_mv']} mV, {shrunk['pda_width_ui']} UI")
    assert shrunk == result.tables["8db"]["shrunk"]
    assert shrunk["pda_height_mv"] == pytest.approx(60.0, abs=0.01)
    assert shrunk["pda_width_ui"] == pytest.approx(0.50, abs=1e-4)
    assert "shrunk" not in result.tables["3db"]
    written = read_model.write_tables(result, tmp_path / "committed", "python -m bulrush.read_model, corner ss")
    assert sorted(path.name for path in written) == ["read_errors_ss_3db.json", "read_errors_ss_8db.json",
                                                     "read_errors_ss_8db_shrunk.json"]
    copy = read_model.read_errors(tmp_path / "committed/read_errors_ss_8db_shrunk.json")
    assert copy.pop("generator") == "python -m bulrush.read_model, corner ss"
    assert copy == shrunk


def test_failures_name_each_missed_limit():
    figures = {"delay_error_ui": 0.05, "vref_error_pct": 4.0, "delay_error_3db_ui": 0.05, "vref_error_3db_pct": 4.0}
    assert read_model.failures(figures) == []
    assert read_model.failures({**figures, "delay_error_ui": 0.16}) == ["delay_error_ui 0.160 is above 0.1"]
    assert read_model.failures({**figures, "vref_error_3db_pct": 12.0}) == ["vref_error_3db_pct 12.00 is above 10.0"]


@pytest.mark.parametrize("broken", [("main", 0), ("post", 1)])
def test_failing_step_run_reaches_the_caller(tmp_path, monkeypatch, broken):
    stand_ins(monkeypatch, broken)
    setting = Corner("tt", 0.7, 25, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(model.SimulationError, match="Timestep too small"):
        read_model.run(setting, tmp_path)
