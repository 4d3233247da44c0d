"""Package channel table"""

import sys
import time

import pytest

from bulrush import package_channel as package

# Figures that meet every limit, as each bench prints them
LANE = {"zq_code": 30, "trim": 0, "post_weight": 3, "errors": 0, "bits": 256, "eye_height_mv": 212.4,
        "eye_width_ui": 0.81, "margin_mv": 81.6, "margin_ui": 0.353, "model_height_error_pct": 4.2,
        "model_width_error_pct": 2.5, "energy_pj_per_bit": 0.41, "cpu_s_per_ui": 1.9, "transient_cpu_s": 630,
        "channel_db": 3}
READ = {"zq_code": 30, "trim": 0, "weight_read": 8, "delay_code": 40, "vref_code": 37, "train_word_clocks": 2684,
        "errors": 0, "bits": 263, "eye_height_mv": 150.2, "eye_width_ui": 0.8, "delay_error_ui": 0.04,
        "vref_error_pct": 1.1, "model_codes_delay_error_ui": 0.06, "model_codes_vref_error_pct": 0.9,
        "cpu_s_per_ui": 1.6, "transient_cpu_s": 520, "energy_pj_per_bit": 0.13,
        "energy_receiver_pj_per_bit": 0.12, "energy_vref_pj_per_bit": 0.01, "channel_db": 3}
PRINTED = {"lane": LANE, "read": READ}


def output(bench, **changes):
    figures = {**PRINTED[bench], **changes}
    return f"{bench}: progress line\n" + "".join(f"{name} = {value:g}\n" for name, value in figures.items())


def results(changes=None):
    """Figures of every bench and corner; changes maps (bench, corner) to changed figures or a reason."""
    found = {(bench, corner): dict(PRINTED[bench]) for bench in package.BENCH_NAMES for corner in package.CORNER_NAMES}
    for (bench, corner), change in (changes or {}).items():
        found[(bench, corner)] = change if isinstance(change, str) else {**found[(bench, corner)], **change}
    return found


def row(rows, label):
    return next(found for found in rows if found[0] == label)


def test_printed_figures_known_answer():
    print("figures of both benches read from their output, energy shares named by the read bench")
    lane = package.bench_figures("lane", output("lane"), 0)
    assert lane["eye_height_mv"] == pytest.approx(212.4) and lane["post_weight"] == 3
    read = package.bench_figures("read", output("read"), 0)
    assert read["delay_code"] == 40 and read["energy_vref_pj_per_bit"] == pytest.approx(0.01)
    rows = package.table_rows("read", results())
    assert row(rows, "Energy, receiver (pJ/bit)") == ["Energy, receiver (pJ/bit)", "schematic", "0.1200", "0.1200",
                                                      "0.1200"]
    assert row(rows, "Trained strobe delay code")[1:] == ["model", "40", "40", "40"]


def test_missing_figure_fails():
    print("a bench output without the eye width, or without any energy figure, fails and names it")
    text = output("lane").replace("eye_width_ui = 0.81\n", "")
    with pytest.raises(package.PackageError, match="eye_width_ui"):
        package.bench_figures("lane", text, 0)
    text = "".join(line + "\n" for line in output("read").splitlines() if not line.startswith("energy_"))
    with pytest.raises(package.PackageError, match="energy"):
        package.bench_figures("read", text, 0)
    with pytest.raises(package.PackageError, match="printed no"):
        package.bench_figures("read", "", 0)


def test_bench_on_the_wrong_channel_fails():
    print("a bench that ran on the 8 dB channel, or did not say which, fails")
    with pytest.raises(package.PackageError, match="channel_db = 8"):
        package.bench_figures("lane", output("lane", channel_db=8), 0)
    with pytest.raises(package.PackageError, match="channel_db = None"):
        package.bench_figures("read", output("read").replace("channel_db = 3\n", ""), 0)


def test_failed_command_fails_with_its_last_line():
    print("a bench that exits 1 fails with its last line, though it printed figures before")
    with pytest.raises(package.PackageError, match="lane exited 1: lane failed: transient ended"):
        package.bench_figures("lane", output("lane") + "lane failed: transient ended at 3 ns\n", 1)


def test_garbled_line_fails():
    print("a figure line without a number fails")
    with pytest.raises(package.PackageError, match="garbled"):
        package.bench_figures("lane", output("lane").replace("bits = 256", "bits = many"), 0)


@pytest.mark.parametrize("bench, corner, name, meets, misses", [
    ("lane", "tt", "bits", 254, 253),
    ("lane", "ff", "errors", 0, 1),
    ("lane", "ss", "eye_height_mv", 60.0, 59.9),
    ("lane", "ss", "eye_width_ui", 0.5, 0.49),
    ("lane", "tt", "model_height_error_pct", 20.0, 20.1),
    ("lane", "ss", "model_width_error_pct", 20.0, 20.1),
    ("read", "ss", "delay_error_ui", 0.1, 0.11),
    ("read", "tt", "vref_error_pct", 10.0, 10.5),
    ("read", "ff", "bits", 254, 253),
])
def test_limit_met_and_missed(bench, corner, name, meets, misses):
    print(f"{bench}.{name} at {corner}: {meets} meets its limit, {misses} misses it")
    assert package.missed_figures(results({(bench, corner): {name: meets}})) == []
    missed = package.missed_figures(results({(bench, corner): {name: misses}}))
    assert len(missed) == 1 and missed[0].startswith(f"{bench} at {corner}: ")
    label = next(f"{label} ({unit})" if unit else label for key, label, unit, *_ in package.rows_of(bench) if key == name)
    cells = row(package.table_rows(bench, results({(bench, corner): {name: misses}})), label)
    assert cells[2 + package.CORNER_NAMES.index(corner)].endswith("(missed)")
    assert sum(cell.endswith("(missed)") for cell in cells) == 1


def test_eye_limit_holds_at_ss_only():
    print("an eye of 55 mV misses at ss and not at tt")
    assert package.missed_figures(results({("lane", "tt"): {"eye_height_mv": 55.0}})) == []
    assert package.missed_figures(results({("lane", "ss"): {"eye_height_mv": 55.0}})) == [
        "lane at ss: Eye height 55 mV, limit 60 or more"]


def test_failed_bench_is_recorded_and_fails():
    print("a failed bench shows as failed in its column and in the document, and the exit is 1")
    found = results({("read", "ff"): "read exited 1: transient ended at 3 ns"})
    assert row(package.table_rows("read", found), "Eye height (mV)")[2:] == ["150.2", "150.2", "failed"]
    text = package.document(found, "commit x", "build/package_channel")
    assert "- read at ff: read exited 1: transient ended at 3 ns" in text
    assert package.report(found) == 1
    del found[("lane", "tt")]
    assert "- lane at tt: no result" in package.document(found, "commit x", "build/package_channel")
    assert package.report(results()) == 0


def test_document_names_its_source_and_folder():
    print("the document begins with its target, commit and run folder")
    text = package.document(results(), "commit abc1234", "build/package_channel")
    assert text.splitlines()[0] == "Package channel"
    assert "``make package-channel`` on commit abc1234, from the runs in ``build/package_channel``" in text
    assert "Every bench finished, and every figure meets its limit." in text
    missed = package.document(results({("lane", "tt"): {"errors": 2}}), "commit x", "folder")
    assert "- lane at tt: PRBS7 errors 2, limit 0 or less" in missed


def fake(text, returncode=0, pause=0.0):
    return [sys.executable, "-c", f"import sys, time; time.sleep({pause}); print({text!r}); sys.exit({returncode})"]


def test_commands_run_within_the_budget(tmp_path):
    print("jobs of load 2 under a budget of 3 run one at a time, jobs of load 1 side by side")
    jobs = [((name, "tt"), fake(f"{name} = 1", pause=0.5), tmp_path / name, 2) for name in ("a", "b")]
    started = time.monotonic()
    done = package.run_commands(jobs, budget=3, most=6)
    assert time.monotonic() - started >= 1.0
    assert done[("a", "tt")] == (0, "a = 1\n", "")
    jobs = [((name, "tt"), fake(f"{name} = 1", pause=0.5), tmp_path / name, 1) for name in ("c", "d", "e")]
    started = time.monotonic()
    package.run_commands(jobs, budget=3, most=6)
    assert time.monotonic() - started < 1.0


def test_whole_run_with_fake_benches(tmp_path, monkeypatch):
    print("a whole run on fake benches: one misses a limit, one fails, and the exit is 1")
    def command(bench, corner, folder, workers=package.MODEL_WORKERS):
        if (bench, corner) == ("read", "ss"):
            return fake("read failed: strobe delay misses", returncode=1)
        changes = {"bits": 200} if (bench, corner) == ("lane", "ff") else {}
        return fake(output(bench, **changes))
    monkeypatch.setattr(package, "bench_command", command)
    monkeypatch.setattr(package, "commit_name", lambda: "commit abc1234")
    document = tmp_path / "package_channel.rst"
    assert package.main(["--folder", str(tmp_path / "runs"), "--output", str(document)]) == 1
    text = document.read_text()
    assert "- read at ss: read exited 1: read failed: strobe delay misses" in text
    assert "- lane at ff: Bits compared 200, limit 254 or more" in text
    assert (tmp_path / "runs" / "lane_tt" / "command.out").is_file()
