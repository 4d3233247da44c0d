"""8:4 mux input timing on synthetic waveforms with known answers."""

import types
from pathlib import Path

import numpy as np
import pytest

from bulrush import mux_timing as mt
from bulrush.serial_check import CheckError

CASES = Path(__file__).parent / "cases"
PARAMETERS = mt.deck_parameters(mt.DECK.read_text())
VDD = 0.7
UI = mt.UI_PS
PERIOD = PARAMETERS["tck_ps"]
LATENCY = 40.0
PHASE_LEAD = 6.0
STOP = 4700.0


def levels(time_ps, changes, ramp=6.0):
    """Piecewise-linear waveform through (time, volts) changes, each a ramp centred on its time."""
    values = np.zeros_like(time_ps)
    previous = 0.0
    for when, level in sorted(changes):
        values += (level - previous) * np.clip((time_ps - when) / ramp + 0.5, 0.0, 1.0)
        previous = level
    return values


def clock(time_ps, first_rise, period):
    edges = []
    for start in np.arange(first_rise, STOP + period, period):
        edges += [(start, VDD), (start + period / 2, 0.0)]
    return levels(time_ps, edges)


def launch(byte):
    return PARAMETERS["tfirst_ps"] + byte * PERIOD + LATENCY


def bench_signals(delays=None, slip=0, swap=None, weak=None, step=0.5):
    """A run as the deck should give it: q carries bit j of byte k from 1 UI before its window opens."""
    delays = delays or {group: 66.0 for group in mt.GROUPS}
    time_ps = np.arange(0.0, STOP + step, step)
    signals = {"ck": clock(time_ps, launch(0), PERIOD)}
    for index, phase in enumerate(mt.PHASES):
        signals[phase] = clock(time_ps, launch(0) - PHASE_LEAD + index * UI, 4 * UI)

    # Streams, each bit held for 4 UI around its windows
    streams = {stream: [] for stream in range(4)}
    for byte in range(9):
        for bit in range(8):
            opening = launch(byte + 1) - PHASE_LEAD + bit * UI
            value = mt.expected_bit(bit, byte - slip) * VDD
            if weak == (byte, bit):
                value = 0.6 * VDD if value else 0.4 * VDD
            streams[bit % 4].append((opening - UI, value))
    for stream, changes in streams.items():
        name = f"q{swap[stream] if swap else stream}"
        signals[name] = levels(time_ps, changes)

    # Bits at the pins, changing the given time after each launching edge
    for group, bits in mt.GROUPS.items():
        for bit in bits:
            changes = [(launch(byte) + delays[group], mt.expected_bit(bit, byte) * VDD) for byte in range(1, 9)]
            signals[f"d{bit}"] = levels(time_ps, changes)
            signals[f"d{bit}_src"] = signals[f"d{bit}"]
    return time_ps, signals


def test_spice_numbers():
    print("reading SPICE numbers with and without suffixes")
    assert mt.spice_number("625p") == pytest.approx(625e-12)
    assert mt.spice_number("1k") == pytest.approx(1e3)
    assert mt.spice_number("3.5f") == pytest.approx(3.5e-15)
    assert mt.spice_number("2meg") == pytest.approx(2e6)
    assert mt.spice_number("-1.5e-3") == pytest.approx(-1.5e-3)
    with pytest.raises(CheckError, match="not a number"):
        mt.spice_number("1x5")


def test_deck_parameters_known_answer():
    print("period, first crossing, edge and source resistance of the bench deck")
    assert PARAMETERS["tck_ps"] == pytest.approx(625.0)
    assert PARAMETERS["tfirst_ps"] == pytest.approx(6.0)
    assert PARAMETERS["tedge_ps"] == pytest.approx(15.0)
    assert PARAMETERS["source_ohm"] == pytest.approx(1000.0)
    assert 0.0 < PARAMETERS["croute_ff"] < 20.0
    text = mt.DECK.read_text()
    with pytest.raises(CheckError, match="source resistance"):
        mt.deck_parameters(text.replace("Rd3 d3_src d3 1k", "Rd3 d3_src d3 2k"))
    with pytest.raises(CheckError, match="no parameter"):
        mt.deck_parameters(text.replace("tfirst=6p ", ""))


def test_deck_sources_match_groups_and_pattern():
    print("each bit's pulse source against its group and its first rising byte")
    text = mt.DECK.read_text()
    for group, bits in mt.GROUPS.items():
        for bit in bits:
            line = next(line for line in text.splitlines() if line.startswith(f"Vd{bit} "))
            assert f"delay_{group}" in line
            assert ("{tfirst+2*tck+" in line) == (bit in mt.LATE_BITS)
            assert "{tedge} {tedge} {tck-tedge} {2*tck}" in line


def test_build_deck_sets_corner_and_delays(tmp_path):
    print("writing the deck for a corner with three delays")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=0.665\n")
    setting = types.SimpleNamespace(header=header, netlist=netlist)
    deck = mt.build_deck(setting, {"latch": 512.5, "p180": -150.25, "p270": 100.0}, tmp_path)
    text = deck.read_text()
    assert f".include {header}" in text
    assert f".include {netlist}" in text
    assert ".param delay_latch=512.5000p delay_p180=-150.2500p delay_p270=100.0000p" in text
    assert "$PDK_ROOT" not in text and "../spice" not in text
    assert ".param wscale=1" in text
    header.write_text(".param vdd=0.665\n.param wscale=2\n")
    assert ".param wscale=1" not in mt.build_deck(setting, {g: 100.0 for g in mt.GROUPS}, tmp_path).read_text()
    source = mt.DECK.read_text().replace(".param delay_latch=100p delay_p180=100p delay_p270=100p\n", "")
    with pytest.raises(CheckError, match="delay_latch"):
        mt.build_deck(setting, {g: 100.0 for g in mt.GROUPS}, tmp_path, source)


def test_good_run_passes():
    print("every bit in its windows")
    time_ps, signals = bench_signals()
    assert mt.window_errors(time_ps, signals, VDD, PARAMETERS) == []


def test_byte_slip_fails():
    print("streams one byte late, as a missed setup gives them")
    time_ps, signals = bench_signals(slip=1)
    errors = mt.window_errors(time_ps, signals, VDD, PARAMETERS)
    assert len(errors) == 8 * (mt.LAST_BYTE - mt.FIRST_BYTE + 1)


def test_swapped_streams_fail():
    print("q1 and q2 swapped")
    time_ps, signals = bench_signals(swap={0: 0, 1: 2, 2: 1, 3: 3})
    errors = mt.window_errors(time_ps, signals, VDD, PARAMETERS)
    assert {bit for _, bit, _ in errors} == {1, 2, 5, 6}


def test_unsettled_bit_fails():
    print("one bit on the right side of VDD/2 but far from its rail")
    time_ps, signals = bench_signals(weak=(3, 6))
    errors = mt.window_errors(time_ps, signals, VDD, PARAMETERS)
    assert [(byte, bit) for byte, bit, _ in errors] == [(3, 6)]
    assert "middle" in errors[0][2]


def test_run_too_short_for_last_window():
    print("waveform cut before the last compared window")
    time_ps, signals = bench_signals()
    keep = time_ps < 4300.0
    with pytest.raises(CheckError, match="run ends|no rising ck"):
        mt.window_errors(time_ps[keep], {name: values[keep] for name, values in signals.items()}, VDD, PARAMETERS)


@pytest.mark.parametrize("delay", [431.25, -150.5, 12.0])
def test_change_delays_known_answer(delay):
    print(f"bits changing {delay} ps after their launching edge")
    time_ps, signals = bench_signals({"latch": 12.0, "p180": delay, "p270": delay})
    source_delay = delay + LATENCY
    found = mt.change_delays(time_ps, signals, mt.GROUPS["p180"], VDD, source_delay, PARAMETERS)
    assert found == pytest.approx(delay, abs=0.3)
    assert len(found) == 3 * (mt.LAST_BYTE - mt.FIRST_BYTE + 2)


@pytest.mark.parametrize("order", [(431.0, 427.5), (427.5, 431.0)])
def test_bound_figure_takes_the_safe_end_in_either_order(order):
    print(f"changes at {order} ps")
    assert mt.bound_figure(np.array(order), "setup") == 427.5
    assert mt.bound_figure(np.array(order), "hold") == 431.0


def test_bisection_known_answers():
    print("bisecting a setup limit at 431.7 ps and a hold limit at -3.2 ps")
    passing, failing, result = mt.bisect(lambda delay: (delay <= 431.7, delay), 100.0, 700.0)
    assert passing <= 431.7 < failing
    assert failing - passing == pytest.approx(600.0 / 2 ** mt.STEPS)
    assert result == passing
    passing, failing, _ = mt.bisect(lambda delay: (delay >= -3.2, delay), 100.0, -100.0)
    assert failing < -3.2 <= passing
    assert passing - failing == pytest.approx(200.0 / 2 ** mt.STEPS)


def test_bisection_refuses_a_passing_failing_end():
    print("bracket whose failing end passes")
    with pytest.raises(CheckError, match="failing end"):
        mt.bisect(lambda delay: (True, None), 100.0, 700.0)


def test_bisection_with_every_middle_failing_keeps_no_result():
    print("limit just above the safe delay")
    passing, failing, result = mt.bisect(lambda delay: (delay <= 100.5, None), 100.0, 700.0)
    assert passing == 100.0 and result is None


def test_output_delays_known_answer():
    print("latest change 431.3 ps and earliest -150.2 ps")
    figures = {f"{group}_latest_ps": 431.3 for group in mt.GROUPS}
    figures.update({f"{group}_earliest_ps": -150.2 for group in mt.GROUPS})
    figures["latch_latest_ps"], figures["latch_earliest_ps"] = 598.0, 7.5
    delays = mt.output_delays(figures, 625.0)
    assert delays["p180_output_max_ps"] == pytest.approx(193.7)
    assert delays["p180_output_min_ps"] == pytest.approx(150.2)
    assert delays["latch_output_max_ps"] == pytest.approx(27.0)
    assert delays["latch_output_min_ps"] == pytest.approx(-7.5)
    assert delays["latch_setup_ps"] == pytest.approx(27.0)
    assert delays["latch_hold_ps"] == pytest.approx(7.5)


def corner_figures(maximum, minimum, load):
    figures = {"input_load_ff": load}
    for group in mt.GROUPS:
        figures[f"{group}_output_max_ps"] = maximum
        figures[f"{group}_output_min_ps"] = minimum
    return figures


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_worst_output_delays_in_either_order(order):
    print(f"corners in the order {order}")
    figures = {"ss": corner_figures(193.2, 140.6, 0.21), "ff": corner_figures(170.4, 150.3, 0.19)}
    worst = mt.worst_output_delays({name: figures[name] for name in order})
    assert worst["p180_output_max_ps"] == 194
    assert worst["p180_output_min_ps"] == 140
    assert worst["input_load_ff"] == 0.21
    with pytest.raises(CheckError, match="no corner"):
        mt.worst_output_delays({})


def test_input_load_known_answer():
    print("1 kohm into the route and 0.4 fF, 15 ps source edges")
    step = 0.05
    time_ps = np.arange(0.0, 2000.0, step)
    source = levels(time_ps, [(800.0, VDD), (1450.0, 0.0)], ramp=PARAMETERS["tedge_ps"])
    capacitance = (PARAMETERS["croute_ff"] + 0.4) * 1e-15
    tau_ps = PARAMETERS["source_ohm"] * capacitance * 1e12
    pin = np.zeros_like(source)
    for index in range(1, len(time_ps)):
        pin[index] = pin[index - 1] + (source[index - 1] - pin[index - 1]) * step / tau_ps
    signals = {}
    for bit in range(8):
        signals[f"d{bit}_src"], signals[f"d{bit}"] = source, pin
    assert mt.input_load(time_ps, signals, VDD, PARAMETERS) == pytest.approx(0.4, abs=0.02)


def test_input_load_fails_on_a_weak_swing():
    print("pin that never reaches its rail")
    time_ps = np.arange(0.0, 2000.0, 0.5)
    source = levels(time_ps, [(800.0, VDD)], ramp=15.0)
    signals = {}
    for bit in range(8):
        signals[f"d{bit}_src"], signals[f"d{bit}"] = source, 0.5 * source
    with pytest.raises(CheckError, match="swings only"):
        mt.input_load(time_ps, signals, VDD, PARAMETERS)


def test_clock_transition_known_answer():
    print("ck with 10 ps ramps, 8 ps from 10% to 90%")
    time_ps = np.arange(0.0, 3000.0, 0.1)
    ck = levels(time_ps, [(start + shift, level) for start in np.arange(50.0, 3000.0, 625.0)
                          for shift, level in ((0.0, VDD), (312.5, 0.0))], ramp=10.0)
    assert mt.clock_transition(time_ps, ck, VDD, PARAMETERS) == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("name, message", [("mux_timing_garbled.txt", "unparsed"),
                                           ("mux_timing_no_q3.txt", "no column"),
                                           ("mux_timing_short.txt", "before"),
                                           ("absent.txt", "no waveform")])
def test_bad_waveform_files_fail(name, message):
    print(f"reading {name}")
    with pytest.raises(CheckError, match=message):
        mt.read_run(CASES / name, VDD, STOP)
