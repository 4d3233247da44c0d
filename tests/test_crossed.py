"""Crossed corners"""

import importlib.machinery
import math
import sys
import types
from pathlib import Path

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
    status, notes = crossed.judge(figures, crossed.BLOCKS["slicer"].checks)
    assert status == "did not work"
    assert any("resolve_1mv_ps = 47" in note for note in notes)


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
