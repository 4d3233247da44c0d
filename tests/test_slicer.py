"""Slicer bench tests"""

import math
from pathlib import Path

import pytest

from bulrush import slicer
from bulrush.corner import SimulationError
from bulrush.slicer import SlicerError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def amp_log():
    return (CASES / "slicer_amp_run.log").read_text()


# Slicers behind the amplifier

def test_amp_log_known_answer(amp_log):
    print("worst edge of each slicer behind the amplifier")
    assert slicer.parse_amp_log(amp_log) == {"rise": 23.0, "fall": 25.0}


def test_amp_log_worst_in_both_orders(amp_log):
    print("the same delays with the edges and slicers swapped")
    swapped = (amp_log.replace("slicer rise clock to q fall 21 ps rise 23 ps", "slicer rise clock to q fall 23 ps rise 21 ps")
               .replace("slicer fall clock to q fall 25 ps rise 20 ps", "slicer fall clock to q fall 20 ps rise 25 ps"))
    assert slicer.parse_amp_log(swapped) == {"rise": 23.0, "fall": 25.0}
    exchanged = (amp_log.replace("slicer rise clock", "slicer other clock").replace("slicer fall clock", "slicer rise clock")
                 .replace("slicer other clock", "slicer fall clock"))
    assert slicer.parse_amp_log(exchanged) == {"rise": 25.0, "fall": 23.0}


def test_amp_log_unresolved_slicer():
    print("a slicer behind the amplifier that never switched")
    text = (CASES / "slicer_amp_unresolved.log").read_text()
    result = slicer.parse_amp_log(text)
    assert result["rise"] == 23.0 and math.isinf(result["fall"])
    assert slicer.finished_log(text, slicer.AMP_OUTCOME) == text


@pytest.mark.parametrize("change", [
    ("slicer fall clock to q fall 25 ps rise 20 ps\n", ""),
    ("slicer fall clock to q fall 25 ps", "slicer fall clock to q fall 2.5.0 ps"),
    ("slicer fall clock to q fall 25 ps", "slicer fall clock to q fall -25 ps"),
    ("slicer rise clock to q fall 21 ps rise 23 ps\n", "slicer rise clock to q fall 21 ps rise 23 ps\nslicer rise not resolved\n"),
    ("transient_end_s = 1.0375E-09\n", ""),
    ("transient_end_s = 1.0375E-09", "transient_end_s = 5E-10"),
    ("transient_end_s = 1.0375E-09", "transient_end_s = 1.0x75E-09"),
])
def test_amp_log_garbled_or_missing_fails(amp_log, change):
    print(f"amplifier log with {change[0].strip()!r} changed")
    assert change[0] in amp_log
    with pytest.raises(SlicerError):
        slicer.parse_amp_log(amp_log.replace(change[0], change[1], 1))


# Logs that ngspice flagged

def test_finished_log_lets_only_measure_misses_through():
    print("slicer deck logs with error lines")
    passed = (CASES / "crossed_slicer_pass.log").read_text()
    missed = passed + "Error: measure  fall_five  when(WHEN) : out of interval\n"
    assert slicer.finished_log(missed, slicer.VERDICT) == missed
    with pytest.raises(SlicerError, match="error line"):
        slicer.finished_log(passed + "Error: singular matrix:  check node xres1.in\n", slicer.VERDICT)
    with pytest.raises(SlicerError, match="error line"):
        slicer.finished_log(passed + "doAnalyses: TRAN:  Timestep too small\n", slicer.VERDICT)
    with pytest.raises(SlicerError, match="outcome"):
        slicer.finished_log(missed.replace("PASS: every check passed", ""), slicer.VERDICT)
    with pytest.raises(SlicerError, match="outcome"):
        slicer.finished_log("", slicer.VERDICT)


def test_run_tolerant_without_a_log_fails(tmp_path, monkeypatch):
    print("a run that left no log")

    def failed(deck, folder):
        raise SimulationError("ngspice failed")

    monkeypatch.setattr(slicer.corners, "run", failed)
    with pytest.raises(SimulationError, match="ngspice failed"):
        slicer.run_tolerant(tmp_path / "slicer_tb.sp", tmp_path, slicer.VERDICT)
    (tmp_path / "slicer_tb.log").write_text("Error: unknown subckt: xslicer\n")
    with pytest.raises(SlicerError, match="ngspice failed"):
        slicer.run_tolerant(tmp_path / "slicer_tb.sp", tmp_path, slicer.VERDICT)


def test_misses():
    result = {"clock_to_q_ps": 33.0, "amp_clock_to_q_ps": 32.0, "decision_failures": 0, "capture_failures": 0}
    assert slicer.misses(result) == []
    assert len(slicer.misses(dict(result, clock_to_q_ps=41.0))) == 1
    assert len(slicer.misses(dict(result, amp_clock_to_q_ps=math.inf, capture_failures=2))) == 2
    assert len(slicer.misses(dict(result, clock_to_q_ps=math.nan))) == 1
