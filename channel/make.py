"""Channel models and ladders."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares

CHANNEL_DIR = Path(__file__).resolve().parent
REPO = CHANNEL_DIR.parent
PLOT_PATH = REPO / "doc" / "channel_loss.png"

SPEED_OF_LIGHT = 299_792_458.0
Z0 = 50.0
NYQUIST = 6.4e9
UI = 78.125e-12
EDGE = 12e-12
SKIN_REFERENCE = 1e9

# Djordjevic-Sarkar relaxation band of both dielectrics
DIELECTRIC_LOW = 1e4
DIELECTRIC_HIGH = 1e12

# Ladder shape
SECTIONS = 3
SKIN_STAGES = 3
DIELECTRIC_BRANCHES = 2

# Check limits
LOSS_TOLERANCE_DB = 0.05
LADDER_TOLERANCE_DB = 0.3
LADDER_TOLERANCE_HIGH_DB = 1.0
PEAK_TOLERANCE = 0.02
SHAPE_TOLERANCE = 0.02
EDGE_TIME_TOLERANCE = 1e-12
MAX_NODES = 40
NGSPICE_TIMEOUT = 300

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[fpnumkgt])?")


# Line constants are per metre, and the skin resistance is given at 1 GHz
@dataclass(frozen=True)
class Channel:
    name: str
    description: str
    loss_db: float
    length: float
    dc_resistance: float
    skin_resistance: float
    permittivity: float
    loss_tangent: float


# Package route: 12 um by 12 um copper in a build-up film. Board route: 100 um by 18 um
# copper stripline in an FR-4 class laminate. The board connector is not modelled as a
# discontinuity, so its loss is carried by the fitted loss scale.
CHANNELS = {
    "ch3db": Channel(
        name="ch3db",
        description="DRAM on the package",
        loss_db=3.0,
        length=45e-3,
        dc_resistance=120.0,
        skin_resistance=220.0,
        permittivity=3.4,
        loss_tangent=0.008,
    ),
    "ch8db": Channel(
        name="ch8db",
        description="DRAM on the board behind a connector",
        loss_db=8.0,
        length=220e-3,
        dc_resistance=9.6,
        skin_resistance=65.0,
        permittivity=3.9,
        loss_tangent=0.018,
    ),
}


class ChannelCheckError(Exception):
    pass


@dataclass
class Ladder:
    series_resistance: float
    inductance: float
    capacitance: float
    skin: list
    dielectric: list
    delay: float


def report(message):
    print(message, flush=True)


def permittivity(channel, frequency, loss_tangent):
    # Scale the relaxation so that eps' and tan d hold at 6.4 GHz
    def spread(f):
        return np.log((DIELECTRIC_HIGH + 1j * f) / (DIELECTRIC_LOW + 1j * f))

    reference = spread(NYQUIST)
    strength = -loss_tangent * channel.permittivity / reference.imag
    high = channel.permittivity - strength * reference.real
    return high + strength * spread(frequency)


def model_network(channel, frequency, loss_scale=1.0):
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    root = math.sqrt(channel.permittivity)
    inductance = Z0 * root / SPEED_OF_LIGHT
    capacitance = root / (SPEED_OF_LIGHT * Z0)

    # Skin impedance goes as sqrt(j f) so that the line stays causal
    skin = loss_scale * channel.skin_resistance * np.sqrt(frequency / SKIN_REFERENCE)
    resistance = channel.dc_resistance + skin
    inductance = inductance + skin / omega

    eps = permittivity(channel, frequency, loss_scale * channel.loss_tangent)
    shunt_capacitance = capacitance * eps.real / channel.permittivity
    conductance = omega * capacitance * (-eps.imag) / channel.permittivity

    band = skrf.Frequency.from_f(frequency, unit="Hz")
    medium = skrf.media.DistributedCircuit(
        band, z0_port=Z0, C=shunt_capacitance, L=inductance, R=resistance, G=conductance
    )
    return medium.line(channel.length, unit="m")


def insertion_loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def fit_loss_scale(channel):
    def miss(scale):
        s21 = model_network(channel, [NYQUIST], scale).s[0, 1, 0]
        return insertion_loss_db(s21) - channel.loss_db

    return brentq(miss, 0.2, 5.0, xtol=1e-9)


def ladder_response(ladder, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = ladder.series_resistance + s * ladder.inductance
    for resistance, inductance in ladder.skin:
        series = series + resistance * s * inductance / (resistance + s * inductance)
    shunt = s * ladder.capacitance
    for resistance, capacitance in ladder.dielectric:
        shunt = shunt + s * capacitance / (1 + s * capacitance * resistance)

    # Chain symmetric pi sections
    a = 1 + series * shunt / 2
    c = shunt * (1 + series * shunt / 4)
    section = np.stack([np.stack([a, series], -1), np.stack([c, a], -1)], -2)
    chain = np.linalg.matrix_power(section, SECTIONS)

    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s21 = 2 / denominator * np.exp(-s * ladder.delay)
    return s11, s21


def unpack(x, dc_resistance):
    values = np.concatenate([[dc_resistance], np.exp(x[:-1])])
    skin_end = 3 + 2 * SKIN_STAGES
    return Ladder(
        series_resistance=values[0],
        inductance=values[1],
        capacitance=values[2],
        skin=[tuple(values[k:k + 2]) for k in range(3, skin_end, 2)],
        dielectric=[tuple(values[k:k + 2]) for k in range(skin_end, len(values), 2)],
        delay=x[-1] * 1e-12,
    )


def fit_ladder(channel, loss_scale):
    frequency = np.concatenate([np.geomspace(1e7, 1e9, 40, endpoint=False), np.linspace(1e9, 25e9, 241)])
    target = model_network(channel, frequency, loss_scale)
    s21_target = target.s[:, 1, 0]
    s11_target = target.s[:, 0, 0]
    weight = np.where(frequency <= 2 * NYQUIST, 1.0, 0.3)
    nyquist = np.argmin(np.abs(frequency - NYQUIST))

    # Start from a short line that carries the whole loss
    phase = np.unwrap(np.angle(s21_target))
    total_delay = -phase[-1] / (2 * np.pi * frequency[-1])
    ladder_delay = 30e-12
    length = channel.length
    start = [
        channel.dc_resistance * length / SECTIONS,
        Z0 * ladder_delay / SECTIONS,
        ladder_delay / Z0 / SECTIONS,
    ]
    skin_high = loss_scale * channel.skin_resistance * math.sqrt(NYQUIST / SKIN_REFERENCE) * length / SECTIONS
    for corner in np.geomspace(0.5e9, 15e9, SKIN_STAGES):
        resistance = 2 * skin_high / SKIN_STAGES
        start += [resistance, resistance / (2 * np.pi * corner)]
    conductance = 2 * np.pi * 20e9 * (total_delay / Z0) * channel.loss_tangent / SECTIONS
    for corner in np.geomspace(5e9, 30e9, DIELECTRIC_BRANCHES):
        resistance = DIELECTRIC_BRANCHES / conductance
        start += [resistance, 1 / (2 * np.pi * corner * resistance)]

    # Hold the DC resistance so that the DC levels in the lane stay right
    x0 = np.concatenate([np.log(start[1:]), [(total_delay - ladder_delay) * 1e12]])

    # Weight the reflection at half and hold the 6.4 GHz loss hard
    def residual(x):
        s11, s21 = ladder_response(unpack(x, start[0]), frequency)
        through = (s21 - s21_target) * weight
        reflection = (s11 - s11_target) * weight * 0.5
        loss = (insertion_loss_db(s21) - insertion_loss_db(s21_target)) * weight / 10
        anchor = [10 * (insertion_loss_db(s21[nyquist]) - channel.loss_db)]
        return np.concatenate([through.real, through.imag, reflection.real, reflection.imag, loss, anchor])

    result = least_squares(residual, x0, max_nfev=4000, ftol=1e-12, xtol=1e-12, gtol=1e-12)
    if not result.success:
        raise ChannelCheckError(f"{channel.name}: ladder fit did not converge ({result.message})")
    ladder = unpack(result.x, start[0])

    s11, s21 = ladder_response(ladder, frequency)
    error = np.abs(insertion_loss_db(s21) - insertion_loss_db(s21_target))
    report(
        f"{channel.name}: ladder fit, {SECTIONS} sections, worst {error[frequency <= 2 * NYQUIST].max():.3f} dB"
        f" to 12.8 GHz, {error.max():.3f} dB to 25 GHz, S11 below {20 * np.log10(np.abs(s11).max()):.1f} dB"
    )
    return ladder


def corner_text(frequency):
    return f"corner {frequency / 1e9:.3g} GHz"


def write_subckt(channel, ladder, loss_scale, path):
    lines = [
        "* Generated by channel/make.py. Do not edit by hand: rerun the script.",
        f"* {channel.name}: {channel.description}, {channel.loss_db:.1f} dB at 6.4 GHz into 50 ohm,"
        f" {channel.length * 1e3:.0f} mm, loss scale {loss_scale:.4f}",
        f".subckt {channel.name} in out",
    ]
    taps = ["in"] + [f"tap{k}" for k in range(1, SECTIONS)] + ["lossy"]

    # Shunt arm at each tap, halved at both ends
    def shunt(k):
        share = 0.5 if k in (0, SECTIONS) else 1.0
        label = "half arm at the ladder end" if share < 1 else "line capacitance"
        node = taps[k]
        rows = [f"C{k} {node} 0 {ladder.capacitance * share:.6g} $ {label}"]
        for j, (resistance, capacitance) in enumerate(ladder.dielectric, 1):
            inner = f"{node}_dielectric{j}"
            corner = corner_text(1 / (2 * np.pi * resistance * capacitance))
            rows.append(f"R{k}dielectric{j} {node} {inner} {resistance / share:.6g} $ dielectric loss, {corner}")
            rows.append(f"C{k}dielectric{j} {inner} 0 {capacitance * share:.6g} $ dielectric loss, {corner}")
        return rows

    for k in range(SECTIONS):
        lines.append(f"* section {k + 1}")
        lines += shunt(k)
        chain = [taps[k]] + [f"series{k + 1}_{i}" for i in range(SKIN_STAGES + 1)] + [taps[k + 1]]
        lines.append(f"R{k + 1}dc {chain[0]} {chain[1]} {ladder.series_resistance:.6g} $ DC resistance of the section")
        for i, (resistance, inductance) in enumerate(ladder.skin, 1):
            corner = corner_text(resistance / (2 * np.pi * inductance))
            lines.append(f"R{k + 1}skin{i} {chain[i]} {chain[i + 1]} {resistance:.6g} $ skin stage, {corner}")
            lines.append(f"L{k + 1}skin{i} {chain[i]} {chain[i + 1]} {inductance:.6g} $ skin stage, {corner}")
        lines.append(f"L{k + 1} {chain[-2]} {chain[-1]} {ladder.inductance:.6g} $ inductance left in the ladder")
    lines += shunt(SECTIONS)

    lines.append(
        f"Tdelay lossy 0 out 0 Z0=50 TD={ladder.delay * 1e12:.4f}p rel=10 $ rest of the channel delay, rel=10 sets fewer breakpoints"
    )
    lines.append(f".ends {channel.name}")
    path.write_text("\n".join(lines) + "\n")
    report(f"{channel.name}: wrote {path.name}, {read_subckt(path, channel.name)} nodes")


def read_subckt(path, name):
    # Refuse any line the generator would not write, because ngspice reads "1.7x9" as 1.7
    nodes = set()
    state = "before"
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("$")[0].lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0]
        if keyword == ".subckt" and state == "before" and fields[1:] == [name, "in", "out"]:
            state = "inside"
        elif keyword == ".ends" and state == "inside" and fields[1:] in ([], [name]):
            state = "after"
        elif state == "inside" and keyword[0] in "rlc" and len(fields) == 4 and NUMBER.fullmatch(fields[3]):
            nodes.update(fields[1:3])
        elif state == "inside" and keyword[0] == "t" and line_parameters(fields[5:]):
            nodes.update(fields[1:5])
        else:
            raise ChannelCheckError(f"{path.name} line {number}: cannot read '{line.strip()}'")
    if state != "after":
        raise ChannelCheckError(f"{path.name}: no complete '.subckt {name} in out'")
    nodes.discard("0")
    return len(nodes)


def line_parameters(fields):
    values = dict(field.split("=", 1) for field in fields if field.count("=") == 1)
    return (
        len(values) == len(fields)
        and {"z0", "td"} <= set(values) <= {"z0", "td", "rel"}
        and all(NUMBER.fullmatch(value) for value in values.values())
    )


def run_ngspice(deck, folder, outputs):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        run = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=NGSPICE_TIMEOUT,
        )
    except FileNotFoundError as error:
        raise ChannelCheckError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ChannelCheckError(f"ngspice ran past {NGSPICE_TIMEOUT} s") from error

    log = run.stdout + run.stderr
    (folder / "deck.log").write_text(log)
    trouble = [line for line in log.splitlines() if re.search(r"error|abort|too small|interrupted|warning", line, re.I)]
    if run.returncode != 0 or trouble:
        raise ChannelCheckError(f"ngspice failed (exit {run.returncode}): " + " | ".join(trouble[:4]))

    data = []
    for name in outputs:
        table = folder / name
        if not table.exists():
            raise ChannelCheckError(f"ngspice wrote no {name}")
        try:
            values = np.loadtxt(table, ndmin=2)
        except ValueError as error:
            raise ChannelCheckError(f"cannot read {name}: {error}") from error
        if values.shape[0] < 2 or values.shape[1] != 2:
            raise ChannelCheckError(f"{name} has {values.shape[0]} rows of {values.shape[1]} columns")
        if not np.isfinite(values).all() or np.any(np.diff(values[:, 0]) <= 0):
            raise ChannelCheckError(f"{name} holds nan, inf or a repeated point")
        data.append(values)
    return data


def bench(name, path, source, analysis, probe, output):
    return f"""* {name} channel check
Vsource source 0 {source}
Rsource source in 50
Xchannel in out {name}
Rload out 0 50
.include {path}
{analysis}
.control
run
wrdata {output} {probe}
.endc
.end
"""


def pulse_window(channel):
    return 2e-9 if channel.loss_db < 5 else 4e-9


def source_pulse():
    start = 100e-12
    width = UI - EDGE
    centre = start + EDGE + width / 2
    text = f"PULSE(0 1 {start * 1e12:g}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {width * 1e12:g}p 1)"
    return text, centre


def ifft_pulse(s21_function, centre, step=10e6, resolution=1e-12):
    frequency = np.arange(0, 0.5 / resolution + step / 2, step)
    spectrum = UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE) * np.exp(-2j * np.pi * frequency * centre)

    # The 50 ohm source and load halve the open-circuit pulse
    spectrum = spectrum * s21_function(frequency) / 2

    points = 2 * (len(frequency) - 1)
    response = np.fft.irfft(spectrum, points) / resolution
    return np.arange(points) * resolution, response


def model_s21(channel, loss_scale):
    def s21(frequency):
        # Take the DC bin from 1 Hz, because the skin inductance term divides by f
        response = model_network(channel, np.maximum(frequency, 1.0), loss_scale).s[:, 1, 0]
        response[frequency == 0] = np.abs(response[frequency == 0])
        return response

    return s21


def rising_crossing(times, values, level):
    above = np.flatnonzero(values >= level)
    if len(above) == 0 or above[0] == 0:
        raise ChannelCheckError(f"pulse never rises through {level * 1e3:.1f} mV")
    k = above[0]
    return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])


def model_delay(channel, loss_scale):
    frequency = np.linspace(1e9, 20e9, 20)
    phase = np.unwrap(np.angle(model_network(channel, frequency, loss_scale).s[:, 1, 0]))
    return -phase[-1] / (2 * np.pi * frequency[-1])


def check_channel(name, path, folder=None):
    channel = CHANNELS[name]
    path = Path(path).resolve()
    if not path.is_file():
        raise ChannelCheckError(f"{name}: no channel file {path}")
    nodes = read_subckt(path, name)
    loss_scale = fit_loss_scale(channel)
    model_loss = insertion_loss_db(model_network(channel, [NYQUIST], loss_scale).s[0, 1, 0])
    if abs(model_loss - channel.loss_db) > LOSS_TOLERANCE_DB:
        raise ChannelCheckError(f"{name}: model loss {model_loss:.3f} dB at 6.4 GHz")

    with tempfile.TemporaryDirectory(prefix=f"bq_{name}_", dir=folder) as scratch:
        # Run the pulse through the ladder
        pulse, centre = source_pulse()
        stop = round((pulse_window(channel) + model_delay(channel, loss_scale)) * 1e12) * 1e-12
        deck = bench(name, path, pulse, f".tran 1p {stop * 1e12:.0f}p 0 1p", "v(out)", "pulse.txt")
        (waveform,) = run_ngspice(deck, scratch, ["pulse.txt"])
        if waveform[-1, 0] < stop * (1 - 1e-6):
            raise ChannelCheckError(f"{name}: transient ended at {waveform[-1, 0] * 1e12:.1f} ps of {stop * 1e12:.1f} ps")

        # Sweep the ladder in ac
        deck = bench(name, path, "DC 0 AC 1", ".ac lin 200 100meg 20g", "vm(out)", "sweep.txt")
        (ac,) = run_ngspice(deck, scratch, ["sweep.txt"])

    # Compare the pulse with the IFFT of the model
    times, expected = ifft_pulse(model_s21(channel, loss_scale), centre)
    inside = times <= stop
    times, expected = times[inside], expected[inside]
    simulated = np.interp(times, waveform[:, 0], waveform[:, 1])
    peak = expected.max()
    peak_error = simulated.max() / peak - 1
    shape_error = np.abs(simulated - expected).max() / peak
    edge_shift = rising_crossing(times, simulated, peak / 2) - rising_crossing(times, expected, peak / 2)

    # Compare insertion loss with the model
    frequency = ac[:, 0]
    ladder_loss = insertion_loss_db(2 * ac[:, 1])
    model_loss_curve = insertion_loss_db(model_network(channel, frequency, loss_scale).s[:, 1, 0])
    loss_error = np.abs(ladder_loss - model_loss_curve)
    nyquist = np.argmin(np.abs(frequency - NYQUIST))
    low = frequency <= 2 * NYQUIST + 1e6

    result = {
        "loss_scale": loss_scale,
        "model_loss_db": model_loss,
        "ladder_loss_db": ladder_loss[nyquist],
        "loss_error_db": loss_error[low].max(),
        "loss_error_high_db": loss_error.max(),
        "peak": peak,
        "peak_error": peak_error,
        "shape_error": shape_error,
        "edge_shift": edge_shift,
        "frequency": frequency,
        "ladder_curve_db": ladder_loss,
        "nodes": nodes,
    }
    report(
        f"{name}: pulse peak {peak * 1e3:.1f} mV (model), {simulated.max() * 1e3:.1f} mV (ngspice),"
        f" peak error {peak_error * 100:+.2f}%, worst deviation {shape_error * 100:.2f}% of peak,"
        f" 50% edge shift {edge_shift * 1e12:+.2f} ps"
    )
    report(
        f"{name}: loss at 6.4 GHz {model_loss:.3f} dB (model), {ladder_loss[nyquist]:.3f} dB (ngspice ac),"
        f" worst gap {loss_error[low].max():.3f} dB to 12.8 GHz, {loss_error.max():.3f} dB to 20 GHz"
    )

    misses = []
    if nodes > MAX_NODES:
        misses.append(f"{nodes} nodes in the ladder")
    if abs(frequency[nyquist] - NYQUIST) > 1e6:
        misses.append("ac sweep misses 6.4 GHz")
    if abs(ladder_loss[nyquist] - channel.loss_db) > LOSS_TOLERANCE_DB:
        misses.append(f"ladder loss {ladder_loss[nyquist]:.3f} dB at 6.4 GHz")
    if loss_error[low].max() > LADDER_TOLERANCE_DB:
        misses.append(f"ladder off the model by {loss_error[low].max():.3f} dB below 12.8 GHz")
    if loss_error.max() > LADDER_TOLERANCE_HIGH_DB:
        misses.append(f"ladder off the model by {loss_error.max():.3f} dB below 20 GHz")
    if abs(peak_error) > PEAK_TOLERANCE:
        misses.append(f"pulse peak off by {peak_error * 100:+.2f}%")
    if shape_error > SHAPE_TOLERANCE:
        misses.append(f"pulse off by {shape_error * 100:.2f}% of peak")
    if abs(edge_shift) > EDGE_TIME_TOLERANCE:
        misses.append(f"pulse edge moved {edge_shift * 1e12:+.2f} ps")
    if misses:
        raise ChannelCheckError(f"{name}: " + ", ".join(misses))
    report(f"{name}: check passed")
    return result


def plot(results, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    frequency = np.linspace(10e6, 20e9, 400)
    for (name, result), colour in zip(results.items(), ["tab:blue", "tab:red"]):
        channel = CHANNELS[name]
        model = insertion_loss_db(model_network(channel, frequency, result["loss_scale"]).s[:, 1, 0])
        axes.plot(frequency / 1e9, -model, color=colour, label=f"{name} model")
        axes.plot(result["frequency"][::8] / 1e9, -result["ladder_curve_db"][::8], "x", color=colour,
                  markersize=5, label=f"{name} ladder (ngspice ac)")
        axes.plot([NYQUIST / 1e9], [-result["model_loss_db"]], "o", color="black", markersize=5)
        axes.annotate(f"{-result['model_loss_db']:.1f} dB at 6.4 GHz", (NYQUIST / 1e9, -result["model_loss_db"]),
                      textcoords="offset points", xytext=(8, 6), fontsize=8)
    axes.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 20)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    report(f"plot: wrote {path.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and check the channel ladders.")
    parser.add_argument("--check", action="store_true", help="check the committed ladders only")
    options = parser.parse_args(argv)

    # Regenerate the ladders
    if not options.check:
        for channel in CHANNELS.values():
            loss_scale = fit_loss_scale(channel)
            report(f"{channel.name}: loss scale {loss_scale:.4f} gives {channel.loss_db:.1f} dB at 6.4 GHz")
            ladder = fit_ladder(channel, loss_scale)
            write_subckt(channel, ladder, loss_scale, CHANNEL_DIR / f"{channel.name}.sp")

    # Check every ladder
    results = {}
    failed = False
    for name in CHANNELS:
        try:
            results[name] = check_channel(name, CHANNEL_DIR / f"{name}.sp")
        except ChannelCheckError as error:
            report(f"FAIL {error}")
            failed = True

    if not options.check and not failed:
        plot(results, PLOT_PATH)
    report(f"{len(results)} passed, {len(CHANNELS) - len(results)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
