"""OpenROAD flow of the lane logic and its routed figures"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE_FOLDER = Path("asap7") / "bq_logic" / "base"
CORNERS = ("slow", "fast")

ROUTE_LOG = "5_2_route.log"
TREE_LOG = "4_1_cts.log"
CONSTRAINTS_REPORT = "2_5_constraints.txt"

# Exit status of flow/run.sh when the constraints check stops the flow before placement
STOPPED = 3

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"^-?[0-9]+(\.[0-9]+)?$")
NAMED = re.compile(r"^(corner|derate_arc|(setup|hold)_endpoint_\w+)$")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", re.M)
TREE_NET = re.compile(r"\[INFO CTS-0007\] Net \"([^\"]+)\" found for clock \"([^\"]+)\"\.")
TREE_BUILT = re.compile(r"\[INFO CTS-0098\] Clock net \"([^\"]+)\"\s*\n\s*\[INFO CTS-0099\]\s+Sinks (\S+)")
WARNING = re.compile(r"^\[WARNING (CTS-\d+)\] (.*)$", re.M)


class FlowError(RuntimeError):
    pass


def parse_route_violations(text):
    """Violations that the detailed router leaves after its last iteration."""
    if not ROUTE_DONE.search(text):
        raise FlowError("the detailed router did not finish")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed route log reports no violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"garbled violation count: {counts[-1]}")
    return int(counts[-1])


def check_trees(text, clocks):
    """Sink counts of the trees built for each clock; raise on a clock without a tree."""
    warnings = [f"{code} {message}" for code, message in WARNING.findall(text)]
    if warnings:
        raise FlowError("the tree builder warned: " + "; ".join(warnings[:5]))
    nets = {}
    for net, clock in TREE_NET.findall(text):
        nets.setdefault(clock, []).append(net)
    built = {}
    for net, sinks in TREE_BUILT.findall(text):
        if not sinks.isdigit():
            raise FlowError(f"garbled sink count for clock net {net}: {sinks}")
        built[net] = int(sinks)
    trees = {}
    for clock in clocks:
        if clock not in nets:
            raise FlowError(f"the tree builder found no net for clock {clock}")
        for net in nets[clock]:
            if built.get(net, 0) == 0:
                raise FlowError(f"the tree builder skipped clock net {net} of {clock}")
        trees[clock] = sum(built[net] for net in nets[clock])
    return trees


def parse_timing(text):
    """Figures of one corner's timing report, checked line by line."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise FlowError(f"unparsed line {number} in the timing report: {line!r}")
        name, value = found.groups()
        if name in figures:
            raise FlowError(f"{name} appears twice in the timing report")
        if NAMED.match(name):
            figures[name] = value
        elif NUMBER.match(value):
            figures[name] = float(value)
        else:
            raise FlowError(f"garbled value on line {number} of the timing report: {line!r}")
    if figures.get("end") != 1:
        raise FlowError("the timing report is cut short")
    return figures


def need(figures, name):
    if name not in figures:
        raise FlowError(f"{figures.get('corner', 'the')} timing report has no {name}")
    return figures[name]


def worst(figures, check):
    """Worst slack of one check over the capturing clocks, with its clock and endpoint."""
    slacks = {name[len(check) + 7:-3]: value for name, value in figures.items()
              if name.startswith(f"{check}_slack_") and name.endswith("_ps")}
    if not slacks:
        raise FlowError(f"{figures.get('corner', 'the')} timing report has no {check} slack")
    clock = min(slacks, key=slacks.get)
    return slacks[clock], clock, need(figures, f"{check}_endpoint_{clock}")


def derate_pct(figures, parts=("cell", "net")):
    """Smallest of late - 1 and 1 - early over the measured cell and net arcs, in %.

    The net arc's wire delay is a few picoseconds at most, so its ratio carries the rounding of
    the timer's report into the fifth digit. The figure is rounded to 0.01 % to drop that.
    """
    late = [need(figures, f"derate_{part}_late_{edge}") for part in parts for edge in ("rise", "fall")]
    early = [need(figures, f"derate_{part}_early_{edge}") for part in parts for edge in ("rise", "fall")]
    return round(100.0 * min(min(late) - 1.0, 1.0 - max(early)), 2)


def stopped(text):
    """Figures of a flow that the constraints check stopped, from its report before placement."""
    figures = parse_timing(text)
    if figures.get("corner") != "slow":
        raise FlowError("the constraints report is not of the slow corner")
    if need(figures, "derate_reversed") != 1:
        raise FlowError("the flow stopped at the constraints check, whose report finds nothing wrong")
    return {
        "derate_pct": derate_pct(figures, parts=("cell",)),
        "word_period_ns": need(figures, "period_clk_word_ps") / 1000.0,
        "ser_period_ns": need(figures, "period_clk_1g6_ps") / 1000.0,
    }


def clock_checks(figures):
    """Clock names of a report, after its tree check: every register clock pin on a tree buffer."""
    clocks = sorted(name[len("period_"):-len("_ps")] for name in figures if name.startswith("period_"))
    if not clocks:
        raise FlowError(f"{figures['corner']} timing report names no clock")
    for clock in clocks:
        if need(figures, f"sinks_{clock}") == 0:
            raise FlowError(f"clock {clock} reaches no register")
        off = need(figures, f"sinks_off_tree_{clock}")
        if off:
            raise FlowError(f"{off:.0f} register clock pins of {clock} are not on its tree")
    return clocks


def summarise(route_log, tree_log, reports):
    """Printed figures from the route log, the tree log and the slow and fast timing reports."""
    slow, fast = (parse_timing(reports[corner]) for corner in CORNERS)
    for corner, figures in zip(CORNERS, (slow, fast)):
        if figures["corner"] != corner:
            raise FlowError(f"the {corner} report is of corner {figures['corner']}")
        if need(figures, "unannotated_drivers"):
            raise FlowError(f"{figures['unannotated_drivers']:.0f} drivers without parasitics at {corner}")
    clocks = clock_checks(slow)
    if clock_checks(fast) != clocks:
        raise FlowError("the slow and fast reports name different clocks")
    for clock in clocks:
        if slow[f"period_{clock}_ps"] != need(fast, f"period_{clock}_ps"):
            raise FlowError(f"clock {clock} has different periods at slow and fast")
    for clock in ("clk_word", "clk_1g6"):
        if clock not in clocks:
            raise FlowError(f"no clock {clock} in the timing reports")
    check_trees(tree_log, clocks)

    result = {
        "route_violations": parse_route_violations(route_log),
        "derate_pct": derate_pct(slow),
        "word_period_ns": slow["period_clk_word_ps"] / 1000.0,
        "ser_period_ns": slow["period_clk_1g6_ps"] / 1000.0,
    }
    for corner, figures in zip(CORNERS, (slow, fast)):
        for check in ("setup", "hold"):
            slack, clock, endpoint = worst(figures, check)
            print(f"flow: worst {check} at {corner} on {clock}, {slack:.1f} ps at {endpoint}", flush=True)
            result[f"{check}_slack_{corner}_ps"] = slack
    return result


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_script(work, log_path):
    """Run the flow script into work, printing each stage as it starts."""
    started = time.monotonic()
    with open(log_path, "w") as log:
        child = subprocess.Popen(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in child.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+)\.tcl, stage (\S+)", line)
            if stage:
                print(f"flow: {stage.group(2)} at {time.monotonic() - started:.0f} s", flush=True)
        status = child.wait()
    if status and status != STOPPED:
        tail = log_path.read_text(errors="replace").splitlines()[-5:]
        raise FlowError(f"flow/run.sh exited with {status}: " + " | ".join(tail))
    return status


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder; $SIGNOFF_DIR when signoff runs the bench")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        parser.error("give --folder when signoff does not set SIGNOFF_DIR")

    started, cpu = time.monotonic(), children_cpu()
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        folder.mkdir(parents=True, exist_ok=True)
        work = folder / "orfs"
        if work.exists():
            raise FlowError(f"{work} is left from an earlier run")
        print(f"flow: running flow/run.sh in {work}", flush=True)
        status = run_script(work, folder / "flow.log")

        logs = work / "logs" / STAGE_FOLDER
        reports = work / "reports" / STAGE_FOLDER
        if status == STOPPED:
            figures = stopped(read(reports / CONSTRAINTS_REPORT))
            print("flow: stopped before placement, because the timer applies a late derate below 1 or an "
                  "early derate above 1; the routed figures are not measured", flush=True)
        else:
            figures = summarise(read(logs / ROUTE_LOG), read(logs / TREE_LOG),
                                {corner: read(reports / f"7_timing_{corner}.txt") for corner in CORNERS})
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"flow: {time.monotonic() - started:.0f} s wall, {children_cpu() - cpu:.0f} CPU-s", flush=True)

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
