"""Blocks at the crossed corners"""

import argparse
import dataclasses
import hashlib
import importlib
import importlib.util
import json
import math
import numbers
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from bulrush import bias, dc, edges, fixture, measure, model, rx_amp, rx_delay, serial_check, vref, window
from bulrush.decks import bias_operating_point
from bulrush import corner as corners
from bulrush.corner import CROSSINGS, ROOT, SimulationError
from bulrush.timing import TimingError

WORKERS = 4
ZQ_OHM = 50.0
UI_PS = 78.125

# One PRBS7 period, which the serialiser's alignment needs, and a few bits more
SERIAL_BITS = 140

SLICER_DECK = ROOT / "bench/slicer_tb.sp"
LIMIT_FILES = measure.SPEC_FILES
OPAMP = "spice/bq_opamp.sp"

# Ten decisions of the slicer's sweep, sixteen captures of the DRAM end, and the bench's limit on
# the slower clock-to-q edge at 1 mV
SLICER_DECISIONS = 10
SLICER_CAPTURES = 16
SLICER_RESOLVE_PS = 40.0

# Read model runs at once inside one read bench, since each crossed run holds one core
READ_MODEL_WORKERS = 1

# Bias decks at once, so the bias runs of four crossings side by side keep to eight ngspice runs
BIAS_CORES = 2

# Half a VREF step as a share of VDDQ, the tolerance on the string's ends
VREF_HALF_STEP = (vref.HIGH_RATIO - vref.LOW_RATIO) / (vref.CODES - 1) / 2

FAILURES = (SimulationError, measure.MeasureError, serial_check.CheckError, fixture.FixtureError, TimingError,
            model.ModelError, OSError, ValueError)


class CrossedError(RuntimeError):
    pass


PRINT_LOCK = threading.Lock()


def say(text):
    """Print one whole line, because several runs print at once."""
    with PRINT_LOCK:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


@dataclasses.dataclass(frozen=True)
class Check:
    """A limit on one figure of a block: a row of the sign-off files, or a check of the block's function."""

    figure: str
    low: float = None
    high: float = None
    source: str = ""
    works: bool = False
    gates: bool = True

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def limit_text(self):
        if self.low is None and self.high is None:
            return "no limit"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"{self.low:g} or more" if self.low is not None else f"{self.high:g} or less"


@dataclasses.dataclass
class Result:
    block: str
    crossing: str
    status: str
    ran: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    notes: list = dataclasses.field(default_factory=list)


# Rows of the sign-off files

def read_rows(paths=LIMIT_FILES):
    """Every [[spec]] row of the sign-off files, by name."""
    try:
        return measure.spec_rows(paths)
    except measure.MeasureError as error:
        raise CrossedError(str(error)) from None


def row_check(row, figure):
    """A row as a check on a block's own figure."""
    where = f", set at {' and '.join(row['corners'])}" if "corners" in row else ""
    return Check(figure, row.get("min"), row.get("max"), f"row {row['name']}{where}", gates=not row.get("stretch", False))


def block_checks(block, rows):
    """The block's rows, by the prefix of their figures or by name, and its own checks."""
    checks = list(block.checks)
    for row in rows.values():
        bench, _, figure = row["figure"].partition(".")
        if block.prefix and bench == block.prefix:
            checks.append(row_check(row, figure))
    for name, figure in block.rows.items():
        if name not in rows:
            raise CrossedError(f"row {name} is not in the sign-off files")
        checks.append(row_check(rows[name], figure))
    return checks


def judge(figures, checks):
    """Status and notes of a run from its figures. A missing or garbled figure fails the run."""
    notes, broken, missed = [], False, False
    for check in checks:
        value = figures.get(check.figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            notes.append(f"{check.figure} is missing or garbled ({value!r})")
            broken = True
        elif not check.holds(value):
            notes.append(f"{check.figure} = {value:.6g} misses {check.limit_text()} ({check.source}"
                         + (", printed only" if not check.gates else "") + ")")
            if check.gates:
                broken |= check.works
                missed |= not check.works
    if broken:
        return "did not work", notes
    return ("missed rows" if missed else "met"), notes


STATUS_ORDER = ("met", "missed rows", "did not work", "failed", "not run")


def worst_status(statuses):
    statuses = list(statuses)
    if not statuses:
        raise CrossedError("no block ran")
    return max(statuses, key=STATUS_ORDER.index)


# Figures printed by a command bench

def read_figures(text):
    """name = number lines of a bench's output. A line whose value is not a number fails."""
    try:
        figures = measure.printed_figures(text)
    except measure.MeasureError as error:
        raise CrossedError(str(error)) from None
    if not figures:
        raise CrossedError("the bench printed no figures")
    return figures


# Slicer deck and its log

def slicer_deck(setting, tdelay, folder):
    """The slicer bench at a hand-run corner, with the capture line set to the receiver's delay there."""
    source = SLICER_DECK.read_text()
    replacements = [
        (r"^\.include \$PDK_ROOT/asap7/models/ngspice/7nm_TT\.pm$", f".include {setting.header}"),
        (r"^\.temp 25\n", ""),
        (r"^\.param vdd=0\.7\n", ""),
        (r"^(\.param vr=.*\btdelay=)[0-9.]+p$", rf"\g<1>{tdelay * 1e12:.3f}p"),
    ]
    for pattern, text in replacements:
        source, count = re.subn(pattern, text, source, flags=re.MULTILINE)
        if count != 1:
            raise CrossedError(f"slicer deck line {pattern} not found once")
    source, count = re.subn(r"^\.include \.\./(spice/\S+\.sp)$",
                            lambda match: f".include {ROOT / match[1]}", source, flags=re.MULTILINE)
    if count != 3:
        raise CrossedError(f"slicer deck holds {count} cell includes, not 3")
    deck = Path(folder) / "slicer_tb.sp"
    deck.write_text(source)
    return deck


def slicer_figures(log):
    """Figures of the slicer bench's log. A log without the deck's verdict or any of its checks fails."""
    verdicts = re.findall(r"(?m)^(?:PASS: every check passed|FAIL: \d+ checks failed)$", log)
    if len(verdicts) != 1:
        raise CrossedError(f"the slicer log holds {len(verdicts)} verdicts, not one")
    decisions = re.findall(r"(?m)^cycle \d+ (?:input \S+ mV decision \S+ (ok|FAIL)|has no decision FAIL)$", log)
    switched = re.findall(r"(?m)^cycle \d+ (?:clock to q (\S+) ps|q did not switch FAIL)$", log)
    captures = re.findall(r"(?m)^bit \d+ (?:sent \S+ captured \S+ on q_(?:rise|fall) (ok|FAIL)|has no capture FAIL)$", log)
    resolution = re.findall(r"(?m)^input (\S+) V (?:clock to q \S+ ps mean, (\S+) ps worst edge|not resolved in the cycle)$",
                            log)
    smallest = re.findall(r"(?m)^smallest input resolved within 40 ps: (\S+) V$", log)
    kick = re.findall(r"(?m)^kickback on in through 25 ohm: (\S+) to (\S+) mV$", log)
    if len(decisions) < SLICER_DECISIONS or len(captures) < SLICER_CAPTURES or not switched:
        raise CrossedError(f"the slicer log holds {len(decisions)} decisions and {len(captures)} captures")
    one_millivolt = [worst for size, worst in resolution if float(size) == 1e-3]
    if len(one_millivolt) != 1 or len(smallest) != 1 or len(kick) != 1:
        raise CrossedError("the slicer log lacks its 1 mV resolution, smallest input or kickback line")
    delays = [float(delay) for delay in switched if delay]
    return {
        "decision_failures": sum(verdict != "ok" for verdict in decisions) + sum(not delay for delay in switched),
        "capture_failures": sum(verdict != "ok" for verdict in captures),
        "clock_to_q_ps_max": max(delays) if delays else math.nan,
        "resolve_1mv_ps": float(one_millivolt[0]) if one_millivolt[0] else math.inf,
        "smallest_resolved_uv": float(smallest[0]) * 1e6,
        "kickback_mv": max(abs(float(value)) for value in kick[0]),
    }


# Shared steps of one crossing

class Crossing:
    """A crossing's run folder, its ZQ code and its strobe receiver delay, each found once."""

    def __init__(self, name, folder):
        corners.hand_setting(name)
        self.name = name
        self.folder = Path(folder) / name
        self._lock = threading.Lock()
        self._found = {}

    def setting(self, block, cells=corners.LEAF_BLOCKS):
        return corners.from_environment("crossed", self.name, cells, self.folder / block)

    def _once(self, key, work):
        with self._lock:
            if key not in self._found:
                try:
                    self._found[key] = (work(), None)
                except FAILURES as error:
                    self._found[key] = (None, error)
        value, error = self._found[key]
        if error is not None:
            raise CrossedError(f"{key} failed at {self.name}: {error}")
        return value

    def code(self):
        """Real-valued slice count for 50 ohm, and the code that the ZQ search returns for it."""
        def work():
            setting = self.setting("code")
            pin_v, amps, _ = dc.run_driver(setting, setting.folder, codes=(0, -1, 0))
            real = dc.slice_code(pin_v, amps, setting.vdd, ZQ_OHM)
            say(f"crossed: {self.name}: n_real = {real:.3f} slices for {ZQ_OHM:g} ohm")
            return real, window.search_code(real)
        return self._once("ZQ code", work)

    def receiver(self):
        """Rising and falling strobe-to-clock delays of the strobe receiver, in seconds."""
        def work():
            setting = self.setting("receiver")
            fixture.receiver_delay(setting.header, setting.netlist, setting.folder)
            return fixture.parse_delays((setting.folder / "dqs_rx_delay.log").read_text(errors="replace"))
        return self._once("strobe receiver delay", work)


# Block runs

def run_serialiser(crossing):
    _, code = crossing.code()
    folder = crossing.folder / "serialiser"
    stop_ns = serial_check.stop_for_bits(SERIAL_BITS)
    path, cpu = serial_check.run_bench(crossing.name, stop_ns, folder, code)
    figures = serial_check.check(path, corners.hand_setting(crossing.name)["vdd"], stop_ns)
    figures.update(zq_code=code, stop_ns=stop_ns, cpu_s=cpu)
    return f"bench/ser_tb.sp to {stop_ns:g} ns, n = {code}, w = 4", figures


def run_mux(crossing):
    real, code = crossing.code()
    setting = crossing.setting("mux")
    figures = edges.pin_edges(setting, code, edges.POST_WEIGHT)
    figures.update(n_real=real, zq_code=code)
    return f"bench/pin_edges.sp, n = {code}, w = {edges.POST_WEIGHT}, 8 dB channel, trim 0", figures


def run_windows(crossing):
    real, code = crossing.code()
    setting = crossing.setting("windows")
    nodes = bias_operating_point(setting, setting.folder, 0)
    say(f"crossed: windows at {crossing.name}: bias operating point, VPD {nodes['vpd']:.4f} V")
    figures = {"window_spread_ps": model.run_mux(setting, setting.folder / "mux", code, 0, nodes) * 1e12,
               "n_real": real, "zq_code": code}
    return f"bench/model_mux.sp, n = {code}, w = 0, 3 dB channel, trim 0", figures


def run_receiver(crossing):
    rise, fall = crossing.receiver()
    figures = {"delay_rise_ps": rise * 1e12, "delay_fall_ps": fall * 1e12, "delay_mean_ps": (rise + fall) / 2e-12}
    return "bulrush.fixture receiver_delay (dqs_rx_delay deck, 150 mV strobe, 25 ps edges)", figures


def scalar_figures(result, tables=()):
    """The figures of a bench's result. Entries named in tables are left out, and any other entry
    that is not a number fails the run."""
    if not isinstance(result, dict) or not result:
        raise CrossedError("the bench returned no figures")
    figures = {}
    for name, value in result.items():
        if name in tables:
            continue
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if not isinstance(value, numbers.Real):
            raise CrossedError(f"figure {name} is {value!r}, not a number")
        figures[name] = value
    return figures


def receiver_bench(module, tables=()):
    """A receiver block's own bench, measure(setting, folder) in its module, as make receiver runs it."""
    def run(crossing):
        bench = importlib.import_module(f"bulrush.{module}")
        setting = crossing.setting(module)
        return f"bulrush.{module}.measure", scalar_figures(bench.measure(setting, setting.folder), tables)
    return run


def run_read(crossing):
    """The read model, the logic's read training on its 8 dB table and the read bench at the trained codes.

    The bench runs as a command of its own, because its CPU figures count its own process and
    children, which in this process would take in every other block running beside it.
    """
    folder = crossing.folder / "read"
    command = [sys.executable, "-m", "bulrush.read", "--corner", crossing.name, "--folder", str(folder),
               "--workers", str(READ_MODEL_WORKERS)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "read.out").write_text(done.stdout + done.stderr)
    return "python -m bulrush.read, bench/read.sp at the trained codes", command_figures("read", done)


def command_figures(name, done):
    """The figures that a finished bench command printed; a failed command or a garbled line fails."""
    output = done.stdout + ("\n" + done.stderr if done.returncode else "")
    try:
        return measure.command_figures(name, output, done.returncode)
    except measure.MeasureError as error:
        raise CrossedError(str(error)) from None


def blob_id(path):
    """Git's object id of a file's content."""
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()


def committed_id(path):
    done = subprocess.run(["git", "ls-tree", "HEAD", path], cwd=ROOT, capture_output=True, text=True)
    fields = done.stdout.split()
    return fields[2] if done.returncode == 0 and len(fields) >= 3 else None


def opamp_version():
    current = blob_id(ROOT / OPAMP)
    committed = committed_id(OPAMP)
    state = "as committed at HEAD" if current == committed else "changed from HEAD"
    return f"{OPAMP} blob {current[:10]}, {state}"


def run_bias(crossing):
    """The bias bench's six decks: offset, trim, loop gain, start-up after cal, static to toggling and loop
    gain while toggling, BIAS_CORES of them at a time."""
    version = opamp_version()
    corner = crossing.setting("bias", bias.CELLS)
    if opamp_version() != version:
        raise CrossedError(f"{OPAMP} changed while the bias netlist was written")
    say(f"crossed: bias at {crossing.name}: {version}")
    figures = bias.measure(corner, BIAS_CORES)
    return f"bulrush.bias measure (offset, trim, loop, start-up, toggle, heavy), trim 0, {version}", figures


def module_bench(module, entry):
    """A block whose bench module has a function entry(setting, folder) that returns its figures.

    Its main can't take a crossing, so the function is called with the crossing's setting and the
    module's own CELLS where it has them.
    """
    def run(crossing):
        bench = importlib.import_module(f"bulrush.{module}")
        function = getattr(bench, entry, None)
        if not callable(function):
            raise CrossedError(f"bulrush.{module} has no function {entry}(setting, folder)")
        setting = crossing.setting(module, getattr(bench, "CELLS", corners.LEAF_BLOCKS))
        figures = function(setting, setting.folder)
        if not isinstance(figures, dict) or not figures:
            raise CrossedError(f"bulrush.{module}.{entry} returned no figures")
        return f"bulrush.{module}.{entry}", figures
    return run


# Blocks, their shortest benches and their checks

@dataclasses.dataclass(frozen=True)
class Block:
    cells: str
    run: object
    checks: tuple = ()
    prefix: str = ""
    rows: dict = dataclasses.field(default_factory=dict)
    module: str = ""
    last: bool = False


BLOCKS = {
    "serialiser": Block("bq_ser8to4", run_serialiser, (
        Check("bits", serial_check.PRBS7_PERIOD, None, "one PRBS7 period compared", works=True),
        Check("post_errors", None, 0, "post stream is main delayed a UI", works=True),
        Check("strobe_errors", None, 0, "strobe alternates", works=True),
        Check("strobe_post_errors", None, 0, "strobe post stream is main delayed a UI", works=True),
        Check("byte_setup_ps", 0, None, "byte before the p180 edge that samples it"),
        Check("byte_hold_ps", 0, None, "byte after ck"),
        Check("window_setup_ps", 0, None, "stream before its main window opens"),
        Check("window_hold_ps", 0, None, "stream after its post window closes"),
    )),
    "mux": Block("bq_mux4to1, bq_predrv, bq_slice", run_mux, (
        Check("errors", None, 0, "pattern at the DRAM pin", works=True),
    ), rows={"eye_height": "eye_height_mv", "eye_width": "eye_width_ui"}),
    "windows": Block("bq_mux4to1, bq_predrv, bq_slice", run_windows, (
        Check("window_spread_ps", 0, None, "edges from all four windows", works=True),
    )),
    "receiver": Block("dram_dqs_rx", run_receiver, (
        Check("delay_rise_ps", 0, UI_PS, "clock within a UI of the rising strobe", works=True),
        Check("delay_fall_ps", 0, UI_PS, "clock within a UI of the falling strobe", works=True),
    )),
    "rx_amp": Block("bq_rx_amp", receiver_bench("rx_amp"), (
        Check("delay_max_ps", 0, UI_PS, "read-like steps pass within a UI", works=True),
        Check("offset_sigma_mv", None, rx_amp.OFFSET_LIMIT_MV, "the specification's offset sigma"),
        Check("bandwidth_ghz", rx_amp.BANDWIDTH_LIMIT_GHZ, None, "bandwidth into two slicers"),
        Check("gain_min", rx_amp.GAIN_LIMIT, None, "gain over the common-mode range"),
    )),
    "slicer": Block("bq_slicer, bq_rx_amp", receiver_bench("slicer"), (
        Check("decision_failures", None, 0, "decisions of the 1 to 20 mV sweep", works=True),
        Check("capture_failures", None, 0, "DRAM end captures", works=True),
        Check("clock_to_q_ps", None, SLICER_RESOLVE_PS, "the specification's clock-to-q at 1 mV, slicer alone"),
        Check("amp_clock_to_q_ps", None, SLICER_RESOLVE_PS, "clock-to-q at 1 mV behind the amplifier"),
    )),
    "rx_delay": Block("bq_rx_dly, bq_rx_clk", receiver_bench("rx_delay", ("centres", "tables")), (
        Check("centre_below_ps", 0, None, "a data centre inside the delay table", works=True),
        Check("centre_above_ps", 0, None, "a data centre inside the delay table", works=True),
        Check("monotonic", 1, None, "delay rises with the code"),
        Check("step_max_ps", None, rx_delay.STEP_LIMIT_PS, "the specification's delay step"),
        Check("range_ps", rx_delay.range_limit_ps(), None, "fixed delay's spread from ss to ff and half a UI"),
    )),
    "vref": Block("bq_vref", receiver_bench("vref"), (
        Check("step_min_mv", 0, None, "VREF rises with the code", works=True),
        Check("ratio_min", vref.LOW_RATIO - VREF_HALF_STEP, vref.LOW_RATIO + VREF_HALF_STEP, "code 0 of VDDQ"),
        Check("ratio_max", vref.HIGH_RATIO - VREF_HALF_STEP, vref.HIGH_RATIO + VREF_HALF_STEP, "code 63 of VDDQ"),
        Check("step_max_mv", None, vref.LIMITS["step_max_mv"], "VREF step"),
        Check("ripple_mv", None, vref.LIMITS["ripple_mv"], "ripple with sixteen amplifier inputs switching"),
    )),
    "read": Block("read path and DRAM fixture", run_read, (
        Check("errors", None, 0, "PRBS7 at the slicers", works=True),
    ), prefix="read"),
    "bias": Block("bq_replica, bq_opamp, bq_vpdreg", run_bias, (
        Check("vpd_v", 0.40, 0.58, "VPD range of the bias design"),
    ), prefix="bias", rows={"lane_ripple": "vpd_ripple_mv"}, last=True),
    "zqcmp": Block("bq_zqcmp", module_bench("zqcmp", "measure"), prefix="zqcmp", module="bulrush.zqcmp"),
    "zq": Block("ZQ leg and driver", module_bench("zq", "calibrate"), prefix="zq", module="bulrush.zq"),
    "deemph": Block("bq_dq_drv", module_bench("deemph", "run"), prefix="deemph", module="bulrush.deemph"),
}
DEFAULT_BLOCKS = ["read", "serialiser", "mux", "windows", "receiver", "rx_amp", "slicer", "rx_delay", "vref", "zqcmp",
                  "zq", "deemph", "bias"]


def run_block(name, crossing, rows):
    """One block at one crossing, judged; never raises for a failure of the run."""
    block = BLOCKS[name]
    if block.module and importlib.util.find_spec(block.module) is None:
        return Result(name, crossing.name, "not run", notes=[f"{block.module} does not exist yet"])
    started = time.monotonic()
    say(f"crossed: {name} ({block.cells}) at {crossing.name}: starting")
    try:
        checks = block_checks(block, rows)
        ran, figures = block.run(crossing)
        figures = {key: (int(value) if isinstance(value, (int, bool)) else float(value))
                   for key, value in figures.items()}
    except (CrossedError, *FAILURES) as error:
        return Result(name, crossing.name, "failed", notes=[str(error)])
    except Exception as error:
        # A bench module that joins later can raise its own errors; each is a failed run all the same
        return Result(name, crossing.name, "failed", notes=[f"{type(error).__name__}: {error}"])
    status, notes = judge(figures, checks)
    notes.append(f"{time.monotonic() - started:.0f} s")
    return Result(name, crossing.name, status, ran, figures, notes)


def report(result):
    label = f"crossed: {result.block} at {result.crossing}"
    lines = [f"{label}: ran {result.ran}"] if result.ran else []
    lines += [f"{result.block}.{result.crossing}.{key} = {value:.6g}" for key, value in result.figures.items()]
    lines.append(f"{label}: {result.status}" + "".join(f"; {note}" for note in result.notes))
    say("\n".join(lines))


def run_all(blocks, names, folder, workers=WORKERS):
    """Every block at every crossing, up to workers at a time, the bias ones after the rest."""
    rows = read_rows()
    crossings = {name: Crossing(name, folder) for name in names}
    results = []
    for last in (False, True):
        jobs = [(block, name) for block in blocks if BLOCKS[block].last == last for name in names]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(run_block, block, crossings[name], rows) for block, name in jobs]
            for future in as_completed(futures):
                results.append(future.result())
                report(results[-1])
    return sorted(results, key=lambda result: (blocks.index(result.block), names.index(result.crossing)))


def summary(results):
    width = max(len(result.block) for result in results)
    lines = [f"crossed: {'block':{width}}  {'crossing':10}  result"]
    lines += [f"crossed: {result.block:{width}}  {result.crossing:10}  {result.status}" for result in results]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossed corners")
    parser.add_argument("--blocks", nargs="+", choices=list(BLOCKS), default=DEFAULT_BLOCKS)
    parser.add_argument("--crossings", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--workers", type=int, choices=range(1, WORKERS + 1), default=WORKERS,
                        help="ngspice runs at a time")
    options = parser.parse_args(arguments)
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        print("crossed: FAILED: the crossings are hand runs and can't run under signoff", file=sys.stderr, flush=True)
        return 1
    for name in options.crossings:
        setting = CROSSINGS[name]
        print(f"crossed: {name}: {setting['process']} models, {setting['vdd']:g} V, {setting['temp']} C, "
              f"rspread {setting['rspread']:g}", flush=True)

    try:
        results = run_all(options.blocks, options.crossings, folder, options.workers)
    except CrossedError as error:
        print(f"crossed: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    (folder / "results.json").write_text(json.dumps([dataclasses.asdict(result) for result in results], indent=1) + "\n")
    for line in summary(results):
        print(line, flush=True)
    verdict = worst_status(result.status for result in results)
    say(f"crossed: results in {folder / 'results.json'}, worst result: {verdict}")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())
