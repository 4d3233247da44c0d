"""Serial output checker on waveforms with known answers."""

import numpy as np
import pytest

from bulrush import serial_check as sc

UI = sc.UI_PS
VDD = 0.7


def waveform(bits, start=1000.0, rise=(10.0,), fall=(10.0,), step=0.25, widths=None, stop=None):
    """Piecewise-linear levels for bits; rise and fall are 0-100% ramp times, cycled edge by edge."""
    edges = []
    level, position, rise_index, fall_index = 0, start, 0, 0
    for index, bit in enumerate(bits):
        if bit != level:
            ramp = rise[rise_index % len(rise)] if bit else fall[fall_index % len(fall)]
            rise_index, fall_index = rise_index + bit, fall_index + (1 - bit)
            edges.append((position, ramp, bit))
            level = bit
        position += widths[index] if widths else UI
    time_ps = np.arange(0.0, stop or position + 2 * UI, step)
    values = np.zeros_like(time_ps)
    for centre, ramp, bit in edges:
        ramp_shape = np.clip((time_ps - centre) / ramp + 0.5, 0.0, 1.0)
        values = np.where(time_ps >= centre - ramp / 2, VDD * (ramp_shape if bit else 1 - ramp_shape), values)
    return time_ps, values


def write_wrdata(path, time_ps, columns):
    names = ["time"] + [f"v({name})" for name in columns]
    data = np.column_stack([time_ps * 1e-12] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.8e")


def test_prbs7_known_answer():
    print("checking the PRBS7 generator against hand-stepped bits")
    bits = sc.prbs7(254)
    assert list(bits[:16]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_align_finds_offset_and_rejects_complement():
    print("aligning shifted, complemented and corrupted streams")
    stream = sc.prbs7(300)[5:205]
    assert sc.align_prbs7(stream) == 5
    with pytest.raises(sc.CheckError, match="complement"):
        sc.align_prbs7(1 - stream)
    corrupted = stream.copy()
    corrupted[50] ^= 1
    with pytest.raises(sc.CheckError, match="1 of 200"):
        sc.align_prbs7(corrupted)
    with pytest.raises(sc.CheckError, match="fewer"):
        sc.align_prbs7(stream[:100])


def test_post_must_be_one_ui_late():
    print("comparing post against main")
    main = sc.prbs7(200)
    assert sc.delayed_errors(main, np.concatenate([[0], main[:-1]])) == 0
    assert sc.delayed_errors(main, main) > 0
    assert sc.delayed_errors(main, np.concatenate([[0, 0], main[:-2]])) > 0


def test_edges_keep_rise_and_fall_apart():
    print("measuring 20-80 times of unequal edges")
    time_ps, values = waveform([0, 1, 1, 0, 1, 0, 0, 1, 0] * 4, rise=(20.0,), fall=(10.0,))
    rises, falls = sc.transition_times(time_ps, values, 0.2 * VDD, 0.8 * VDD)
    assert rises == pytest.approx(12.0, abs=0.3)
    assert falls == pytest.approx(6.0, abs=0.3)


@pytest.mark.parametrize("ramps", [(10.0, 25.0), (25.0, 10.0)])
def test_worst_rise_in_either_order(ramps):
    print(f"rise ramps {ramps}")
    time_ps, values = waveform([0, 1, 0, 1, 0, 0, 1, 1, 0] * 4, rise=ramps)
    rises, _ = sc.transition_times(time_ps, values, 0.2 * VDD, 0.8 * VDD)
    assert rises.max() == pytest.approx(15.0, abs=0.3)
    assert rises.min() == pytest.approx(6.0, abs=0.3)


def test_isolated_pulses_keep_their_sign():
    print("isolated 1 of 70 ps and isolated 0 of 86 ps")
    bits = [0, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0]
    widths = [UI, UI, 70.0, UI, UI, UI, UI, 86.0, UI, UI, UI, UI]
    time_ps, values = waveform(bits * 3, widths=widths * 3)
    ones, zeros = sc.isolated_widths(time_ps, values, VDD / 2)
    assert ones == pytest.approx(70.0, abs=0.3)
    assert zeros == pytest.approx(86.0, abs=0.3)


def bench_waveforms(post_delay=1, stop_ps=30000.0):
    count = int((stop_ps - 1000.0) / UI) + 4
    main = sc.prbs7(count + 40)[17:17 + count]
    post = np.concatenate([np.zeros(post_delay, dtype=int), main[:-post_delay]]) if post_delay else main
    strobe = np.arange(count) % 2
    time_ps, dq_dm = waveform(main, stop=stop_ps)
    columns = {"dq_dm": dq_dm}
    for name, bits, offset in (("dq_dp", post, 0.0), ("st_dm", strobe, UI / 2),
                               ("st_dp", np.concatenate([[1], strobe[:-1]]), UI / 2)):
        columns[name] = waveform(bits, start=1000.0 + offset, stop=stop_ps)[1]

    # Clocks, one byte bit and the four streams, changing 48 ps before their windows open
    def toggle(period, offset):
        count = int(stop_ps / period) + 2
        return waveform([1, 0] * count, start=offset, widths=[period / 2] * 2 * count, stop=stop_ps)[1]

    columns["p0"] = toggle(4 * UI, 1000.0)
    columns["ck"] = toggle(8 * UI, 1000.0)
    columns["dq0"] = toggle(16 * UI, 1030.0)
    for k in range(4):
        columns[f"dq_q{k}"] = toggle(8 * UI, 1000.0 + 4 * UI + k * UI - 48.0)
    return time_ps, columns


def test_bench_check_passes_a_good_run(tmp_path):
    print("checking a synthetic bench run")
    time_ps, columns = bench_waveforms()
    path = tmp_path / "ser_tb.txt"
    write_wrdata(path, time_ps, columns)
    figures = sc.check(path, VDD, stop_ns=time_ps[-1] / 1e3 - 0.01, settle_ns=2.0)
    assert figures["bits"] > 300
    assert figures["post_errors"] == 0
    assert figures["strobe_errors"] == 0
    assert figures["post_skew_ps"] == pytest.approx(0.0, abs=1.0)
    assert figures["strobe_offset_ps"] == pytest.approx(UI / 2, abs=1.0)
    assert figures["rise_ps_max"] == pytest.approx(6.0, abs=0.3)
    assert figures["byte_hold_ps"] == pytest.approx(30.0, abs=0.5)
    assert figures["byte_setup_ps"] == pytest.approx(6 * UI - 30.0, abs=0.5)
    assert figures["window_setup_ps"] == pytest.approx(48.0, abs=0.5)
    assert figures["window_hold_ps"] == pytest.approx(2 * UI - 48.0, abs=0.5)


def test_bench_check_catches_undelayed_post(tmp_path):
    print("post tap without its one-UI delay")
    time_ps, columns = bench_waveforms(post_delay=0)
    path = tmp_path / "ser_tb.txt"
    write_wrdata(path, time_ps, columns)
    figures = sc.check(path, VDD, stop_ns=time_ps[-1] / 1e3 - 0.01, settle_ns=2.0)
    assert figures["post_errors"] > 0


def test_bench_check_fails_on_short_run(tmp_path):
    print("run that stopped early")
    time_ps, columns = bench_waveforms()
    path = tmp_path / "ser_tb.txt"
    write_wrdata(path, time_ps, columns)
    with pytest.raises(sc.CheckError, match="before"):
        sc.check(path, VDD, stop_ns=time_ps[-1] / 1e3 + 5.0, settle_ns=2.0)


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing file, garbled line, missing column")
    with pytest.raises(sc.CheckError, match="no waveform"):
        sc.read_wrdata(tmp_path / "absent.txt", ["dq_dm"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(dq_dm)\n0 0\n1e-12 oops\n")
    with pytest.raises(sc.CheckError, match="unparsed"):
        sc.read_wrdata(garbled, ["dq_dm"])
    partial = tmp_path / "partial.txt"
    partial.write_text("time v(dq_dm)\n0 0\n1e-12 0.1\n")
    with pytest.raises(sc.CheckError, match="no column"):
        sc.read_wrdata(partial, ["dq_dp"])
    headless = tmp_path / "headless.txt"
    headless.write_text("0 0\n1e-12 0.1\n")
    with pytest.raises(sc.CheckError, match="header"):
        sc.read_wrdata(headless, ["dq_dm"])


def square(period, count, offset, ramp=10.0, step=0.25):
    bits = [1, 0] * count
    time_ps, values = waveform(bits, start=offset, rise=(ramp,), fall=(ramp,), step=step, widths=[period / 2] * len(bits))
    return time_ps, values


def test_launch_delay_of_data_after_clock():
    print("data changing 30 ps after every other clock edge")
    time_ps, clock = square(625.0, 12, 1000.0)
    data_bits = [0, 1, 1, 0, 1] * 2
    _, data = waveform(data_bits, start=1030.0, widths=[625.0] * len(data_bits), stop=time_ps[-1] + 0.125)
    data = data[:len(time_ps)]
    delays = sc.launch_delays(time_ps, clock, data, VDD / 2)
    assert delays == pytest.approx(30.0, abs=0.3)


def test_window_margins_are_not_swapped():
    print("stream 1 changing 40 ps before its main window opens")
    time_ps, p0 = square(312.5, 20, 1000.0)
    bits = [0, 1, 1, 0, 1, 0, 0, 1] * 2
    _, stream = waveform(bits, start=1000.0 + UI - 40.0 + 312.5, widths=[312.5] * len(bits),
                         stop=time_ps[-1] + 0.125)
    stream = stream[:len(time_ps)]
    before_open, after_close = sc.window_margins(time_ps, stream, p0, VDD / 2, window=1)
    assert before_open == pytest.approx(40.0, abs=0.3)
    assert after_close == pytest.approx(2 * UI - 40.0, abs=0.3)


def test_bench_deck_takes_the_corner(tmp_path):
    print("writing the ss deck")
    deck = sc.build_deck("ss", 12, tmp_path).read_text()
    assert "7nm_SS.pm" in deck and "7nm_TT.pm" not in deck
    assert ".param vdd=0.665 rspread=1.2 wscale=1" in deck
    assert ".temp 125" in deck
    assert ".tran 1p 12n uic" in deck
    for line in deck.splitlines():
        if line.startswith(".include") and "PDK" not in line and "/asap7/" not in line:
            assert (sc.Path(line.split()[1])).is_file(), line
