"""ngspice runner and start-up file"""

import shutil

import pytest

from bulrush import corner
from bulrush.corner import SimulationError

SHORT_DECK = """* runner check
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
.tran 1p {stop}
.control
run
let t_end = time[length(time) - 1]
print t_end
.endc
.end
"""


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_error_after_reference_times_is_caught():
    print("finding an error line behind carriage-return progress")
    text = " Reference value :  1.0e-09\r Reference value :  2.0e-09\rError: singular matrix\nend\n"
    assert corner.fatal_lines(text) == ["Error: singular matrix"]
    assert corner.fatal_lines("t_end = 1e-9\nerror = 0.1\n") == []


def test_last_reference_time(tmp_path):
    print("reading the last simulated time from a log")
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\n Reference value :  1.25e-09\r Reference value :  3.5e-09\r")
    assert corner.last_reference(log) == pytest.approx(3.5e-9)
    log.write_text("Circuit: x\n")
    assert corner.last_reference(log) is None
    assert corner.last_reference(tmp_path / "absent.log") is None


def test_startup_file_for_progress(tmp_path, monkeypatch):
    print("writing the start-up file with and without norefvalue")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    environment = corner.spiceinit(tmp_path)
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path.resolve())
    assert "set norefvalue" in (tmp_path / ".spiceinit").read_text().split("\n")
    corner.spiceinit(tmp_path, progress=True)
    lines = (tmp_path / ".spiceinit").read_text().split("\n")
    assert "set norefvalue" not in lines
    assert "set num_threads=1" in lines


def test_signoff_startup_file_is_copied(tmp_path, monkeypatch):
    print("copying signoff's start-up file into the run folder")
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff))
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    corner.spiceinit(run_folder, progress=True)
    assert (run_folder / ".spiceinit").read_text() == "set num_threads=1\nset numdgt=10\n"


def test_signoff_folder_without_startup_file_fails(tmp_path, monkeypatch):
    print("refusing a start-up folder that holds no .spiceinit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "empty"))
    with pytest.raises(SimulationError):
        corner.spiceinit(tmp_path)


def test_run_reports_cpu_and_progress(tmp_path, monkeypatch, capsys):
    needs_ngspice()
    print("running a short deck with progress lines")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(corner, "PROGRESS_PERIOD", 0.0)
    deck = tmp_path / "short.sp"
    deck.write_text(SHORT_DECK.format(stop="100n"))
    log = corner.run(deck, tmp_path, progress="short", stop_time=100e-9)
    assert corner.measures(log, ["t_end"])["t_end"] == pytest.approx(100e-9, rel=1e-6)
    assert log.cpu_seconds > 0
    assert log.wall_seconds >= log.cpu_seconds * 0.5
    assert "short: " in capsys.readouterr().out


def test_run_fails_on_an_unknown_parameter(tmp_path, monkeypatch):
    needs_ngspice()
    print("running a deck with an undefined parameter")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    deck = tmp_path / "bad.sp"
    deck.write_text(SHORT_DECK.format(stop="{missing_stop}"))
    with pytest.raises(SimulationError):
        corner.run(deck, tmp_path)


def test_run_fails_on_a_missing_deck(tmp_path, monkeypatch):
    needs_ngspice()
    print("running a deck that is not there")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SimulationError):
        corner.run(tmp_path / "absent.sp", tmp_path)


def test_failed_measure_is_refused():
    print("reading measures, one failed and one missing")
    assert corner.measures("delay = 1.5e-11\n", ["delay"]) == {"delay": 1.5e-11}
    with pytest.raises(SimulationError):
        corner.measures("delay = failed\n", ["delay"])
    with pytest.raises(SimulationError):
        corner.measures("other = 1\n", ["delay"])


def test_doubled_wire_loads_stay_in_the_header(tmp_path, monkeypatch):
    print("a hand-run corner at wscale 2 keeps it, and one at 1 lets each deck set 1")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    doubled = corner.from_environment("test", "ss", cells=[], folder=tmp_path / "doubled", wscale=2)
    assert ".param wscale=2" in doubled.header.read_text().splitlines()
    assert corner.wire_scale(doubled.header) == {}
    normal = corner.from_environment("test", "ss", cells=[], folder=tmp_path / "normal")
    assert "wscale" not in normal.header.read_text()
    assert corner.wire_scale(normal.header) == {"wscale": 1}
