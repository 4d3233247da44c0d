"""Doubled wire-load table"""

import json

import pytest

from bulrush import wires


def figures(height, errors=0):
    model = {key: 1.0 for source, key, *_ in wires.FIGURES if source == "model"}
    lane = {key: 1.0 for source, key, *_ in wires.FIGURES if source == "lane"}
    lane["eye_height_mv"] = height
    lane["errors"] = errors
    return {"model": model, "lane": lane}


def row(rows, corner, label):
    return next(found for found in rows if found[0] == corner and found[1] == label)


def test_change_has_its_sign_and_share():
    print("change from the normal to the doubled loads")
    assert wires.change_text(100.0, 90.0, 1) == "-10.0 (-10.0%)"
    assert wires.change_text(90.0, 100.0, 1) == "+10.0 (+11.1%)"
    assert wires.change_text(0.0, 2.0, 0) == "+2"


def test_rows_put_normal_before_doubled():
    print("normal and doubled columns in their places")
    results = {("tt", 1.0): figures(150.0), ("tt", 2.0): figures(140.0, errors=3)}
    rows = wires.table_rows(results)
    assert row(rows, "tt", "Eye height, 8 dB (mV)")[2:] == ["150.0", "140.0", "-10.0 (-6.7%)"]
    assert row(rows, "tt", "PRBS7 errors")[2:] == ["0", "3", "+3"]


def test_failed_run_is_named():
    print("a run without figures shows as failed, with no change")
    rows = wires.table_rows({("ss", 1.0): figures(130.0)})
    assert row(rows, "ss", "Eye height, 8 dB (mV)")[2:] == ["130.0", "failed", ""]
    text = wires.document({("ss", 1.0): figures(130.0)}, {("ss", 2.0): "exit 1, lane failed"}, "commit x", "today")
    assert "ss at wscale 2: exit 1, lane failed" in text


def test_missing_figure_is_named():
    print("a figure absent from a finished run shows as missing")
    doubled = figures(120.0)
    del doubled["lane"]["eye_width_ui"]
    rows = wires.table_rows({("ff", 1.0): figures(150.0), ("ff", 2.0): doubled})
    assert row(rows, "ff", "Eye width, 8 dB (UI)")[2:] == ["1.000", "missing", ""]


def test_garbled_or_partial_figures_fail(tmp_path):
    print("a garbled or partial figures file fails")
    assert wires.read_figures(tmp_path) is None
    (tmp_path / "figures.json").write_text("{not json")
    with pytest.raises(wires.WiresError):
        wires.read_figures(tmp_path)
    (tmp_path / "figures.json").write_text(json.dumps({"model": {}}))
    with pytest.raises(wires.WiresError):
        wires.read_figures(tmp_path)


def test_printed_figures_are_read():
    print("figures from a bench command's output, progress lines skipped")
    text = "lane: transient to 27.89 ns (357 UI)\nerrors = 0\nbits = 258\neye_height_mv = 146.2\nmodel: done\n"
    assert wires.printed_figures(text) == {"errors": 0.0, "bits": 258.0, "eye_height_mv": 146.2}


def test_garbled_printed_figure_fails():
    print("a figure line without a number fails")
    with pytest.raises(wires.WiresError):
        wires.printed_figures("errors = 0\neye_height_mv = failed\n")
    with pytest.raises(wires.WiresError):
        wires.printed_figures("eye_height_mv = nan\n")
