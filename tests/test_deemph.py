"""De-emphasis measurement"""

import math
import shutil
from pathlib import Path

import pytest

from bulrush import corner, deemph
from bulrush.deemph import DeemphError

CASES = Path(__file__).parent / "cases"

# Levels of one after a zero, one after a one, zero after a one and zero after a zero
KNOWN = {"full_high": 0.60, "deemph_high": 0.55, "full_low": 0.30, "deemph_low": 0.35, "vpd": 0.45}


def read(name, last_weight):
    return deemph.parse_levels((CASES / name).read_text(), last_weight)


def test_known_levels():
    # A 0.3 V full swing over a 0.2 V de-emphasised swing is 20 log10(1.5)
    assert deemph.decibels(KNOWN) == pytest.approx(3.5218, abs=1e-4)


def test_full_and_deemphasised_swapped():
    swapped = {**KNOWN, "full_high": 0.55, "deemph_high": 0.60, "full_low": 0.35, "deemph_low": 0.30}
    assert deemph.decibels(swapped) == pytest.approx(-3.5218, abs=1e-4)


@pytest.mark.parametrize("levels", [
    {**KNOWN, "full_high": 0.30, "full_low": 0.60},
    {**KNOWN, "deemph_high": 0.35, "deemph_low": 0.55},
    {**KNOWN, "deemph_high": 0.35},
])
def test_swing_not_positive_fails(levels):
    with pytest.raises(DeemphError, match="not positive"):
        deemph.decibels(levels)


def test_linear_slices_give_ideal_decibels():
    # Linear 1500 ohm slices at n = 40 into 50 ohm to VDDQ
    found = read("deemph_linear.log", 13)
    assert found[0]["full_high"] == pytest.approx(0.665)
    assert found[0]["full_low"] == pytest.approx(0.285)
    rows = deemph.sweep(found, 13)
    for weight, applied, value in rows:
        assert applied == min(weight, 13)
        assert value == pytest.approx(deemph.ideal_decibels(40, applied), abs=2e-4)
    figures = deemph.summary([value for _, _, value in rows])
    assert figures["min_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["max_db"] == pytest.approx(20 * math.log10(40 / 14), abs=2e-4)
    assert figures["weight_6db"] == 10
    assert figures["max_step_db"] == pytest.approx(20 * math.log10(22 / 20), abs=2e-4)


def test_clamped_weights_repeat():
    # n = 22 clamps at 7, so weights 8 to 15 repeat weight 7 and add no step
    found = read("deemph_clamped.log", 7)
    rows = deemph.sweep(found, 7)
    assert [applied for _, applied, _ in rows] == list(range(8)) + [7] * 8
    assert len({value for _, _, value in rows[7:]}) == 1
    figures = deemph.summary([value for _, _, value in rows])
    assert figures["max_db"] == pytest.approx(20 * math.log10(22 / 8), abs=2e-4)
    assert figures["weight_6db"] == 6


def test_sweep_needs_every_applied_weight():
    found = read("deemph_clamped.log", 7)
    with pytest.raises(DeemphError, match="weight 8"):
        deemph.sweep(found, 8)


@pytest.mark.parametrize("values", [
    [0.0, 2.5, 3.5, 4.5, 5.5, 6.1],
    [0.0, 1.0, 2.0, 3.0, 3.5, 6.0],
])
def test_worst_step_in_either_place(values):
    assert deemph.summary(values)["max_step_db"] == pytest.approx(2.5)


@pytest.mark.parametrize("values", [[0.0, 3.0, 6.5, 6.2], [0.0, 3.0, 6.2, 6.5]])
def test_largest_decibels_in_either_place(values):
    assert deemph.summary(values)["max_db"] == pytest.approx(6.5)


def test_step_stops_at_first_weight_at_target():
    values = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 5.99, 6.0, 9.5, 9.6]
    figures = deemph.summary(values)
    assert figures["weight_6db"] == 7
    assert figures["max_step_db"] == pytest.approx(1.0)
    assert figures["max_db"] == pytest.approx(9.6)


def test_short_range_steps_over_every_weight():
    values = [0.0, 0.5, 1.0, 3.5, 4.0]
    figures = deemph.summary(values)
    assert "weight_6db" not in figures
    assert figures["max_step_db"] == pytest.approx(2.5)
    assert figures["max_db"] == pytest.approx(4.0)


def test_min_db_is_the_magnitude_at_weight_zero():
    assert deemph.summary([-0.2, 3.0, 6.0])["min_db"] == pytest.approx(0.2)
    assert deemph.summary([0.05, 3.0, 6.0])["min_db"] == pytest.approx(0.05)


@pytest.mark.parametrize("name, match", [
    ("deemph_missing.log", "missing for \\[6\\]"),
    ("deemph_garbled.log", "garbled"),
    ("deemph_unfinished.log", "did not finish"),
])
def test_bad_log_fails(name, match):
    with pytest.raises(DeemphError, match=match):
        read(name, 13)


@pytest.mark.parametrize("text", [
    "",
    "deemph: done\n",
    "weight 0 0.6 0.6 0.3 0.3 0.45\nweight 0 0.6 0.6 0.3 0.3 0.45\ndeemph: done\n",
    "weight 0.5 0.6 0.6 0.3 0.3 0.45\ndeemph: done\n",
    "weight 0 0.6 nan 0.3 0.3 0.45\ndeemph: done\n",
])
def test_empty_or_odd_log_fails(text):
    with pytest.raises(DeemphError):
        deemph.parse_levels(text, 0)


@pytest.mark.parametrize("code, clamp", [(0, 0), (49, 10), (30, 16), (30, -1), (10, 11)])
def test_codes_out_of_range_fail(code, clamp):
    with pytest.raises(DeemphError):
        deemph.check_codes(code, clamp)


def test_deck_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    setting = corner.CORNERS["tt"]
    header = tmp_path / "header.sp"
    header.write_text(f".include {corner.PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm\n.temp {setting['temp']}\n"
                      f".param vdd={setting['vdd']}\n.param rspread={setting['rspread']}\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("\n".join((corner.ROOT / path).read_text() for path in deemph.CELLS))
    hand = corner.Corner("tt", setting["vdd"], setting["temp"], setting["rspread"], header, netlist, tmp_path)

    # Two weights at code 30, the pad at VDDQ when high and near VDDQ/2 when low
    found, _ = deemph.run_deck(hand, tmp_path / "deck", 30, 0, 1)
    assert found[0]["full_high"] == pytest.approx(0.7, abs=2e-3)
    assert found[0]["full_low"] == pytest.approx(0.35, abs=0.02)
    assert abs(deemph.decibels(found[0])) < 0.01
    assert 0.45 < deemph.decibels(found[1]) < 0.62
