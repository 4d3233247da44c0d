"""Fixed-seed mismatch bench"""

import argparse
import ast
import dataclasses
import json
import math
import operator
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

from bulrush import corner as corners
from bulrush import dc, model
from bulrush.corner import ROOT, SimulationError

TRIM_DECK = ROOT / "bench/mismatch_trim.sp"
OPAMP_DECK = ROOT / "bench/mismatch_opamp.sp"
DRIVER_DECK = ROOT / "bench/mismatch_driver.sp"
RX_AMP_DECK = ROOT / "bench/mismatch_rx_amp.sp"
BIAS_PARENT = ROOT / "spice/bq_bias.sp"
COMPARATOR_FILE = "spice/bq_zqcmp.sp"
READ_TABLE = ROOT / "bench/logic/read_tables/read_errors_{corner}_8db.json"

SEEDS = range(1, 21)
WORKERS = 3
SLICES = 48
TARGET_OHM = 50.0

# Threshold sigma of one fin, divided by sqrt(nfin * m) for a device
SIGMA_FIN_V = 26e-3

# Bias blocks left nominal. The regulator sits inside the loop, so its offsets move VPD but not
# the balance that the loop holds at mid.
NOMINAL_BIAS_BLOCKS = {"bq_vpdreg"}

COMPARATOR = "bq_zqcmp"
DRIVER_SLICE = "bq_slice"
DRIVER_GROUPS = ("main", "off")
AMPLIFIER = "bq_rx_amp"
DQ_PINS = 8

# Sweep of the amplifier deck either side of VREF
RX_SWEEP_MV = 20.0


class MismatchError(SimulationError):
    pass


# Expressions of parameters

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![\w.])", re.I)
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, scope):
    """Value of a SPICE number or brace expression over the parameters in scope."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = NUMBER.sub(lambda match: repr(float(match[1] + (match[2] or "")) *
                                               SUFFIXES.get((match[3] or "").lower(), 1.0)), expression)
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise MismatchError(f"can't read the value {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in scope:
            return float(scope[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS
                and not node.keywords):
            return float(FUNCTIONS[node.func.id.lower()](*(value(argument) for argument in node.args)))
        raise MismatchError(f"can't evaluate {text!r} with parameters {sorted(scope)}")

    return value(tree)


# Netlist reading

@dataclasses.dataclass
class Definition:
    name: str
    ports: list
    parameters: dict
    body: list


def flatten(path, seen=()):
    """Text of a netlist with every .include replaced by the file it names."""
    path = Path(path).resolve()
    if path in seen:
        raise MismatchError(f"{path} includes itself")
    if not path.is_file():
        raise MismatchError(f"netlist {path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            included = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            lines.append(flatten(included, (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def statements(text):
    """Logical lines without comments, continuation lines joined."""
    result = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"(?:^|\s)[$;]", stripped, maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not result:
                raise MismatchError(f"continuation line with nothing to continue: {line.strip()}")
            result[-1] += " " + stripped[1:].strip()
        elif stripped:
            result.append(stripped)
    return result


def tokens(statement):
    """Fields of a statement, with name = value pairs and braces kept whole."""
    statement = re.sub(r"\s*=\s*", "=", statement)
    return re.findall(r"[^\s{]*\{[^}]*\}\S*|\S+", statement)


def split_fields(fields):
    """Positional fields and a parameter dict, lower case; params: is dropped."""
    positional, parameters = [], {}
    for field in fields:
        if field.lower() == "params:":
            continue
        if "=" in field:
            name, value = field.split("=", 1)
            if not name or not value:
                raise MismatchError(f"can't read the parameter {field!r}")
            parameters[name.lower()] = value
        elif parameters:
            raise MismatchError(f"a node or name {field!r} follows the parameters")
        else:
            positional.append(field)
    return positional, parameters


def definitions(text):
    """Every subcircuit of a netlist by lower-case name; repeated definitions must agree."""
    found, current = {}, None
    for statement in statements(text):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            if current:
                raise MismatchError(f"subcircuit {current.name} holds another definition")
            positional, parameters = split_fields(tokens(statement)[1:])
            if not positional:
                raise MismatchError(f"a .subckt line without a name: {statement}")
            current = Definition(positional[0].lower(), [port.lower() for port in positional[1:]], parameters, [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(".ends without .subckt")
            earlier = found.get(current.name)
            if earlier and earlier != current:
                raise MismatchError(f"subcircuit {current.name} is defined twice, differently")
            found[current.name] = current
            current = None
        elif current is not None:
            current.body.append(statement)
    if current is not None:
        raise MismatchError(f"subcircuit {current.name} has no .ends")
    return found


def instances(definition):
    """Subcircuit instances of a definition: name, nodes, subcircuit and parameters."""
    result = []
    for statement in definition.body:
        if statement[0].upper() == "X":
            positional, parameters = split_fields(tokens(statement))
            if len(positional) < 2:
                raise MismatchError(f"can't read the instance {statement!r}")
            result.append((positional[0], positional[1:-1], positional[-1].lower(), parameters))
    return result


def without(text, names):
    """Netlist text with every definition of the named subcircuits taken out."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif skipping and keyword == ".ends":
            skipping = False
        elif not skipping:
            kept.append(line)
    return "\n".join(kept)


# Sampling

@dataclasses.dataclass
class Draw:
    path: str
    nfin: float
    multiplicity: float
    sigma_v: float
    delvtrand_v: float


def scope_of(definition, given):
    """Parameters of one instance: the definition's defaults, then those given."""
    scope = {}
    for name, value in definition.parameters.items():
        scope[name] = evaluate(value, scope)
    scope.update(given)
    return scope


def sampled_device(statement, scope, rng, path, draws):
    """A transistor line with its own delvtrand, drawn as N(0, 26 mV / sqrt(nfin x m))."""
    positional, parameters = split_fields(tokens(statement))
    if len(positional) != 6 or not re.match(r"[np]mos", positional[5], re.I):
        raise MismatchError(f"can't read the transistor {statement!r}: expected a name, four nodes and an nmos or "
                            "pmos model")
    if "nfin" not in parameters:
        raise MismatchError(f"transistor {statement!r} has no nfin")
    if "delvtrand" in parameters:
        raise MismatchError(f"transistor {statement!r} already has a delvtrand")
    nfin = evaluate(parameters["nfin"], scope)
    multiplicity = evaluate(parameters.get("m", "1"), scope)
    if not (nfin >= 1 and multiplicity > 0):
        raise MismatchError(f"transistor {statement!r} has nfin {nfin:g} and m {multiplicity:g}")

    # A group floored below one device only keeps the matrix regular, so it is drawn as one device.
    sigma = SIGMA_FIN_V / math.sqrt(nfin * max(multiplicity, 1.0))
    offset = float(rng.standard_normal()) * sigma
    draws.append(Draw(f"{path}.{positional[0].lower()}", nfin, multiplicity, sigma, offset))
    return f"{statement} delvtrand={offset:.6e}"


def sample(found, name, new_name, given, rng, path, draws):
    """Definitions of one instance with every transistor drawn, depth first in file order.

    Each child instance gets its own copy, named after its parent copy and instance.
    """
    if name not in found:
        raise MismatchError(f"the netlist does not define {name}")
    definition = found[name]
    scope = scope_of(definition, given)
    lines, children = [], []
    for statement in definition.body:
        kind = statement[0].upper()
        if kind == "N":
            lines.append(sampled_device(statement, scope, rng, path, draws))
        elif kind == "X":
            positional, parameters = split_fields(tokens(statement))
            child = positional[-1].lower()
            if child not in found:
                raise MismatchError(f"{name} instances {child}, which the netlist does not define")
            if "m" in parameters and "m" not in found[child].parameters:
                raise MismatchError(f"{name} passes m to {child}, which carries no m parameter for its transistors")
            child_scope = {key: evaluate(value, scope) for key, value in parameters.items()}
            copy = f"{new_name}_{positional[0].lower()}"
            children += sample(found, child, copy, child_scope, rng, f"{path}.{positional[0].lower()}", draws)
            text = " ".join(positional[:-1] + [copy] + [f"{key}={value}" for key, value in parameters.items()])
            lines.append(text)
        elif kind == "M":
            raise MismatchError(f"{name} holds a built-in MOSFET line, which delvtrand can't reach: {statement}")
        else:
            lines.append(statement)
    parameters = " ".join(f"{key}={value}" for key, value in definition.parameters.items())
    header = f".subckt {new_name} {' '.join(definition.ports)}" + (f" params: {parameters}" if parameters else "")
    return [header, *lines, f".ends {new_name}", "", *children]


def bias_blocks(bias_text):
    """Subcircuits that the bias parent instances, less the nominal ones, in instance order; each once."""
    found = definitions(bias_text)
    if "bq_bias" not in found:
        raise MismatchError("the bias parent holds no bq_bias")
    names = [child for _, _, child, _ in instances(found["bq_bias"]) if child not in NOMINAL_BIAS_BLOCKS]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MismatchError(f"the bias parent instances {repeated} more than once, so one copy can't carry each sample")
    return names


def streams(seed):
    """Generators of the bias, the comparator, the driver and the DQ amplifiers for one seed.

    default_rng(seed) spawns the four in that order, so a change in one block leaves the others'
    draws alone. A child depends only on its place in the order, so the amplifiers' stream, the
    last, does not move the other three. The bias draws its blocks in the parent's instance
    order, the driver its main group, then its off group, and the amplifiers DQ0 to DQ7. Within a
    block, transistors are drawn depth first in file order.
    """
    return np.random.default_rng(seed).spawn(4)


def seed_cells(cells_text, bias_text, seed):
    """A seed's cells netlist and its draws.

    The bias blocks (in the parent's instance order) and the ZQ comparator are each instanced
    once, so each keeps its name and its definition is replaced by a drawn copy.
    """
    found = definitions(cells_text)
    blocks = bias_blocks(bias_text)
    if COMPARATOR not in found:
        raise MismatchError(f"the cells netlist does not define {COMPARATOR}")
    bias_rng, comparator_rng, _, _ = streams(seed)
    draws, added = [], []
    for name in blocks:
        added += sample(found, name, name, {}, bias_rng, name, draws)
    added += sample(found, COMPARATOR, COMPARATOR, {}, comparator_rng, COMPARATOR, draws)
    text = (f"* cells of mismatch seed {seed}\n" + without(cells_text, set(blocks) | {COMPARATOR}) +
            "\n\n* drawn blocks\n" + "\n".join(added) + "\n")
    return text, draws


def driver_cells(cells_text, seed, code):
    """The seed's driver slice groups at code n, bq_slice_main (m = n) and bq_slice_off (m = 48 - n).

    Each device's standard normal is drawn in the same order whatever the code, and scaled by
    its group's sigma.
    """
    if not 1 <= code <= SLICES - 1:
        raise MismatchError(f"driver code {code} leaves an empty slice group")
    found = definitions(cells_text)
    if "m" not in found.get(DRIVER_SLICE, Definition("", [], {}, [])).parameters:
        raise MismatchError(f"the cells netlist has no {DRIVER_SLICE} with an m parameter")
    _, _, driver_rng, _ = streams(seed)
    draws, added = [], []
    for group, multiplicity in zip(DRIVER_GROUPS, (code, SLICES - code)):
        name = f"{DRIVER_SLICE}_{group}"
        added += sample(found, DRIVER_SLICE, name, {"m": float(multiplicity)}, driver_rng, f"driver.{group}", draws)
    return f"* driver slice groups of mismatch seed {seed} at code {code}\n" + "\n".join(added) + "\n", draws


def amplifier_cells(cells_text, seed):
    """The seed's eight DQ amplifiers, bq_rx_amp_dq0 to bq_rx_amp_dq7, each a drawn copy."""
    found = definitions(cells_text)
    if AMPLIFIER not in found:
        raise MismatchError(f"the cells netlist does not define {AMPLIFIER}")
    *_, amplifier_rng = streams(seed)
    draws, added = [], []
    for pin in range(DQ_PINS):
        added += sample(found, AMPLIFIER, f"{AMPLIFIER}_dq{pin}", {}, amplifier_rng, f"rx_amp.dq{pin}", draws)
    return f"* DQ amplifiers of mismatch seed {seed}\n" + "\n".join(added) + "\n", draws


def write_draws(draws, path):
    lines = ["# device nfin m sigma_mv delvtrand_mv"]
    lines += [f"{draw.path} {draw.nfin:g} {draw.multiplicity:g} {draw.sigma_v * 1e3:.4f} {draw.delvtrand_v * 1e3:.4f}"
              for draw in draws]
    Path(path).write_text("\n".join(lines) + "\n")


# Log parsers

def done(text, deck):
    if f"{deck}: done" not in text:
        raise MismatchError(f"the {deck} deck did not finish")


def search_trim(senses):
    """Signed trim code and range flag that the logic's search gives for a list of six senses.

    The first sense is read at code 0 and sets the sign. Each of the others decides one
    magnitude bit from the top, kept while sense still points the same way.
    """
    if len(senses) != 6:
        raise MismatchError(f"the trim search takes six senses, not {len(senses)}")
    sign = 1 - senses[0]
    magnitude, trial, codes, out_of_range = 16, 16, [0], False
    for sense in senses[1:]:
        codes.append(-magnitude if sign else magnitude)
        further = sense != sign
        if trial == 1 and magnitude == 31 and further:
            out_of_range = True
        if not further:
            magnitude -= trial
        trial //= 2
        magnitude += trial
    return (-magnitude if sign else magnitude), out_of_range, codes


def parse_trim(text):
    """Code found, range flag and steps from the trim deck's log, checked against the logic's search."""
    done(text, "mismatch_trim")
    steps, codes, flags = [], [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("trim_step", "trim_code", "trim_range"):
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise MismatchError(f"garbled trim line: {line.strip()}") from None
        if any(not number.is_integer() for number in numbers):
            raise MismatchError(f"garbled trim line: {line.strip()}")
        numbers = [int(number) for number in numbers]
        if fields[0] == "trim_step" and len(numbers) == 3 and numbers[2] in (0, 1):
            steps.append(numbers)
        elif fields[0] == "trim_code" and len(numbers) == 1:
            codes.append(numbers[0])
        elif fields[0] == "trim_range" and len(numbers) == 1 and numbers[0] in (0, 1):
            flags.append(numbers[0])
        else:
            raise MismatchError(f"garbled trim line: {line.strip()}")
    if [step[0] for step in steps] != list(range(6)) or len(codes) != 1 or len(flags) != 1:
        raise MismatchError(f"trim log holds {len(steps)} steps, {len(codes)} codes and {len(flags)} range flags, "
                            "not six, one and one")
    code, out_of_range, trial_codes = search_trim([step[2] for step in steps])
    if [step[1] for step in steps] != trial_codes or code != codes[0] or out_of_range != bool(flags[0]):
        raise MismatchError(f"the trim deck's steps {steps} do not give its code {codes[0]} by the logic's search")
    return {"code": code, "out_of_range": out_of_range, "senses": [step[2] for step in steps]}


def parse_offset(text):
    """Untrimmed op-amp input offset in mV from the op-amp deck's log."""
    done(text, "mismatch_opamp")
    found = re.findall(r"(?m)^opamp_offset\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise MismatchError(f"op-amp log holds {len(found)} offset lines, not one")
    try:
        volts = float(found[0])
    except ValueError:
        raise MismatchError(f"garbled op-amp offset {found[0]!r}") from None
    if not math.isfinite(volts) or abs(volts) >= 0.15:
        raise MismatchError(f"op-amp offset {volts:g} V is outside the sweep")
    return volts * 1e3


def parse_amplifiers(text):
    """Input offsets in mV of the eight DQ amplifiers, DQ0 first, from the amplifier deck's log."""
    done(text, "mismatch_rx_amp")
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["rx_amp_offset"]:
            continue
        try:
            pin, millivolts = int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise MismatchError(f"garbled amplifier line: {line.strip()}") from None
        if len(fields) != 3 or pin in found or not 0 <= pin < DQ_PINS:
            raise MismatchError(f"garbled amplifier line: {line.strip()}")
        if not math.isfinite(millivolts) or abs(millivolts) >= RX_SWEEP_MV:
            raise MismatchError(f"amplifier {pin} offset {millivolts:g} mV is outside the sweep")
        found[pin] = millivolts
    if sorted(found) != list(range(DQ_PINS)):
        raise MismatchError(f"amplifier log holds pins {sorted(found)}, not 0 to {DQ_PINS - 1}")
    return [found[pin] for pin in range(DQ_PINS)]


def parse_driver(text):
    """Pull-up, pull-down and VPD, untrimmed and trimmed, from the driver deck's log."""
    done(text, "mismatch_driver")
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["driver"]:
            continue
        try:
            state, values = fields[1], [float(field) for field in fields[2:]]
        except (IndexError, ValueError):
            raise MismatchError(f"garbled driver line: {line.strip()}") from None
        if state not in ("untrimmed", "trimmed") or state in rows or len(values) != 3:
            raise MismatchError(f"garbled driver line: {line.strip()}")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MismatchError(f"driver line without a valid operating point: {line.strip()}")
        rows[state] = dict(zip(("r_pu_ohm", "r_pd_ohm", "vpd_v"), values))
    if set(rows) != {"untrimmed", "trimmed"}:
        raise MismatchError(f"driver log holds {sorted(rows)}, not untrimmed and trimmed")
    return rows


# Figures

def mismatch_pct(r_pu, r_pd):
    """Pull-down against pull-up in percent of the pull-up."""
    if not (r_pu > 0 and r_pd > 0):
        raise MismatchError(f"impedances {r_pu} and {r_pd} ohm must be positive")
    return 100.0 * abs(r_pd - r_pu) / r_pu


def vref_errors(offsets_mv):
    """Each pin's distance from its own eye middle after training with one shared VREF, and the worst.

    Training passes only where every pin passes, so it centres VREF between the pins' shifted
    windows. Each pin then sits off its middle by its offset less the mean of the largest and
    smallest offsets, and the worst pin by half the spread.
    """
    try:
        values = [float(value) for value in offsets_mv]
    except (TypeError, ValueError):
        raise MismatchError(f"amplifier offsets {offsets_mv!r} are not numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise MismatchError(f"amplifier offsets {offsets_mv!r} are empty or not finite")
    middle = (max(values) + min(values)) / 2
    errors = [value - middle for value in values]
    return errors, max(abs(error) for error in errors)


def eye_height_mv(path):
    """PDA eye height in mV of a read model table."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"the read model table {path} is missing, so the VREF error can't be given as a share "
                            "of the read eye")
    try:
        height = float(json.loads(path.read_text())["pda_height_mv"])
    except (ValueError, KeyError, TypeError):
        raise MismatchError(f"the read model table {path} holds no readable pda_height_mv") from None
    if not (math.isfinite(height) and height > 0):
        raise MismatchError(f"the read model table {path} gives an eye height of {height:g} mV")
    return height


def furthest(values, target=TARGET_OHM):
    """The value furthest from target."""
    if not values:
        raise MismatchError("no values to pick from")
    return max(values, key=lambda value: abs(value - target))


# Runs

def seed_corner(setting, netlist):
    return dataclasses.replace(setting, netlist=Path(netlist))


def run_deck(setting, folder, title, body, parents=(), lines=()):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{Path(body).stem}_run.sp"
    deck.write_text(dc.wrapper(setting, title, body, parents, lines, source="bulrush.mismatch"))
    return corners.run(deck, folder)


def measure_comparator(setting, folder, netlist):
    """The seed comparator's thresholds and smallest input, from the comparator bench."""
    try:
        from bulrush import zqcmp
    except ImportError as error:
        raise MismatchError(f"the ZQ comparator bench can't be loaded: {error}") from None
    figures = zqcmp.measure(setting, folder, netlist=netlist)
    names = ("offset_mv", "offset_swapped_mv", "min_input_mv")
    try:
        result = {name: float(figures[name]) for name in names}
    except (KeyError, TypeError, ValueError):
        raise MismatchError(f"the comparator bench gave {figures!r}, without {', '.join(names)}") from None
    if not all(math.isfinite(value) for value in result.values()):
        raise MismatchError(f"the comparator bench gave {result}")
    result["cpu_s"] = float(figures.get("cpu_s", math.nan))
    return result


def seed_netlist(folder, cells_text, bias_text, seed):
    """The seed's cells netlist and draws, written into its folder; returns the netlist and the number of draws."""
    folder.mkdir(parents=True, exist_ok=True)
    text, draws = seed_cells(cells_text, bias_text, seed)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    write_draws(draws, folder / "draws.txt")
    return netlist, len(draws)


def seed_trim(setting, folder, seed, netlist):
    log = run_deck(seed_corner(setting, netlist), folder / "trim", f"Trim search of seed {seed}", TRIM_DECK,
                   [BIAS_PARENT])
    return {**parse_trim(log), "cpu_s": log.cpu_seconds}


def seed_opamp(setting, folder, seed, netlist):
    log = run_deck(seed_corner(setting, netlist), folder / "opamp", f"Untrimmed op-amp of seed {seed}", OPAMP_DECK)
    return {"offset_mv": parse_offset(log), "cpu_s": log.cpu_seconds}


def seed_comparator(setting, folder, seed, netlist):
    return measure_comparator(setting, folder / "comparator", netlist)


def seed_amplifiers(setting, folder, seed, netlist):
    folder = folder / "rx_amp"
    folder.mkdir(parents=True, exist_ok=True)
    text, draws = amplifier_cells(Path(netlist).read_text(), seed)
    amplifiers = folder / "rx_amp_cells.spice"
    amplifiers.write_text(text)
    write_draws(draws, folder / "rx_amp_draws.txt")
    log = run_deck(seed_corner(setting, netlist), folder, f"DQ amplifiers of seed {seed}", RX_AMP_DECK, [amplifiers])
    return {"offsets_mv": parse_amplifiers(log), "cpu_s": log.cpu_seconds}


# Decks of a seed that need only its netlist, the longest first
SEED_RUNS = {"comparator": seed_comparator, "trim": seed_trim, "op-amp": seed_opamp, "rx_amp": seed_amplifiers}


def seed_front(seed, netlist, draws, found):
    """Trim search, untrimmed op-amp offset, comparator and DQ amplifier figures of one seed, from its SEED_RUNS."""
    trim, opamp, comparator = found["trim"], found["op-amp"], found["comparator"]
    offsets = found["rx_amp"]["offsets_mv"]
    return {"seed": seed, "netlist": netlist, "trim": trim["code"], "trim_range": trim["out_of_range"],
            "opamp_offset_mv": opamp["offset_mv"], "zq_offset_mv": comparator["offset_mv"],
            "zq_offset_swapped_mv": comparator["offset_swapped_mv"], "zq_min_input_mv": comparator["min_input_mv"],
            "rx_offsets_mv": offsets, "rx_offset_mv": max(abs(offset) for offset in offsets),
            "rx_spread_mv": max(offsets) - min(offsets), "rx_vref_error_mv": vref_errors(offsets)[1],
            "draws": draws, "cpu": {name: found[name]["cpu_s"] for name in SEED_RUNS}}


def driver(setting, folder, cells_text, result):
    """PU and PD of the seed's driver at its code, untrimmed and at the trim found."""
    seed, code = result["seed"], result["n"]
    text, draws = driver_cells(cells_text, seed, code)
    slices = folder / "driver_cells.spice"
    slices.write_text(text)
    write_draws(draws, folder / "driver_draws.txt")
    bits = dc.trim_bits(result["trim"])
    lines = [f".param code={code}", ".param " + " ".join(f"found_b{index}={bit}" for index, bit in enumerate(bits))]
    log = run_deck(seed_corner(setting, result["netlist"]), folder / "driver", f"Driver of seed {seed}",
                   DRIVER_DECK, [slices, BIAS_PARENT], lines)
    rows = parse_driver(log)
    return {**result, "untrimmed": rows["untrimmed"], "trimmed": rows["trimmed"],
            "untrimmed_pct": mismatch_pct(rows["untrimmed"]["r_pu_ohm"], rows["untrimmed"]["r_pd_ohm"]),
            "trimmed_pct": mismatch_pct(rows["trimmed"]["r_pu_ohm"], rows["trimmed"]["r_pd_ohm"]),
            "cpu": {**result["cpu"], "driver": log.cpu_seconds}}


def zq_codes(tables, fronts, setting, folder):
    """Each seed's bring-up on the model, with the seed's comparator and op-amp offsets, in one run.

    Returns n for each seed that came up, and the cause for each that failed.
    """
    from bulrush import comparators, training

    # The model comparator must take measured thresholds, or the seed's offsets would be dropped unseen
    if "zq_threshold_mv" not in {field.name for field in dataclasses.fields(comparators.Comparators)}:
        raise MismatchError("the model comparator takes no measured ZQ thresholds")
    nominal = float(np.interp(0, tables["trim_codes"], tables["trim_offset_mv"]))
    cases = [{"name": f"seed_{front['seed']}", "kind": "bring_up", "corner": setting.name, "resistor_ohm": TARGET_OHM,
              "zq_threshold_mv": [front["zq_offset_mv"], front["zq_offset_swapped_mv"]],
              "zq_min_input_mv": front["zq_min_input_mv"], "opamp_offset_mv": front["opamp_offset_mv"] - nominal}
             for front in fronts]
    try:
        results = training.run_cases({setting.name: tables}, cases, folder)
    except training.TrainingError as error:
        raise MismatchError(f"the logic run failed: {error}") from None
    codes, failures = {}, {}
    for front, outcome in zip(fronts, results):
        if outcome["ready"] and not outcome["fail"]:
            codes[front["seed"]] = int(outcome["zq_code"])
        else:
            failures[front["seed"]] = f"bring-up on the model failed with cause {outcome['cause']}"
    return codes, failures


def seed_line(result):
    trimmed = result["trimmed"]
    return (f"mismatch: seed {result['seed']:2d}: op-amp offset {result['opamp_offset_mv']:+6.2f} mV, comparator "
            f"{result['zq_offset_mv']:+6.2f} mV straight and {result['zq_offset_swapped_mv']:+6.2f} mV swapped, "
            f"trim {result['trim']:+3d}, n {result['n']}, r_pu {trimmed['r_pu_ohm']:.2f} ohm, r_pd {trimmed['r_pd_ohm']:.2f} ohm "
            f"({result['untrimmed']['r_pd_ohm']:.2f} untrimmed), mismatch {result['untrimmed_pct']:.2f} % untrimmed, "
            f"{result['trimmed_pct']:.2f} % trimmed, DQ amplifiers worst {result['rx_offset_mv']:.2f} mV, "
            f"spread {result['rx_spread_mv']:.2f} mV, VREF error {result['rx_vref_error_mv']:.2f} mV")


def run(setting, folder, seeds=SEEDS, workers=WORKERS):
    """Every seed through trim, ZQ and the driver, up to workers ngspice runs at a time.

    Returns the results of the seeds that came through, and the reason for each that did not.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells_text = flatten(setting.netlist)
    bias_text = BIAS_PARENT.read_text()
    lock = threading.Lock()
    failures = {}

    def say(text):
        with lock:
            print(text, flush=True)

    def failed(seed, error):
        with lock:
            failures.setdefault(seed, str(error))
        say(f"mismatch: seed {seed}: FAILED: {error}")

    def seed_job(name, seed, netlist):
        started = time.monotonic()
        try:
            result = SEED_RUNS[name](setting, folder / f"seed_{seed:02d}", seed, netlist)
        except (RuntimeError, ValueError, OSError) as error:
            return failed(seed, f"{name}: {error}")
        say(f"mismatch: seed {seed}: {name} in {time.monotonic() - started:.1f} s, {result['cpu_s']:.1f} CPU-s")
        return result

    def driver_job(front):
        started = time.monotonic()
        try:
            result = driver(setting, folder / f"seed_{front['seed']:02d}", cells_text, front)
        except (RuntimeError, ValueError, OSError) as error:
            return failed(front["seed"], error)
        say(f"mismatch: seed {front['seed']}: driver in {time.monotonic() - started:.1f} s, "
            f"{result['cpu']['driver']:.1f} CPU-s")
        return result

    # Write the seed netlists
    print(f"mismatch: corner {setting.name}, seeds {seeds[0]} to {seeds[-1]}, {workers} runs at a time", flush=True)
    netlists = {}
    for seed in seeds:
        try:
            netlists[seed] = seed_netlist(folder / f"seed_{seed:02d}", cells_text, bias_text, seed)
        except (RuntimeError, ValueError, OSError) as error:
            failed(seed, error)

    # Run the nominal tables and every seed's decks, the longest first, so the short ones fill the tail
    print("mismatch: nominal DC tables of the model beside the comparator, trim, op-amp and DQ amplifier decks of "
          "every seed", flush=True)
    table_calls = dc.table_calls(setting, folder / "dc")
    seed_calls = [(name, seed) for name in SEED_RUNS for seed in netlists]
    found = dc.side_by_side(table_calls + [(seed_job, name, seed, netlists[seed][0]) for name, seed in seed_calls],
                            workers)
    tables = dc.collect(setting, folder / "dc", found[:len(table_calls)])
    by_seed = {seed: {} for seed in netlists}
    for (name, seed), result in zip(seed_calls, found[len(table_calls):]):
        by_seed[seed][name] = result
    fronts = []
    for seed, runs in by_seed.items():
        if seed in failures:
            continue
        front = seed_front(seed, *netlists[seed], runs)
        if front["trim_range"]:
            failed(seed, f"the trim search ends at code {front['trim']:+d} with sense unchanged")
            continue
        say(f"mismatch: seed {seed}: {front['draws']} devices drawn, trim {front['trim']:+d}, "
            f"op-amp offset {front['opamp_offset_mv']:+.2f} mV, "
            f"comparator offset {front['zq_offset_mv']:+.2f} mV ({front['zq_offset_swapped_mv']:+.2f} swapped), "
            f"smallest input {front['zq_min_input_mv']:.2f} mV, DQ amplifiers "
            + " ".join(f"{offset:+.2f}" for offset in front["rx_offsets_mv"]) + " mV")
        fronts.append(front)

    # ZQ codes from the logic on the model
    if fronts:
        print(f"mismatch: bring-up of {len(fronts)} seeds on the model at {setting.name}", flush=True)
        codes, refused = zq_codes(tables, fronts, setting, folder / "logic")
        for seed, cause in refused.items():
            failed(seed, cause)
        fronts = [{**front, "n": codes[front["seed"]]} for front in fronts if front["seed"] in codes]

    # Driver of every seed at its code
    results = [result for result in dc.side_by_side([(driver_job, front) for front in fronts], workers) if result]
    return sorted(results, key=lambda result: result["seed"]), dict(sorted(failures.items()))


def figures(results):
    """Worst figures over the seeds."""
    return {
        "untrimmed_pct": max(result["untrimmed_pct"] for result in results),
        "trimmed_pct": max(result["trimmed_pct"] for result in results),
        "r_pu_ohm": furthest([result["trimmed"]["r_pu_ohm"] for result in results]),
        "r_pd_ohm": furthest([result["trimmed"]["r_pd_ohm"] for result in results]),
        "rx_offset_worst_mv": max(result["rx_offset_mv"] for result in results),
        "rx_vref_error_worst_mv": max(result["rx_vref_error_mv"] for result in results),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fixed-seed mismatch of the bias, the ZQ comparator, one driver and "
                                     "the eight DQ amplifiers")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS), help="hand-run corner without signoff")
    parser.add_argument("--folder", help="run folder (default build/mismatch/CORNER)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds from 1, for a short hand run")
    options = parser.parse_args(arguments)
    cells = list(corners.LEAF_BLOCKS) + ([COMPARATOR_FILE] if COMPARATOR_FILE not in corners.LEAF_BLOCKS else [])
    started, begun = time.monotonic(), model.total_cpu()

    # Run at normal priority, because beside the read benches a lowered one left the bench
    # unfinished after 30 minutes in CI
    try:
        setting = corners.from_environment("mismatch", options.corner, cells=cells, folder=options.folder)
        results, failures = run(setting, setting.folder, range(1, options.seeds + 1), max(1, options.workers))
    except (SimulationError, OSError) as error:
        print(f"mismatch: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    # Print every seed, then the figures over the seeds that came through
    for result in results:
        print(seed_line(result), flush=True)
    for seed, reason in failures.items():
        print(f"mismatch: seed {seed:2d}: FAILED: {reason}", flush=True)
    print(f"samples = {len(results)}", flush=True)
    missing = None
    if results:
        found = figures(results)
        for name, value in found.items():
            print(f"{name} = {value:.6g}", flush=True)

        # Give the VREF error as a share of the read eye at this corner
        table = Path(str(READ_TABLE).format(corner=setting.name))
        try:
            height = eye_height_mv(table)
            print(f"mismatch: read eye {height:.1f} mV high at {setting.name} on the 8 dB channel ({table.name})",
                  flush=True)
            print(f"rx_vref_error_worst_pct = {100 * found['rx_vref_error_worst_mv'] / height:.6g}", flush=True)
        except MismatchError as error:
            missing = error
    stages = {stage: sum(result["cpu"][stage] for result in results) for stage in (results[0]["cpu"] if results else {})}
    print(f"mismatch: done in {time.monotonic() - started:.0f} s, {model.total_cpu() - begun:.0f} CPU-s, of which ngspice "
          + ", ".join(f"{stage} {seconds:.0f}" for stage, seconds in stages.items()), flush=True)
    if missing:
        print(f"mismatch: FAILED: {missing}", file=sys.stderr, flush=True)
    if failures or not results:
        print(f"mismatch: FAILED: {len(failures)} of {options.seeds} seeds failed", file=sys.stderr, flush=True)
        return 1
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
