"""Model bench measurement tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from bulrush import measure, model, pda
from bulrush.corner import ROOT
from bulrush.model import UI, ModelError

CASES = Path(__file__).parent / "cases"


def clock_pad(offsets_rise, offsets_fall, step=0.25e-12, edge=20e-12, delay=40e-12):
    """Pad waveform of the mux run: 1010 until SWAP_BIT, then 0101, each edge moved by its window's offset."""
    bits = [1 - k % 2 if k < model.SWAP_BIT else k % 2 for k in range(model.MUX_STOP_BITS + 2)]
    time = np.arange(0.0, (model.MUX_STOP_BITS + 2) * UI, step)
    volts = np.full(time.size, 0.35 + 0.35 * bits[0])
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            shift = (offsets_rise if bits[k] else offsets_fall)[k % 4]
            start = k * UI + delay + shift
            ramp = np.clip((time - start) / edge, 0.0, 1.0)
            volts += (0.35 if bits[k] else -0.35) * ramp
    return time, volts


def test_window_spread_known_offsets():
    rise = [0.0, 0.0, 3e-12, 0.0]
    fall = [0.0, -2e-12, 0.0, 4e-12]
    time, pad = clock_pad(rise, fall)
    # Rising edges come from windows 0 and 2 in one pattern and 1 and 3 in the other
    assert model.window_spread(time, pad) == pytest.approx(6e-12, abs=0.1e-12)


def test_window_spread_follows_the_larger_direction():
    time, pad = clock_pad([0.0, 7e-12, 0.0, 0.0], [0.0, 0.0, 1e-12, 0.0])
    assert model.window_spread(time, pad) == pytest.approx(7e-12, abs=0.1e-12)
    time, pad = clock_pad([0.0, 0.0, 1e-12, 0.0], [0.0, 7e-12, 0.0, 0.0])
    assert model.window_spread(time, pad) == pytest.approx(7e-12, abs=0.1e-12)


def test_window_spread_equal_windows_is_zero():
    time, pad = clock_pad([0.0] * 4, [0.0] * 4)
    assert model.window_spread(time, pad) == pytest.approx(0.0, abs=0.05e-12)


def test_window_spread_flat_pad_fails():
    time, pad = clock_pad([0.0] * 4, [0.0] * 4)
    with pytest.raises(measure.MeasureError):
        model.window_spread(time, np.full(time.size, 0.5))


def test_edge_times_single_pole():
    # 20 to 80% of one pole is tau ln 4, so a rise twice as slow as the fall shows as twice the time
    time = np.arange(0.0, 1e-9, 0.25e-12)
    rise = 0.35 + 0.35 * (1 - np.exp(-time / 30e-12))
    fall = 0.70 - 0.35 * (1 - np.exp(-time / 15e-12))
    rise_time, fall_time = model.edge_times(time, rise, fall)
    assert rise_time == pytest.approx(30e-12 * math.log(4), rel=1e-3)
    assert fall_time == pytest.approx(15e-12 * math.log(4), rel=1e-3)


def test_edge_times_swapped_fails():
    time = np.arange(0.0, 1e-9, 0.25e-12)
    rise = 0.35 + 0.35 * (1 - np.exp(-time / 30e-12))
    with pytest.raises(measure.MeasureError):
        model.edge_times(time, rise[::-1].copy(), rise)


def test_line_delay_of_channels():
    assert model.line_delay(model.CHANNELS["8db"]) == pytest.approx(1417.2265e-12)
    assert model.line_delay(model.CHANNELS["3db"]) == pytest.approx(273.5293e-12)


@pytest.mark.parametrize("name", ["model_channel_no_line.sp", "model_channel_two_lines.sp", "model_channel_missing.sp"])
def test_line_delay_garbled_fails(name):
    with pytest.raises((ModelError, OSError)):
        model.line_delay(CASES / name)


@pytest.mark.parametrize("delay", [5e-12, 75e-12, 120e-12])
def test_window_spread_any_delay(delay):
    time, pad = clock_pad([0.0, 0.0, 3e-12, 0.0], [0.0] * 4, delay=delay)
    assert model.window_spread(time, pad) == pytest.approx(3e-12, abs=0.1e-12)


def test_step_time_covers_the_record():
    for channel in model.CHANNELS:
        record, stop = model.step_time(channel)
        assert record >= model.line_delay(model.CHANNELS[channel]) + model.SETTLE_TIME
        assert model.STEP_BIT * UI + record <= stop < model.STEP_BIT * UI + record + 1e-12


def records(low=0.35, high=0.70, short=0.0):
    """Four runs of one channel: each step ends short of the level its opposite run starts at."""
    time = np.arange(0.0, 1.0e-9, 1e-12)
    shape = np.where(time > 0.1e-9, 1 - np.exp(-np.maximum(time - 0.1e-9, 0) / 20e-12), 0.0)
    tail = short * np.exp(-np.maximum(time - 0.1e-9, 0) / 2e-9)
    swing = high - low
    return {("main", 0): (time, low + swing * shape - tail * (time > 0.1e-9)),
            ("main", 1): (time, high - swing * shape + tail * (time > 0.1e-9)),
            ("post", 0): (time, high - swing * shape + tail * (time > 0.1e-9)),
            ("post", 1): (time, low + swing * shape - tail * (time > 0.1e-9))}


def test_channel_edges_continue_to_opposite_start():
    edges, residual, tau = model.channel_edges(records(short=0.01), 30, "8db")
    assert residual == pytest.approx(0.01 * math.exp(-0.9 / 2.0), rel=1e-3)
    assert tau == pytest.approx(2e-9, rel=1e-2)
    assert edges.main_rise[-1] == pytest.approx(0.70, abs=1e-4)
    assert edges.main_fall[-1] == pytest.approx(0.35, abs=1e-4)
    assert edges.post_rise[-1] == pytest.approx(0.35, abs=1e-4)
    assert edges.time.size == edges.main_rise.size


def test_channel_edges_unsettled_fails():
    with pytest.raises(ModelError):
        model.channel_edges(records(short=0.08), 30, "8db")


# Calibration runs side by side, with stand-ins for the decks

def calibration_stand_ins(monkeypatch, broken):
    from bulrush import dc, zqcmp
    from bulrush.corner import SimulationError

    def deck(name):
        if name == broken:
            raise SimulationError(f"ngspice failed on {name} (exit 1): Timestep too small")
        return name

    def comparator(setting, folder):
        if broken == "zqcmp":
            raise zqcmp.ComparatorError("the highest input, 8.000 mV, was not decided above")
        return {"offset_mv": 0.1, "offset_swapped_mv": -0.1, "min_input_mv": 0.05, "cpu_s": 1.0}

    monkeypatch.setattr(dc, "table_calls", lambda setting, folder: [(deck, "opamp"), (deck, "driver")])
    monkeypatch.setattr(dc, "collect", lambda setting, folder, found: pytest.fail("tables made from a failed run"))
    monkeypatch.setattr(zqcmp, "measure", comparator)


@pytest.mark.parametrize("broken, reason", [("opamp", "opamp.*Timestep too small"), ("driver", "driver.*Timestep"),
                                            ("zqcmp", "not decided above")])
def test_calibration_failure_reaches_the_caller(tmp_path, monkeypatch, broken, reason):
    from bulrush.corner import Corner

    calibration_stand_ins(monkeypatch, broken)
    setting = Corner("tt", 0.7, 25, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(RuntimeError, match=reason):
        model.calibrate(setting, tmp_path, "model")


@pytest.mark.parametrize("broken", ["step_8db_post_1", "mux"])
def test_failing_step_or_mux_run_reaches_the_caller(tmp_path, monkeypatch, broken):
    from bulrush.corner import Corner, SimulationError

    def run(setting, folder, *arguments):
        if folder.name == broken:
            raise SimulationError(f"{folder.name} ends at 1.200 ns of 3.500 ns")
        return folder.name

    calibration = model.Calibration({"n_real": 30.0}, {"offset_mv": 0.0}, 30, 0, 10, 1160)
    monkeypatch.setattr(model, "calibrate", lambda *arguments: calibration)
    monkeypatch.setattr(model, "bias_operating_point", lambda *arguments: {"vpd": 0.48})
    monkeypatch.setattr(model, "run_step", run)
    monkeypatch.setattr(model, "run_mux", run)
    monkeypatch.setattr(model, "channel_edges", lambda *arguments: pytest.fail("edges made from a failed run"))
    setting = Corner("tt", 0.7, 25, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(SimulationError, match=f"{broken} ends at 1.200 ns"):
        model.run(setting, tmp_path)


# Margin scan

VREF = 0.525


def triangle_eye(peak=0.0, height=50e-3, slope=2e-3 / 1e-12):
    phases = np.arange(-2 * UI, 2 * UI, 0.25e-12)
    return pda.Eye(phases, VREF + height - slope * np.abs(phases - peak), VREF - height + slope * np.abs(phases - peak))


def scan_result(eye, figures=None):
    found = pda.margins(eye, VREF)
    figures = {"noise_mv_rms": 1.0, "rj_ps_rms": 0.5, "dj_ps": 5.0} if figures is None else figures
    return model.ModelResult({}, figures, {}, {"8db": (3, eye, found)}, {})


def test_scan_bathtub_of_flat_eye():
    phases = np.arange(-UI, UI, 0.25e-12)
    eye = pda.Eye(phases, np.full(phases.size, VREF + 3e-3), np.full(phases.size, VREF - 3e-3))
    for noise, sigmas in ((1e-3, 3.0), (2e-3, 1.5)):
        _, _, tub = model.draw_scan(eye, 0.0, VREF, noise, 0.5e-12, 5e-12, "threshold (V)")
        offsets, rates = tub.lines[0].get_data()
        print(f"noise {noise * 1e3:.0f} mV: bathtub {rates.min():.4g} to {rates.max():.4g}")
        assert offsets[0] == pytest.approx(-0.5) and offsets[-1] == pytest.approx(0.5)
        assert rates == pytest.approx(0.5 * math.erfc(sigmas / math.sqrt(2)), rel=1e-3)


@pytest.mark.parametrize("peak", [12e-12, -12e-12])
def test_scan_bathtub_lowest_at_the_eye_peak(peak):
    eye = triangle_eye(peak)
    _, _, tub = model.draw_scan(eye, 0.0, VREF, 1e-3, 0.5e-12, 5e-12, "threshold (V)")
    offsets, rates = tub.lines[0].get_data()
    lowest = offsets[rates <= rates.min() * 1.0001]
    print(f"eye peak at {peak * 1e12:+.0f} ps, bathtub lowest from {lowest[0]:+.3f} to {lowest[-1]:+.3f} UI")
    assert lowest.mean() == pytest.approx(peak / UI, abs=0.01)
    shut = rates[0] if peak > 0 else rates[-1]
    assert shut == pytest.approx(pda.LARGEST_RATE)


def test_scan_plot_writes_png(tmp_path):
    import matplotlib.image

    path = tmp_path / "write_scan_8db_tt.png"
    model.plot_scan(scan_result(triangle_eye()), "8db", "tt", VREF, path, "uncommitted tree, corner tt, from the model")
    image = matplotlib.image.imread(path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert image.shape[:2] == (540, 540)


@pytest.mark.parametrize("fault", ["channel", "figure", "eye"])
def test_scan_plot_of_missing_or_garbled_input_fails(tmp_path, fault):
    eye = triangle_eye()
    result = scan_result(eye)
    if fault == "figure":
        del result.figures["noise_mv_rms"]
    if fault == "eye":
        eye.worst_one[100] = float("nan")
    path = tmp_path / "write_scan.png"
    with pytest.raises((KeyError, pda.PdaError)):
        model.plot_scan(result, "3db" if fault == "channel" else "8db", "tt", VREF, path, "caption")
    assert not path.exists()


@pytest.mark.parametrize("workers", ["0", "-2", "two"])
def test_bad_worker_count_fails(workers):
    with pytest.raises(SystemExit) as stopped:
        model.main(["--corner", "ss", "--workers", workers])
    assert stopped.value.code == 2


# Levels held during the operating point of the step and window decks

RAILS = {"vdd": 1, "vss": 0, "vpd": 1}
DEVICE = re.compile(r"(?im)^N\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+([np])mos_lvt\b")
INSTANCE = re.compile(r"(?im)^(X\S+)\s+([^=\n]+?)\s+(\w+)(?:\s+\w+=\S+)*\s*$")


def subcircuit(name):
    """Ports and transistors (drain, gate, source, n or p) of a leaf cell."""
    text = (ROOT / "spice" / f"{name}.sp").read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)(?:\s+params:.*?)?$(.*?)^\.ends", text)
    return found[1].split(), DEVICE.findall(found[2])


def pin_devices():
    """Transistors of the pin's muxes and predrivers, named as in a deck under Xpin."""
    devices = []
    for instance, nodes, cell in INSTANCE.findall((ROOT / "spice/bq_dq_drv.sp").read_text()):
        if cell not in ("bq_mux4to1", "bq_predrv"):
            continue
        ports, inner = subcircuit(cell)
        mapping = dict(zip(ports, nodes.split()))
        name = lambda node: mapping.get(node) or f"{instance.lower()}.{node}"
        devices += [(name(drain), name(gate), name(source), kind) for drain, gate, source, kind in inner]
    return devices


def value(text, parameters):
    return eval(text.strip("{}"), {}, {"vdd": 1, **parameters})


def start_levels(deck, parameters):
    """Levels at t = 0 of the pin's phase and data inputs, carried from the sources through resistors and buffers."""
    text = (ROOT / "bench/model_pin.sp").read_text() + deck
    levels = {}
    for node, pulse, pwl in re.findall(r"(?im)^V\S*\s+(\S+)\s+\S+\s+(?:pulse\(\s*(\S+)|pwl\(\s*\S+\s+(\S+))", text):
        levels[node] = round(value(pulse or pwl, parameters))
    links = re.findall(r"(?im)^R\S*\s+(\S+)\s+(\S+)\s", text)
    links += re.findall(r"(?im)^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+tb_buf2\b", text)
    while True:
        added = {second: levels[first] for first, second in links if first in levels and second not in levels}
        if not added:
            return levels
        levels.update(added)


def switch_levels(devices, inputs):
    """Level of every channel node at DC, or None where no on device reaches a rail."""
    levels = dict(inputs)
    while True:
        parent = {}

        def root(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        for drain, gate, source, kind in devices:
            if levels.get(gate) == (1 if kind == "n" else 0):
                parent[root(drain)] = root(source)
        reached = {}
        for rail, level in RAILS.items():
            reached.setdefault(root(rail), set()).add(level)
        found = dict(inputs)
        for node in {node for drain, _, source, _ in devices for node in (drain, source)} - set(RAILS):
            rails = reached.get(root(node), set())
            if len(rails) > 1:
                raise AssertionError(f"{node} reaches both rails")
            found[node] = next(iter(rails)) if rails else None
        if found == levels:
            return levels
        levels = found


def hold_faults(deck, parameters):
    """Held nodes that are missing from the pin or held at the wrong level, and floating nodes left unheld."""
    holds = {}
    for line in re.findall(r"(?im)^\.ic\s+(.*)$", deck):
        entries = re.findall(r"v\(xpin\.(\S+?)\)=(\S+)", line)
        if not entries or len(entries) != line.count("="):
            raise ValueError(f"unparsed hold line: {line}")
        holds.update((node, round(value(level, parameters))) for node, level in entries)
    if not holds:
        raise ValueError("the deck holds no node")
    devices = pin_devices()
    levels = switch_levels(devices, {**start_levels(deck, parameters), **RAILS})
    faults = [f"{node} is not a node of the pin" for node in holds if node not in levels]
    faults += [f"{node} is held at {level} but driven to {levels[node]}" for node, level in holds.items()
               if levels.get(node) not in (None, level)]
    faults += [f"{node} floats and is not held" for node, level in levels.items() if level is None and node not in holds]
    return faults


@pytest.mark.parametrize("deck, parameters", [("model_step.sp", {"start": 0}), ("model_step.sp", {"start": 1}),
                                              ("model_mux.sp", {})])
def test_held_levels_match_the_start(deck, parameters):
    assert hold_faults((ROOT / "bench" / deck).read_text(), parameters) == []


@pytest.mark.parametrize("case, fault", [("model_hold_flipped.sp", "held at 0 but driven to 1"),
                                         ("model_hold_missing.sp", "floats and is not held"),
                                         ("model_hold_unknown.sp", "not a node of the pin")])
def test_wrong_holds_are_found(case, fault):
    faults = hold_faults((CASES / case).read_text(), {"start": 0})
    assert len(faults) == 1 and fault in faults[0]


@pytest.mark.parametrize("case", ["model_hold_garbled.sp", "model_hold_none.sp"])
def test_garbled_holds_fail(case):
    with pytest.raises(ValueError):
        hold_faults((CASES / case).read_text(), {"start": 0})
