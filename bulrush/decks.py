"""Deck helpers"""

import re

from bulrush import corner as corners
from bulrush.corner import ROOT, SimulationError

BIAS_DECK = ROOT / "bench" / "lane_bias.sp"
CHANNELS = {"8db": ROOT / "channel/ch8db.sp", "3db": ROOT / "channel/ch3db.sp"}


def trim_bits(code):
    """Trim bits trim0 to trim5, sign and magnitude: trim0 to trim4 the size, trim5 set for negative."""
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} is outside -31 to 31")
    bits = abs(code) | (32 if code < 0 else 0)
    return [bits >> index & 1 for index in range(6)]


def trim_levels(code):
    """Trim bits as supply nets, for decks that tie them to vdd_bias or ground."""
    return " ".join("vdd_bias" if bit else "0" for bit in trim_bits(code))


def trim_parameters(code):
    return {f"trim_b{index}": bit for index, bit in enumerate(trim_bits(code))}


def front_file(setting, title, parameters, body, initial=None, before_body=()):
    """The few lines in front of a body deck: models, cells, parameters, initial conditions and any
    lines that the body needs defined, such as its channel."""
    lines = [title, f".include {setting.header}", f".include {setting.netlist}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    if initial:
        lines.append(f".include {initial}")
    lines += [*before_body, f".include {body}", ".end"]
    return "\n".join(lines) + "\n"


def bias_operating_point(setting, folder, trim_code):
    """Node voltages of the bias alone at its DC operating point, for the initial conditions of larger decks."""
    deck = folder / "lane_bias_run.sp"
    parameters = {**corners.wire_scale(setting.header), **trim_parameters(trim_code)}
    deck.write_text(front_file(setting, f"* Bias operating point at {setting.name}", parameters, BIAS_DECK))
    log = corners.run(deck, folder)
    found = {name: float(value) for name, value in
             re.findall(r"(?m)^([a-z_][\w.]*) = ([-+0-9.eE]+)$", log)
             if not name.startswith("n.") and name not in ("vdd_bias", "vddq_bias")}
    if not {"vpd", "mid", "xbias.gate"} <= set(found):
        raise SimulationError("the bias operating point lacks vpd, mid or the pass gate")
    return found


# Channels

def checked_channel(channel):
    if channel not in CHANNELS:
        raise ValueError(f"channel {channel!r} is not one of {', '.join(CHANNELS)}")
    return channel


def channel_shift(channel):
    """Line delay of a channel less the 8 dB channel's."""
    # Import here, because the model imports this module
    from bulrush import model
    return model.line_delay(CHANNELS[checked_channel(channel)]) - model.line_delay(CHANNELS["8db"])


def channel_subcircuit(channel):
    """The front file's lines that give a deck its subcircuit named channel."""
    return "".join(f"{line}\n" for line in (f".include {CHANNELS[checked_channel(channel)]}", ".subckt channel in out",
                                              f"xline in out ch{channel}", ".ends channel"))


def decibels(channel):
    return int(checked_channel(channel).removesuffix("db"))
