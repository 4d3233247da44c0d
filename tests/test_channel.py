"""Channel ladder tests."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"

spec = importlib.util.spec_from_file_location("channel_make", REPO / "channel" / "make.py")
make = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make)


def committed(name):
    return REPO / "channel" / f"{name}.sp"


def renamed(source, name, folder):
    text = committed(source).read_text()
    text = re.sub(rf"^(\.subckt|\.ends) {source}", rf"\1 {name}", text, flags=re.M)
    path = folder / f"{source}_as_{name}.sp"
    path.write_text(text)
    return path


def devices(path):
    names, values = [], []
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "RLC":
            names.append(fields[:3])
            values.append(float(fields[3]))
        elif fields and fields[0][0] == "T":
            names.append(fields[:5])
            values.append(float(re.search(r"TD=([0-9.]+)p", line).group(1)))
    return names, values


def through(frequency):
    return np.ones_like(frequency, dtype=complex)


def test_pulse_through_known_answer():
    # Pass the pulse through a matched through
    pulse, centre = make.source_pulse()
    times, response = make.ifft_pulse(through, centre)

    peak = response.max()
    rise = make.rising_crossing(times, response, peak / 2)
    k = np.flatnonzero((times > centre) & (response < peak / 2))[0]
    fall = times[k - 1] + (response[k - 1] - peak / 2) / (response[k - 1] - response[k]) * (times[k] - times[k - 1])
    print(f"through: peak {peak:.4f} V, 50% width {(fall - rise) * 1e12:.2f} ps")

    assert peak == pytest.approx(0.5, rel=0.005)
    assert fall - rise == pytest.approx(make.UI, abs=0.5e-12)
    assert rise == pytest.approx(centre - make.UI / 2, abs=0.3e-12)


def test_pulse_delay_moves_later():
    # Delay the through by 1 ns and watch the edge move forward in time
    pulse, centre = make.source_pulse()
    times, direct = make.ifft_pulse(through, centre)
    times, delayed = make.ifft_pulse(lambda f: np.exp(-2j * np.pi * f * 1e-9), centre)

    shift = make.rising_crossing(times, delayed, 0.25) - make.rising_crossing(times, direct, 0.25)
    print(f"1 ns delay: edge moved {shift * 1e12:.2f} ps")
    assert shift == pytest.approx(1e-9, abs=0.3e-12)


@pytest.mark.parametrize("name", ["ch3db", "ch8db"])
def test_model_known_answers(name):
    # Compare the model at DC and at 6.4 GHz with hand figures
    channel = make.CHANNELS[name]
    scale = make.fit_loss_scale(channel)
    dc = make.model_s21(channel, scale)(np.array([0.0]))[0]
    expected_dc = 100 / (100 + channel.dc_resistance * channel.length)
    loss = make.insertion_loss_db(make.model_network(channel, [make.NYQUIST], scale).s[0, 1, 0])
    print(f"{name}: loss scale {scale:.4f}, DC gain {dc.real:.4f}, loss {loss:.3f} dB")

    assert 0.9 < scale < 1.1
    assert dc.real == pytest.approx(expected_dc, abs=1e-4)
    assert abs(dc.imag) < 1e-9
    assert loss == pytest.approx(channel.loss_db, abs=make.LOSS_TOLERANCE_DB)


@pytest.mark.parametrize("name", ["ch3db", "ch8db"])
def test_committed_ladder_passes(name, tmp_path):
    result = make.check_channel(name, committed(name), folder=tmp_path)

    assert result["ladder_loss_db"] == pytest.approx(make.CHANNELS[name].loss_db, abs=make.LOSS_TOLERANCE_DB)
    assert abs(result["peak_error"]) <= make.PEAK_TOLERANCE
    assert result["shape_error"] <= make.SHAPE_TOLERANCE
    assert result["nodes"] <= make.MAX_NODES


@pytest.mark.parametrize("name", ["ch3db", "ch8db"])
def test_committed_ladder_is_current(name, tmp_path):
    # Refit and compare every value, so that a stale committed ladder shows
    channel = make.CHANNELS[name]
    scale = make.fit_loss_scale(channel)
    path = tmp_path / f"{name}.sp"
    make.write_subckt(channel, make.fit_ladder(channel, scale), scale, path)

    fresh_devices, fresh_values = devices(path)
    old_devices, old_values = devices(committed(name))
    assert fresh_devices == old_devices
    assert fresh_values == pytest.approx(old_values, rel=1e-3)


@pytest.mark.parametrize("source, name", [("ch3db", "ch8db"), ("ch8db", "ch3db")])
def test_swapped_ladder_fails(source, name, tmp_path):
    path = renamed(source, name, tmp_path)
    with pytest.raises(make.ChannelCheckError, match="ladder loss"):
        make.check_channel(name, path, folder=tmp_path)


def test_halved_delay_fails(tmp_path):
    # Halve the T line delay so that the pulse arrives early
    text = committed("ch8db").read_text()
    text = re.sub(r"TD=([0-9.]+)p", lambda match: f"TD={float(match.group(1)) / 2:.4f}p", text)
    path = tmp_path / "ch8db_half_delay.sp"
    path.write_text(text)

    with pytest.raises(make.ChannelCheckError, match="edge moved"):
        make.check_channel("ch8db", path, folder=tmp_path)


@pytest.mark.parametrize(
    "case, message",
    [
        ("channel_truncated.sp", "no complete"),
        ("channel_bad_value.sp", "cannot read"),
        ("channel_wrong_name.sp", "cannot read"),
        ("channel_missing.sp", "no channel file"),
    ],
)
def test_garbled_channel_fails(case, message, tmp_path):
    with pytest.raises(make.ChannelCheckError, match=message):
        make.check_channel("ch8db", CASES / case, folder=tmp_path)


def test_ngspice_error_fails(tmp_path):
    # Call a subcircuit that no file defines
    deck = make.bench("ch8db", tmp_path / "empty.sp", "DC 0 AC 1", ".ac lin 10 1g 10g", "vm(out)", "sweep.txt")
    (tmp_path / "empty.sp").write_text("* no subcircuit here\n")

    with pytest.raises(make.ChannelCheckError, match="ngspice failed"):
        make.run_ngspice(deck, tmp_path, ["sweep.txt"])
