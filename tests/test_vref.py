"""VREF generator bench tests"""

from pathlib import Path

import numpy as np
import pytest

from bulrush import corner, vref
from bulrush.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
STEP = 0.45 * VDD / 63
DWELL = 240e-9


def ideal_table():
    return VDD * (0.5 + 0.45 * np.arange(64) / 63)


def settling_file(path, taus, dwell=DWELL, codes=vref.SETTLE_CODES, sample=0.5e-9):
    """A settling run in wrdata form: each code change settles on one time constant from taus."""
    print(f"writing a settling run with time constants {[round(tau * 1e9, 2) for tau in taus]} ns")
    levels = ideal_table()
    time = np.arange(0, len(codes) * dwell + sample / 2, sample)
    segment = np.minimum((time // dwell).astype(int), len(codes) - 1)
    volts = np.full(time.size, levels[codes[0]])
    for index in range(1, len(codes)):
        inside = segment == index
        start = levels[codes[index - 1]] if index == 1 else volts[np.flatnonzero(inside)[0] - 1]
        elapsed = time[inside] - index * dwell
        volts[inside] = levels[codes[index]] + (start - levels[codes[index]]) * np.exp(-elapsed / taus[index - 1])
    bits = [VDD * ((np.asarray(codes)[segment] >> bit) & 1) for bit in range(6)]
    with open(path, "w") as handle:
        handle.write("time v(vref) " + " ".join(f"v(bit{bit})" for bit in range(6)) + "\n")
        for row in zip(time, volts, *bits):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


# Table

def test_ideal_table_figures():
    result = vref.table_figures(vref.read_table(CASES / "vref_table_ideal.dat"), VDD)
    assert result["ratio_min"] == pytest.approx(0.50)
    assert result["ratio_max"] == pytest.approx(0.95)
    assert result["step_max_mv"] == pytest.approx(5.0, abs=1e-6)
    assert result["step_min_mv"] == pytest.approx(5.0, abs=1e-6)
    assert result["monotonic"] == 1
    assert vref.misses({**result, "ripple_mv": 1.0}, VDD) == []


def test_falling_table_is_caught():
    result = vref.table_figures(vref.read_table(CASES / "vref_table_falls.dat"), VDD)
    assert result["monotonic"] == 0
    assert result["step_min_code"] == 40
    assert result["step_min_mv"] == pytest.approx(-5.0, abs=1e-6)
    assert any("falls at code 40" in line for line in vref.misses(result, VDD))


@pytest.mark.parametrize("wide", [3, 55])
def test_widest_and_narrowest_step_in_both_orders(wide):
    table = ideal_table()
    narrow = 60 if wide < 30 else 2
    table[wide + 1:] += 0.6e-3
    table[narrow + 1:] -= 1.2e-3
    result = vref.table_figures(table, VDD)
    assert result["step_max_code"] == wide
    assert result["step_max_mv"] == pytest.approx(5.6, abs=1e-6)
    assert result["step_min_code"] == narrow
    assert result["step_min_mv"] == pytest.approx(3.8, abs=1e-6)
    assert any(line.startswith("step_max_mv") for line in vref.misses(result, VDD))


def test_range_off_by_more_than_half_a_step_fails():
    table = ideal_table()
    shifted = vref.table_figures(table + 0.6 * STEP, VDD)
    assert any("code 0" in line for line in vref.misses(shifted, VDD))
    narrow = vref.table_figures(table[0] + (table - table[0]) * 0.98, VDD)
    assert any("code 63" in line for line in vref.misses(narrow, VDD))
    assert not any("code 0" in line for line in vref.misses(narrow, VDD))


@pytest.mark.parametrize("name", ["vref_table_short.dat", "vref_table_garbled.dat", "vref_table_nan.dat",
                                  "vref_table_missing.dat"])
def test_bad_table_fails(name):
    with pytest.raises(MeasureError):
        vref.read_table(CASES / name)


# Settling

def test_settling_known_time_constants(tmp_path):
    taus = [20e-9, 21e-9, 22e-9, 19e-9, 19.5e-9, 15e-9, 14e-9, 14.5e-9, 21.5e-9]
    changes = vref.read_settling(settling_file(tmp_path / "settle.dat", taus), VDD)
    assert [(change.start, change.end) for change in changes] == list(zip(vref.SETTLE_CODES, vref.SETTLE_CODES[1:]))
    for change, tau in zip(changes, taus):
        assert change.tau_s == pytest.approx(tau, rel=0.03)
    result = vref.settling_figures(changes)
    assert result["tau_step_ns"] == pytest.approx(21.0, rel=0.03)
    assert (result["tau_step_from_code"], result["tau_step_to_code"]) == (1, 0)
    assert result["tau_jump_ns"] == pytest.approx(22.0, rel=0.03)
    # 0 to 32 needs ln(32 steps / half a step) = ln 64 time constants
    assert result["settle_jump_ns"] == pytest.approx(22.0 * np.log(64), rel=0.03)
    assert result["tau_step_word_clocks"] == pytest.approx(21.0 / 1.25, rel=0.03)


@pytest.mark.parametrize("slow", [0, 7])
def test_slowest_step_in_both_orders(tmp_path, slow):
    taus = [10e-9] * 9
    taus[slow] = 18e-9
    result = vref.settling_figures(vref.read_settling(settling_file(tmp_path / "settle.dat", taus), VDD))
    assert result["tau_step_ns"] == pytest.approx(18.0, rel=0.03)
    assert result["tau_step_from_code"] == vref.SETTLE_CODES[slow]
    assert result["tau_jump_ns"] == pytest.approx(10.0, rel=0.03)


@pytest.mark.parametrize("slow", [2, 8])
def test_slowest_jump_in_both_orders(tmp_path, slow):
    taus = [10e-9] * 9
    taus[slow] = 16e-9
    result = vref.settling_figures(vref.read_settling(settling_file(tmp_path / "settle.dat", taus), VDD))
    assert result["tau_jump_ns"] == pytest.approx(16.0, rel=0.03)
    assert result["tau_step_ns"] == pytest.approx(10.0, rel=0.03)


def test_unsettled_segment_fails(tmp_path):
    taus = [10e-9] * 9
    taus[5] = 80e-9
    with pytest.raises(MeasureError, match="still moves"):
        vref.read_settling(settling_file(tmp_path / "settle.dat", taus), VDD)


def test_short_or_wrong_walk_fails(tmp_path):
    with pytest.raises(MeasureError, match="walked codes"):
        vref.read_settling(settling_file(tmp_path / "short.dat", [10e-9] * 8, codes=vref.SETTLE_CODES[:9]), VDD)
    swapped = (0, 1, 0, 32, 33, 32, 63, 62, 63, 32)
    with pytest.raises(MeasureError, match="walked codes"):
        vref.read_settling(settling_file(tmp_path / "swapped.dat", [10e-9] * 9, codes=swapped), VDD)


def test_garbled_or_missing_settling_fails(tmp_path):
    path = settling_file(tmp_path / "settle.dat", [10e-9] * 9)
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        vref.read_settling(path, VDD)
    with pytest.raises(MeasureError):
        vref.read_settling(tmp_path / "absent.dat", VDD)


# Ripple

def test_ripple_known_answer():
    time = np.arange(0, 3 * vref.PATTERN_PERIOD + 1e-12, 2e-12)
    wave = 0.525 + 0.8e-3 * np.sin(2 * np.pi * time / (vref.PATTERN_PERIOD / 5))
    wave += 0.3e-3 * (time > 2 * vref.PATTERN_PERIOD)
    result = vref.ripple(time, wave)
    assert result["ripple_mv"] == pytest.approx(1.6, rel=1e-3)
    assert result["ripple_drift_mv"] == pytest.approx(0.3, abs=0.01)
    assert result["ripple_mean_v"] == pytest.approx(0.5253, abs=1e-5)
    assert vref.misses({"ratio_min": 0.5, "ratio_max": 0.95, "monotonic": 1, "ripple_mv": 2.4}, VDD) != []


def test_ripple_reads_the_last_period_only():
    time = np.arange(0, 3 * vref.PATTERN_PERIOD + 1e-12, 2e-12)
    wave = np.full(time.size, 0.525)
    wave[time < vref.PATTERN_PERIOD] += 5e-3
    assert vref.ripple(time, wave)["ripple_mv"] == pytest.approx(0.0, abs=1e-9)
    wave[time > 2.5 * vref.PATTERN_PERIOD] += 1e-3
    assert vref.ripple(time, wave)["ripple_mv"] == pytest.approx(1.0, rel=1e-6)


def test_short_ripple_run_fails():
    time = np.arange(0, 2.5 * vref.PATTERN_PERIOD, 2e-12)
    with pytest.raises(MeasureError, match="ends at"):
        vref.ripple(time, np.full(time.size, 0.5))
    with pytest.raises(MeasureError):
        vref.read_ripple(CASES / "vref_ripple_missing.dat")


# Runs and the command

def test_netlist_without_the_generator_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bq_rx_amp inp inn outp outn vdd vss\n.ends\n.subckt bq_slicer a b\n.ends\n")
    setting = corner.Corner("tt", VDD, 25, 1.0, tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(vref.VrefError, match="bq_vref"):
        vref.table(setting, tmp_path / "run")


def test_decode_takes_code0_as_the_lowest_bit():
    bits = [np.array([VDD, 0.0]), np.array([0.0, 0.0]), np.array([0.0, 0.0]),
            np.array([0.0, 0.0]), np.array([0.0, 0.0]), np.array([VDD, VDD])]
    assert list(vref.decode(None, bits, VDD)) == [33, 32]


@pytest.mark.parametrize("ripple_mv, code", [(1.2, 0), (2.3, 1)])
def test_main_exits_non_zero_on_a_missed_limit(monkeypatch, tmp_path, ripple_mv, code):
    figures = {**vref.table_figures(ideal_table(), VDD), "tau_step_ns": 20.0, "ripple_mv": ripple_mv}
    monkeypatch.setattr(vref, "measure", lambda setting, folder: dict(figures))
    assert vref.main(["--corner", "tt", "--folder", str(tmp_path)]) == code


def test_main_exits_non_zero_on_a_failed_run(monkeypatch, tmp_path):
    def failing(setting, folder):
        raise MeasureError("the ripple run ends at 12.000 ns, not 29.766 ns")
    monkeypatch.setattr(vref, "measure", failing)
    assert vref.main(["--corner", "tt", "--folder", str(tmp_path)]) == 1
