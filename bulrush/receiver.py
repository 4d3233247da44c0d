"""Receiver blocks' limits at one corner"""

import numpy as np

from bulrush import dc, rx_amp, rx_delay, slicer, vref


class ReceiverError(RuntimeError):
    pass


def table_checks(levels, delays, vdd):
    """Figures and missed limits of the strobe delay line and the VREF generator from their tables."""
    try:
        rise, fall = np.asarray(delays["rise"], dtype=float), np.asarray(delays["fall"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ReceiverError(f"the strobe delay table is garbled: {error}") from None
    if rise.shape != fall.shape or rise.shape != (rx_delay.CODES,):
        raise ReceiverError(f"the strobe delay table holds {rise.shape} rising and {fall.shape} falling delays, "
                            f"not {rx_delay.CODES} of each")
    try:
        line = rx_delay.table_figures(rise, fall)
        generator = vref.table_figures(levels, vdd)
    except (rx_delay.DelayError, vref.MeasureError) as error:
        raise ReceiverError(str(error)) from None
    line["range_limit_ps"] = rx_delay.range_limit_ps()
    figures = {
        "delay_monotonic": int(line["monotonic"]),
        "delay_step_max_ps": line["step_max_ps"],
        "delay_range_ps": line["range_ps"],
        "delay_range_limit_ps": line["range_limit_ps"],
        "vref_ratio_min": generator["ratio_min"],
        "vref_ratio_max": generator["ratio_max"],
        "vref_step_max_mv": generator["step_max_mv"],
        "vref_monotonic": generator["monotonic"],
    }
    missed = [f"strobe delay: {text}" for text in rx_delay.failures(line)]
    missed += [f"VREF generator: {text}" for text in vref.misses(generator, vdd)]
    return figures, missed


def bench_checks(amplifier, slicers):
    """Figures and missed limits of the amplifier and slicer benches."""
    try:
        figures = {
            "amp_offset_sigma_mv": amplifier["offset_sigma_mv"],
            "amp_gain_min": amplifier["gain_min"],
            "amp_bandwidth_ghz": amplifier["bandwidth_ghz"],
            "slicer_clock_to_q_ps": slicers["clock_to_q_ps"],
            "slicer_amp_clock_to_q_ps": slicers["amp_clock_to_q_ps"],
        }
        missed = [f"amplifier: {text}" for text in rx_amp.misses(amplifier)]
        missed += [f"slicer: {text}" for text in slicer.misses(slicers)]
    except (KeyError, TypeError) as error:
        raise ReceiverError(f"a block bench result lacks {error}") from None
    return figures, missed


def checks(setting, folder, levels, delays):
    """The amplifier and slicer benches side by side, then every receiver block's limits at this corner.

    The delay line and the VREF generator are judged on the tables that the read model measured.
    """
    amplifier, slicers = dc.side_by_side([
        (dc.timed, "read: amplifier bench", rx_amp.measure, setting, folder / "rx_amp"),
        (dc.timed, "read: slicer bench", slicer.measure, setting, folder / "slicer"),
    ])
    figures, missed = bench_checks(amplifier, slicers)
    tables, table_missed = table_checks(levels, delays, setting.vdd)
    figures.update(tables)
    return figures, missed + table_missed
