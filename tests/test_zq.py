"""ZQ bench tests"""

from pathlib import Path

import pytest

from bulrush import comparators as cmp
from bulrush import training, zq
from bulrush.corner import SimulationError
from bulrush.zq import LegDecision, ZqError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
SLICE_OHM = 1000.0


@pytest.fixture(scope="module")
def linear():
    return cmp.load_tables(CASES / "comparator_linear.json")


# Leg deck measures

def test_leg_log_known_answer():
    decisions = zq.read_legs((CASES / "zq_leg_ok.log").read_text(), 30, VDD)
    assert [(decision.code, decision.swap) for decision in decisions] == [(29, 0), (29, 1), (30, 0), (30, 1), (31, 0), (31, 1)]
    assert [decision.out_high for decision in decisions] == [False, True, False, True, True, False]
    assert decisions[2].pin_v == pytest.approx(0.3465175)
    assert decisions[3].ref_v == pytest.approx(0.3500013)


@pytest.mark.parametrize("name, error", [("zq_leg_between.log", ZqError), ("zq_leg_missing.log", SimulationError),
                                         ("zq_leg_failed.log", SimulationError), ("zq_leg_garbled.log", ZqError)])
def test_bad_leg_log_fails(name, error):
    with pytest.raises(error):
        zq.read_legs((CASES / name).read_text(), 30, VDD)


# Transistor decisions against the model comparator

def legs(linear, resistor_ohm, code, flip=None):
    """Decisions of an ideal leg on the linear slice table, with one (code, swap) turned the wrong way."""
    found = []
    for step in (-1, 0, 1):
        volts = cmp.pin_voltage(linear, cmp.leg_slices(code + step, True), resistor_ohm)
        for swap in (0, 1):
            high = (volts > VDD / 2) != bool(swap)
            if flip == (code + step, swap):
                high = not high
            found.append(LegDecision(code + step, swap, volts, VDD / 2, high))
    return found


def test_agreeing_legs_pass(linear, capsys):
    # Balance at 30.3 slices, so codes 29 to 31 with the half slice sit at -10.7, -4.7 and +1.2 mV from VDDQ/2
    resistor_ohm = SLICE_OHM / 30.3
    comparator = cmp.Comparators(linear, resistor_ohm=resistor_ohm, zq_threshold_mv=(0.0, 0.0), zq_min_input_mv=0.06)
    assert zq.check_legs(legs(linear, resistor_ohm, 30), comparator) == 6
    assert capsys.readouterr().out.count("agrees") == 6


@pytest.mark.parametrize("flip", [(29, 0), (31, 1)])
def test_one_disagreement_fails(linear, flip):
    resistor_ohm = SLICE_OHM / 30.3
    comparator = cmp.Comparators(linear, resistor_ohm=resistor_ohm, zq_threshold_mv=(0.0, 0.0), zq_min_input_mv=0.06)
    with pytest.raises(ZqError, match="1 of 6"):
        zq.check_legs(legs(linear, resistor_ohm, 30, flip), comparator)


def test_threshold_moves_the_model_decision(linear):
    # A 1.5 mV straight threshold puts code 31, 1.2 mV above VDDQ/2, below it
    resistor_ohm = SLICE_OHM / 30.3
    comparator = cmp.Comparators(linear, resistor_ohm=resistor_ohm, zq_threshold_mv=(1.5, 0.0))
    with pytest.raises(ZqError, match="1 of 6"):
        zq.check_legs(legs(linear, resistor_ohm, 30), comparator)


def test_decisions_inside_the_band_are_not_compared(linear, capsys):
    # A 5 mV band holds codes 30 and 31, where the model goes the wrong way
    resistor_ohm = SLICE_OHM / 30.3
    comparator = cmp.Comparators(linear, resistor_ohm=resistor_ohm, zq_threshold_mv=(0.0, 0.0), zq_min_input_mv=5.0)
    assert zq.check_legs(legs(linear, resistor_ohm, 30), comparator) == 2
    assert capsys.readouterr().out.count("not compared") == 4


def test_codes_at_the_ends_are_refused(tmp_path):
    with pytest.raises(ZqError):
        zq.run_legs(None, tmp_path, 48)
    with pytest.raises(ZqError):
        zq.run_legs(None, tmp_path, 1)


# Bring-up in Icarus with the bench figures

def test_bring_up_with_measured_thresholds(linear, tmp_path):
    # The same 8.7 mV threshold straight and swapped is not cancelled: balance moves from 30.3 to
    # 31.84 slices, and both searches return 32
    outcome = training.bring_up(linear, tmp_path, resistor_ohm=SLICE_OHM / 30.3, zq_threshold_mv=(8.7, 8.7),
                                zq_min_input_mv=0.06)
    assert outcome["ready"] and not outcome["fail"]
    assert outcome["zq_code"] == 32


# Leg and driver side by side, with stand-ins for the decks

@pytest.mark.parametrize("broken", ["leg", "driver"])
def test_failing_leg_or_driver_run_reaches_the_caller(linear, tmp_path, monkeypatch, broken):
    from bulrush import model

    def deck(setting, folder, *arguments):
        if folder.name == broken:
            raise SimulationError(f"ngspice failed on {folder.name} (exit 1): Timestep too small")
        return [], 1.0

    figures = {"offset_mv": 0.0, "offset_swapped_mv": 0.0, "min_input_mv": 0.06, "decision_ps": 80.0}
    monkeypatch.setattr(model, "calibrate", lambda *arguments: model.Calibration(linear, figures, 30, 0, 10, 1160))
    monkeypatch.setattr(zq, "run_legs", deck)
    monkeypatch.setattr(zq, "driver_at", deck)
    with pytest.raises(SimulationError, match=f"{broken} .*Timestep too small"):
        zq.calibrate(None, tmp_path)
