"""Doubled wire loads"""

import argparse
import datetime
import functools
import json
import subprocess
import sys
import time
from pathlib import Path

from bulrush import measure
from bulrush.corner import ROOT

CORNER_NAMES = ("tt", "ss", "ff")
SCALES = (1.0, 2.0)
OUTPUT = ROOT / "doc" / "wire_loads.rst"
PROGRESS_PERIOD = 60.0

# Figures of the table, as (source, name, label, unit, digits)
FIGURES = [
    ("model", "margin_8db_mv", "Margin, 8 dB", "mV", 1),
    ("model", "margin_8db_ui", "Margin, 8 dB", "UI", 3),
    ("model", "margin_3db_mv", "Margin, 3 dB", "mV", 1),
    ("model", "margin_3db_ui", "Margin, 3 dB", "UI", 3),
    ("model", "pda_height_8db_mv", "PDA eye height, 8 dB", "mV", 1),
    ("model", "pda_width_8db_ui", "PDA eye width, 8 dB", "UI", 3),
    ("model", "pda_height_3db_mv", "PDA eye height, 3 dB", "mV", 1),
    ("model", "pda_width_3db_ui", "PDA eye width, 3 dB", "UI", 3),
    ("model", "weight_8db", "Post-cursor weight, 8 dB", "", 0),
    ("model", "weight_3db", "Post-cursor weight, 3 dB", "", 0),
    ("model", "dj_ps", "Deterministic jitter", "ps", 2),
    ("model", "zq_code", "ZQ code", "", 0),
    ("model", "trim", "Trim code", "", 0),
    ("lane", "errors", "PRBS7 errors", "", 0),
    ("lane", "bits", "Bits compared", "", 0),
    ("lane", "eye_height_mv", "Eye height, 8 dB", "mV", 1),
    ("lane", "eye_width_ui", "Eye width, 8 dB", "UI", 3),
    ("lane", "energy_pj_per_bit", "Energy", "pJ/bit", 4),
    ("lane", "vpd_ripple_mv", "VPD ripple", "mV", 2),
    ("lane", "fixture_height_error_pct", "Fixture height error", "%", 2),
    ("lane", "model_height_error_pct", "Model height error", "%", 1),
    ("lane", "model_width_error_pct", "Model width error", "%", 1),
    ("lane", "cpu_s_per_ui", "Lane cost", "CPU-s/UI", 2),
    ("read", "errors", "Read PRBS7 errors", "", 0),
    ("read", "bits", "Read bits compared", "", 0),
    ("read", "eye_height_mv", "Read eye height", "mV", 1),
    ("read", "eye_width_ui", "Read eye width", "UI", 3),
    ("read", "delay_error_ui", "Trained strobe delay error", "UI", 3),
    ("read", "vref_error_pct", "Trained VREF error", "%", 2),
    ("read", "delay_code", "Trained strobe delay code", "", 0),
    ("read", "vref_code", "Trained VREF code", "", 0),
    ("read", "delay_step_max_ps", "Strobe delay worst step", "ps", 3),
    ("read", "delay_range_ps", "Strobe delay range", "ps", 1),
]

# Benches of one run, in running order, with their own options
BENCHES = {"model": [], "lane": [], "read": ["--workers", "2"]}


def spec_limits(rows):
    """The limits that the sign-off files' rows set on the table's figures, stretch rows left out:
    for each (source, name), a list of (lowest, highest, corners or None for all)."""
    return measure.figure_limits(rows, {(source, key) for source, key, *_ in FIGURES})


@functools.cache
def limits():
    try:
        return spec_limits(measure.spec_rows())
    except measure.MeasureError as error:
        raise WiresError(str(error)) from None


def missed_limit(corner, source, key, value):
    """The first limit that a figure misses at this corner, as (lowest, highest), or None."""
    return measure.missed_limit(limits(), corner, source, key, value)


def misses(corner, source, key, value):
    """Whether a figure misses a limit of the specification at this corner."""
    return missed_limit(corner, source, key, value) is not None


class WiresError(RuntimeError):
    pass


def bench_figures(module, output, returncode):
    """Figures that one bench command printed, checked for every figure of the table."""
    try:
        figures = measure.command_figures(module, output, returncode)
    except measure.MeasureError as error:
        raise WiresError(str(error)) from None
    missing = [key for source, key, *_ in FIGURES if source == module and key not in figures]
    if missing:
        raise WiresError(f"{module} printed no {', '.join(missing)}")
    return figures


def run_bench(module, name, wscale, folder):
    """One bench command at a hand-run corner and wire-load scale; returns its printed figures."""
    command = [sys.executable, "-m", f"bulrush.{module}", "--corner", name, "--wscale", f"{wscale:g}",
               "--folder", str(folder), *BENCHES[module]]
    print(f"wires: {' '.join(command[1:])}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"{module}.out").write_text(done.stdout + done.stderr)
    return bench_figures(module, done.stdout + ("\n" + done.stderr if done.returncode else ""), done.returncode)


def run_one(name, wscale, folder):
    """The model on both channels, the lane bench (its own model on the 8 dB channel and the
    transistor lane at the codes found) and the read bench at its trained codes, at one corner and
    wire-load scale. A failed bench is recorded and the next one still runs."""
    folder = Path(folder)
    print(f"wires: {name} at wscale {wscale:g} in {folder}", flush=True)
    figures, failed = {}, {}
    for module in BENCHES:
        try:
            figures[module] = run_bench(module, name, wscale, folder / module)
        except WiresError as error:
            failed[module] = str(error)
            print(f"wires: {name} at wscale {wscale:g} FAILED: {error}", flush=True)
    (folder / "figures.json").write_text(json.dumps({**figures, "failed": failed}, indent=1) + "\n")
    print(f"wires: {name} at wscale {wscale:g} done", flush=True)
    return 1 if failed else 0


def read_figures(folder):
    """Figures of one finished run, or None when it wrote none. Each bench has figures or a reason
    for its failure."""
    path = Path(folder) / "figures.json"
    if not path.is_file():
        return None
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WiresError(f"{path} is garbled: {error}") from None
    if not isinstance(figures, dict) or not isinstance(figures.get("failed"), dict):
        raise WiresError(f"{path} does not say which benches failed")
    for module in BENCHES:
        if isinstance(figures.get(module), dict) == (module in figures["failed"]):
            raise WiresError(f"{path} holds neither figures nor a failure for the {module} bench, or both")
    return figures


def change_text(normal, doubled, digits):
    difference = doubled - normal
    text = f"{difference:+.{digits}f}"
    if digits and abs(normal) > 1e-12:
        text += f" ({100 * difference / abs(normal):+.1f}%)"
    return text


def value_text(value, digits):
    return f"{value:.{digits}f}"


def table_rows(results):
    """One row a corner and figure: normal, doubled and the change, or what is missing."""
    rows = []
    for name in CORNER_NAMES:
        normal, doubled = results.get((name, 1.0)), results.get((name, 2.0))
        for source, key, label, unit, digits in FIGURES:
            values = [None if run is None or source not in run else run[source].get(key) for run in (normal, doubled)]
            cells = ["failed" if run is None or source not in run else
                     ("missing" if value is None else value_text(value, digits)
                      + (" (missed)" if misses(name, source, key, value) else ""))
                     for run, value in zip((normal, doubled), values)]
            change = change_text(values[0], values[1], digits) if None not in values else ""
            rows.append([name, f"{label} ({unit})" if unit else label, *cells, change])
    return rows


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def missed_figures(results):
    """Each figure that misses its limit, as text naming the corner, the load and the limit."""
    found = []
    for (name, wscale), run in sorted(results.items()):
        for source, key, label, unit, _ in FIGURES:
            value = run[source].get(key) if source in run else None
            missed = missed_limit(name, source, key, value)
            if missed is None:
                continue
            found.append(f"{name} at wscale {wscale:g}: {label} {value:.4g} {unit}".rstrip()
                         + f", limit {measure.limit_text(*missed)}")
    return found


def failed_benches(results):
    """Each bench that failed within a finished run, as text naming the corner, the load and the reason."""
    return [f"{name} at wscale {wscale:g}, {module} bench: {reason}"
            for (name, wscale), run in sorted(results.items()) for module, reason in run.get("failed", {}).items()]


def missing_figures(results):
    """Each figure of the table that a bench which ran did not give."""
    return [f"{name} at wscale {wscale:g}: {label} ({source}.{key})"
            for (name, wscale), run in sorted(results.items()) for source, key, label, *_ in FIGURES
            if source in run and run[source].get(key) is None]


def incomplete(results, failed):
    """Whether any run, bench or figure of the table is missing."""
    return bool(failed or failed_benches(results) or missing_figures(results))


def document(results, failed, source, day):
    rows = table_rows(results)
    lines = [
        "Doubled wire loads",
        "==================",
        "",
        ".. Generated by `make wires` (python -m bulrush.wires); do not edit by hand.",
        "",
        "No analog block of the lane is drawn, so the wire loads are estimates: 0.15 fF on every local net",
        "of every block (``wscale`` = 1). This table shows what doubling them (``wscale`` = 2) does to every",
        "margin and eye figure. Each corner ran twice, at the normal and at the doubled loads: the model on",
        "both channels, then the whole transistor lane at the codes that the logic found on that model, then",
        "the read bench at the codes that read training found on the read model. Margins come from the",
        "model, and the eye, errors, energy and ripple from the schematic lane. The read figures come from",
        "the schematic read bench, and the strobe delay line's worst step and range from the delay table",
        "that the read model measured on transistors at the same loads.",
        "",
        f"The runs were made by ``make wires`` on {source}, on {day}, at hand-run corners equal to the",
        "locked ones (tt, ss and ff).",
        "",
    ]
    benches, missing = failed_benches(results), missing_figures(results)
    lines += listed("These runs failed and have no figures:",
                    [f"{name} at wscale {wscale:g}: {reason}" for (name, wscale), reason in sorted(failed.items())])
    lines += listed("These benches failed within their runs, and their figures show as failed:", benches)
    lines += listed("These figures are missing from benches that finished:", missing)
    if not (failed or benches or missing):
        lines += ["Every run finished with every figure.", ""]
    missed = missed_figures(results)
    lines += listed("These figures miss a limit of the specification and are marked (missed) in the table:", missed)
    if not missed:
        lines += ["No figure misses a limit of the specification.", ""]
    lines += [rst_table(["Corner", "Figure", "Normal", "Doubled", "Change"], rows), ""]
    return "\n".join(lines)


def listed(introduction, items):
    """An introducing sentence and a bullet an item, or nothing when there is no item."""
    return [introduction, "", *(f"- {item}" for item in items), ""] if items else []


SOURCE_FILE = "source.txt"


def write_table(base, output):
    """The table from finished runs, with the tree and day that their run recorded."""
    path = base / SOURCE_FILE
    if not path.is_file():
        raise WiresError(f"{path} is missing, so the runs' tree is unknown")
    lines = path.read_text().splitlines()
    if len(lines) != 2 or not all(lines):
        raise WiresError(f"{path} does not hold the tree and the day")
    results, failed = {}, {}
    for name in CORNER_NAMES:
        for wscale in SCALES:
            try:
                figures = read_figures(base / f"{name}_w{wscale:g}")
            except WiresError as error:
                failed[(name, wscale)] = str(error)
                continue
            if figures is None:
                failed[(name, wscale)] = "no figures"
            else:
                results[(name, wscale)] = figures
    Path(output).write_text(document(results, failed, lines[0], lines[1]))
    print(f"wires: table written to {output}", flush=True)
    return report(results, failed)


def report(results, failed):
    """Print every failed run or bench and every missing figure; 1 if there is any."""
    for (name, wscale), reason in sorted(failed.items()):
        print(f"wires: FAILED: {name} at wscale {wscale:g}: {reason}", flush=True)
    for text in failed_benches(results):
        print(f"wires: FAILED: {text}", flush=True)
    for text in missing_figures(results):
        print(f"wires: FAILED: missing figure, {text}", flush=True)
    return 1 if incomplete(results, failed) else 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model, lane and read bench at normal and doubled wire loads")
    parser.add_argument("--folder", default=str(ROOT / "build/wires"), help="run folders go below this")
    parser.add_argument("--output", default=str(OUTPUT), help="table to write")
    parser.add_argument("--one", nargs=2, metavar=("CORNER", "WSCALE"), help="run one corner and scale only")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the finished runs under --folder, running nothing")
    options = parser.parse_args(arguments)
    base = Path(options.folder).resolve()

    if options.table_only:
        return write_table(base, options.output)

    if options.one:
        name, wscale = options.one[0], float(options.one[1])
        return run_one(name, wscale, base / f"{name}_w{wscale:g}")

    # Name the tree before the runs, so edits made while they go are not taken for theirs
    source = commit_name()
    base.mkdir(parents=True, exist_ok=True)
    (base / SOURCE_FILE).write_text(f"{source}\n{datetime.date.today().isoformat()}\n")

    # Start one process a corner and scale
    runs = {(name, wscale): base / f"{name}_w{wscale:g}" for name in CORNER_NAMES for wscale in SCALES}
    children = {}
    for (name, wscale), folder in runs.items():
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "figures.json").unlink(missing_ok=True)
        log = open(folder / "wires.log", "w")
        children[(name, wscale)] = (subprocess.Popen([sys.executable, "-m", "bulrush.wires", "--folder", str(base),
                                                      "--one", name, f"{wscale:g}"], cwd=ROOT, stdout=log,
                                                     stderr=subprocess.STDOUT), log)
    print(f"wires: {len(children)} runs started in {base}", flush=True)

    # Report progress until every run has ended
    started = reported = time.monotonic()
    while any(child.poll() is None for child, _ in children.values()):
        time.sleep(2.0)
        if time.monotonic() - reported >= PROGRESS_PERIOD:
            reported = time.monotonic()
            for (name, wscale), (child, _) in children.items():
                lines = (runs[(name, wscale)] / "wires.log").read_text(errors="replace").strip().splitlines()
                state = "running" if child.poll() is None else f"ended ({child.returncode})"
                print(f"wires: {reported - started:.0f} s, {name} wscale {wscale:g} {state}: "
                      f"{lines[-1] if lines else ''}", flush=True)

    # Gather the figures
    results, failed = {}, {}
    for key, (child, log) in children.items():
        log.close()
        try:
            figures = read_figures(runs[key])
        except WiresError as error:
            figures = None
            print(f"wires: {error}", flush=True)
        if figures is None:
            lines = (runs[key] / "wires.log").read_text(errors="replace").strip().splitlines()
            failed[key] = f"exit {child.returncode}, {lines[-1] if lines else 'no output'}"
            print(f"wires: {key[0]} at wscale {key[1]:g} FAILED: {failed[key]}", flush=True)
        else:
            results[key] = figures
    day = datetime.date.today().isoformat()
    Path(options.output).write_text(document(results, failed, source, day))
    print(f"wires: table written to {options.output}", flush=True)
    for row in table_rows(results):
        print("wires: " + " | ".join(str(cell) for cell in row), flush=True)
    return report(results, failed)


if __name__ == "__main__":
    sys.exit(main())
