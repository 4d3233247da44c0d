"""Peak distortion analysis with double edge responses"""

import dataclasses
import math

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.special import erfc

UI = 78.125e-12
Q = 7.03

# Noise, jitter and receiver errors that the margins assume
NOISE_V_RMS = 1.0e-3
RJ_S_RMS = 0.5e-12
DJ_S = 5e-12
VREF_ERROR_V = 5e-3
SLICER_OFFSET_V = 3e-3
CONTOUR_V = 8e-3

# Margin rows that normalise the weight search
ROW_V = 20e-3
ROW_UI = 0.15

# Jitter and noise integration of the error rate
RJ_SPAN = 8.0
RJ_POINTS = 65
SMALLEST_RATE = 1e-30

# Cap the rate where the worst-case eye is shut from both sides, because a guessing slicer does no worse
LARGEST_RATE = 0.5


class PdaError(ValueError):
    """An edge response, pattern or waveform that can't be analysed."""


def _vector(values, label, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PdaError(f"{label} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise PdaError(f"{label} must be a list of at least {minimum} numbers")
    if not np.all(np.isfinite(array)):
        raise PdaError(f"{label} contains nan or inf")
    return array


def _waveform(time, volts, label):
    time = _vector(time, f"{label} time")
    volts = _vector(volts, f"{label} volts")
    if time.size != volts.size:
        raise PdaError(f"{label} has {time.size} times and {volts.size} values")
    if np.any(np.diff(time) <= 0):
        raise PdaError(f"{label} time is not strictly increasing")
    return time, volts


def _bits(values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise PdaError("bits must be a non-empty sequence")
    try:
        numbers = array.astype(float)
    except (TypeError, ValueError):
        raise PdaError("bits are not numeric") from None
    if not np.all((numbers == 0) | (numbers == 1)):
        raise PdaError("bits hold values other than 0 and 1")
    return numbers.astype(int)


@dataclasses.dataclass
class Edges:
    """Pin voltage after a data step at time 0, with all n slices on one tap.

    main_rise and main_fall are the rising and falling data steps with every slice on the main tap.
    post_rise and post_fall are the same data steps with every slice on the post tap, which drives
    the inverted data one UI later, so post_rise falls. Each starts at the steady level before the
    step and ends at the steady level after it.
    """

    time: np.ndarray
    main_rise: np.ndarray
    main_fall: np.ndarray
    post_rise: np.ndarray
    post_fall: np.ndarray
    n: int
    channel: str = ""
    settle_tolerance: float = 0.02

    def __post_init__(self):
        self.time = _vector(self.time, "edge time", 8)
        steps = np.diff(self.time)
        if abs(self.time[0]) > 1e-15 or np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
            raise PdaError("edge time must start at 0 on a uniform rising grid")
        for name in ("main_rise", "main_fall", "post_rise", "post_fall"):
            values = _vector(getattr(self, name), name, 8)
            if values.size != self.time.size:
                raise PdaError(f"{name} has {values.size} values for {self.time.size} times")
            setattr(self, name, values)
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or not 1 <= self.n <= 48:
            raise PdaError(f"code n must be an integer from 1 to 48, got {self.n!r}")

        # Every step must go its own way and return to the level the other one started from
        for rise, fall, sign, tap in ((self.main_rise, self.main_fall, 1, "main"),
                                      (self.post_rise, self.post_fall, -1, "post")):
            swing = sign * (rise[-1] - rise[0])
            if swing <= 1e-3 or sign * (fall[-1] - fall[0]) >= -1e-3:
                raise PdaError(f"the {tap} tap's rising and falling data steps do not move the pin the right way "
                               "(swapped or missing edge)")
            error = max(abs(rise[-1] - fall[0]), abs(fall[-1] - rise[0]))
            if error > self.settle_tolerance * swing:
                raise PdaError(f"the {tap} tap's steps end {error * 1e3:.1f} mV from the other's start level, "
                               "so they have not settled")

    @property
    def duration(self):
        return float(self.time[-1])

    def responses(self, weight):
        """Level for a zero, level for a one, and the rising and falling edge responses at weight w."""
        if isinstance(weight, bool) or not isinstance(weight, (int, np.integer)) or not 0 <= weight <= self.n:
            raise PdaError(f"weight must be an integer from 0 to n = {self.n}, got {weight!r}")
        main, post = (self.n - weight) / self.n, weight / self.n
        zero = main * self.main_rise[0] + post * self.post_rise[0]
        one = main * self.main_fall[0] + post * self.post_fall[0]
        rise = main * (self.main_rise - self.main_rise[0]) + post * (self.post_rise - self.post_rise[0])
        fall = main * (self.main_fall - self.main_fall[0]) + post * (self.post_fall - self.post_fall[0])
        return float(zero), float(one), rise, fall


def edge_value(edges_time, response, moments):
    """A response at any moments: zero before its step and held at its last value after the record."""
    moments = np.asarray(moments, dtype=float)
    values = np.interp(moments, edges_time, response, left=0.0, right=response[-1])
    return np.where(moments < 0, 0.0, values)


def symmetric_tails(time, rise, fall, start, blend=0.6e-9):
    """Rising and falling steps whose tails after start are the odd part of the two.

    Each step freezes the driver in its final state for the whole tail, so the pull-up's and the
    pull-down's unequal source impedance leave unequal tails. In a pattern the driver changes
    state every few bits, and superposing the frozen tails makes the pattern drift by their
    difference, which the transistor lane does not show. After start, each deviation from its
    final level is therefore replaced by half the difference of the two, faded in over blend
    before start.
    """
    time = _vector(time, "edge time", 8)
    rise = _vector(rise, "rising step", 8)
    fall = _vector(fall, "falling step", 8)
    if rise.size != time.size or fall.size != time.size:
        raise PdaError("the steps and their time differ in length")
    if not (time[0] < start - blend and start <= time[-1]):
        raise PdaError("the tails must start inside the record, after the blend")
    rise_offset, fall_offset = rise - rise[-1], fall - fall[-1]
    odd = (rise_offset - fall_offset) / 2
    weight = np.clip((time - (start - blend)) / blend, 0.0, 1.0)
    return (rise[-1] + (1 - weight) * rise_offset + weight * odd,
            fall[-1] + (1 - weight) * fall_offset - weight * odd)


def extend_tail(time, volts, final, fit_time=0.6e-9, decays=6.0, longest=60e-9):
    """A step response continued past the end of its record to its final level.

    A channel's skin-effect tail outlasts any short record, and peak distortion analysis must still
    count all of it. The residual to the final level over the last fit_time of the record is fitted
    with one exponential, which continues the response for the given number of time constants.
    A residual that changes sign or grows there can't be continued and raises.
    """
    time, volts = _waveform(time, volts, "record")
    step = time[1] - time[0]
    if not math.isfinite(final):
        raise PdaError("the final level is not a number")
    residual = final - volts
    window = time >= time[-1] - fit_time
    if np.count_nonzero(window) < 8:
        raise PdaError("the record is too short to fit its tail")
    tail = residual[window]

    # Fit the tail
    if abs(tail[-1]) < 0.1e-3:
        tau = fit_time / decays
    else:
        if np.any(np.sign(tail) != np.sign(tail[-1])):
            raise PdaError("the residual to the final level changes sign at the end of the record")
        slope = np.polyfit(time[window], np.log(np.abs(tail)), 1)[0]
        if slope >= 0:
            raise PdaError("the residual to the final level does not decay at the end of the record")
        tau = -1.0 / slope

    # Continue it
    extra = np.arange(1, int(math.ceil(min(decays * tau, longest) / step)) + 1) * step
    continued = final - residual[-1] * np.exp(-extra / tau)
    return np.concatenate((time, time[-1] + extra)), np.concatenate((volts, continued)), tau


# Worst-case eye

@dataclasses.dataclass
class Eye:
    phase: np.ndarray
    worst_one: np.ndarray
    worst_zero: np.ndarray


def arrival(edges, weight=0):
    """Time after the launch at which the rising edge response at weight w crosses half its swing."""
    zero, one, rise, _ = edges.responses(weight)
    half = (one - zero) / 2
    index = np.flatnonzero(rise >= half)
    if index.size == 0 or index[0] == 0:
        raise PdaError("the rising edge response never crosses half its swing")
    k = index[0]
    return float(edges.time[k - 1] + (half - rise[k - 1]) * (edges.time[k] - edges.time[k - 1]) / (rise[k] - rise[k - 1]))


def worst_case(edges, weight, phases, ui=UI):
    """Worst one and worst zero at each sampling phase over every bit pattern.

    The cursor bit is launched at time 0 and sampled at each phase. Every bit whose edge can reach the
    sample is searched: a dynamic programme over bit positions, with the previous bit as its state,
    adds the rising response for a 0 to 1 transition and the falling response for 1 to 0. Bits before
    the window have settled, so the search starts from the steady level of its first bit.
    """
    zero, one, rise, fall = edges.responses(weight)
    phases = _vector(phases, "phases", 1)
    if ui <= 0:
        raise PdaError("ui must be positive")
    past = math.ceil((edges.duration + max(0.0, -phases.min())) / ui) + 1
    future = max(0, math.ceil(phases.max() / ui))

    # Start from steady levels
    low = {0: np.full(phases.size, zero), 1: np.full(phases.size, one)}
    high = {0: low[0].copy(), 1: low[1].copy()}

    # Walk the bits up to the future edge of the window
    for k in range(-past + 1, future + 1):
        up = edge_value(edges.time, rise, phases - k * ui)
        down = edge_value(edges.time, fall, phases - k * ui)
        low = {0: np.minimum(low[0], low[1] + down), 1: np.minimum(low[1], low[0] + up)}
        high = {0: np.maximum(high[0], high[1] + down), 1: np.maximum(high[1], high[0] + up)}
        if k == 0:
            low[0] = np.full(phases.size, np.inf)
            high[1] = np.full(phases.size, -np.inf)

    return Eye(phases, np.minimum(low[0], low[1]), np.maximum(high[0], high[1]))


def eye_phases(edges, weight=0, ui=UI, step=0.25e-12):
    """Sampling phases from half a UI before the arrival to one and a half after."""
    start = arrival(edges, weight) - ui / 2
    return start + np.arange(0.0, 2 * ui + step / 2, step)


# Margins

@dataclasses.dataclass
class Margins:
    sample_phase: float
    height_v: float
    voltage_v: float
    width_s: float
    timing_ui: float
    contour_v: float
    dj_s: float

    def score(self, row_v=ROW_V, row_ui=ROW_UI):
        """The margin against its rows, the worse of the two: 1.0 just meets both."""
        return min(self.voltage_v / row_v, self.timing_ui / row_ui)


def open_runs(mask):
    """First and last index of every run of true values in mask."""
    runs, start = [], None
    for index, value in enumerate(mask):
        if value and start is None:
            start = index
        if not value and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, len(mask) - 1))
    return runs


def _edge_phase(phases, distance, inside, outside):
    """Phase between two samples where the distance to the contour crosses zero."""
    a, b = distance[outside], distance[inside]
    if not math.isfinite(a) or a == b:
        return float(phases[inside])
    return float(phases[outside] + (phases[inside] - phases[outside]) * a / (a - b))


def margins(eye, vref, noise=NOISE_V_RMS, rj=RJ_S_RMS, dj=DJ_S, ui=UI):
    """Voltage and timing margin at 1e-12.

    The timing margin is the width of the worst-case eye at VREF plus and minus (8 mV + Q noise),
    less Q random jitter on each side and the deterministic jitter, halved. The sample sits in the
    middle of that width, and the voltage margin there is the nearer of worst one and worst zero to
    VREF, less Q noise, the VREF error and the slicer offset.
    """
    phases = _vector(eye.phase, "phases", 3)
    one = _vector(eye.worst_one, "worst one", 3)
    zero = _vector(eye.worst_zero, "worst zero", 3)
    if not phases.size == one.size == zero.size:
        raise PdaError("phases, worst one and worst zero differ in length")
    if np.any(np.diff(phases) <= 0):
        raise PdaError("phases are not strictly increasing")
    for label, value in (("vref", vref), ("noise", noise), ("rj", rj), ("dj", dj), ("ui", ui)):
        if not math.isfinite(value) or (label != "vref" and value < 0) or (label == "ui" and value == 0):
            raise PdaError(f"{label} is {value}")

    # Width at the contour
    contour = CONTOUR_V + Q * noise
    distance = np.minimum(one - vref - contour, vref - contour - zero)
    runs = open_runs(distance >= 0)
    if runs:
        first, last = max(runs, key=lambda run: phases[run[1]] - phases[run[0]])
        left = _edge_phase(phases, distance, first, first - 1) if first > 0 else float(phases[first])
        right = _edge_phase(phases, distance, last, last + 1) if last + 1 < phases.size else float(phases[last])
        width = right - left
        sample = (left + right) / 2
    else:
        width = 0.0
        sample = float(phases[int(np.argmax(distance))])

    # Voltage at the sample
    worst_one = float(np.interp(sample, phases, one))
    worst_zero = float(np.interp(sample, phases, zero))
    voltage = min(worst_one - vref, vref - worst_zero) - Q * noise - VREF_ERROR_V - SLICER_OFFSET_V
    timing = (width - 2 * Q * rj - dj) / 2 / ui
    return Margins(sample, worst_one - worst_zero, voltage, width, timing, contour, dj)


def best_weight(edges, vref, weights, dj=DJ_S, ui=UI, noise=NOISE_V_RMS):
    """The post-cursor weight with the best margin against the rows, with its eye and margins.

    Ties go to the lighter weight.
    """
    weights = list(weights)
    if not weights:
        raise PdaError("no weights to search")
    found = []
    for weight in weights:
        eye = worst_case(edges, weight, eye_phases(edges, weight, ui), ui)
        found.append((weight, eye, margins(eye, vref, noise=noise, dj=dj, ui=ui)))
    return max(found, key=lambda item: (item[2].score(), -item[0]))


# Error rate

def wrap(offset, ui=UI):
    """An offset folded into half a UI either side of zero."""
    return (np.asarray(offset, dtype=float) + ui / 2) % ui - ui / 2


def q_tail(x):
    return 0.5 * erfc(np.asarray(x) / math.sqrt(2))


def bit_error_rate(eye, levels, phases, noise=NOISE_V_RMS, rj=RJ_S_RMS, dj=DJ_S, ui=UI):
    """Bit error ratio at each threshold level (rows) and sampling phase (columns).

    Every bit is taken at the worst-case one or zero of the eye, so the rate is an upper estimate,
    capped at LARGEST_RATE.
    The sampling instant carries the deterministic jitter as two equal impulses dj apart and the
    random jitter as a Gaussian, and each level the noise as a Gaussian. A phase is folded into
    half a UI either side of the eye's middle.
    """
    eye_phase = _vector(eye.phase, "phases", 3)
    one = _vector(eye.worst_one, "worst one", 3)
    zero = _vector(eye.worst_zero, "worst zero", 3)
    if not eye_phase.size == one.size == zero.size or np.any(np.diff(eye_phase) <= 0):
        raise PdaError("the eye is garbled")
    levels = _vector(np.atleast_1d(levels), "levels", 1)
    phases = _vector(np.atleast_1d(phases), "sampling phases", 1)
    for label, value in (("noise", noise), ("rj", rj), ("dj", dj), ("ui", ui)):
        if not math.isfinite(value) or value < 0 or (label in ("noise", "ui") and value == 0):
            raise PdaError(f"{label} is {value}, it must be positive")
    middle = (eye_phase[0] + eye_phase[-1]) / 2
    phases = middle + wrap(phases - middle, ui)

    # Spread the sampling instant over the jitter
    spread = np.linspace(-RJ_SPAN, RJ_SPAN, RJ_POINTS)
    weights = np.exp(-spread ** 2 / 2)
    weights = np.concatenate((weights, weights)) / (2 * weights.sum())
    jitter = np.concatenate((spread * rj - dj / 2, spread * rj + dj / 2))
    instants = phases[:, None] + jitter[None, :]
    one = np.interp(instants, eye_phase, one)
    zero = np.interp(instants, eye_phase, zero)

    # Count the misses at each level
    level = levels[:, None, None]
    misses = 0.5 * (q_tail((one[None] - level) / noise) + q_tail((level - zero[None]) / noise))
    return np.clip((misses * weights).sum(axis=2), SMALLEST_RATE, LARGEST_RATE)


# Pattern eye

def pattern_waveform(edges, bits, weight, start, ui=UI):
    """Pin voltage for a bit sequence, bit k launched at start + k UI, the line resting at the first bit before.

    Returns time and volts on the edge responses' own step, from start to the end of the last bit's
    response.
    """
    bits = _bits(bits)
    zero, one, rise, fall = edges.responses(weight)
    step = edges.time[1] - edges.time[0]
    count = int(math.ceil((bits.size * ui + edges.duration) / step)) + 1
    time = start + np.arange(count) * step
    volts = np.full(count, one if bits[0] else zero)
    for k in np.flatnonzero(np.diff(bits)) + 1:
        response = rise if bits[k] else fall
        volts += edge_value(edges.time, response, time - start - k * ui)
    return time, volts


# Alignment

def align(time_a, volts_a, time_b, volts_b, max_shift=None):
    """The single delay d that best maps waveform b onto a, so b(t - d) matches a(t) in least squares.

    Both are resampled on the finer of their two steps, every whole-sample shift that overlaps at
    least half the shorter waveform is scored by its mean squared error, and the best is refined
    between its neighbours.
    """
    time_a, volts_a = _waveform(time_a, volts_a, "waveform a")
    time_b, volts_b = _waveform(time_b, volts_b, "waveform b")
    if np.ptp(volts_a) == 0 or np.ptp(volts_b) == 0:
        raise PdaError("a flat waveform has no delay")
    step = min(np.median(np.diff(time_a)), np.median(np.diff(time_b)))
    grid_a = np.arange(time_a[0], time_a[-1], step)
    grid_b = np.arange(time_b[0], time_b[-1], step)
    if grid_a.size < 8 or grid_b.size < 8:
        raise PdaError("waveforms are too short to align")
    a = np.interp(grid_a, time_a, volts_a)
    b = np.interp(grid_b, time_b, volts_b)

    # Score every whole-sample shift: b[i] lands on a[i + lag]
    size = a.size + b.size - 1
    length = 1 << (size - 1).bit_length()
    cross = np.fft.irfft(np.fft.rfft(a, length) * np.conj(np.fft.rfft(b, length)), length)
    lags = np.arange(-(b.size - 1), a.size)
    products = np.concatenate((cross[length - (b.size - 1):], cross[:a.size]))
    squares_a = np.concatenate(([0.0], np.cumsum(a * a)))
    squares_b = np.concatenate(([0.0], np.cumsum(b * b)))
    a_first = np.maximum(lags, 0)
    a_last = np.minimum(a.size, lags + b.size)
    overlap = a_last - a_first
    b_first = a_first - lags
    usable = overlap >= max(8, min(a.size, b.size) // 2)
    delays = time_a[0] - time_b[0] + lags * step
    if max_shift is not None:
        usable &= np.abs(delays) <= max_shift
    if not usable.any():
        raise PdaError("the waveforms do not overlap enough to align")
    safe = np.maximum(overlap, 1)
    error = (squares_a[a_last] - squares_a[a_first] + squares_b[b_first + overlap] - squares_b[b_first]
             - 2 * products) / safe
    error = np.where(usable, error, np.inf)
    best = int(np.argmin(error))

    # Refine between the neighbours
    def mismatch(delay):
        moments = time_a[(time_a - delay >= time_b[0]) & (time_a - delay <= time_b[-1])]
        if moments.size < 8:
            return np.inf
        return float(np.mean((np.interp(moments, time_a, volts_a) - np.interp(moments - delay, time_b, volts_b)) ** 2))

    found = minimize_scalar(mismatch, bounds=(delays[best] - step, delays[best] + step), method="bounded",
                            options={"xatol": step * 1e-3})
    if not found.success or not math.isfinite(found.fun):
        raise PdaError("alignment did not converge")
    return float(found.x)
