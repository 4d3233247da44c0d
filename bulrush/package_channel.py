"""Lane and read bench on the 3 dB channel"""

import argparse
import functools
import re
import subprocess
import sys
import time
from pathlib import Path

from bulrush import measure
from bulrush.corner import ROOT
from bulrush.wires import commit_name, listed, rst_table

CORNER_NAMES = ("tt", "ss", "ff")
BENCH_NAMES = ("lane", "read")
FOLDER = ROOT / "build" / "package_channel"
OUTPUT = ROOT / "doc" / "package_channel.rst"
PROGRESS_PERIOD = 60.0

# Commands at once, and ngspice runs at once over all of them
MOST_AT_ONCE = 6
SIMULATORS = 8
MODEL_WORKERS = 1

# Rows of each bench's table, as (name, label, unit, digits, source)
FIGURES = {
    "lane": [
        ("zq_code", "ZQ code n", "", 0, "model"),
        ("trim", "Trim code", "", 0, "model"),
        ("post_weight", "Post-cursor weight, 3 dB", "", 0, "model"),
        ("errors", "PRBS7 errors", "", 0, "schematic"),
        ("bits", "Bits compared", "", 0, "schematic"),
        ("eye_height_mv", "Eye height", "mV", 1, "schematic"),
        ("eye_width_ui", "Eye width", "UI", 3, "schematic"),
        ("margin_mv", "Margin", "mV", 1, "model"),
        ("margin_ui", "Margin", "UI", 3, "model"),
        ("model_height_error_pct", "Model height error", "%", 1, "model and schematic"),
        ("model_width_error_pct", "Model width error", "%", 1, "model and schematic"),
        ("energy_pj_per_bit", "Energy", "pJ/bit", 4, "schematic"),
        ("cpu_s_per_ui", "Lane cost", "CPU-s/UI", 2, "schematic"),
        ("transient_cpu_s", "Transient", "CPU-s", 0, "schematic"),
    ],
    "read": [
        ("zq_code", "ZQ code n", "", 0, "model"),
        ("trim", "Trim code", "", 0, "model"),
        ("weight_read", "Post-cursor weight, read", "", 0, "model"),
        ("delay_code", "Trained strobe delay code", "", 0, "model"),
        ("vref_code", "Trained VREF code", "", 0, "model"),
        ("train_word_clocks", "Training time", "word clocks", 0, "model"),
        ("errors", "PRBS7 errors", "", 0, "schematic"),
        ("bits", "Bits compared", "", 0, "schematic"),
        ("eye_height_mv", "Eye height", "mV", 1, "schematic"),
        ("eye_width_ui", "Eye width", "UI", 3, "schematic"),
        ("delay_error_ui", "Trained strobe delay error", "UI", 3, "schematic"),
        ("vref_error_pct", "Trained VREF error", "%", 2, "schematic"),
        ("model_codes_delay_error_ui", "Strobe delay error at the model's codes", "UI", 3, "model and schematic"),
        ("model_codes_vref_error_pct", "VREF error at the model's codes", "%", 2, "model and schematic"),
        ("energy_pj_per_bit", "Energy", "pJ/bit", 4, "schematic"),
        ("cpu_s_per_ui", "Read cost", "CPU-s/UI", 2, "schematic"),
        ("transient_cpu_s", "Transient", "CPU-s", 0, "schematic"),
    ],
}

# The read bench names the shares of its energy itself, one figure each
READ_ENERGY = re.compile(r"^energy_(\w+)_pj_per_bit$")


class PackageError(RuntimeError):
    pass


def peak(bench, workers):
    """ngspice runs of one command at its busiest. The read bench runs its amplifier and slicer
    benches side by side whatever its model workers are."""
    return workers if bench == "lane" else max(workers, 2)


def bench_command(bench, corner, folder, workers=MODEL_WORKERS):
    return [sys.executable, "-m", f"bulrush.{bench}", "--corner", corner, "--channel", "3db", "--folder", str(folder),
            "--workers", str(workers)]


def energy_rows(figures):
    """Rows of the read bench's energy figures, in the order they were printed."""
    return [(name, f"Energy, {READ_ENERGY.match(name)[1].replace('_', ' ')}", "pJ/bit", 4, "schematic")
            for name in figures if READ_ENERGY.match(name)]


def rows_of(bench, figures=None):
    """Rows of a bench's table, the read bench's energy shares after its whole energy."""
    rows = list(FIGURES[bench])
    if bench == "read":
        after = next(index for index, row in enumerate(rows) if row[0] == "energy_pj_per_bit") + 1
        rows[after:after] = energy_rows(figures or {})
    return rows


def bench_figures(bench, output, returncode):
    """Figures that one bench command printed, checked for every row of its table."""
    try:
        figures = measure.command_figures(bench, output, returncode)
    except measure.MeasureError as error:
        raise PackageError(str(error)) from None
    missing = [name for name, *_ in FIGURES[bench] if name not in figures]
    if bench == "read" and not energy_rows(figures):
        missing.append("energy_*_pj_per_bit")
    if missing:
        raise PackageError(f"{bench} printed no {', '.join(missing)}")
    if figures.get("channel_db") != 3:
        raise PackageError(f"{bench} ran on channel_db = {figures.get('channel_db')}, not on the 3 dB channel")
    return figures


@functools.cache
def limits():
    try:
        rows = measure.spec_rows()
    except measure.MeasureError as error:
        raise PackageError(str(error)) from None
    return measure.figure_limits(rows, {(bench, row[0]) for bench in BENCH_NAMES for row in FIGURES[bench]})


def missed_figures(results):
    """Each figure that misses the limit that the specification's rows set on it, as text."""
    found = []
    for bench in BENCH_NAMES:
        for corner in CORNER_NAMES:
            figures = results.get((bench, corner))
            if not isinstance(figures, dict):
                continue
            for name, label, unit, _, _ in rows_of(bench, figures):
                missed = measure.missed_limit(limits(), corner, bench, name, figures.get(name))
                if missed is not None:
                    found.append(f"{bench} at {corner}: {label} {figures[name]:.4g} {unit}".rstrip()
                                 + f", limit {measure.limit_text(*missed)}")
    return found


def failed_benches(results):
    """Each bench command that failed or gave no figures, as text with its reason."""
    return [f"{bench} at {corner}: {results.get((bench, corner), 'no result')}"
            for bench in BENCH_NAMES for corner in CORNER_NAMES
            if not isinstance(results.get((bench, corner)), dict)]


def table_rows(bench, results):
    """One row a figure, a column a corner: the value, marked when it misses its limit, or why it is absent."""
    printed = {}
    for corner in CORNER_NAMES:
        found = results.get((bench, corner))
        if isinstance(found, dict):
            printed.update(found)
    rows = []
    for name, label, unit, digits, source in rows_of(bench, printed):
        cells = []
        for corner in CORNER_NAMES:
            figures = results.get((bench, corner))
            if not isinstance(figures, dict):
                cells.append("failed")
            elif name not in figures:
                cells.append("missing")
            else:
                missed = measure.missed_limit(limits(), corner, bench, name, figures[name])
                cells.append(f"{figures[name]:.{digits}f}" + (" (missed)" if missed else ""))
        rows.append([f"{label} ({unit})" if unit else label, source, *cells])
    return rows


def document(results, source, folder):
    lines = [
        "Package channel",
        "===============",
        "",
        f"This page is generated by ``make package-channel`` on {source}, from the runs in ``{folder}``.",
        "Do not edit it by hand.",
        "",
        "With the DRAM on the package, the lane drives the 3 dB channel instead of the 8 dB board channel.",
        "At tt, ss and ff you get two benches on that channel. The lane bench runs the model on the 3 dB",
        "channel, takes the codes that the logic found on it, and runs the whole transistor lane at those",
        "codes. The read bench runs the read model, trains the read path on it, and runs the receiver on",
        "transistors at the trained codes. Each figure is judged against the limit that the specification's",
        "rows set on the same figure, and a figure that misses it is marked (missed).",
        "",
    ]
    failed, missed = failed_benches(results), missed_figures(results)
    lines += listed("These benches failed, and their columns show as failed:", failed)
    lines += listed("These figures miss their limits:", missed)
    if not (failed or missed):
        lines += ["Every bench finished, and every figure meets its limit.", ""]
    for bench, title in (("lane", "Lane"), ("read", "Read bench")):
        lines += [title, "-" * len(title), "",
                  rst_table(["Figure", "Source", *CORNER_NAMES], table_rows(bench, results)), ""]
    return "\n".join(lines)


def run_commands(jobs, budget=SIMULATORS, most=MOST_AT_ONCE, period=PROGRESS_PERIOD):
    """Run (key, command, folder, peak) jobs in order, as many at once as most and the ngspice budget
    allow; returns each key's return code, standard output and standard error."""
    waiting, running, done = list(jobs), {}, {}
    started = reported = time.monotonic()
    while waiting or running:
        while waiting and len(running) < most:
            key, command, folder, load = waiting[0]
            if running and sum(job[1] for job in running.values()) + load > budget:
                break
            waiting.pop(0)
            Path(folder).mkdir(parents=True, exist_ok=True)
            out, err = open(Path(folder) / "command.out", "w"), open(Path(folder) / "command.err", "w")
            print(f"package-channel: {' '.join(str(part) for part in command[1:])}", flush=True)
            running[key] = (subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=err), load, out, err, folder)
        time.sleep(0.2)
        for key, (child, _, out, err, folder) in list(running.items()):
            if child.poll() is None:
                continue
            out.close()
            err.close()
            done[key] = (child.returncode, (Path(folder) / "command.out").read_text(errors="replace"),
                         (Path(folder) / "command.err").read_text(errors="replace"))
            del running[key]
            print(f"package-channel: {key[0]} at {key[1]} ended ({child.returncode})", flush=True)
        if running and time.monotonic() - reported >= period:
            reported = time.monotonic()
            for key, (_, _, _, _, folder) in running.items():
                lines = (Path(folder) / "command.out").read_text(errors="replace").strip().splitlines()
                print(f"package-channel: {reported - started:.0f} s, {key[0]} at {key[1]}: "
                      f"{lines[-1] if lines else ''}", flush=True)
    return done


def collect(done):
    """Figures of each bench and corner, or the reason it has none."""
    results = {}
    for key, (returncode, stdout, stderr) in done.items():
        try:
            results[key] = bench_figures(key[0], stdout + ("\n" + stderr if returncode else ""), returncode)
        except PackageError as error:
            results[key] = str(error)
    return results


def report(results):
    """Print every failed bench and every missed limit; 1 if there is any."""
    failed, missed = failed_benches(results), missed_figures(results)
    for text in failed:
        print(f"package-channel: FAILED: {text}", flush=True)
    for text in missed:
        print(f"package-channel: MISSED: {text}", flush=True)
    return 1 if failed or missed else 0


def shown_folder(folder):
    try:
        return str(Path(folder).resolve().relative_to(ROOT))
    except ValueError:
        return str(folder)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Lane and read bench on the 3 dB channel at tt, ss and ff")
    parser.add_argument("--folder", default=str(FOLDER), help="run folders go below this")
    parser.add_argument("--output", default=str(OUTPUT), help="document to write")
    options = parser.parse_args(arguments)
    base = Path(options.folder).resolve()

    # Name the tree before the runs, so edits made while they go are not taken for theirs
    source = commit_name()
    jobs = [((bench, corner), bench_command(bench, corner, base / f"{bench}_{corner}"), base / f"{bench}_{corner}",
             peak(bench, MODEL_WORKERS)) for bench in BENCH_NAMES for corner in CORNER_NAMES]

    # Run the benches and judge their figures
    try:
        results = collect(run_commands(jobs))
        text = document(results, source, shown_folder(base))
    except PackageError as error:
        print(f"package-channel: FAILED: {error}", flush=True)
        Path(options.output).write_text(f"Package channel\n===============\n\nThis page is generated by "
                                        f"``make package-channel`` on {source}, from the runs in "
                                        f"``{shown_folder(base)}``.\n\nThe runs could not be judged: {error}\n")
        return 1
    Path(options.output).write_text(text)
    print(f"package-channel: document written to {options.output}", flush=True)
    return report(results)


if __name__ == "__main__":
    sys.exit(main())
