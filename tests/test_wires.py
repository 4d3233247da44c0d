"""Doubled wire-load table"""

import json
from pathlib import Path

import pytest

from bulrush import measure, wires


CASES = Path(__file__).parent / "cases"


def figures(height, errors=0):
    found = {module: {key: 1.0 for source, key, *_ in wires.FIGURES if source == module} for module in wires.BENCHES}
    found["lane"]["eye_height_mv"] = height
    found["lane"]["errors"] = errors
    found["failed"] = {}
    return found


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
    (tmp_path / "figures.json").write_text(json.dumps({"model": {}, "lane": {}, "failed": {}}))
    with pytest.raises(wires.WiresError):
        wires.read_figures(tmp_path)
    (tmp_path / "figures.json").write_text(json.dumps({"model": {}, "lane": {}, "read": {}, "failed": {"read": "x"}}))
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
    found["read"].update(errors=0.0, bits=263.0, eye_height_mv=130.0, eye_width_ui=0.78, delay_error_ui=0.04,
                         vref_error_pct=1.1)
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


def test_recorded_read_output_gives_its_figures():
    print("the read bench's recorded output at ss gives every figure of the table")
    found = wires.bench_figures("read", (CASES / "wires_read_ss.out").read_text(), 0)
    assert found["errors"] == 0 and found["bits"] == 263
    assert found["eye_height_mv"] == pytest.approx(130.773)
    assert found["eye_width_ui"] == pytest.approx(0.778539)
    assert found["delay_error_ui"] == pytest.approx(0.0375905)
    assert found["vref_error_pct"] == pytest.approx(1.10212)
    assert (found["delay_code"], found["vref_code"]) == (42, 37)
    assert found["delay_step_max_ps"] == pytest.approx(2.42724)
    assert found["delay_range_ps"] == pytest.approx(143.298)


def test_read_output_without_a_figure_fails():
    print("a read output that lacks the eye width fails and names it")
    with pytest.raises(wires.WiresError, match="eye_width_ui"):
        wires.bench_figures("read", (CASES / "wires_read_no_width.out").read_text(), 0)
    with pytest.raises(wires.WiresError, match="printed no"):
        wires.bench_figures("read", "", 0)


def test_failed_read_bench_fails_with_its_reason():
    print("a read bench that exits 1 fails with its last line, though it printed figures before")
    with pytest.raises(wires.WiresError, match="step_max_ps 3.710"):
        wires.bench_figures("read", (CASES / "wires_read_failed.out").read_text(), 1)
    with pytest.raises(wires.WiresError, match="no output"):
        wires.bench_figures("read", "", 1)


def test_failed_bench_keeps_the_others_and_fails_the_table():
    print("a failed read bench shows as failed beside the lane's figures, and the table fails")
    doubled = figures(140.0)
    del doubled["read"]
    doubled["failed"] = {"read": "read exited 1: strobe delay misses"}
    results = {("ss", 1.0): figures(150.0), ("ss", 2.0): doubled}
    rows = wires.table_rows(results)
    assert row(rows, "ss", "Trained strobe delay code")[2:] == ["1", "failed", ""]
    assert row(rows, "ss", "Eye height, 8 dB (mV)")[2:4] == ["150.0", "140.0"]
    assert wires.failed_benches(results) == ["ss at wscale 2, read bench: read exited 1: strobe delay misses"]
    assert wires.report(results, {}) == 1
    assert "ss at wscale 2, read bench: read exited 1" in wires.document(results, {}, "commit x", "today")
    assert wires.report({("ss", 1.0): figures(150.0), ("ss", 2.0): figures(140.0)}, {}) == 0


def test_missing_figure_fails_the_table():
    print("a figure missing from a finished bench is listed and fails the table")
    doubled = figures(140.0)
    del doubled["read"]["delay_range_ps"]
    results = {("tt", 1.0): figures(150.0), ("tt", 2.0): doubled}
    assert wires.missing_figures(results) == ["tt at wscale 2: Strobe delay range (read.delay_range_ps)"]
    assert wires.report(results, {}) == 1
    assert "Strobe delay range (read.delay_range_ps)" in wires.document(results, {}, "commit x", "today")


def test_table_from_runs_fails_on_a_failed_run(tmp_path):
    print("a table from finished runs with one run failed and one figure missing exits 1 and names both")
    (tmp_path / "source.txt").write_text("commit x\n2026-12-21\n")
    for name in wires.CORNER_NAMES:
        for wscale in wires.SCALES:
            folder = tmp_path / f"{name}_w{wscale:g}"
            folder.mkdir()
            found = figures(150.0)
            if (name, wscale) == ("ff", 2.0):
                del found["read"]["eye_width_ui"]
            if (name, wscale) != ("ss", 2.0):
                (folder / "figures.json").write_text(json.dumps(found))
    output = tmp_path / "table.rst"
    assert wires.write_table(tmp_path, output) == 1
    text = output.read_text()
    assert "- ss at wscale 2: no figures" in text
    assert "- ff at wscale 2: Read eye width (read.eye_width_ui)" in text
    (tmp_path / "ss_w2" / "figures.json").write_text(json.dumps(figures(150.0)))
    (tmp_path / "ff_w2" / "figures.json").write_text(json.dumps(figures(150.0)))
    assert wires.write_table(tmp_path, output) == 0
    assert "Every run finished with every figure." in output.read_text()
