"""Crossed corners"""

import importlib.machinery
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from bulrush import corner, crossed, serial_check
from bulrush.corner import SimulationError

CASES = Path(__file__).resolve().parent / "cases"

# Process model file, temperature, supply and rspread of each crossing
EXPECTED = {
    "ss_cold": ("7nm_SS.pm", -40, 0.665, 1.2),
    "ff_hot_low": ("7nm_FF.pm", 125, 0.665, 0.8),
    "ff_rslow": ("7nm_FF.pm", -40, 0.735, 1.2),
    "ss_rfast": ("7nm_SS.pm", 125, 0.665, 0.8),
}


def header_values(text):
    """Model file, temperature, vdd and rspread of a header."""
    lines = text.splitlines()
    model = [line.rsplit("/", 1)[1] for line in lines if line.startswith(".include ")]
    temps = [float(line.split()[1]) for line in lines if line.startswith(".temp ")]
    params = dict(line.split()[1].split("=") for line in lines if line.startswith(".param "))
    assert len(model) == 1 and len(temps) == 1
    return model[0], temps[0], float(params["vdd"]), float(params["rspread"])


@pytest.fixture
def hand_run(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_RSPREAD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_crossing_header(name, tmp_path, hand_run):
    print(f"header of {name}")
    setting = corner.from_environment("test", name, cells=[], folder=tmp_path)
    assert header_values(setting.header.read_text()) == EXPECTED[name]
    assert (setting.name, setting.temp, setting.vdd, setting.rspread) == (name, *EXPECTED[name][1:])


def test_locked_corners_stay_as_they_are():
    print("locked corners beside the crossings")
    assert corner.CORNERS == {
        "tt": {"process": "tt", "vdd": 0.7, "temp": 25, "rspread": 1.0},
        "ss": {"process": "ss", "vdd": 0.665, "temp": 125, "rspread": 1.2},
        "ff": {"process": "ff", "vdd": 0.735, "temp": -40, "rspread": 0.8},
    }
    assert not set(corner.CORNERS) & set(corner.CROSSINGS)


def test_crossing_is_refused_under_signoff(tmp_path, monkeypatch):
    print("a crossing asked for while signoff sets the corner")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(SimulationError, match="hand runs"):
        corner.from_environment("test", "ss_cold", cells=[], folder=tmp_path)
    assert crossed.main(["--blocks", "receiver", "--crossings", "ss_cold", "--folder", str(tmp_path)]) == 1


def test_unknown_corner_fails(tmp_path, hand_run):
    print("a corner name that is neither locked nor crossed")
    with pytest.raises(SimulationError, match="no corner"):
        corner.from_environment("test", "ss_hot", cells=[], folder=tmp_path)


def test_serialiser_deck_at_a_crossing(tmp_path):
    print("serialiser deck at ss_cold with its own code")
    text = serial_check.build_deck("ss_cold", 20.1, tmp_path, code=36).read_text()
    assert "/7nm_SS.pm" in text and "7nm_TT" not in text
    assert ".temp -40\n" in text
    assert ".param vdd=0.665 rspread=1.2 wscale=1\n" in text
    assert ".param n=36 w=4\n" in text and ".tran 1p 20.1n uic\n" in text


def test_serialiser_stop_for_bits():
    print("stop time for a count of compared bits")
    assert serial_check.stop_for_bits(140) == pytest.approx(20.1)
    assert serial_check.stop_for_bits(127) == pytest.approx(19.0)
    for bits in (127, 140, 397):
        stop = serial_check.stop_for_bits(bits)
        assert (stop * 1e3 - serial_check.SETTLE_NS * 1e3) / serial_check.UI_PS >= bits + 1
        assert stop - 0.1 < (serial_check.SETTLE_NS * 1e3 + (bits + 1) * serial_check.UI_PS) / 1e3


def test_slicer_deck_at_a_crossing(tmp_path, hand_run):
    print("slicer deck with the crossing's header and capture delay")
    setting = corner.from_environment("test", "ff_rslow", cells=[], folder=tmp_path)
    text = crossed.slicer_deck(setting, 18.4036e-12, tmp_path).read_text()
    assert f".include {setting.header}\n" in text
    assert "$PDK_ROOT" not in text and ".temp 25" not in text and ".param vdd=0.7" not in text
    assert "tdelay=18.404p\n" in text and "22.6p" not in text
    assert text.count(f".include {crossed.ROOT / 'spice'}/") == 3


def test_slicer_deck_without_its_lines_fails(tmp_path, monkeypatch, hand_run):
    print("slicer deck whose capture delay line has changed")
    setting = corner.from_environment("test", "ss_cold", cells=[], folder=tmp_path)
    changed = tmp_path / "slicer_tb.sp"
    changed.write_text(crossed.SLICER_DECK.read_text().replace("tdelay=22.6p", "tdelay={delay}"))
    monkeypatch.setattr(crossed, "SLICER_DECK", changed)
    with pytest.raises(crossed.CrossedError, match="not found once"):
        crossed.slicer_deck(setting, 20e-12, tmp_path / "out")


def test_slicer_log_known_answer():
    print("figures of a passing slicer log")
    figures = crossed.slicer_figures((CASES / "crossed_slicer_pass.log").read_text())
    assert figures == {"decision_failures": 0, "capture_failures": 0, "clock_to_q_ps_max": 32.5,
                       "resolve_1mv_ps": 33.0, "smallest_resolved_uv": pytest.approx(100.0),
                       "kickback_mv": 0.6}


def test_slicer_log_worst_in_both_orders():
    print("slowest clock-to-q and largest kickback, first and last")
    text = (CASES / "crossed_slicer_pass.log").read_text()
    swapped = (text.replace("clock to q 32.5 ps", "clock to q 9 ps").replace("clock to q 30 ps", "clock to q 32.5 ps")
               .replace("-0.2 to 0.6 mV", "-0.6 to 0.2 mV"))
    figures = crossed.slicer_figures(swapped)
    assert figures["clock_to_q_ps_max"] == 32.5
    assert figures["kickback_mv"] == 0.6


def test_slicer_log_with_failures():
    print("figures of a failing slicer log")
    figures = crossed.slicer_figures((CASES / "crossed_slicer_fail.log").read_text())
    assert figures["decision_failures"] == 2
    assert figures["capture_failures"] == 2
    assert figures["resolve_1mv_ps"] == 47.0
    assert figures["smallest_resolved_uv"] == 0.0
    measured = {"decision_failures": figures["decision_failures"], "capture_failures": figures["capture_failures"],
                "clock_to_q_ps": figures["resolve_1mv_ps"], "amp_clock_to_q_ps": 30.0}
    status, notes = crossed.judge(measured, crossed.BLOCKS["slicer"].checks)
    assert status == "did not work"
    assert any("clock_to_q_ps = 47" in note for note in notes)


@pytest.mark.parametrize("case", ["crossed_slicer_truncated.log", "empty"])
def test_slicer_log_without_verdict_fails(case):
    print(f"slicer log {case}")
    text = "" if case == "empty" else (CASES / case).read_text()
    with pytest.raises(crossed.CrossedError):
        crossed.slicer_figures(text)


def test_slicer_log_garbled_value_fails():
    print("slicer log with a garbled resolution value")
    text = (CASES / "crossed_slicer_pass.log").read_text().replace("33 ps worst edge", "3x3 ps worst edge")
    with pytest.raises(ValueError):
        crossed.slicer_figures(text)


CHECKS = (crossed.Check("errors", None, 0, "pattern", works=True),
          crossed.Check("height_mv", 60, None, "row eye_height"),
          crossed.Check("startup_ns", None, 300, "row bias_startup", gates=False))


def test_judge_met_and_missed():
    print("rows met, a row missed, and a stretch row printed only")
    assert crossed.judge({"errors": 0, "height_mv": 61.0, "startup_ns": 100.0}, CHECKS) == ("met", [])
    status, notes = crossed.judge({"errors": 0, "height_mv": 59.0, "startup_ns": 100.0}, CHECKS)
    assert status == "missed rows" and "height_mv = 59" in notes[0]
    status, notes = crossed.judge({"errors": 0, "height_mv": 61.0, "startup_ns": 400.0}, CHECKS)
    assert status == "met" and "printed only" in notes[0]
    status, _ = crossed.judge({"errors": 2, "height_mv": 59.0, "startup_ns": 100.0}, CHECKS)
    assert status == "did not work"


@pytest.mark.parametrize("figures", [{"height_mv": 80.0, "startup_ns": 1.0},
                                     {"errors": "0", "height_mv": 80.0, "startup_ns": 1.0},
                                     {"errors": math.nan, "height_mv": 80.0, "startup_ns": 1.0},
                                     {"errors": True, "height_mv": 80.0, "startup_ns": 1.0},
                                     {"errors": 0, "height_mv": 80.0}])
def test_judge_refuses_missing_or_garbled_figures(figures):
    print(f"judging {figures}")
    status, notes = crossed.judge(figures, CHECKS)
    assert status == "did not work" and "missing or garbled" in notes[0]


def test_worst_status_in_both_orders():
    print("worst of the results, in either order")
    assert crossed.worst_status(["met", "missed rows"]) == "missed rows"
    assert crossed.worst_status(["missed rows", "met"]) == "missed rows"
    assert crossed.worst_status(["not run", "met"]) == "not run"
    assert crossed.worst_status(["met", "failed", "did not work"]) == "failed"
    with pytest.raises(crossed.CrossedError):
        crossed.worst_status([])


def test_figures_of_a_command_bench():
    print("name = number lines of a bench's output")
    assert crossed.read_figures("zq: done\nr_pu_ohm = 49.5\nr_pd_ohm = 51.25\n") == {"r_pu_ohm": 49.5, "r_pd_ohm": 51.25}
    for text in ("r_pu_ohm = 4x9\n", "r_pu_ohm = nan\n", "zq: done\n", ""):
        with pytest.raises(crossed.CrossedError):
            crossed.read_figures(text)


def test_rows_come_from_the_signoff_files():
    print("rows of the bias and the pin from the sign-off files")
    rows = crossed.read_rows()
    checks = {check.source.split(",")[0]: check for check in crossed.block_checks(crossed.BLOCKS["bias"], rows)}
    assert checks["row bias_headroom"].figure == "headroom_mv" and checks["row bias_headroom"].low == 150
    assert checks["row bias_sag"].high == 5 and checks["row bias_settle"].high == 512
    assert not checks["row bias_startup"].gates
    assert checks["row lane_ripple"].figure == "vpd_ripple_mv"
    pin = {check.source.split(",")[0]: check for check in crossed.block_checks(crossed.BLOCKS["mux"], rows)}
    assert pin["row eye_height"].low == 60 and pin["row eye_width"].low == 0.5


def test_missing_row_fails():
    print("a block that names a row the sign-off files lack")
    block = crossed.Block("none", None, rows={"no_such_row": "figure"})
    with pytest.raises(crossed.CrossedError):
        crossed.block_checks(block, crossed.read_rows())


def fake_bench(monkeypatch, name, **functions):
    """A bench module that exists only for the test, with the given functions."""
    module = types.ModuleType(f"bulrush.{name}")
    module.__spec__ = importlib.machinery.ModuleSpec(f"bulrush.{name}", None)
    module.__dict__.update(functions)
    monkeypatch.setitem(sys.modules, f"bulrush.{name}", module)


def add_block(monkeypatch, name, entry):
    block = crossed.Block(f"bq_{name}", crossed.module_bench(name, entry), prefix="zq", module=f"bulrush.{name}")
    monkeypatch.setitem(crossed.BLOCKS, name, block)


def test_missing_module_is_not_run(tmp_path, monkeypatch, hand_run):
    print("a block whose bench does not exist yet")
    add_block(monkeypatch, "absent_bench", "run")
    result = crossed.run_block("absent_bench", crossed.Crossing("ss_cold", tmp_path), crossed.read_rows())
    assert result.status == "not run" and not result.figures
    assert crossed.main(["--blocks", "absent_bench", "--crossings", "ss_cold", "--folder", str(tmp_path)]) == 1


def test_module_bench_is_judged_on_its_rows(tmp_path, monkeypatch, hand_run):
    print("a joining bench called with the crossing's setting, in and out of the zq rows")
    seen = []

    def run(setting, folder):
        seen.append((setting.name, setting.vdd, Path(folder).name))
        return {"r_pu_ohm": 50.5, "r_pd_ohm": 58.0}

    fake_bench(monkeypatch, "fake_zq", run=run)
    add_block(monkeypatch, "fake_zq", "run")
    result = crossed.run_block("fake_zq", crossed.Crossing("ss_rfast", tmp_path), crossed.read_rows())
    assert seen == [("ss_rfast", 0.665, "fake_zq")]
    assert result.status == "missed rows" and "r_pd_ohm = 58" in result.notes[0]


@pytest.mark.parametrize("case", ["no entry", "raises", "garbled", "missing figure"])
def test_module_bench_that_fails(case, tmp_path, monkeypatch, hand_run):
    print(f"a joining bench: {case}")

    class BenchError(RuntimeError):
        pass

    def raises(setting, folder):
        raise BenchError("no operating point")

    functions = {"no entry": {}, "raises": {"run": raises},
                 "garbled": {"run": lambda setting, folder: {"r_pu_ohm": "fifty", "r_pd_ohm": 50.0}},
                 "missing figure": {"run": lambda setting, folder: {"r_pu_ohm": 50.0}}}[case]
    fake_bench(monkeypatch, "fake_bench", **functions)
    add_block(monkeypatch, "fake_bench", "run")
    result = crossed.run_block("fake_bench", crossed.Crossing("ff_rslow", tmp_path), crossed.read_rows())
    assert result.status in ("failed", "did not work")


def test_failed_run_and_shared_step(tmp_path, monkeypatch, hand_run):
    print("a run that raises, and a shared step that failed once")
    crossing = crossed.Crossing("ff_hot_low", tmp_path)
    calls = []

    def broken():
        calls.append(1)
        raise SimulationError("ngspice failed")

    for _ in range(2):
        with pytest.raises(crossed.CrossedError, match="ngspice failed"):
            crossing._once("receiver delay", broken)
    assert len(calls) == 1
    block = crossed.Block("bq_slicer", lambda _: crossing._once("receiver delay", broken), crossed.BLOCKS["slicer"].checks)
    monkeypatch.setitem(crossed.BLOCKS, "broken", block)
    result = crossed.run_block("broken", crossing, crossed.read_rows())
    assert result.status == "failed" and "receiver delay failed" in result.notes[0]


def test_judge_takes_an_unresolved_input_as_a_miss():
    print("a slicer that never resolved 1 mV within the cycle")
    check = crossed.Check("resolve_1mv_ps", None, 40.0, "resolution")
    assert crossed.judge({"resolve_1mv_ps": math.inf}, [check])[0] == "missed rows"
    assert crossed.judge({"resolve_1mv_ps": 39.0}, [check])[0] == "met"


def test_blob_id_is_git_object_id(tmp_path):
    print("git's object id of a known file")
    path = tmp_path / "hello.txt"
    path.write_text("hello\n")
    assert crossed.blob_id(path) == "ce013625030ba8dba906f756967f9e9ca394464a"


# Receiver blocks

RX_AMP = {"delay_max_ps": 20.0, "offset_sigma_mv": 1.4, "bandwidth_ghz": 16.0, "gain_min": 1.5}
SLICER = {"decision_failures": 0, "capture_failures": 0, "clock_to_q_ps": 30.0, "amp_clock_to_q_ps": 35.0}
RX_DELAY = {"centre_below_ps": 40.0, "centre_above_ps": 30.0, "monotonic": 1, "step_max_ps": 2.0, "range_ps": 100.0}
VREF = {"step_min_mv": 4.8, "ratio_min": 0.5, "ratio_max": 0.95, "step_max_mv": 5.0, "ripple_mv": 1.1}
READ = {"errors": 0, "bits": 263, "eye_height_mv": 130.0, "eye_width_ui": 0.78, "vref_error_pct": 1.1,
        "delay_error_ui": 0.04, "train_word_clocks": 2684, "vref_code": 37, "delay_code": 42, "cpu_s_per_ui": 1.6}


def receiver_status(block, figures, **changes):
    return crossed.judge({**figures, **changes}, crossed.block_checks(crossed.BLOCKS[block], crossed.read_rows()))


def test_scalar_figures_known_answer():
    print("figures of a bench result with its tables left out")
    result = {"step_max_ps": 2.0, "range_ps": np.float64(100.5), "centre_code": np.int64(31), "monotonic": np.bool_(True),
              "flag": False, "tables": {"rise": np.arange(3)}, "centres": [{"code": 31}]}
    figures = crossed.scalar_figures(result, ("tables", "centres"))
    assert figures == {"step_max_ps": 2.0, "range_ps": 100.5, "centre_code": 31, "monotonic": 1, "flag": 0}


@pytest.mark.parametrize("result", [{}, None, ["step_max_ps", 2.0], {"step_max_ps": "2.0"}, {"step_max_ps": None},
                                    {"step_max_ps": 2.0, "tables": {"rise": [1.0]}}])
def test_scalar_figures_refuses_garbled_results(result):
    print(f"bench result {result!r}")
    with pytest.raises(crossed.CrossedError):
        crossed.scalar_figures(result, ("centres",))


@pytest.mark.parametrize("block, figures", [("rx_amp", RX_AMP), ("slicer", SLICER), ("rx_delay", RX_DELAY),
                                            ("vref", VREF), ("read", READ)])
def test_receiver_blocks_met(block, figures):
    print(f"{block} with every figure inside its limits")
    assert receiver_status(block, figures) == ("met", [])


@pytest.mark.parametrize("block, figures, changes, status", [
    ("rx_amp", RX_AMP, {"offset_sigma_mv": 3.0}, "missed rows"),
    ("rx_amp", RX_AMP, {"bandwidth_ghz": 4.0}, "missed rows"),
    ("rx_amp", RX_AMP, {"gain_min": 0.75}, "missed rows"),
    ("rx_amp", RX_AMP, {"delay_max_ps": 160.0}, "did not work"),
    ("slicer", SLICER, {"clock_to_q_ps": 60.0}, "missed rows"),
    ("slicer", SLICER, {"amp_clock_to_q_ps": 70.0}, "missed rows"),
    ("slicer", SLICER, {"amp_clock_to_q_ps": math.inf}, "missed rows"),
    ("slicer", SLICER, {"capture_failures": 1}, "did not work"),
    ("rx_delay", RX_DELAY, {"step_max_ps": 4.0}, "missed rows"),
    ("rx_delay", RX_DELAY, {"range_ps": 50.0}, "missed rows"),
    ("rx_delay", RX_DELAY, {"monotonic": 0}, "missed rows"),
    ("rx_delay", RX_DELAY, {"centre_above_ps": -1.0}, "did not work"),
    ("vref", VREF, {"ratio_min": 0.5 + 1.1 * crossed.VREF_HALF_STEP}, "missed rows"),
    ("vref", VREF, {"ratio_min": 0.5 - 1.1 * crossed.VREF_HALF_STEP}, "missed rows"),
    ("vref", VREF, {"ratio_min": 0.95, "ratio_max": 0.5}, "missed rows"),
    ("vref", VREF, {"step_max_mv": 11.0}, "missed rows"),
    ("vref", VREF, {"ripple_mv": 4.0}, "missed rows"),
    ("vref", VREF, {"step_min_mv": -0.1}, "did not work"),
    ("read", READ, {"eye_height_mv": 30.0}, "missed rows"),
    ("read", READ, {"eye_width_ui": 0.25}, "missed rows"),
    ("read", READ, {"delay_error_ui": 0.2}, "missed rows"),
    ("read", READ, {"vref_error_pct": 20.0}, "missed rows"),
    ("read", READ, {"bits": 127}, "missed rows"),
    ("read", READ, {"errors": 1}, "did not work"),
    ("read", READ, {"train_word_clocks": 8192}, "met"),
])
def test_receiver_blocks_missed(block, figures, changes, status):
    print(f"{block} with {changes}")
    found, notes = receiver_status(block, figures, **changes)
    assert found == status
    assert any(name in note for note in notes for name in changes)


@pytest.mark.parametrize("block, figures", [("rx_amp", RX_AMP), ("slicer", SLICER), ("rx_delay", RX_DELAY),
                                            ("vref", VREF), ("read", READ)])
def test_receiver_block_without_a_figure(block, figures):
    print(f"{block} with a figure missing")
    for name in figures:
        if name in ("vref_code", "delay_code", "cpu_s_per_ui"):
            continue
        status, notes = receiver_status(block, {key: value for key, value in figures.items() if key != name})
        assert status == "did not work" and name in notes[0]


def test_read_rows_come_from_the_signoff_files():
    print("rows of the read bench from the sign-off files")
    checks = {check.source.split(",")[0]: check
              for check in crossed.block_checks(crossed.BLOCKS["read"], crossed.read_rows())}
    assert checks["row read_prbs"].high == 0 and checks["row read_bits"].low == 254
    assert checks["row read_eye_height"].low == 60 and checks["row read_eye_width"].low == 0.5
    assert checks["row read_delay_error"].high == 0.1 and checks["row read_vref_error"].high == 10
    assert not checks["row read_train_time"].gates


def test_receiver_bench_at_a_crossing(tmp_path, monkeypatch, hand_run):
    print("a receiver bench called with the crossing's setting, its tables left out")
    seen = []

    def measure(setting, folder):
        seen.append((setting.name, setting.vdd, Path(folder).name))
        return {**RX_DELAY, "step_max_ps": 5.0, "tables": {"rise": np.zeros(64)}, "centres": []}

    fake_bench(monkeypatch, "fake_rx_delay", measure=measure)
    block = crossed.Block("bq_rx_dly", crossed.receiver_bench("fake_rx_delay", ("tables", "centres")),
                          crossed.BLOCKS["rx_delay"].checks)
    monkeypatch.setitem(crossed.BLOCKS, "fake_rx_delay", block)
    result = crossed.run_block("fake_rx_delay", crossed.Crossing("ff_hot_low", tmp_path), crossed.read_rows())
    assert seen == [("ff_hot_low", 0.665, "fake_rx_delay")]
    assert result.status == "missed rows" and "step_max_ps = 5" in result.notes[0]
    assert "tables" not in result.figures and result.figures["range_ps"] == 100.0


@pytest.mark.parametrize("case", ["raises", "table left in", "no figures"])
def test_receiver_bench_that_fails(case, tmp_path, monkeypatch, hand_run):
    print(f"a receiver bench: {case}")

    def raises(setting, folder):
        raise rx_delay_error("no data centre lies inside the table")

    rx_delay_error = crossed.rx_delay.DelayError
    measure = {"raises": raises, "table left in": lambda setting, folder: {**RX_DELAY, "tables": {"rise": [1.0]}},
               "no figures": lambda setting, folder: {}}[case]
    fake_bench(monkeypatch, "fake_rx", measure=measure)
    block = crossed.Block("bq_rx_dly", crossed.receiver_bench("fake_rx"), crossed.BLOCKS["rx_delay"].checks)
    monkeypatch.setitem(crossed.BLOCKS, "fake_rx", block)
    result = crossed.run_block("fake_rx", crossed.Crossing("ss_cold", tmp_path), crossed.read_rows())
    assert result.status == "failed" and not result.figures


def finished(stdout, returncode=0, stderr=""):
    return types.SimpleNamespace(stdout=stdout, stderr=stderr, returncode=returncode)


def printed(figures):
    return "read: running the read model first\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_command_figures_known_answer():
    print("figures printed by a read bench command")
    done = finished("read: trained rx_delay_code 50\nerrors = 0\nbits = 256\ndelay_error_ui = 0.077\n"
                    "cpu_training_s = 10.6\n")
    assert crossed.command_figures("read", done) == {"errors": 0.0, "bits": 256.0, "delay_error_ui": 0.077,
                                                     "cpu_training_s": 10.6}


@pytest.mark.parametrize("done", [finished("errors = 0\n", returncode=1, stderr="ReadError: no operating point"),
                                  finished("errors = 0\nbits = many\n"), finished("errors = nan\n"),
                                  finished("read: done\n"), finished("")])
def test_command_figures_refuses_failed_or_garbled_output(done):
    print(f"read bench output {done.stdout!r}, exit {done.returncode}")
    with pytest.raises(crossed.CrossedError):
        crossed.command_figures("read", done)


def fake_read_command(monkeypatch, done):
    """Replace the read bench command with a finished one, recording the command lines."""
    seen = []

    def run(command, **options):
        seen.append(command)
        return done

    monkeypatch.setattr(crossed.subprocess, "run", run)
    return seen


def test_read_bench_at_a_crossing(tmp_path, monkeypatch, hand_run):
    print("the read bench run as its own command at the crossing, one read model run at a time")
    seen = fake_read_command(monkeypatch, finished(printed({**READ, "eye_width_ui": 0.45})))
    result = crossed.run_block("read", crossed.Crossing("ss_cold", tmp_path), crossed.read_rows())
    assert len(seen) == 1 and seen[0][1:] == ["-m", "bulrush.read", "--corner", "ss_cold", "--folder",
                                              str(tmp_path / "ss_cold" / "read"), "--workers", "1"]
    assert result.status == "missed rows" and "eye_width_ui = 0.45" in result.notes[0]
    assert result.figures["delay_code"] == 42 and result.figures["train_word_clocks"] == 2684
    assert (tmp_path / "ss_cold" / "read" / "read.out").is_file()


@pytest.mark.parametrize("case", ["training failed", "garbled", "no eye"])
def test_read_bench_that_fails(case, tmp_path, monkeypatch, hand_run):
    print(f"the read bench: {case}")
    done = {"training failed": finished("read: running the read model first\n", returncode=1,
                                        stderr="ReadError: read training failed with cause read_window"),
            "garbled": finished(printed({**READ, "errors": "none"})),
            "no eye": finished(printed({key: value for key, value in READ.items() if key != "eye_height_mv"}))}[case]
    fake_read_command(monkeypatch, done)
    result = crossed.run_block("read", crossed.Crossing("ff_hot_low", tmp_path), crossed.read_rows())
    assert result.status == {"training failed": "failed", "garbled": "failed", "no eye": "did not work"}[case]
    if case == "training failed":
        assert "read_window" in result.notes[0]


# VREF table sweep, whose KLU sweep found no operating point at two crossings

def table_file(path, vdd=0.665):
    with open(path, "w") as handle:
        handle.write("v-sweep v(code) v(vref) v(code0) v(code5)\n")
        for code in range(64):
            handle.write(f"{code} {code} {vdd * (0.5 + 0.45 * code / 63):.9e} 0 0\n")


def test_table_deck_solvers(tmp_path, hand_run):
    print("table deck as written, and with Sparse 1.3 after the deck's own KLU")
    setting = corner.from_environment("test", "ss_cold", cells=[], folder=tmp_path)
    plain = crossed.vref.table_text(setting, "klu")
    assert ".option sparse" not in plain and f".include {crossed.vref.TABLE_DECK}\n.end\n" in plain
    sparse = crossed.vref.table_text(setting, "sparse")
    assert f".include {crossed.vref.TABLE_DECK}\n.option sparse\n.end\n" in sparse


@pytest.mark.parametrize("failing, attempts", [((), 1), (("klu",), 2), (("klu", "sparse"), None)])
def test_table_sweep_tries_the_next_solver(failing, attempts, tmp_path, monkeypatch, hand_run):
    print(f"table sweep with {failing or 'no solver'} failing")
    setting = corner.from_environment("test", "ss_cold", cells=[], folder=tmp_path)
    ran = []

    def run(deck, folder):
        solver = "sparse" if ".option sparse" in Path(deck).read_text() else "klu"
        ran.append(solver)
        if solver in failing:
            raise SimulationError(f"no operating point with {solver}")
        table_file(Path(folder) / crossed.vref.TABLE_DATA)
        log = corner.RunLog("done")
        log.cpu_seconds = 30.0
        return log

    monkeypatch.setattr(crossed.vref.corners, "run", run)
    if attempts is None:
        with pytest.raises(crossed.vref.VrefError, match="klu: no operating point.*sparse: no operating point"):
            crossed.vref.run_table(setting, tmp_path)
        assert ran == ["klu", "sparse"]
        return
    volts, figures = crossed.vref.run_table(setting, tmp_path)
    assert ran == list(crossed.vref.TABLE_SOLVERS[:attempts])
    assert figures == {"table_attempts": attempts, "cpu_table_s": 30.0}
    assert volts[0] == pytest.approx(0.3325) and volts[-1] == pytest.approx(0.63175)


def test_table_sweep_without_a_table_fails(tmp_path, monkeypatch, hand_run):
    print("table sweep that ran and left no table")
    setting = corner.from_environment("test", "ss_cold", cells=[], folder=tmp_path)
    monkeypatch.setattr(crossed.vref.corners, "run", lambda deck, folder: corner.RunLog("done"))
    with pytest.raises(crossed.vref.MeasureError, match="missing"):
        crossed.vref.run_table(setting, tmp_path)


@pytest.mark.parametrize("name, step", [("tt", "4p"), ("ss", "4p"), ("ff", "4p"), ("ss_cold", "2p"), ("ff_hot_low", "2p")])
def test_ripple_step_of_each_corner(name, step, tmp_path, monkeypatch, hand_run):
    print(f"ripple deck's largest step at {name}")
    setting = corner.from_environment("test", name, cells=[], folder=tmp_path)
    written = {}

    def run_deck(setting, folder, body, title, data, lines=()):
        written[body.name] = list(lines)
        if body == crossed.vref.RIPPLE_DECK:
            raise SimulationError("stop after the ripple deck's front file")

    monkeypatch.setattr(crossed.vref, "run_deck", run_deck)
    monkeypatch.setattr(crossed.vref, "checked", lambda setting, folder: Path(folder))
    monkeypatch.setattr(crossed.vref, "run_table", lambda setting, folder: None)
    with pytest.raises(SimulationError):
        crossed.vref.measure(setting, tmp_path)
    assert written["vref_ripple.sp"] == [f".param ripple_step={step}"]
    assert "{ripple_step}" in crossed.vref.RIPPLE_DECK.read_text()
