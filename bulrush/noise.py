"""Slicer noise bench"""

import argparse
import dataclasses
import math
import re
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.stats import norm

from bulrush import corner as corners
from bulrush import dc
from bulrush.corner import ROOT, SimulationError
from bulrush.measure import MeasureError, crossings, read_waveforms

PAIR_DECK = ROOT / "bench/slicer_noise_pair.sp"
DECK = ROOT / "bench/slicer_noise.sp"
PAIR_DATA = "slicer_noise_pair.dat"
DATA = "slicer_noise.dat"
CELL = "bq_slicer"

# The multiplier that every device of the cell carries by hand, 1 in the benches here
CELL_MULTIPLIER = "{max(m,1e-3)}"

# Sweep and decisions of the transient deck
LEVELS = 13
CYCLES = 24
PERIOD = 156.25e-12

# The first decision starts from the DC operating point and is not counted
SKIPPED = 1

# A decision is read just before the next clock source edge and must then be near a rail
SAMPLE_SHARE = 0.95
RAIL_SHARE = 0.1

# Band of the pair's white noise that the decision integrates, and the top of the flicker band
BAND = (10e9, 100e9)
FLICKER_TOP = 1e9
FLATNESS = 1.1

# The input step is half the sigma that the density gives over this bandwidth, close to the
# decision's own, so the six steps either side span about three sigma. The slicer's decision
# bandwidth runs from about 90 GHz at ss to about 190 GHz at ff (schematic, build/slicer/noise_ss
# and noise_ff), and a sweep sized for 100 GHz reached less than two sigma at ff.
SWEEP_BANDWIDTH = 200e9
STEP_SHARE = 0.5

# Least sweep beyond the offset on each side, and largest step, in fitted sigma
SPAN_SIGMA = 2.0
STEP_SIGMA = 1.0

# Plausible delay from the clock source's edge to the slicer's clk crossing
CROSSING_RANGE = (3e-12, 30e-12)
DRAWN_TOLERANCE = 0.05


class NoiseError(SimulationError):
    pass


@dataclasses.dataclass(frozen=True)
class Pair:
    fins: int
    length: str
    tail_fins: int
    tail_length: str


@dataclasses.dataclass(frozen=True)
class Fit:
    offset_v: float
    sigma_v: float
    sigma_error_v: float
    decisions: int


# Cell and decks

def _device(line):
    """Nodes, model and parameters of one transistor line."""
    tokens = line.split("$")[0].split()
    if len(tokens) < 6:
        raise NoiseError(f"{CELL} has a short transistor line: {line.strip()}")
    nodes, model = tokens[1:5], tokens[5]
    values = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
    return [node.lower() for node in nodes], model.lower(), values


def pair_sizes(netlist_text):
    """Fins and length of the input pair and tail of the slicer cell, checked for a matched pair."""
    match = re.search(rf"(?ims)^\s*\.subckt\s+{CELL}\s+(.*?)^\s*\.ends\b", netlist_text)
    if not match:
        raise NoiseError(f"the netlist holds no {CELL} subcircuit")
    header, *lines = match[1].split("\n")
    ports = header.split()
    if len(ports) < 2 or ports[:2] != ["inp", "inn"]:
        raise NoiseError(f"{CELL} must start with ports inp and inn, has {' '.join(ports[:2])}")
    devices = {}
    for line in lines:
        name = line.split()[0].lower() if line.split() else ""
        if name in ("ntail", "nin_p", "nin_n"):
            devices[name] = _device(line)
    missing = sorted({"ntail", "nin_p", "nin_n"} - devices.keys())
    if missing:
        raise NoiseError(f"{CELL} has no {', '.join(missing)}")

    # Check the topology the pair deck copies
    tail, plus, minus = devices["ntail"], devices["nin_p"], devices["nin_n"]
    if plus[0][1] != "inp" or minus[0][1] != "inn":
        raise NoiseError(f"{CELL}'s pair gates are {plus[0][1]} and {minus[0][1]}, not inp and inn")
    if not plus[0][2] == minus[0][2] == tail[0][0]:
        raise NoiseError(f"{CELL}'s pair sources do not meet at the tail's drain")
    for name, (_, model, values) in devices.items():
        if model != "nmos_lvt" or "nfin" not in values or "l" not in values:
            raise NoiseError(f"{CELL}'s {name} is not a plain nmos_lvt with nfin and l")
        if values.get("m", CELL_MULTIPLIER).replace(" ", "") != CELL_MULTIPLIER:
            raise NoiseError(f"{CELL}'s {name} has m={values['m']}, not the cell's own {CELL_MULTIPLIER}")
    if plus[2] != minus[2]:
        raise NoiseError(f"{CELL}'s pair is unmatched: {plus[2]} against {minus[2]}")
    try:
        return Pair(int(plus[2]["nfin"]), plus[2]["l"], int(tail[2]["nfin"]), tail[2]["l"])
    except ValueError:
        raise NoiseError(f"{CELL}'s fin counts are not whole numbers") from None


def sweep_step(density):
    """Input step between neighbouring slicers for a pair density in V^2/Hz."""
    return STEP_SHARE * math.sqrt(density * SWEEP_BANDWIDTH)


# Readers

def read_density(path):
    """Frequencies and input-referred density in V/rtHz from the pair deck's table."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise table {path} is missing")
    lines = path.read_text().split("\n")
    if not lines[0].split() == ["frequency", "inoise_spectrum"]:
        raise NoiseError(f"noise table {path} does not start with the header frequency inoise_spectrum")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise NoiseError(f"noise table {path} is garbled: {error}") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise NoiseError(f"noise table {path} holds no usable density")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"noise table {path} is not in rising frequency")
    if frequency[0] > 1e3 * (1 + 1e-6) or frequency[-1] < BAND[1]:
        raise NoiseError(f"noise table {path} runs {frequency[0]:g} to {frequency[-1]:g} Hz, short of "
                         f"1 kHz to {BAND[1]:g} Hz")
    return frequency, density


def pair_figures(frequency, density):
    """White density in V^2/Hz over the decision's band, and the flicker excess in V rms below FLICKER_TOP."""
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if np.count_nonzero(inside) < 3:
        raise NoiseError("the noise table has fewer than three points in the decision's band")
    squares = density[inside] ** 2
    if squares.max() > FLATNESS * squares.min():
        raise NoiseError(f"the pair's density changes by {squares.max() / squares.min():.2f} times across "
                         f"{BAND[0]:g} to {BAND[1]:g} Hz")
    white = float(squares.mean())

    # Integrate the excess over the white floor
    below = frequency <= FLICKER_TOP
    excess = np.clip(density[below] ** 2 - white, 0.0, None)
    flicker = float(np.sqrt(np.trapezoid(excess, frequency[below])))
    return white, flicker


def read_decisions(path, vdd, cycles=CYCLES, levels=LEVELS):
    """Input in volts and decision (1 for q high) of every counted cycle of every slicer.

    Each cycle starts where the clock source rises through VDD/2 and is read at SAMPLE_SHARE of a
    period later. Its input is the slicer's DC source less VREF's.
    """
    names = ["v(clock_source)", "v(ref_source)"]
    for level in range(levels):
        names += [f"v(xlevel{level}.q)", f"v(xlevel{level}.source_in)"]
    waves = read_waveforms(path, names)
    time = waves["time"]

    # Find the cycles
    starts = crossings(time, waves["v(clock_source)"], vdd / 2, 1)
    if starts.size == 0:
        raise NoiseError(f"{path} holds no clock edge")
    period = np.diff(starts).mean() if starts.size > 1 else PERIOD
    if abs(period - PERIOD) > 1e-3 * PERIOD:
        raise NoiseError(f"{path} has a clock period of {period * 1e12:.2f} ps, not {PERIOD * 1e12:.2f} ps")
    samples = starts + SAMPLE_SHARE * PERIOD
    samples = samples[samples <= time[-1]]
    if samples.size != cycles:
        raise NoiseError(f"{path} holds {samples.size} finished cycles, not {cycles}")
    samples = samples[SKIPPED:]

    # Read each slicer
    inputs, decisions = [], []
    reference = waves["v(ref_source)"]
    for level in range(levels):
        difference = waves[f"v(xlevel{level}.source_in)"] - reference
        if np.ptp(difference) > 1e-6:
            raise NoiseError(f"slicer {level}'s input is not steady")
        q = np.interp(samples, time, waves[f"v(xlevel{level}.q)"])
        between = np.flatnonzero((q > RAIL_SHARE * vdd) & (q < (1 - RAIL_SHARE) * vdd))
        if between.size:
            raise NoiseError(f"slicer {level}'s q sits between the rails, {q[between[0]]:.3f} V, at the end of "
                             f"cycle {between[0] + SKIPPED}")
        inputs.append(np.full(q.size, float(difference.mean())))
        decisions.append((q > vdd / 2).astype(int))
    return np.concatenate(inputs), np.concatenate(decisions)


# Fit

def fit(inputs, decisions, iterations=100):
    """Offset and sigma of P(one) = Phi((input - offset) / sigma), by maximum likelihood.

    Newton steps on P(one) = Phi(a + b input). A fit whose b comes out negative has P(one)
    falling as the input rises, which a swapped input or output gives, and raises.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.size != decisions.size or inputs.size < 10:
        raise NoiseError("the fit needs at least ten inputs, each with one decision")
    if not np.all(np.isfinite(inputs)) or not np.all((decisions == 0) | (decisions == 1)):
        raise NoiseError("inputs must be finite and decisions 0 or 1")
    decisions = decisions.astype(float)

    # Refuse a sweep that no decision crosses
    ones, zeros = inputs[decisions == 1], inputs[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise NoiseError("every decision went the same way")
    if ones.min() > zeros.max() or zeros.min() > ones.max():
        raise NoiseError("no input was decided both ways, so the sweep can't resolve sigma")

    # Scale the input so the Newton steps are well conditioned
    scale = float(np.std(inputs)) or 1.0
    x = (inputs - inputs.mean()) / scale
    a, b = 0.0, 1.0
    for _ in range(iterations):
        z = a + b * x
        p = norm.cdf(z).clip(1e-15, 1 - 1e-15)
        density = norm.pdf(z)
        weight = density ** 2 / (p * (1 - p))
        score = density * (decisions - p) / (p * (1 - p))
        gradient = np.array([score.sum(), (score * x).sum()])
        information = np.array([[weight.sum(), (weight * x).sum()], [(weight * x).sum(), (weight * x * x).sum()]])
        try:
            change = np.linalg.solve(information, gradient)
        except np.linalg.LinAlgError:
            raise NoiseError("the fit's information matrix is singular") from None
        a, b = a + change[0], b + change[1]
        if np.max(np.abs(change)) < 1e-10:
            break
    else:
        raise NoiseError(f"the fit did not converge in {iterations} steps")
    if b <= 0:
        raise NoiseError("P(one) falls as the input rises: swapped input or output")

    # Back to volts
    covariance = np.linalg.inv(information)
    sigma = scale / b
    offset = inputs.mean() - a * scale / b
    sigma_error = scale * math.sqrt(covariance[1, 1]) / b ** 2
    return Fit(float(offset), float(sigma), float(sigma_error), int(inputs.size))


def check_sweep(found, step, levels=LEVELS):
    """Raise unless the sweep reaches SPAN_SIGMA beyond the offset on each side in steps of at most STEP_SIGMA."""
    reach = (levels - 1) / 2 * step - abs(found.offset_v)
    if reach < SPAN_SIGMA * found.sigma_v:
        raise NoiseError(f"the sweep reaches {reach / found.sigma_v:.2f} sigma beyond the offset, "
                         f"less than {SPAN_SIGMA:g}")
    if step > STEP_SIGMA * found.sigma_v:
        raise NoiseError(f"the {step * 1e3:.3f} mV step is coarser than {STEP_SIGMA:g} sigma "
                         f"({found.sigma_v * 1e3:.3f} mV)")


def check_transient(log, density, stop):
    """The clk crossing, the drawn noise and the end of the transient from its log."""
    if "slicer_noise: done" not in log:
        raise NoiseError("the transient deck did not finish")
    try:
        found = corners.measures(log, ["crossing", "window_start", "point_rms", "drawn_rms", "spacing", "end_time"])
    except SimulationError as error:
        raise NoiseError(f"the transient log is incomplete: {error}") from None
    delay = found["crossing"] - 1.25 * PERIOD
    if not CROSSING_RANGE[0] <= delay <= CROSSING_RANGE[1]:
        raise NoiseError(f"clk crosses VDD/2 {delay * 1e12:.1f} ps after the clock source, outside "
                         f"{CROSSING_RANGE[0] * 1e12:g} to {CROSSING_RANGE[1] * 1e12:g} ps")
    expected = math.sqrt(density / 2 / (2 * found["spacing"]))
    if abs(found["point_rms"] / expected - 1) > 1e-3:
        raise NoiseError(f"the deck drew {found['point_rms']:g} V rms a point, not {expected:g} V")
    if abs(found["drawn_rms"] / found["point_rms"] - 1) > DRAWN_TOLERANCE:
        raise NoiseError(f"the drawn points have {found['drawn_rms']:g} V rms against {found['point_rms']:g} V")
    if found["end_time"] < stop * (1 - 1e-6):
        raise NoiseError(f"the transient ended at {found['end_time']:g} s of {stop:g} s")
    return delay


# Runs

def parameters(values):
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


def run_pair(setting, folder, sizes):
    """The pair's noise table and the log of its deck."""
    deck = folder / "slicer_noise_pair_run.sp"
    lines = [f".param pair_fins={sizes.fins} pair_length={sizes.length} tail_fins={sizes.tail_fins} "
             f"tail_length={sizes.tail_length}"]
    text = "\n".join([f"* Slicer input pair noise at {setting.name}, generated by bulrush.noise",
                      f".include {setting.header}", *lines, f".include {PAIR_DECK}", ".end", ""])
    deck.write_text(text)
    (folder / PAIR_DATA).unlink(missing_ok=True)
    log = corners.run(deck, folder)
    if "slicer_noise_pair: done" not in log:
        raise NoiseError("the pair deck did not finish")
    return log


def measure(setting, folder, cycles=CYCLES):
    """Input-referred sigma of the DRAM slicer in volts at one corner, with its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sizes = pair_sizes(Path(setting.netlist).read_text())

    # Pair density
    print(f"noise: input pair of {sizes.fins} fins, tail of {sizes.tail_fins}, .noise at the deciding bias", flush=True)
    pair_log = run_pair(setting, folder, sizes)
    frequency, density = read_density(folder / PAIR_DATA)
    white, flicker = pair_figures(frequency, density)
    bias = corners.measures(pair_log, ["v(tail)", "@nin_p[gm]"])
    step = sweep_step(white)
    print(f"noise: pair density {math.sqrt(white) * 1e9:.2f} nV/rtHz from {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz, "
          f"gm {bias['@nin_p[gm]'] * 1e6:.0f} uS, flicker {flicker * 1e3:.3f} mV rms below {FLICKER_TOP / 1e9:g} GHz",
          flush=True)

    # Decisions
    stop = (cycles + 0.25) * PERIOD
    print(f"noise: {LEVELS} slicers {step * 1e3:.3f} mV apart, {cycles - SKIPPED} counted decisions each", flush=True)
    deck = folder / "slicer_noise_run.sp"
    deck.write_text(dc.wrapper(setting, "Slicer noise", DECK,
                               lines=[parameters({"density": white, "step": step, "cycles": cycles})],
                               source="bulrush.noise"))
    (folder / DATA).unlink(missing_ok=True)
    log = corners.run(deck, folder, progress="noise", stop_time=stop)
    delay = check_transient(log, white, stop)
    try:
        inputs, decisions = read_decisions(folder / DATA, setting.vdd, cycles)
    except MeasureError as error:
        raise NoiseError(str(error)) from None

    # Fit
    found = fit(inputs, decisions)
    check_sweep(found, step)
    figures = {
        "noise_mv_rms": found.sigma_v * 1e3,
        "noise_error_mv_rms": found.sigma_error_v * 1e3,
        "noise_offset_mv": found.offset_v * 1e3,
        "noise_bandwidth_ghz": found.sigma_v ** 2 / white / 1e9,
        "pair_density_nv_rthz": math.sqrt(white) * 1e9,
        "pair_gm_us": bias["@nin_p[gm]"] * 1e6,
        "flicker_mv_rms": flicker * 1e3,
        "sweep_step_mv": step * 1e3,
        "decisions": found.decisions,
        "clk_delay_ps": delay * 1e12,
        "cpu_s": pair_log.cpu_seconds + log.cpu_seconds,
    }
    return found.sigma_v, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Slicer noise from decisions at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS), help="hand-run corner without signoff")
    parser.add_argument("--folder", help="hand-run folder (default build/noise/CORNER)")
    options = parser.parse_args(arguments)
    setting = corners.from_environment("noise", options.corner, folder=options.folder)
    print(f"noise: corner {setting.name}, VDD {setting.vdd:g} V, folder {setting.folder}", flush=True)
    try:
        sigma, figures = measure(setting, setting.folder)
    except (SimulationError, MeasureError) as error:
        print(f"noise: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"noise: sigma {sigma * 1e3:.3f} +- {figures['noise_error_mv_rms']:.3f} mV rms, offset "
          f"{figures['noise_offset_mv']:.3f} mV, over {figures['decisions']} decisions in "
          f"{figures['cpu_s']:.1f} CPU-s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
