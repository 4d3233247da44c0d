"""Reset test figure and its parser"""

from pathlib import Path

import pytest

from bulrush import reset_check

CASES = Path(__file__).parent / "cases"


def test_clean_log_reads_zero():
    assert reset_check.parse_figure((CASES / "reset_ok.log").read_text()) == (0, [])


def test_unknown_bits_are_counted_and_named():
    count, names = reset_check.parse_figure((CASES / "reset_unknown.log").read_text())
    assert count == 2
    assert names == ["d8[70]", "trim[2]"]


@pytest.mark.parametrize("case, message", [
    ("reset_missing.log", "no unknown_outputs line"),
    ("reset_garbled.log", "garbled figure"),
    ("reset_empty_value.log", "garbled figure"),
    ("reset_twice.log", "2 times"),
    ("reset_names_short.log", "names 1 unknown bits but counts 2"),
])
def test_bad_log_is_refused(case, message):
    print("refusing", case)
    with pytest.raises(reset_check.ResetCheckError, match=message):
        reset_check.parse_figure((CASES / case).read_text())


def test_testbench_finds_unknown_outputs(tmp_path):
    # The stand-in leaves one bit floating and one flop without a reset
    count, names = reset_check.run(tmp_path, sources=["tests/cases/reset_stub_logic.sv"])
    print("stand-in:", count, names)
    assert count == 2
    assert names == ["d8[70]", "trim[2]"]


def test_lane_logic_resets_clean(tmp_path):
    count, names = reset_check.run(tmp_path)
    print("bq_logic:", count, names)
    assert (count, names) == (0, [])


def test_missing_source_fails(tmp_path):
    with pytest.raises(reset_check.ResetCheckError, match="missing source"):
        reset_check.run(tmp_path, sources=["rtl/nokit_logic.sv"])


def test_compile_error_fails(tmp_path):
    with pytest.raises(reset_check.ResetCheckError, match="iverilog failed"):
        reset_check.run(tmp_path, sources=["tests/cases/reset_broken_logic.sv"])


def test_command_exits_non_zero_without_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(reset_check, "RTL_SOURCES", ["tests/cases/reset_broken_logic.sv"])
    assert reset_check.main(["--folder", str(tmp_path)]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out
