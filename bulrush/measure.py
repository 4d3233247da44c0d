"""Lane waveform measurements."""

import math
import operator
import re
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(RuntimeError):
    """A file, waveform or argument that can't be measured."""


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def printed_figures(text):
    """The name = number lines that a bench command prints. A line of that form whose value is not
    a finite number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"garbled figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"figure line without a finite value: {line.strip()}")
        figures[match[1]] = value
    return figures



def command_figures(name, output, returncode):
    """The figures that a finished bench command printed. A command that failed, a garbled figure
    line or no figure at all fails, a failed command with the last line of its output."""
    if returncode:
        lines = output.strip().splitlines()
        raise MeasureError(f"{name} exited {returncode}: {lines[-1] if lines else 'no output'}")
    try:
        figures = printed_figures(output)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    if not figures:
        raise MeasureError(f"{name} printed no figures")
    return figures

SPEC_FILES = (Path(__file__).resolve().parent.parent / "signoff/bulrush.limits.toml",
              Path(__file__).resolve().parent.parent / "signoff/bulrush.toml")


def spec_rows(paths=SPEC_FILES):
    """Every [[spec]] row of the sign-off files, by name. A file that can't be read, or a row
    without a name or a figure, fails."""
    rows = {}
    for path in paths:
        try:
            content = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"can't read the rows of {path}: {error}") from None
        for row in content.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise MeasureError(f"{path} holds a row without a name or a figure")
            rows[row["name"]] = row
    return rows


def figure_limits(rows, shown):
    """The limits that the rows set on the (bench, name) pairs in shown, stretch rows left out: for
    each pair, a list of (lowest, highest, corners or None for all)."""
    limits = {}
    for row in rows.values():
        bench, _, name = row["figure"].partition(".")
        if (bench, name) not in shown or row.get("stretch") or (row.get("min") is None and row.get("max") is None):
            continue
        corners = tuple(row["corners"]) if "corners" in row else None
        limits.setdefault((bench, name), []).append((row.get("min"), row.get("max"), corners))
    return limits


def missed_limit(limits, corner, bench, name, value):
    """The first of the limits that a figure misses at this corner, as (lowest, highest), or None."""
    if value is None:
        return None
    for low, high, corners in limits.get((bench, name), []):
        if corners is not None and corner not in corners:
            continue
        if (low is not None and value < low) or (high is not None and value > high):
            return low, high
    return None


def limit_text(low, high):
    if high is None:
        return f"{low:g} or more"
    if low is None:
        return f"{high:g} or less"
    return f"{low:g} to {high:g}"


class CompareResult(NamedTuple):
    errors: int
    bits: int
    shift: int


class EyeResult(NamedTuple):
    height_v: float
    width_ui: float
    best_phase_s: float


# Input checks

def _vector(values, label, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{label} must be one-dimensional, has shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{label} needs at least {minimum} values, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label} contains nan or inf")
    return array


def _scalar(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label} is not a number") from error
    if not np.isfinite(number):
        raise MeasureError(f"{label} is {number}")
    return number


def _increasing(array, label):
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{label} is not strictly increasing at index {index}")


def _waveform(time, volts):
    time = _vector(time, "time", 2)
    _increasing(time, "time")
    volts = _vector(volts, "volts", 2)
    if volts.size != time.size:
        raise MeasureError(f"volts has {volts.size} points, time has {time.size}")
    return time, volts


def _bits(values, label):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{label} must be a non-empty sequence of bits")
    try:
        numbers = array.astype(float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label} is not numeric") from error
    if not np.all((numbers == 0) | (numbers == 1)):
        raise MeasureError(f"{label} holds values other than 0 and 1")
    return numbers.astype(np.uint8)


# Waveform files

def read_waveforms(path, names):
    """Read an ngspice wrdata file written under wr_singlescale and wr_vecnames.

    The first line holds the vector names, starting with time, and every further line one
    time point. Returns a dict of arrays keyed by "time" and by each requested name, which
    is matched without regard to case as in SPICE.
    """
    if isinstance(names, str):
        names = [names]

    # Split the lines
    try:
        with open(path) as handle:
            records = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    records = [(number, fields) for number, fields in records if fields]
    if not records:
        raise MeasureError(f"{path} is empty")
    header = records[0][1]
    if header[0] != "time":
        raise MeasureError(f"{path} does not start with a header line of vector names "
                           f"beginning with time (set wr_vecnames)")
    if len(records) < 2:
        raise MeasureError(f"{path} has no data rows")

    # Parse the rows
    table = np.empty((len(records) - 1, len(header)))
    for row, (number, fields) in enumerate(records[1:]):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} values, "
                               f"header names {len(header)}")
        for column, text in enumerate(fields):
            try:
                table[row, column] = float(text)
            except ValueError as error:
                raise MeasureError(f"{path} line {number}: {text!r} is not a number") from error
        if not np.all(np.isfinite(table[row])):
            raise MeasureError(f"{path} line {number}: nan or inf")
    try:
        _increasing(table[:, 0], "time")
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # Pick the columns
    waveforms = {"time": table[:, 0].copy()}
    for name in names:
        matches = [index for index, vector in enumerate(header) if vector.lower() == name.lower()]
        if len(matches) > 1:
            matches = [index for index in matches if header[index] == name]
        if not matches:
            raise MeasureError(f"{path} has no vector {name!r} (it has {' '.join(header)})")
        if len(matches) > 1:
            raise MeasureError(f"{path} names vector {name!r} more than once")
        waveforms[name] = table[:, matches[0]].copy()
    return waveforms


# Patterns and bit compare

def prbs7(count, seed=0x7F):
    """PRBS7 bits as the bench Verilog sends them (x^7 + x^6 + 1, new bit shifted in at bit 0)."""
    try:
        count = operator.index(count)
        seed = operator.index(seed)
    except TypeError as error:
        raise MeasureError("count and seed must be integers") from error
    if count < 0:
        raise MeasureError(f"count is negative ({count})")
    if not 0 < seed < 128:
        raise MeasureError(f"seed must be 1 to 127, got {seed}")

    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def compare(sent_period, received):
    """Count bit errors against the best alignment of a periodic sent pattern.

    Received bit i is compared with sent_period[(i + shift) % len(sent_period)]. Every shift
    is tried and the one with the fewest errors is kept, the lowest shift on a tie. The
    stream is never inverted, so a complemented stream counts its bits as errors.
    """
    sent = _bits(sent_period, "sent_period")
    got = _bits(received, "received")
    period = sent.size

    # Count ones and zeros at each position in the period
    residue = np.arange(got.size) % period
    ones = np.bincount(residue, weights=got, minlength=period).astype(np.int64)
    zeros = np.bincount(residue, minlength=period) - ones

    # Score every shift
    errors = np.empty(period, dtype=np.int64)
    for shift in range(period):
        expected = np.roll(sent, -shift)
        errors[shift] = np.sum(np.where(expected == 1, zeros, ones))

    best = int(np.argmin(errors))
    return CompareResult(int(errors[best]), int(got.size), best)


# Eye

def _eye_profile(time, volts, centres, ui, vref, steps, bits):
    time, volts = _waveform(time, volts)
    centres = _vector(centres, "centres")
    if centres.size < 8:
        raise MeasureError(f"the eye needs at least 8 centres, got {centres.size}")
    _increasing(centres, "centres")
    ui = _scalar(ui, "ui")
    if ui <= 0:
        raise MeasureError(f"ui must be positive, got {ui}")
    vref = _scalar(vref, "vref")
    try:
        steps = operator.index(steps)
    except TypeError as error:
        raise MeasureError("steps must be an integer") from error
    if steps < 3 or steps % 2 == 0:
        raise MeasureError(f"steps must be odd and at least 3, got {steps}")
    if centres[0] - ui < time[0] or centres[-1] + ui > time[-1]:
        raise MeasureError("every centre needs one UI of waveform on either side")

    # Scan one UI either side of each centre rather than half, so an eye whose middle
    # sits off the centre is not clipped.
    half = (steps - 1) // 2
    offsets = np.arange(-2 * half, 2 * half + 1)
    phases = offsets * (ui / (2 * half))
    zero = 2 * half
    samples = np.interp(centres[:, None] + phases[None, :], time, volts)

    # Classify each UI
    if bits is None:
        ones = samples[:, zero] > vref
    else:
        ones = _bits(bits, "bits") == 1
        if ones.size != centres.size:
            raise MeasureError(f"bits has {ones.size} values, centres {centres.size}")
    if not ones.any():
        raise MeasureError("the eye has no ones")
    if ones.all():
        raise MeasureError("the eye has no zeros")

    # Take the inner edges
    low_ones = samples[ones].min(axis=0)
    high_zeros = samples[~ones].max(axis=0)
    height = low_ones - high_zeros
    margin = np.minimum(low_ones - vref, vref - high_zeros)
    return phases, height, margin, zero


def _best_index(height):
    # Treat heights within 1 nV of the maximum as one plateau, so a flat eye top
    # reports its middle rather than its first sample.
    first = int(np.argmax(height))
    flat = np.isclose(height, height[first], rtol=0.0, atol=1e-9)
    last = first
    while last + 1 < height.size and flat[last + 1]:
        last += 1
    return (first + last) // 2


def _open_width(phases, margin, index, ui):
    if margin[index] <= 0:
        return 0.0

    # Walk out to the first closed phase on each side
    left = index
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = index
    while right + 1 < margin.size and margin[right + 1] > 0:
        right += 1

    # Interpolate the edges
    start = phases[left]
    if left > 0:
        step = phases[left] - phases[left - 1]
        start = phases[left - 1] + step * margin[left - 1] / (margin[left - 1] - margin[left])
    stop = phases[right]
    if right + 1 < margin.size:
        step = phases[right + 1] - phases[right]
        stop = phases[right] + step * margin[right] / (margin[right] - margin[right + 1])
    return float((stop - start) / ui)


def eye(time, volts, centres, ui, vref, steps=65, bits=None):
    """Data eye referenced to the sampling instants in centres (one per UI).

    Each centre is scanned with phases spaced ui / (steps - 1) over one UI either side. A
    UI counts as a one when bits says so, or without bits when its sample at phase 0 lies
    above vref. The height at a phase is the lowest one less the highest zero. Returns the
    height at phase 0, the width in UI of the run of phases around phase 0 where every one
    lies above vref and every zero below (0 when closed at phase 0), and the phase of the
    largest height.

    Note that without bits the eye can't be closed at phase 0, because a one that falls
    below vref is taken for a zero. Pass the sent bits whenever they are known.
    """
    phases, height, margin, zero = _eye_profile(time, volts, centres, ui, vref, steps, bits)
    best = _best_index(height)
    return EyeResult(float(height[zero]), _open_width(phases, margin, zero, ui),
                     float(phases[best]))


def eye_at_best(time, volts, centres, ui, vref, steps=65, bits=None):
    """The eye of eye() read at its best phase instead of phase 0.

    Returns the largest height, the width of the open run around the best phase, and the
    best phase. Classification still uses phase 0 or bits.
    """
    phases, height, margin, zero = _eye_profile(time, volts, centres, ui, vref, steps, bits)
    best = _best_index(height)
    return EyeResult(float(height[best]), _open_width(phases, margin, best, ui),
                     float(phases[best]))


# Energy

def energy_per_bit(time, power_terms, t_start, t_stop, bits):
    """Supply energy per bit in joules, integrated by trapezoid over [t_start, t_stop].

    Each term is (volts, amps), where volts is an array or a scalar and amps is the source
    current exactly as ngspice reports it, i(V). That current flows into the + terminal and
    is negative while the source delivers power, so each term contributes -volts * amps.
    A term that absorbs net energy over the window raises, which catches a current that
    was negated before the call.
    """
    time = _vector(time, "time", 2)
    _increasing(time, "time")
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    bits = _scalar(bits, "bits")
    if bits <= 0:
        raise MeasureError(f"bits must be positive, got {bits}")
    if t_start >= t_stop:
        raise MeasureError(f"t_start {t_start} is not before t_stop {t_stop}")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"window {t_start} to {t_stop} lies outside the data "
                           f"({time[0]} to {time[-1]})")
    power_terms = list(power_terms)
    if not power_terms:
        raise MeasureError("no power terms")

    # Cut the window
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    steps = np.diff(grid)

    # Integrate each supply
    total = 0.0
    for index, term in enumerate(power_terms):
        try:
            volts, amps = term
        except (TypeError, ValueError) as error:
            raise MeasureError(f"power term {index} is not a (volts, amps) pair") from error
        amps = _vector(amps, f"amps of term {index}", 2)
        if amps.size != time.size:
            raise MeasureError(f"amps of term {index} has {amps.size} points, "
                               f"time has {time.size}")
        if np.ndim(volts) == 0:
            volts = _scalar(volts, f"volts of term {index}")
        else:
            volts = _vector(volts, f"volts of term {index}", 2)
            if volts.size != time.size:
                raise MeasureError(f"volts of term {index} has {volts.size} points, "
                                   f"time has {time.size}")
        power = np.interp(grid, time, -volts * amps)
        energy = float(np.sum(steps * (power[1:] + power[:-1]) / 2))
        if energy < 0:
            raise MeasureError(f"power term {index} absorbs {-energy:.4g} J over the window "
                               f"(pass the source current i(V) as ngspice reports it)")
        total += energy

    if total <= 0:
        raise MeasureError("the supplies deliver no energy over the window")
    return total / bits


# Crossings

def crossings(time, volts, level, direction):
    """Interpolated times where volts crosses level: rising (+1), falling (-1) or both (0).

    A sample exactly at the level counts as below it, so a touch that turns back is no
    crossing.
    """
    time, volts = _waveform(time, volts)
    level = _scalar(level, "level")
    if direction not in (1, -1, 0):
        raise MeasureError(f"direction must be 1, -1 or 0, got {direction!r}")

    above = volts > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == 1:
        selected = rising
    elif direction == -1:
        selected = falling
    else:
        selected = rising | falling

    index = np.flatnonzero(selected)
    before, after = time[index], time[index + 1]
    low, high = volts[index], volts[index + 1]
    return before + (level - low) * (after - before) / (high - low)


def pattern_reached(time, volts, level, first_centre, ui, history_min=16, longest_run=7):
    """Whether volts crossed level in the longest_run + 1 UIs from history_min UIs before the first compared bit.

    An idle level never crosses there, while PRBS7 must, because no run of it is longer than seven bits.
    A start-up glitch long before is no evidence, so only that window counts.
    """
    start = first_centre - history_min * ui
    toggles = crossings(time, volts, level, 0)
    return bool(np.any((toggles >= start) & (toggles < start + (longest_run + 1) * ui)))
