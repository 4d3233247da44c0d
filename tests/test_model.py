"""Model bench measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from bulrush import measure, model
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
