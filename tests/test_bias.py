"""Bias bench measurements"""

import multiprocessing
import time
from pathlib import Path

import numpy as np
import pytest

from bulrush import bias
from bulrush.corner import Corner, SimulationError

CASES = Path(__file__).parent / "cases"


def first_order(moments, start, low, final, tau):
    return np.where(moments < start, low, final - (final - low) * np.exp(-(moments - start) / tau))


def test_startup_case_settles_at_known_time():
    # 0.13 V from final with tau 20 ns reaches 2 mV after 20 ns x ln(65) = 83.5 ns
    moments, values = bias.read_waveform(CASES / "bias_startup.txt")
    print("startup case:", len(moments), "samples")
    settle, final = bias.settling_time(moments, values, 500e-9, 2e-3, 20e-9)
    assert settle == pytest.approx(83.5e-9, abs=0.6e-9)
    assert final == pytest.approx(0.48, abs=1e-6)


def test_settling_from_above_and_below_agree():
    moments = np.arange(0, 800e-9, 0.1e-9)
    below = first_order(moments, 500e-9, 0.35, 0.48, 20e-9)
    above = first_order(moments, 500e-9, 0.61, 0.48, 20e-9)
    settle_below, _ = bias.settling_time(moments, below, 500e-9, 2e-3, 20e-9)
    settle_above, final = bias.settling_time(moments, above, 500e-9, 2e-3, 20e-9)
    assert settle_below == pytest.approx(settle_above, abs=0.2e-9)
    assert final == pytest.approx(0.48, abs=1e-6)


@pytest.mark.parametrize("first, second", [(10e-3, 4e-3), (4e-3, 10e-3)])
def test_settling_takes_the_last_excursion(first, second):
    moments = np.arange(0, 1000e-9, 1e-9)
    values = np.full_like(moments, 0.48)
    values[(moments >= 550e-9) & (moments < 560e-9)] -= first
    values[(moments >= 700e-9) & (moments < 730e-9)] += second
    settle, _ = bias.settling_time(moments, values, 500e-9, 2e-3, 20e-9)
    assert settle == pytest.approx(230e-9, abs=1e-12)


def test_settling_counts_from_release():
    moments = np.arange(0, 1000e-9, 1e-9)
    values = np.where(moments < 640e-9, 0.30, 0.48)
    settle, _ = bias.settling_time(moments, values, 600e-9, 2e-3, 20e-9)
    assert settle == pytest.approx(40e-9, abs=1e-12)


def test_still_moving_at_the_end_fails():
    moments = np.arange(0, 1000e-9, 1e-9)
    values = 0.40 + 0.5 * moments / 1e-6
    with pytest.raises(SimulationError):
        bias.settling_time(moments, values, 500e-9, 2e-3, 20e-9)


def test_run_shorter_than_window_fails():
    moments = np.arange(0, 510e-9, 1e-9)
    with pytest.raises(SimulationError):
        bias.settling_time(moments, np.full_like(moments, 0.48), 500e-9, 2e-3, 20e-9)


def test_garbled_waveform_fails():
    with pytest.raises(SimulationError):
        bias.read_waveform(CASES / "bias_garbled.txt")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError):
        bias.read_waveform(tmp_path / "startup.txt")


def test_empty_waveform_fails(tmp_path):
    empty = tmp_path / "startup.txt"
    empty.write_text("")
    with pytest.raises(SimulationError):
        bias.read_waveform(empty)


def test_open_parent_breaks_the_inverting_input():
    text = (".subckt bq_bias vddq trim0 trim1 trim2 trim3 trim4 trim5 cal ibias vpd mid sense vdd vss\n"
            "Xopamp half mid trim0 trim1 trim2 trim3 trim4 trim5 cal ibias gate sense vdd vss bq_opamp\n.ends")
    opened, gate = bias.open_parent(text)
    assert gate == "gate"
    assert "Xopamp half inn_open trim0" in opened
    assert opened.split("\n")[0].endswith("vdd vss inn_open")
    assert opened.split("\n")[0].startswith(".subckt bq_bias_open ")


def test_open_parent_without_opamp_fails():
    with pytest.raises(SimulationError):
        bias.open_parent(".subckt bq_bias vddq vpd mid vdd vss\n.ends")


def test_prbs7_repeats_after_127_bits():
    bits = bias.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_data_pattern_keeps_polarity():
    # A high bit must give a high source level, so the buffer's two inversions keep data polarity
    text = bias.data_pwl(0.7, 10e-9, 10e-9 + 8 * bias.UI).split()
    values = [float(value) for value in text[1::2]]
    moments = [float(moment.rstrip("p")) for moment in text[0::2]]
    first_bit = bias.prbs7(1)[0]
    assert values[0] == 0
    assert moments == sorted(moments)
    if first_bit:
        assert moments[1] == pytest.approx(10e3) and values[2] == pytest.approx(0.7)


def discharge(moments, start, high, floor, tau):
    return np.where(moments < start, high, floor + (high - floor) * np.exp(-(moments - start) / tau))


def test_discharge_reaches_its_target_at_known_time():
    # 0.7 V falling towards 0 with tau 50 ns passes 0.43 V after 50 ns x ln(0.7 / 0.43) = 24.37 ns
    print("discharge of a known exponential")
    moments = np.arange(0, 600e-9, 0.1e-9)
    values = discharge(moments, 2e-9, 0.7, 0.0, 50e-9)
    took = bias.discharge_time(moments, values, 2e-9, 500e-9, 0.43)
    assert took == pytest.approx(50e-9 * np.log(0.7 / 0.43), abs=0.05e-9)


@pytest.mark.parametrize("fast, slow", [(20e-9, 80e-9), (80e-9, 20e-9)])
def test_discharge_scales_with_the_time_constant(fast, slow):
    moments = np.arange(0, 600e-9, 0.1e-9)
    quick = bias.discharge_time(moments, discharge(moments, 2e-9, 0.7, 0.0, fast), 2e-9, 500e-9, 0.43)
    late = bias.discharge_time(moments, discharge(moments, 2e-9, 0.7, 0.0, slow), 2e-9, 500e-9, 0.43)
    assert late / quick == pytest.approx(slow / fast, rel=0.01)


def test_discharge_counts_from_cal_rising():
    moments = np.arange(0, 600e-9, 0.1e-9)
    values = np.where(moments < 100e-9, 0.7, 0.40)
    assert bias.discharge_time(moments, values, 30e-9, 500e-9, 0.43) == pytest.approx(70e-9, abs=0.1e-9)


def test_discharge_longer_than_cal_fails():
    print("discharge that cal does not outlast")
    moments = np.arange(0, 600e-9, 0.1e-9)
    values = discharge(moments, 2e-9, 0.7, 0.0, 400e-9)
    with pytest.raises(SimulationError):
        bias.discharge_time(moments, values, 2e-9, 150e-9, 0.43)


def test_discharge_outside_the_waveform_fails():
    moments = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(SimulationError):
        bias.discharge_time(moments, np.full_like(moments, 0.3), 2e-9, 500e-9, 0.43)


def hand_corner(folder, header=".param vdd=0.7\n"):
    class Corner:
        name = "tt"
        vdd = 0.7
    Corner.folder = folder
    Corner.header = folder / "header.spice"
    Corner.netlist = folder / "cells.spice"
    Corner.header.write_text(header)
    return Corner()


def test_startup_deck_holds_cal_for_the_given_length(tmp_path):
    text, release, stop = bias.startup_deck(hand_corner(tmp_path), 600e-9)
    assert release == pytest.approx(bias.CAL_START + 600e-9)
    assert stop == pytest.approx(release + bias.STARTUP_AFTER_CAL)
    line = next(line for line in text.split("\n") if line.startswith(".param cal_start="))
    values = dict(item.split("=") for item in line.split()[1:])
    print("start-up parameters:", values)
    assert float(values["cal_release"]) == pytest.approx(release, rel=1e-9)
    assert float(values["run_stop"]) == pytest.approx(stop, rel=1e-9)
    assert float(values["cal_start"]) == pytest.approx(bias.CAL_START, rel=1e-9)
    assert float(values["edge"]) == pytest.approx(bias.EDGE, rel=1e-9)


def pwl_points(text):
    fields = text.split()
    return [(float(moment.rstrip("p")) * 1e-12, float(value)) for moment, value in zip(fields[0::2], fields[1::2])]


def test_cal_source_rises_holds_and_falls():
    times = bias.startup_times(600e-9)
    points = pwl_points(bias.cal_pwl(0.7, times))
    print("cal source:", points[:6], "...", len(points), "corners")
    level = lambda moment: np.interp(moment, [p[0] for p in points], [p[1] for p in points])
    assert level(bias.CAL_START - 1e-12) == 0
    assert level(bias.CAL_START + bias.EDGE / 2) == pytest.approx(0.35)
    assert level(bias.CAL_START + 300e-9) == pytest.approx(0.7)
    assert level(times["cal_release"] - 1e-12) == pytest.approx(0.7)
    assert level(times["cal_release"] + bias.EDGE / 2) == pytest.approx(0.35)
    assert level(times["cal_release"] + 100e-12) == 0


def test_cal_source_holds_the_step_after_the_fall_only():
    times = bias.startup_times(600e-9)
    moments = np.array([moment for moment, _ in pwl_points(bias.cal_pwl(0.7, times))])
    fall_end = times["cal_release"] + bias.EDGE
    after = moments[moments > fall_end]
    assert np.all(np.diff(moments) > 0)
    assert len(after) == round(bias.CAL_FALL_SPAN / bias.CAL_FALL_SPACING)
    assert np.diff(np.concatenate([[fall_end], after])) == pytest.approx(bias.CAL_FALL_SPACING, abs=1e-15)
    assert after[-1] == pytest.approx(fall_end + bias.CAL_FALL_SPAN, abs=1e-15)
    assert not np.any((moments > bias.CAL_START + bias.EDGE) & (moments < times["cal_release"]))


@pytest.mark.parametrize("cal_start, hold", [(0.0, 600e-9), (2e-9, 5e-12)])
def test_cal_source_out_of_order_fails(cal_start, hold):
    times = dict(bias.startup_times(600e-9), cal_start=cal_start, cal_release=cal_start + hold)
    with pytest.raises(SimulationError):
        bias.cal_pwl(0.7, times)


def test_startup_deck_writes_its_cal_source(tmp_path):
    text, release, _ = bias.startup_deck(hand_corner(tmp_path), 600e-9)
    source = (tmp_path / "cal_source.sp").read_text().splitlines()
    assert f".include {tmp_path / 'cal_source.sp'}" in text.splitlines()
    assert len(source) == 2 and source[1].startswith("Vcal cal_src 0 pwl(0.000p 0 ")
    assert f"{release * 1e12:.3f}p 0.7 " in source[1]


def test_ripple_window_follows_the_settling_periods():
    period = 127 * bias.UI
    window_start = bias.TOGGLE_STOP - bias.RIPPLE_WINDOW
    assert bias.RIPPLE_WINDOW == pytest.approx(2 * period)
    assert window_start == pytest.approx(bias.STATIC_TIME + 7 * period)


def test_wrapper_includes_the_plain_deck_last(tmp_path):
    corner = hand_corner(tmp_path)
    text, _, _ = bias.startup_deck(corner, 600e-9)
    lines = text.splitlines()
    print(text)
    assert lines[0].startswith("* Bias start-up at tt")
    assert lines[1:4] == [f".include {corner.header}", f".include {corner.netlist}",
                          f".include {bias.ROOT / bias.PARENT}"]
    assert ".param wscale=1" in lines
    assert lines[-2:] == [f".include {bias.STARTUP_DECK}", ".end"]


def test_wrapper_leaves_a_header_wscale_alone(tmp_path):
    text, _ = bias.loop_deck(hand_corner(tmp_path, ".param vdd=0.7 wscale=2\n"))
    assert "wscale" not in text


def test_loop_deck_includes_the_opened_parent(tmp_path):
    text, copies = bias.loop_deck(hand_corner(tmp_path))
    assert copies == ["b", "f"]
    assert f".include {tmp_path / 'bias_open.sp'}" in text.splitlines()
    opened = (tmp_path / "bias_open.sp").read_text()
    assert ".subckt bq_bias_open " in opened and " inn_open " in opened
    text, copies = bias.loop_deck(hand_corner(tmp_path), heavy_amps=8.7e-4)
    assert copies == ["h"]
    assert ".param toggle_amps=0.00087" in text.splitlines()
    assert text.splitlines()[-2] == f".include {bias.HEAVY_DECK}"


def test_toggle_deck_writes_its_data_source(tmp_path):
    text = bias.toggle_deck(hand_corner(tmp_path))
    data = (tmp_path / "toggle_data.sp").read_text().splitlines()
    assert f".include {tmp_path / 'toggle_data.sp'}" in text.splitlines()
    assert data[1].startswith("Vdata data_src 0 pwl(0.000p 0 ")
    assert len(data) == 2


# Op-amp offset sigma and trim

def test_opamp_devices_reads_the_opamp_only():
    devices = bias.opamp_devices((CASES / "bias_opamp.sp").read_text())
    print("op-amp devices:", devices)
    assert devices == [("nin_p", 128), ("nin_m", 128), ("nload_d", 128)]


@pytest.mark.parametrize("text", [
    ".subckt other a b\nNother a b 0 0 nmos_lvt l=20n nfin=3\n.ends\n",
    ".subckt bq_opamp a b\nNin a b 0 0 nmos_lvt l=20n nfin=3 m=2\n.ends\n",
    ".subckt bq_opamp a b\nNin a b 0 0 nmos_lvt l=20n\n.ends\n",
    ".subckt bq_opamp a b\nNin a b 0 0 nmos_lvt l=20n nfin=2.5\n.ends\n",
    ".subckt bq_opamp a b\nRin a b 1k\n.ends\n",
])
def test_opamp_devices_without_usable_transistors_fail(text):
    with pytest.raises(SimulationError):
        bias.opamp_devices(text)


DEVICES = [("nin_p", 128), ("nin_m", 128), ("nload_d", 128)]


def test_sensitivity_known_answer():
    # Shifts of -3, +4 and 0 mV from a 0.5 mV base combine to 5 mV
    shifts = bias.parse_sensitivity((CASES / "bias_offset_ok.txt").read_text(), DEVICES)
    assert shifts["nin_p"] == pytest.approx(-3e-3)
    assert shifts["nin_m"] == pytest.approx(4e-3)
    assert shifts["nload_d"] == pytest.approx(0.0, abs=1e-12)
    assert bias.offset_sigma(shifts) == pytest.approx(5e-3)


@pytest.mark.parametrize("name", ["bias_offset_missing.txt", "bias_offset_garbled.txt", "bias_offset_twice.txt",
                                  "bias_offset_fins.txt", "bias_offset_no_base.txt"])
def test_bad_sensitivity_log_fails(name):
    with pytest.raises(SimulationError):
        bias.parse_sensitivity((CASES / name).read_text(), DEVICES)


def test_sensitivity_of_a_device_outside_the_list_fails():
    with pytest.raises(SimulationError):
        bias.parse_sensitivity((CASES / "bias_offset_ok.txt").read_text(), DEVICES[:2])


def test_empty_sensitivity_fails():
    with pytest.raises(SimulationError):
        bias.offset_sigma({})


def trim_table(negative_step, positive_step, zero=0.3):
    return [zero + code * (negative_step if code < 0 else positive_step) for code in range(-31, 32)]


@pytest.mark.parametrize("negative_step, positive_step, nearer", [(1.0, 1.4, 31.0), (1.4, 1.0, 31.0)])
def test_trim_range_takes_the_nearer_end(negative_step, positive_step, nearer):
    step, reach = bias.trim_figures(trim_table(negative_step, positive_step))
    assert step == pytest.approx((31 * negative_step + 31 * positive_step) / 62)
    assert reach == pytest.approx(nearer)


def test_trim_step_known_answer():
    step, reach = bias.trim_figures(trim_table(1.2, 1.2, zero=-0.5))
    assert step == pytest.approx(1.2)
    assert reach == pytest.approx(37.2)


@pytest.mark.parametrize("offsets", [
    trim_table(-1.2, -1.2),
    trim_table(1.2, 1.2)[:-1],
    trim_table(1.2, 1.2)[:40] + [float("nan")] + trim_table(1.2, 1.2)[41:],
    trim_table(1.2, 1.2)[:40] + [trim_table(1.2, 1.2)[39]] + trim_table(1.2, 1.2)[41:],
])
def test_bad_trim_table_fails(offsets):
    with pytest.raises(SimulationError):
        bias.trim_figures(offsets)


def test_input_pair_shifts_the_offset_by_its_own_sigma(tmp_path):
    # An input device's threshold shift moves the offset by about that shift, and the two sides oppose
    corner = bias.from_environment("bias", "tt", bias.CELLS, tmp_path)
    fins = dict(bias.opamp_devices(corner.netlist.read_text()))
    pair = [("nin_p", fins["nin_p"]), ("nin_m", fins["nin_m"])]
    print("input pair:", pair)
    shifts = bias.run_offset(corner, tmp_path / "offset", pair)
    sigma = 26e-3 / fins["nin_p"] ** 0.5
    print(f"shifts {shifts}, sigma {sigma:.6f} V")
    assert abs(shifts["nin_p"]) == pytest.approx(sigma, rel=0.1)
    assert abs(shifts["nin_m"]) == pytest.approx(sigma, rel=0.1)
    assert shifts["nin_p"] * shifts["nin_m"] < 0


# Decks side by side, with a stand-in for ngspice

LOOP_LOG = """f_end = 1e10
vpd_b = 0.47
mid_error_b = 1e-4
pass_gate_b = 0.2
opamp_db_b = 52
phase_dc_b = 0
crossover_b = 4e7
phase_cross_b = -110
vpd_f = 0.48
mid_error_f = 2e-4
pass_gate_f = 0.21
opamp_db_f = 51
phase_dc_f = 0
crossover_f = 5e7
phase_cross_f = -112
"""

TOGGLE_LOG = """t_end = 1.5e-7
vpd_static = 0.48
vpd_low = 0.4788
vpd_ripple = 0.0009
vpd_end = 0.4795
vpd_before = 0.4794
toggle_amps = -1.77e-3
supply_static = -0.9e-3
"""


def deck_parameters(text):
    values = {}
    for line in text.splitlines():
        if line.startswith(".param "):
            values.update(item.split("=") for item in line.split()[1:])
    return {name: float(value) for name, value in values.items()}


def stand_in(events, heavy_cross=-115.0, failing=None, error=SimulationError):
    """A runner that writes what each deck's ngspice run would, and logs when each run starts and ends."""
    def run(deck, folder):
        deck, folder = Path(deck), Path(folder)
        name = deck.stem
        with open(events, "a") as handle:
            handle.write(f"start {name}\n")
        if name == failing:
            raise error(f"ngspice failed on {deck} (exit 1): Timestep too small")
        if name == "toggle":
            time.sleep(0.5)
            text = TOGGLE_LOG
        elif name == "loop":
            text = LOOP_LOG
        elif name == "heavy":
            amps = deck_parameters(deck.read_text())["toggle_amps"]
            text = (f"f_end = 1e10\nvpd_h = 0.479\nopamp_db_h = {50 + amps * 1e3}\nphase_dc_h = 0\n"
                    f"crossover_h = 5.5e7\nphase_cross_h = {heavy_cross}\n")
        elif name == "startup":
            times = deck_parameters(deck.read_text())
            moments = np.arange(0, times["run_stop"] + 0.05e-9, 0.1e-9)
            cal_rise = times["cal_start"] + times["edge"] / 2
            falling = 0.3 + 0.4 * np.exp(-np.clip(moments - cal_rise, 0, None) / 50e-9)
            rising = 0.48 - 0.18 * np.exp(-np.clip(moments - times["cal_release"], 0, None) / 20e-9)
            values = np.where(moments < times["cal_release"], falling, rising)
            np.savetxt(folder / "startup.txt", np.column_stack([moments, values]))
            text = f"t_end = {moments[-1]}\nmid_error_end = 1e-4\n"
        elif name == "opamp_offset_run":
            (folder / "opamp_offset.txt").write_text((CASES / "bias_offset_ok.txt").read_text())
            text = "opamp_offset: done\n"
        else:
            raise SimulationError(f"no stand-in for {deck}")
        with open(events, "a") as handle:
            handle.write(f"end {name}\n")
        return text
    return run


def stand_in_corner(folder):
    header = folder / "header.spice"
    header.write_text(".param vdd=0.7\n")
    return Corner("tt", 0.7, 25, 1.0, header, CASES / "bias_opamp.sp", folder)


@pytest.fixture
def decks(tmp_path, monkeypatch):
    events = tmp_path / "events.txt"
    monkeypatch.setattr(bias.dc, "run_opamp", lambda corner, folder: trim_table(1.2, 1.2, zero=-0.5))
    return stand_in_corner(tmp_path), events


@pytest.mark.parametrize("heavy_cross, margin", [(-115.0, 65.0), (-100.0, 68.0)])
def test_decks_side_by_side_give_the_known_figures(decks, monkeypatch, heavy_cross, margin):
    corner, events = decks
    monkeypatch.setattr(bias, "run", stand_in(events, heavy_cross))
    figures = bias.measure(corner, cores=3)
    print("figures:", figures)
    assert figures["offset_sigma_mv"] == pytest.approx(5.0)
    assert figures["trim_step_mv"] == pytest.approx(1.2)
    assert figures["trim_range_sigma"] == pytest.approx(37.2 / 5.0)
    assert figures["headroom_mv"] == pytest.approx(220.0)
    assert figures["phase_margin_deg"] == pytest.approx(margin)
    assert figures["vpd_sag_mv"] == pytest.approx(1.2)
    # 0.4 V falling to 0.3 V with tau 50 ns passes 0.46 V after 50 ns x ln(0.4 / 0.16) = 45.8 ns
    assert figures["discharge_ns"] == pytest.approx(50 * np.log(0.4 / 0.16), abs=0.1)
    # 0.18 V from final with tau 20 ns reaches 2 mV after 20 ns x ln(90) = 90.0 ns
    assert figures["startup_ns"] == pytest.approx(20 * np.log(90), abs=0.2)


def test_heavy_loop_takes_the_toggle_current_after_the_toggle_run(decks, monkeypatch):
    corner, events = decks
    monkeypatch.setattr(bias, "run", stand_in(events))
    figures = bias.measure(corner, cores=5)
    lines = events.read_text().splitlines()
    print("events:", lines)
    assert lines.index("start heavy") > lines.index("end toggle")
    # supply_static - toggle_amps = -0.90 mA + 1.77 mA
    heavy = deck_parameters((corner.folder / "heavy" / "heavy.sp").read_text())
    assert heavy["toggle_amps"] == pytest.approx(0.87e-3)
    assert figures["opamp_gain_db"] == pytest.approx(50.87)
    assert (corner.folder / "heavy" / "bias_open.sp").is_file()
    assert (corner.folder / "loop" / "bias_open.sp").is_file()


@pytest.mark.parametrize("failing, error, reason", [
    ("startup", SimulationError, "start-up: ngspice failed"),
    ("loop", SimulationError, "loop gain: ngspice failed"),
    ("startup", ValueError, "start-up: ValueError"),
])
def test_a_failing_deck_fails_the_bench_with_its_reason(decks, monkeypatch, failing, error, reason):
    corner, events = decks
    monkeypatch.setattr(bias, "run", stand_in(events, failing=failing, error=error))
    with pytest.raises(SimulationError) as caught:
        bias.measure(corner, cores=5)
    print("failure:", caught.value)
    assert reason in str(caught.value)
    assert "Timestep too small" in str(caught.value)

    # The toggle run was awaited, and the heavy loop never started
    lines = events.read_text().splitlines()
    assert "end toggle" in lines
    assert "start heavy" not in lines
    assert multiprocessing.active_children() == []

