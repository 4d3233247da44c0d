"""Receiver amplifier bench"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from bulrush import corner as corners
from bulrush import dc, mismatch
from bulrush.corner import ROOT, SimulationError

DECK = ROOT / "bench/rx_amp_tb.sp"
OFFSET_DECK = ROOT / "bench/rx_amp_offset.sp"
CELL = "bq_rx_amp"

# Limits of the specification, and what the read path needs of the amplifier
OFFSET_LIMIT_MV = 1.5
BANDWIDTH_LIMIT_GHZ = 8.0
GAIN_LIMIT = 1.0

# Common modes of the gain sweep in deck order (0.45 V, the read eye's 0.75 VDD, VDD), the read eye's first
COMMON_NAMES = ("low", "read", "high")
READ_COMMON = 1
EDGES = 2

# End of the deck's transient: first edge at 300 ps, then four 156.25 ps periods
TSTOP_S = 300e-12 + 4 * 156.25e-12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class AmplifierError(SimulationError):
    pass


@dataclasses.dataclass(frozen=True)
class Shift:
    device: str
    nfin: float
    multiplicity: float
    sigma_v: float


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise AmplifierError(f"{what} reads {text!r}, which is no number") from None
    if not math.isfinite(value):
        raise AmplifierError(f"{what} is {text}")
    return value


def _single(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise AmplifierError(f"the log holds {len(found)} lines of {name}, not one")
    return _number(found[0], name)


# Log readers

def parse_log(log, tstop=None):
    """Figures of the bench log: common mode, supply, gain at each common mode, bandwidth, input
    capacitance and the delay of each read-like step."""
    result = {name: _single(log, name) for name in
              ("output_common_v", "supply_ua", "bandwidth_ghz", "input_capacitance_ff", "transient_end_s")}
    if tstop is not None and result["transient_end_s"] < tstop * (1 - 1e-3):
        raise AmplifierError(f"the transient ended at {result['transient_end_s']:g} s, before {tstop:g} s")

    # Gain at each common mode
    commons = re.findall(rf"(?m)^common (\S+) V gain (\S+) swing (\S+) mV balance (\S+) mV\s*$", log)
    if len(commons) != len(COMMON_NAMES):
        raise AmplifierError(f"the log holds {len(commons)} common-mode lines, not {len(COMMON_NAMES)}")
    for name, fields in zip(COMMON_NAMES, commons):
        level, gain, swing, _ = (_number(field, f"the {name} common-mode line") for field in fields)
        result[f"common_{name}_v"] = level
        result[f"gain_{name}"] = gain
        result[f"swing_{name}_mv"] = swing
    levels = [result[f"common_{name}_v"] for name in COMMON_NAMES]
    if not levels[0] < levels[1] < levels[2]:
        raise AmplifierError(f"the common modes {levels} are not in rising order")

    # Delays of the read-like steps
    edges = re.findall(rf"(?m)^edge (\d+) delay fall (\S+) ps rise (\S+) ps\s*$", log)
    if len(edges) != EDGES:
        raise AmplifierError(f"the log holds {len(edges)} delay lines, not {EDGES}")
    result["delays_fall_ps"] = [_number(fall, "a fall delay") for _, fall, _ in edges]
    result["delays_rise_ps"] = [_number(rise, "a rise delay") for _, _, rise in edges]
    for delay in result["delays_fall_ps"] + result["delays_rise_ps"]:
        if not 0 < delay < 78.125:
            raise AmplifierError(f"a delay of {delay:g} ps is outside one UI")
    return result


def figures(parsed):
    """The amplifier's figures from a parsed log: the read eye's gain, the worst gain over common
    modes, bandwidth, common mode, swing, input capacitance and delay."""
    read = COMMON_NAMES[READ_COMMON]
    gains = {name: parsed[f"gain_{name}"] for name in COMMON_NAMES}
    worst = min(gains, key=gains.get)
    if gains[read] <= 0:
        raise AmplifierError(f"the gain at the read eye's common mode is {gains[read]:g}")
    delays = parsed["delays_fall_ps"] + parsed["delays_rise_ps"]
    return {
        "gain_db": 20 * math.log10(gains[read]),
        "gain": gains[read],
        "gain_min": gains[worst],
        "gain_min_common_v": parsed[f"common_{worst}_v"],
        "gain_low_common": gains["low"],
        "gain_high_common": gains["high"],
        "bandwidth_ghz": parsed["bandwidth_ghz"],
        "output_common_v": parsed["output_common_v"],
        "swing_mv": parsed[f"swing_{read}_mv"],
        "input_capacitance_ff": parsed["input_capacitance_ff"],
        "delay_ps": sum(delays) / len(delays),
        "delay_fall_ps": max(parsed["delays_fall_ps"]),
        "delay_rise_ps": max(parsed["delays_rise_ps"]),
        "delay_max_ps": max(delays),
        "supply_ua": parsed["supply_ua"],
    }


def parse_offset(log):
    """Input offset in mV that one offset run printed."""
    return _single(log, "offset_mv")


def offset_sigma(nominal_mv, shifted_mv, shifts):
    """Offset sigma in mV, root-sum-square of each device's offset change at its own threshold
    sigma, and the device that contributes most."""
    if not shifts:
        raise AmplifierError("no devices to shift")
    if set(shifted_mv) != {shift.device for shift in shifts}:
        raise AmplifierError("the offset runs do not match the shifted devices")
    changes = {device: value - nominal_mv for device, value in shifted_mv.items()}
    largest = max(changes, key=lambda device: abs(changes[device]))
    return math.sqrt(sum(change ** 2 for change in changes.values())), largest, changes


# Threshold shifts

def shifts_of(netlist_text):
    """Each transistor of the amplifier with its threshold sigma, 26 mV / sqrt(nfin x m) at m = 1."""
    found = mismatch.definitions(netlist_text)
    if CELL not in found:
        raise AmplifierError(f"the netlist defines no {CELL}")
    definition = found[CELL]
    scope = mismatch.scope_of(definition, {"m": 1.0})
    result = []
    for statement in definition.body:
        if statement[0].upper() != "N":
            continue
        positional, parameters = mismatch.split_fields(mismatch.tokens(statement))
        if "nfin" not in parameters:
            raise AmplifierError(f"{CELL}'s {positional[0]} has no nfin")
        nfin = mismatch.evaluate(parameters["nfin"], scope)
        multiplicity = mismatch.evaluate(parameters.get("m", "1"), scope)
        sigma = mismatch.SIGMA_FIN_V / math.sqrt(nfin * max(multiplicity, 1.0))
        result.append(Shift(positional[0].lower(), nfin, multiplicity, sigma))
    if not result:
        raise AmplifierError(f"{CELL} holds no transistors")
    return result


def shifted_netlist(netlist_text, shift):
    """The cells with the amplifier's one device shifted by its own threshold sigma."""
    definition = mismatch.definitions(netlist_text)[CELL]
    lines = []
    for statement in definition.body:
        name = statement.split()[0].lower()
        lines.append(f"{statement} delvtrand={shift.sigma_v:.6e}" if name == shift.device else statement)
    parameters = " ".join(f"{key}={value}" for key, value in definition.parameters.items())
    header = f".subckt {CELL} {' '.join(definition.ports)}" + (f" params: {parameters}" if parameters else "")
    return "\n".join([mismatch.without(netlist_text, {CELL}), header, *lines, f".ends {CELL}", ""])


# Runs

def run_offsets(setting, folder):
    """Offset with no shift and with each device shifted, in mV."""
    text = Path(setting.netlist).read_text()
    shifts = shifts_of(text)

    # Run the nominal cells
    deck = folder / "rx_amp_offset_nominal.sp"
    deck.write_text(dc.wrapper(setting, "Receiver amplifier offset, no shift", OFFSET_DECK, source="bulrush.rx_amp"))
    nominal = parse_offset(corners.run(deck, folder))

    # Run each shifted device
    shifted = {}
    for shift in shifts:
        cells = folder / f"cells_{shift.device}.spice"
        cells.write_text(shifted_netlist(text, shift))
        deck = folder / f"rx_amp_offset_{shift.device}.sp"
        moved = dataclasses.replace(setting, netlist=cells)
        deck.write_text(dc.wrapper(moved, f"Receiver amplifier offset, {shift.device} shifted {shift.sigma_v * 1e3:.3f} mV",
                                   OFFSET_DECK, source="bulrush.rx_amp"))
        shifted[shift.device] = parse_offset(corners.run(deck, folder))
    return nominal, shifted, shifts


def measure(setting, folder):
    """Gain, bandwidth, offset sigma, common mode, swing, input capacitance and delay at one corner."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not re.search(rf"(?im)^\s*\.subckt\s+{CELL}\s", Path(setting.netlist).read_text()):
        raise AmplifierError(f"{setting.netlist} holds no {CELL} subcircuit")

    # Run the bench
    deck = folder / "rx_amp_run.sp"
    deck.write_text(dc.wrapper(setting, "Receiver amplifier gain, bandwidth and delay", DECK, source="bulrush.rx_amp"))
    log = corners.run(deck, folder)
    result = figures(parse_log(log, tstop=TSTOP_S))
    result["cpu_s"] = log.cpu_seconds

    # Shift each device by its sigma
    nominal, shifted, shifts = run_offsets(setting, folder)
    sigma, largest, changes = offset_sigma(nominal, shifted, shifts)
    result["offset_sigma_mv"] = sigma
    result["offset_nominal_mv"] = nominal
    result["offset_largest_mv"] = abs(changes[largest])
    result["devices"] = len(shifts)
    return result


def misses(result):
    """The limits that a result misses, as sentences."""
    found = []
    if result["offset_sigma_mv"] > OFFSET_LIMIT_MV:
        found.append(f"offset sigma {result['offset_sigma_mv']:.3f} mV is above {OFFSET_LIMIT_MV} mV")
    if result["bandwidth_ghz"] < BANDWIDTH_LIMIT_GHZ:
        found.append(f"bandwidth {result['bandwidth_ghz']:.2f} GHz is below {BANDWIDTH_LIMIT_GHZ} GHz")
    if result["gain_min"] < GAIN_LIMIT:
        found.append(f"gain {result['gain_min']:.3f} at {result['gain_min_common_v']:.3f} V common mode is below "
                     f"{GAIN_LIMIT}")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Receiver amplifier gain, bandwidth, offset and delay at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS), help="hand-run corner without signoff")
    parser.add_argument("--folder", help="hand-run folder (default build/rx_amp/CORNER)")
    options = parser.parse_args(arguments)
    setting = corners.from_environment("rx_amp", options.corner, folder=options.folder)
    print(f"rx_amp: corner {setting.name}, VDD {setting.vdd:g} V, folder {setting.folder}", flush=True)
    try:
        result = measure(setting, setting.folder)
    except SimulationError as error:
        print(f"rx_amp: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"rx_amp: gain {result['gain']:.3f} ({result['gain_db']:.2f} dB), {result['bandwidth_ghz']:.1f} GHz, "
          f"offset sigma {result['offset_sigma_mv']:.3f} mV over {result['devices']} devices", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    found = misses(result)
    for miss in found:
        print(f"rx_amp: FAIL: {miss}", flush=True)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
