"""Doubled wire-load table"""

import json

import pytest

from bulrush import measure, wires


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
    assert row(rows, "tt", "PRBS7 errors")[2:] == ["0", "3 (missed)", "+3"]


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
    assert measure.printed_figures(text) == {"errors": 0.0, "bits": 258.0, "eye_height_mv": 146.2}


def test_garbled_printed_figure_fails():
    print("a figure line without a number fails")
    with pytest.raises(measure.MeasureError):
        measure.printed_figures("errors = 0\neye_height_mv = failed\n")
    with pytest.raises(measure.MeasureError):
        measure.printed_figures("eye_height_mv = nan\n")


def passing():
    """Figures that meet every limit of the table."""
    found = figures(140.0)
    found["model"].update(margin_8db_mv=40.0, margin_8db_ui=0.2, margin_3db_mv=80.0, margin_3db_ui=0.3)
    found["lane"].update(bits=258.0, eye_width_ui=0.8, energy_pj_per_bit=0.3)
    return found


def test_missed_limit_is_marked_and_listed():
    print("a margin under its limit is marked and listed, one over it is not")
    normal, doubled = passing(), passing()
    normal["model"]["margin_8db_ui"], doubled["model"]["margin_8db_ui"] = 0.153, 0.126
    rows = wires.table_rows({("ss", 1.0): normal, ("ss", 2.0): doubled})
    assert row(rows, "ss", "Margin, 8 dB (UI)")[2:4] == ["0.153", "0.126 (missed)"]
    listed = wires.missed_figures({("ss", 1.0): normal, ("ss", 2.0): doubled})
    assert listed == ["ss at wscale 2: Margin, 8 dB 0.126 UI, limit 0.15 or more"]


def test_limit_set_at_one_corner_only():
    print("an eye under 60 mV misses at ss and not at tt")
    assert wires.misses("ss", "lane", "eye_height_mv", 55.0)
    assert not wires.misses("tt", "lane", "eye_height_mv", 55.0)
    assert wires.misses("tt", "lane", "errors", 1.0)
    assert not wires.misses("tt", "lane", "errors", 0.0)


def test_table_from_runs_needs_their_source(tmp_path):
    print("a table from finished runs without the runs' tree fails")
    with pytest.raises(wires.WiresError):
        wires.write_table(tmp_path, tmp_path / "table.rst")
    (tmp_path / "source.txt").write_text("commit x\n")
    with pytest.raises(wires.WiresError):
        wires.write_table(tmp_path, tmp_path / "table.rst")


def test_limits_come_from_the_rows():
    print("a row's limit applies at its own corners only, stretch rows and other benches are left out")
    rows = {
        "eye": {"name": "eye", "figure": "lane.eye_height_mv", "min": 60, "corners": ["ss"]},
        "errors_tt": {"name": "errors_tt", "figure": "lane.errors", "max": 0, "corners": ["tt"]},
        "errors": {"name": "errors", "figure": "lane.errors", "max": 0},
        "energy": {"name": "energy", "figure": "lane.energy_pj_per_bit", "max": 0.5, "stretch": True},
        "zq": {"name": "zq", "figure": "zq.r_pu_ohm", "min": 45, "max": 55},
    }
    limits = wires.spec_limits(rows)
    assert limits[("lane", "eye_height_mv")] == [(60, None, ("ss",))]
    assert limits[("lane", "errors")] == [(None, 0, ("tt",)), (None, 0, None)]
    assert ("lane", "energy_pj_per_bit") not in limits
    assert ("zq", "r_pu_ohm") not in limits


def test_rows_of_a_garbled_file_fail(tmp_path):
    print("a sign-off file that is not TOML, or a row without a figure, fails")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    with pytest.raises(measure.MeasureError):
        measure.spec_rows([garbled])
    headless = tmp_path / "headless.toml"
    headless.write_text('[[spec]]\nname = "eye"\nmin = 60\n')
    with pytest.raises(measure.MeasureError):
        measure.spec_rows([headless])
    with pytest.raises(measure.MeasureError):
        measure.spec_rows([tmp_path / "absent.toml"])
