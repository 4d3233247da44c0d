"""ZQ and trim comparators on the model"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

SLICES = 48
TRIM_CODES = list(range(-31, 32))


class TableError(ValueError):
    pass


def _vector(tables, name):
    try:
        values = np.asarray(tables[name], dtype=float)
    except KeyError:
        raise TableError(f"DC table lacks {name}") from None
    except (TypeError, ValueError):
        raise TableError(f"DC table {name} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise TableError(f"DC table {name} must be a list of at least two finite numbers")
    return values


def check_tables(tables):
    """Return the tables unchanged, or raise TableError on anything the comparators can't use."""
    if not isinstance(tables, dict):
        raise TableError("DC table is not a dict")
    try:
        vdd = float(tables["vdd"])
        n_real = float(tables["n_real"])
    except KeyError as missing:
        raise TableError(f"DC table lacks {missing.args[0]}") from None
    except (TypeError, ValueError):
        raise TableError("DC table vdd or n_real is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(n_real) and n_real > 0):
        raise TableError(f"DC table has vdd {vdd} and n_real {n_real}; both must be positive")

    # Check the slice current from 0 V to VDDQ
    pin_v = _vector(tables, "slice_pin_v")
    amps = _vector(tables, "slice_amps")
    if pin_v.size != amps.size:
        raise TableError(f"DC table has {pin_v.size} pin voltages and {amps.size} slice currents")
    if np.any(np.diff(pin_v) <= 0):
        raise TableError("DC table slice_pin_v is not strictly increasing")
    if abs(pin_v[0]) > 1e-6 or abs(pin_v[-1] - vdd) > 1e-3:
        raise TableError(f"DC table slice_pin_v runs {pin_v[0]:g} to {pin_v[-1]:g} V, not 0 to VDDQ ({vdd:g} V)")
    if amps[0] <= 0:
        raise TableError("DC table slice_amps sources no current into a grounded pin")

    # Check the op-amp offset at every signed trim code
    codes = _vector(tables, "trim_codes")
    _vector(tables, "trim_offset_mv")
    if list(codes) != TRIM_CODES:
        raise TableError("DC table trim_codes must be -31 to 31 in order")
    if len(tables["trim_offset_mv"]) != len(TRIM_CODES):
        raise TableError(f"DC table has {len(tables['trim_offset_mv'])} trim offsets for {len(TRIM_CODES)} codes")
    return tables


def load_tables(path):
    """DC tables from a JSON file, checked."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no DC table {path}")
    try:
        tables = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"DC table {path} is garbled: {error}") from None
    return check_tables(tables)


def leg_slices(code, half):
    """Slices of the ZQ leg at a 6-bit code; the half-strength slice is one of them during the search."""
    slices = float(min(code, SLICES))
    if half and code >= 1:
        slices -= 0.5
    return slices


def slice_current(tables, volts):
    return np.interp(volts, tables["slice_pin_v"], tables["slice_amps"])


def pin_voltage(tables, slices, resistor_ohm):
    """ZQ pin voltage where slices x I_slice(v) = v / R, with R = None or inf for an open pin."""
    pin_v = np.asarray(tables["slice_pin_v"], dtype=float)
    amps = np.asarray(tables["slice_amps"], dtype=float)
    if slices <= 0:
        return 0.0
    conductance = 0.0 if resistor_ohm is None or math.isinf(resistor_ohm) else 1.0 / resistor_ohm

    # Take the first crossing of the piecewise-linear balance, going up from 0 V
    balance = slices * amps - pin_v * conductance
    for k in range(len(pin_v) - 1):
        if balance[k] > 0 >= balance[k + 1]:
            share = balance[k] / (balance[k] - balance[k + 1])
            return float(pin_v[k] + share * (pin_v[k + 1] - pin_v[k]))
    if balance[0] <= 0:
        return 0.0
    return float(pin_v[-1])


def balance_slices(tables, resistor_ohm):
    """Real-valued slice count that puts the pin exactly at VDDQ/2."""
    half_vddq = float(tables["vdd"]) / 2
    return half_vddq / resistor_ohm / float(slice_current(tables, half_vddq))


def slope_per_slice(tables, resistor_ohm):
    """Pin volts per slice at the balance point."""
    slices = balance_slices(tables, resistor_ohm)
    return (pin_voltage(tables, slices + 0.5, resistor_ohm) - pin_voltage(tables, slices - 0.5, resistor_ohm))


def zq_decision(pin_v, vddq, swap, offset_v):
    """ZQ comparator: high for a pin above VDDQ/2 with swap low, below it with swap high."""
    if swap:
        return (vddq / 2 - pin_v + offset_v) > 0
    return (pin_v - vddq / 2 + offset_v) > 0


def measured_decision(pin_v, vddq, swap, thresholds_v, min_input_v):
    """ZQ comparator from its bench figures.

    thresholds_v holds the zq minus ref input at which out flips, with swap low and high. A pin at
    least min_input_v beyond its threshold is decided as zq_decision decides it. Inside that band
    the decision goes the wrong way, the worst case that the bench allows.
    """
    beyond = pin_v - vddq / 2 - thresholds_v[1 if swap else 0]
    above = beyond > 0
    if abs(beyond) < min_input_v:
        above = not above
    return above != bool(swap)


def signed_trim(bits):
    """Signed trim code from sign and magnitude, trim5 the sign."""
    magnitude = bits & 0x1F
    return -magnitude if bits & 0x20 else magnitude


def trim_offset_mv(tables, code):
    return float(np.interp(code, tables["trim_codes"], tables["trim_offset_mv"]))


def trim_sense(tables, code, opamp_offset_mv):
    """Op-amp sense in cal: high while the trimmed offset is below zero."""
    return (trim_offset_mv(tables, code) + opamp_offset_mv) < 0


@dataclasses.dataclass
class Comparators:
    """Both comparators of one bring-up, with the faults a case may plant."""

    tables: dict
    resistor_ohm: float | None = 50.0
    zq_offset_mv: float = 0.0
    zq_threshold_mv: tuple | None = None
    zq_min_input_mv: float = 0.0
    opamp_offset_mv: float = 0.0
    sense_stuck: int | None = None
    sense_chatter: bool = False
    zq_chatter: bool = False

    def __post_init__(self):
        check_tables(self.tables)
        if self.sense_stuck not in (None, 0, 1):
            raise ValueError(f"sense_stuck must be None, 0 or 1, not {self.sense_stuck!r}")
        if self.resistor_ohm is not None and not self.resistor_ohm > 0:
            raise ValueError(f"ZQ resistor must be positive or open, not {self.resistor_ohm!r}")

        # Check the measured comparator, which replaces the stated offset
        if not (isinstance(self.zq_min_input_mv, (int, float)) and math.isfinite(self.zq_min_input_mv)
                and self.zq_min_input_mv >= 0):
            raise ValueError(f"smallest resolved input must be a number of 0 mV or more, not {self.zq_min_input_mv!r}")
        if self.zq_threshold_mv is not None:
            try:
                thresholds = tuple(float(value) for value in self.zq_threshold_mv)
            except (TypeError, ValueError):
                raise ValueError(f"ZQ thresholds must be two numbers, not {self.zq_threshold_mv!r}") from None
            if len(thresholds) != 2 or not all(math.isfinite(value) for value in thresholds):
                raise ValueError(f"ZQ thresholds must be two finite numbers, straight and swapped, not {self.zq_threshold_mv!r}")
            if self.zq_offset_mv:
                raise ValueError("give the ZQ comparator a stated offset or measured thresholds, not both")
            self.zq_threshold_mv = thresholds

    def zq_out(self, code, half, swap, word_clock):
        if self.zq_chatter:
            return bool(word_clock & 1)
        volts = pin_voltage(self.tables, leg_slices(code, half), self.resistor_ohm)
        if self.zq_threshold_mv is None and not self.zq_min_input_mv:
            return zq_decision(volts, float(self.tables["vdd"]), swap, self.zq_offset_mv * 1e-3)
        thresholds = self.zq_threshold_mv or (-self.zq_offset_mv, self.zq_offset_mv)
        return measured_decision(volts, float(self.tables["vdd"]), swap, [value * 1e-3 for value in thresholds],
                                 self.zq_min_input_mv * 1e-3)

    def sense(self, trim_bits, word_clock):
        if self.sense_chatter:
            return bool(word_clock & 1)
        if self.sense_stuck is not None:
            return bool(self.sense_stuck)
        return trim_sense(self.tables, signed_trim(trim_bits), self.opamp_offset_mv)
