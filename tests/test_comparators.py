"""Model comparators against a resistor slice"""

from pathlib import Path

import pytest

from bulrush import comparators as cmp

CASES = Path(__file__).parent / "cases"
SLICE_OHM = 1000.0
VDDQ = 0.7


@pytest.fixture(scope="module")
def linear():
    print("loading the resistor slice table")
    return cmp.load_tables(CASES / "comparator_linear.json")


def divider(slices, resistor_ohm):
    return VDDQ * slices * resistor_ohm / (SLICE_OHM + slices * resistor_ohm)


@pytest.mark.parametrize("code, half, resistor_ohm", [(20, True, 50.0), (12, False, 50.0), (33, True, 25.0),
                                                      (7, False, 100.0), (1, True, 50.0)])
def test_pin_voltage_of_a_resistor_leg(linear, code, half, resistor_ohm):
    slices = code - 0.5 if half else code
    expected = divider(slices, resistor_ohm)
    volts = cmp.pin_voltage(linear, cmp.leg_slices(code, half), resistor_ohm)
    print(f"code {code} half {half} R {resistor_ohm}: {volts:.6f} V, closed form {expected:.6f} V")
    assert volts == pytest.approx(expected, rel=1e-9)


def test_codes_above_48_give_48_slices(linear):
    assert cmp.leg_slices(63, False) == 48
    assert cmp.leg_slices(63, True) == 47.5
    assert cmp.leg_slices(0, True) == 0
    assert cmp.pin_voltage(linear, cmp.leg_slices(55, True), 50.0) == pytest.approx(divider(47.5, 50.0), rel=1e-9)


def test_open_pin_rises_to_vddq(linear):
    volts = cmp.pin_voltage(linear, 1.5, None)
    print(f"open pin at 1.5 slices: {volts:.4f} V")
    assert volts == pytest.approx(VDDQ, abs=1e-9)
    assert cmp.pin_voltage(linear, 1.5, float("inf")) == pytest.approx(VDDQ, abs=1e-9)


@pytest.mark.parametrize("resistor_ohm, slices", [(50.0, 20.0), (25.0, 40.0), (100.0, 10.0)])
def test_balance_at_half_vddq(linear, resistor_ohm, slices):
    assert cmp.balance_slices(linear, resistor_ohm) == pytest.approx(slices, rel=1e-9)
    assert cmp.pin_voltage(linear, slices, resistor_ohm) == pytest.approx(VDDQ / 2, abs=1e-12)


def test_half_slice_gives_the_nearest_code(linear):
    # Balance at 20.3 slices: the leg at code 20 (19.5 slices) is weaker, at 21 (20.5) stronger
    resistor_ohm = SLICE_OHM / 20.3
    weak = cmp.pin_voltage(linear, cmp.leg_slices(20, True), resistor_ohm)
    strong = cmp.pin_voltage(linear, cmp.leg_slices(21, True), resistor_ohm)
    print(f"code 20: {weak:.4f} V, code 21: {strong:.4f} V")
    assert not cmp.zq_decision(weak, VDDQ, False, 0.0)
    assert cmp.zq_decision(strong, VDDQ, False, 0.0)


def test_swap_reverses_the_decision(linear):
    for code in (10, 30):
        volts = cmp.pin_voltage(linear, cmp.leg_slices(code, True), 50.0)
        assert cmp.zq_decision(volts, VDDQ, True, 0.0) != cmp.zq_decision(volts, VDDQ, False, 0.0)


@pytest.mark.parametrize("swap", [False, True])
def test_offset_moves_the_threshold(swap):
    # A positive offset makes out high at the threshold in both polarities
    assert cmp.zq_decision(VDDQ / 2, VDDQ, swap, 1e-3)
    assert not cmp.zq_decision(VDDQ / 2, VDDQ, swap, -1e-3)

    # An offset smaller than the pin's distance from VDDQ/2 leaves the decision to the pin
    above, below = VDDQ / 2 + 2e-3, VDDQ / 2 - 2e-3
    for offset_v in (-1.5e-3, 1.5e-3):
        assert cmp.zq_decision(above, VDDQ, swap, offset_v) == (not swap)
        assert cmp.zq_decision(below, VDDQ, swap, offset_v) == swap


def test_offset_in_the_comparator_model(linear):
    # 3 mV moves the threshold by 3 mV over the slope of the resistor leg
    slope = cmp.slope_per_slice(linear, 50.0)
    print(f"slope at balance: {slope * 1e3:.3f} mV a slice")
    assert slope == pytest.approx(VDDQ * 50 * SLICE_OHM / (SLICE_OHM + 20 * 50) ** 2, rel=1e-3)
    assert cmp.Comparators(linear, zq_offset_mv=3.0).zq_out(20, False, False, 0)
    assert not cmp.Comparators(linear, zq_offset_mv=-3.0).zq_out(20, False, False, 0)


def test_signed_trim():
    assert cmp.signed_trim(0x05) == 5
    assert cmp.signed_trim(0x25) == -5
    assert cmp.signed_trim(0x1F) == 31
    assert cmp.signed_trim(0x3F) == -31
    assert cmp.signed_trim(0x20) == 0


def test_trim_sense_sign(linear):
    # The case's op-amp balances at code 4; 10 mV more offset moves that to -6
    assert cmp.trim_sense(linear, 3, 0.0)
    assert not cmp.trim_sense(linear, 4, 0.0)
    assert not cmp.trim_sense(linear, 5, 0.0)
    assert cmp.trim_sense(linear, -7, 10.0)
    assert not cmp.trim_sense(linear, -6, 10.0)
    assert cmp.trim_sense(linear, 31, -28.0)


def test_sense_from_trim_bits(linear):
    comparator = cmp.Comparators(linear, opamp_offset_mv=10.0)
    assert comparator.sense(0x27, 0)
    assert not comparator.sense(0x26, 0)


def test_stuck_and_chattering_sense(linear):
    assert all(cmp.Comparators(linear, sense_stuck=1).sense(code, 0) for code in (0, 0x1F, 0x3F))
    assert not any(cmp.Comparators(linear, sense_stuck=0).sense(code, 0) for code in (0, 0x1F, 0x3F))
    chatter = cmp.Comparators(linear, sense_chatter=True)
    assert [chatter.sense(0, clock) for clock in range(4)] == [False, True, False, True]
    with pytest.raises(ValueError):
        cmp.Comparators(linear, sense_stuck=2)


@pytest.mark.parametrize("name", ["comparator_missing_amps.json", "comparator_truncated.json",
                                  "comparator_garbled_value.json", "comparator_unsorted.json",
                                  "comparator_short_trim.json", "comparator_absent.json"])
def test_bad_table_fails(name):
    print(f"loading {name}")
    with pytest.raises(cmp.TableError):
        cmp.load_tables(CASES / name)


def test_table_without_vdd_fails(linear):
    broken = dict(linear)
    del broken["vdd"]
    with pytest.raises(cmp.TableError):
        cmp.Comparators(broken)
