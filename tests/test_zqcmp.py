"""ZQ comparator bench and model comparator tests"""

import dataclasses
import json
from pathlib import Path

import pytest

from bulrush import comparators as cmp
from bulrush import corner, zqcmp
from bulrush.measure import MeasureError
from bulrush.zqcmp import ComparatorError, Decision

CASES = Path(__file__).parent / "cases"
VDD = 0.7


@pytest.fixture(scope="module")
def records():
    print("loading the decision records")
    plan = json.loads((CASES / "zqcmp_records.json").read_text())
    return {name: [Decision(int(swap), value * 1e-3, out, delay * 1e-12) for swap, value, out, delay in rows]
            for name, rows in plan["sets"].items()}


@pytest.fixture(scope="module")
def linear():
    return cmp.load_tables(CASES / "comparator_linear.json")


def mv(pair):
    return tuple(value * 1e3 for value in pair)


# Offset and smallest input from decision records

def test_clean_threshold(records):
    # Highest below -0.2 mV, lowest above 0.1 mV
    offset, smallest = mv(zqcmp.threshold(records["clean"], VDD))
    assert offset == pytest.approx(-0.05)
    assert smallest == pytest.approx(0.15)


def test_swap_inverts_out(records):
    # The same decisions with swap high have out inverted, and give the same threshold
    offset, smallest = mv(zqcmp.threshold(records["swapped_clean"], VDD))
    assert offset == pytest.approx(-0.05)
    assert smallest == pytest.approx(0.15)
    unswapped = [dataclasses.replace(decision, swap=0) for decision in records["swapped_clean"]]
    with pytest.raises(ComparatorError):
        zqcmp.threshold(unswapped, VDD)


def test_out_between_the_rails_widens_the_band(records):
    offset, smallest = mv(zqcmp.threshold(records["unresolved"], VDD))
    assert offset == pytest.approx(0.05)
    assert smallest == pytest.approx(0.25)


def test_wrong_decisions_widen_the_band(records):
    # Above at -0.4 mV and below at 0.25 mV leave only -1 mV and 0.5 mV as clean ends
    offset, smallest = mv(zqcmp.threshold(records["memory"], VDD))
    assert offset == pytest.approx(-0.25)
    assert smallest == pytest.approx(0.75)


@pytest.mark.parametrize("name", ["all_above", "both_ways"])
def test_no_threshold_fails(records, name):
    with pytest.raises(ComparatorError):
        zqcmp.threshold(records[name], VDD)


def test_no_records_fail():
    with pytest.raises(ComparatorError):
        zqcmp.threshold([], VDD)


@pytest.mark.parametrize("name, straight, swapped", [("straight_wider", 0.25, 0.15), ("swapped_wider", 0.15, 0.25)])
def test_smallest_input_is_the_worse_swap(records, name, straight, swapped):
    found = zqcmp.figures(records[name], VDD)
    print(found)
    assert found["min_input_straight_mv"] == pytest.approx(straight)
    assert found["min_input_swapped_mv"] == pytest.approx(swapped)
    assert found["min_input_mv"] == pytest.approx(0.25)


# Waveforms of the deck

def test_known_waveforms():
    found = zqcmp.figures(zqcmp.read_decisions(CASES / "zqcmp_known.dat", VDD), VDD)
    print(found)
    assert found["offset_mv"] == pytest.approx(-0.21875, abs=1e-6)
    assert found["offset_swapped_mv"] == pytest.approx(0.4, abs=1e-6)
    assert found["offset_mean_mv"] == pytest.approx(0.090625, abs=1e-6)
    assert found["min_input_straight_mv"] == pytest.approx(0.03125, abs=1e-6)
    assert found["min_input_mv"] == pytest.approx(0.1, abs=1e-6)
    assert found["decision_ps"] == pytest.approx(300.0, abs=0.1)


def test_known_waveform_decisions():
    decisions = zqcmp.read_decisions(CASES / "zqcmp_known.dat", VDD)
    assert len(decisions) == 2 * zqcmp.DECISIONS
    first = decisions[0]
    assert first.swap == 0 and first.input_v == pytest.approx(0.0, abs=1e-9) and zqcmp.says_above(first, VDD)
    swapped = decisions[zqcmp.DECISIONS + 1]
    assert swapped.swap == 1 and swapped.input_v == pytest.approx(16e-3) and swapped.out_v == pytest.approx(0.0)
    assert zqcmp.says_above(swapped, VDD)


@pytest.mark.parametrize("name, error", [("zqcmp_truncated.dat", ComparatorError), ("zqcmp_short.dat", ComparatorError),
                                         ("zqcmp_garbled.dat", MeasureError), ("zqcmp_missing.dat", MeasureError)])
def test_bad_waveforms_fail(name, error):
    with pytest.raises(error):
        zqcmp.read_decisions(CASES / name, VDD)


def test_netlist_without_comparator_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt bq_slice pug pdg pad vddq vss\n.ends\n")
    setting = corner.Corner("tt", 0.7, 25, 1.0, header, netlist, tmp_path)
    with pytest.raises(ComparatorError, match="bq_zqcmp"):
        zqcmp.measure(setting, tmp_path / "run")


# Model comparator from the bench figures

@pytest.mark.parametrize("swap", [False, True])
def test_measured_decision_both_polarities(swap):
    thresholds = (2e-3, -3e-3)
    threshold = thresholds[1 if swap else 0]
    above, below = VDD / 2 + threshold + 1e-3, VDD / 2 + threshold - 1e-3
    assert cmp.measured_decision(above, VDD, swap, thresholds, 0.5e-3) == (not swap)
    assert cmp.measured_decision(below, VDD, swap, thresholds, 0.5e-3) == swap


@pytest.mark.parametrize("swap", [False, True])
def test_unresolved_band_decides_the_wrong_way(swap):
    thresholds = (2e-3, -3e-3)
    threshold = thresholds[1 if swap else 0]
    just_above, just_below = VDD / 2 + threshold + 0.3e-3, VDD / 2 + threshold - 0.3e-3
    assert cmp.measured_decision(just_above, VDD, swap, thresholds, 0.5e-3) == swap
    assert cmp.measured_decision(just_below, VDD, swap, thresholds, 0.5e-3) == (not swap)

    # Without a band the same pins are decided the right way
    assert cmp.measured_decision(just_above, VDD, swap, thresholds, 0.0) == (not swap)
    assert cmp.measured_decision(just_below, VDD, swap, thresholds, 0.0) == swap


def test_thresholds_follow_the_swap():
    # A pin 1 mV above VDDQ/2 is above the straight threshold and below the swapped one
    pin = VDD / 2 + 1e-3
    assert cmp.measured_decision(pin, VDD, False, (0.0, 2e-3), 0.0)
    assert cmp.measured_decision(pin, VDD, True, (0.0, 2e-3), 0.0)
    assert not cmp.measured_decision(pin, VDD, True, (2e-3, 0.0), 0.0)


def test_stated_offset_matches_measured_thresholds(linear):
    # A stated offset o is a threshold of -o straight and +o swapped
    stated = cmp.Comparators(linear, zq_offset_mv=3.0)
    measured = cmp.Comparators(linear, zq_threshold_mv=(-3.0, 3.0))
    for code in range(15, 26):
        for swap in (0, 1):
            assert stated.zq_out(code, True, swap, 0) == measured.zq_out(code, True, swap, 0)


def test_model_comparator_with_a_band(linear):
    # Code 20 with the half slice is 19.5 slices, 5.8 mV below VDDQ/2 at the 20-slice balance
    volts = cmp.pin_voltage(linear, cmp.leg_slices(20, True), 50.0)
    below_mv = (VDD / 2 - volts) * 1e3
    print(f"code 20 at {below_mv:.3f} mV below VDDQ/2")
    assert not cmp.Comparators(linear, zq_threshold_mv=(0.0, 0.0)).zq_out(20, True, 0, 0)
    assert cmp.Comparators(linear, zq_threshold_mv=(0.0, 0.0), zq_min_input_mv=below_mv + 0.1).zq_out(20, True, 0, 0)
    assert not cmp.Comparators(linear, zq_threshold_mv=(0.0, 0.0), zq_min_input_mv=below_mv - 0.1).zq_out(20, True, 0, 0)


@pytest.mark.parametrize("arguments", [{"zq_threshold_mv": (1.0,)}, {"zq_threshold_mv": (1.0, float("nan"))},
                                       {"zq_threshold_mv": "1,2"}, {"zq_threshold_mv": (1.0, 2.0), "zq_offset_mv": 3.0},
                                       {"zq_min_input_mv": -0.1}, {"zq_min_input_mv": float("inf")}])
def test_bad_comparator_figures_fail(linear, arguments):
    with pytest.raises(ValueError):
        cmp.Comparators(linear, **arguments)
