"""Whole-lane transistor run"""

import argparse
import re
import subprocess
import sys

import numpy as np

from bulrush import corner as corners
from bulrush import fixture, measure
from bulrush.corner import ROOT, SimulationError

UI = 78.125e-12
SETTLE = 8e-9
COMPARED_BITS = 280
TAIL = 1.5e-9

# Codes set by hand until the logic finds them on the model.
# ZQ code 30 is the pull-up count that gives 50 ohm at typical in the driver bench.
# Post-cursor weight 3 gives 20 log10(30/24) = 1.9 dB, a light setting for the 8 dB channel
# until the model chooses the weight.
# Trim code 0 is the untrimmed op-amp, whose offset is zero without mismatch.
ZQ_CODE = 30
POST_WEIGHT = 3
TRIM_CODE = 0

PARENTS = ["spice/bq_dq_tx.sp", "spice/bq_bias.sp", "spice/dram/dram_end.sp", "channel/ch8db.sp",
           "bench/lane_source.sp"]
RTL = ["rtl/bq_wordclk.sv", "rtl/bq_ser16to8.sv", "bench/lane_words.sv"]

SAVED = ["v(dram_dq)", "v(dram_st)", "v(dram_sc)", "v(xdram.dq_late)", "v(q_rise)", "v(q_fall)", "v(vpd)",
         "i(vq_dq)", "i(vd_dq)", "i(vp_dq)", "i(vp_st)", "i(vp_sc)", "i(vp_7)", "i(vd_bias)", "i(vq_bias)"]


def trim_levels(code):
    """Trim bits as supply nets, sign and magnitude: trim0 to trim4 the size, trim5 set for negative."""
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} is outside -31 to 31")
    bits = abs(code) | (32 if code < 0 else 0)
    return " ".join("vdd_bias" if bits >> index & 1 else "0" for index in range(6))


def clock_buffers(pin, supply, phases):
    """Two-inverter buffers from the lane's clocks to one pin's clock inputs."""
    sources = ["ck", "ckb", *phases.split()]
    targets = [f"{name}_{pin}" for name in ("ck", "ckb", "pa", "pb", "pc", "pd")]
    return "\n".join(f"xclk_{target} {source} {target} {supply} 0 tb_buf2 fins=12"
                     for source, target in zip(sources, targets))


def deck_text(setting, tdelay, tstop, zq_code, post_weight, trim_code, bias_nodes):
    initial = "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted(bias_nodes.items()))
    includes = "\n".join(f".include {ROOT / path}" for path in PARENTS)
    return f"""* bulrush-dq lane at {setting.name}
.include {setting.header}
.include {setting.netlist}
{includes}
.param wscale=1

* Supplies, one DQ on its own sources
vvdd vdd 0 {{vdd}}
vvddq vddq 0 {{vdd}}
vd_dq vdd_dq 0 {{vdd}}
vq_dq vddq_dq 0 {{vdd}}
vd_bias vdd_bias 0 {{vdd}}
vq_bias vddq_bias 0 {{vdd}}

* VPD senses, rail to each load
vp_dq vpd vpd_dq 0
vp_st vpd vpd_st 0
vp_sc vpd vpd_sc 0
vp_7 vpd vpd_7 0

* Clocks, phases and serialised bytes
xsource p0 p45 p90 p135 p180 p225 p270 p315 ck ckb
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 st0 st1 st2 st3 st4 st5 st6 st7 sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7
+ vdd 0 tb_lane_source

* Clock buffers of each pin, on the pin's own supply, so the pin's clock load is in its energy
{clock_buffers("dq", "vdd_dq", "p0 p90 p180 p270")}
{clock_buffers("st", "vdd", "p45 p135 p225 p315")}
{clock_buffers("sc", "vdd", "p45 p135 p225 p315")}

* Pins under test
xdq dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 ck_dq ckb_dq pa_dq pb_dq pc_dq pd_dq pad_dq dm_dq dp_dq vdd_dq vddq_dq vpd_dq 0 bq_dq_tx n={zq_code} w={post_weight}
xst st0 st1 st2 st3 st4 st5 st6 st7 ck_st ckb_st pa_st pb_st pc_st pd_st pad_st dm_st dp_st vdd vddq vpd_st 0 bq_dq_tx n={zq_code} w={post_weight}
xsc sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 ck_sc ckb_sc pa_sc pb_sc pc_sc pd_sc pad_sc dm_sc dp_sc vdd vddq vpd_sc 0 bq_dq_tx n={zq_code} w={post_weight}

* Other seven DQs, one pin's predriver and slice groups seven times over on the DQ's data
* Each group carries its multiple itself, because ngspice drops an outer m on OSDI devices.
xbuf7m dm_dq dm_7 vdd 0 tb_buf2 fins=24
xbuf7p dp_dq dp_7 vdd 0 tb_buf2 fins=24
xpre7_main dm_7 dp_7 0 vdd pug7_main pdg7_main vdd vpd_7 0 bq_predrv m={7 * (zq_code - post_weight)}
xpre7_post dm_7 dp_7 vdd vdd pug7_post pdg7_post vdd vpd_7 0 bq_predrv m={7 * post_weight}
xpre7_off dm_7 dp_7 0 0 pug7_off pdg7_off vdd vpd_7 0 bq_predrv m={7 * (48 - zq_code)}
xsl7_main pug7_main pdg7_main pad_7 vddq 0 bq_slice m={7 * (zq_code - post_weight)}
xsl7_post pug7_post pdg7_post pad_7 vddq 0 bq_slice m={7 * post_weight}
xsl7_off pug7_off pdg7_off pad_7 vddq 0 bq_slice m={7 * (48 - zq_code)}
cpad7 pad_7 0 1.4p
rterm7 pad_7 vddq {{50/7}}

* Shared bias, trim by hand
iref ibias 0 10u
xbias vddq_bias {trim_levels(trim_code)} 0 ibias vpd mid sense vdd_bias 0 bq_bias

* Channels
xch_dq pad_dq dram_dq ch8db
xch_st pad_st dram_st ch8db
xch_sc pad_sc dram_sc ch8db

* DRAM end
vref vref_source 0 {{0.75*vdd}}
rref vref_source vref 100
cref vref 0 100f
xdram dram_dq dram_st dram_sc vref q_rise q_fall vdd vddq 0 dram_end tdelay={tdelay}

* Start the bias at its own operating point and every other node at zero, because the
* serialiser's dynamic nodes have no DC solution while the clocks stand still.
{initial}
* Merge breakpoints closer than 10 fs, because the sources, bridges and delayed T-line edges
* otherwise meet within rounding and the step collapses to 1e-24 s.
.option minbreak=1e-14
.tran 1p {tstop} 0 1p uic
.save {" ".join(SAVED)}
.control
set wr_singlescale
set wr_vecnames
run
* Resample on the 1 ps grid, because a collapsed step prints equal times.
linearize {" ".join(SAVED)}
wrdata lane.dat {" ".join(SAVED)}
.endc
.end
"""


def bias_deck(setting, trim_code):
    return f"""* bulrush-dq bias operating point at {setting.name}
.include {setting.header}
.include {setting.netlist}
.include {ROOT / "spice/bq_bias.sp"}
.param wscale=1
vd_bias vdd_bias 0 {{vdd}}
vq_bias vddq_bias 0 {{vdd}}
iref ibias 0 10u
xbias vddq_bias {trim_levels(trim_code)} 0 ibias vpd mid sense vdd_bias 0 bq_bias
.control
op
print all
.endc
.end
"""


def bias_operating_point(setting, folder, trim_code):
    """Node voltages of the bias alone at its DC operating point, for the lane's initial conditions."""
    deck = folder / "bias_op.sp"
    deck.write_text(bias_deck(setting, trim_code))
    log = corners.run(deck, folder)
    found = {name: float(value) for name, value in
             re.findall(r"(?m)^([a-z_][\w.]*) = ([-+0-9.eE]+)$", log)
             if not name.startswith("n.") and name not in ("vdd_bias", "vddq_bias")}
    if not {"vpd", "mid", "xbias.gate"} <= set(found):
        raise SimulationError("the bias operating point lacks vpd, mid or the pass gate")
    return found


def compile_rtl(folder):
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "lane_words.vvp"),
                           *(str(ROOT / path) for path in RTL)], capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:400]}")


def slicer_decisions(time, strobe, q_rise, q_fall, tdelay, vdd, settle=SETTLE):
    """Strobe crossings after settling, each with a UI of waveform either side, and the slicer bit read
    one UI after that crossing reached the slicer: q_rise on rising crossings, q_fall on falling ones."""
    edges = sorted([(instant, q_rise) for instant in measure.crossings(time, strobe, 0.0, +1)]
                   + [(instant, q_fall) for instant in measure.crossings(time, strobe, 0.0, -1)], key=lambda edge: edge[0])
    edges = [(instant, output) for instant, output in edges if settle <= instant < time[-1] - 2 * UI - tdelay]
    if len(edges) < 2:
        raise measure.MeasureError("the strobe has fewer than two crossings after settling")
    centres = np.array([instant for instant, _ in edges])
    bits = np.array([np.interp(instant + tdelay + UI, time, output) > vdd / 2 for instant, output in edges],
                    dtype=np.uint8)
    return centres, bits


def lane(setting, zq_code=ZQ_CODE, post_weight=POST_WEIGHT, trim_code=TRIM_CODE, plot=None):
    folder = setting.folder

    print(f"lane: corner {setting.name}, n = {zq_code}, w = {post_weight}, trim = {trim_code}", flush=True)
    tdelay = fixture.receiver_delay(setting.header, setting.netlist, folder)
    print(f"lane: strobe receiver delay {tdelay * 1e12:.1f} ps", flush=True)

    bias_nodes = bias_operating_point(setting, folder, trim_code)
    print(f"lane: bias operating point, VPD {bias_nodes['vpd']:.4f} V, mid {bias_nodes['mid']:.4f} V", flush=True)

    compile_rtl(folder)
    tstop = SETTLE + (COMPARED_BITS + 4) * UI + tdelay + TAIL
    deck = folder / "lane.sp"
    deck.write_text(deck_text(setting, tdelay, tstop, zq_code, post_weight, trim_code, bias_nodes))
    print(f"lane: transient to {tstop * 1e9:.2f} ns", flush=True)
    corners.run(deck, folder)

    waves = measure.read_waveforms(folder / "lane.dat", SAVED)
    time = waves["time"]
    if time[-1] < tstop * 0.999:
        raise SimulationError(f"transient ended at {time[-1] * 1e9:.3f} ns of {tstop * 1e9:.3f} ns")

    # Strobe crossings at the DRAM pins and the slicer decisions on them
    window = time >= SETTLE
    centres, received = slicer_decisions(time, waves["v(dram_st)"] - waves["v(dram_sc)"], waves["v(q_rise)"],
                                         waves["v(q_fall)"], tdelay, setting.vdd)
    pattern = measure.prbs7(127)
    result = measure.compare(pattern, received)
    print(f"lane: {result.bits} bits compared, {result.errors} errors, pattern shift {result.shift}", flush=True)

    # Far-end eye at the DRAM pin, classified by the bits sent
    sent = pattern[(np.arange(len(centres)) + result.shift) % len(pattern)]
    vref = 0.75 * setting.vdd
    pin = measure.eye(time, waves["v(dram_dq)"], centres, UI, vref, bits=sent)
    late = measure.eye(time, waves["v(xdram.dq_late)"], centres + tdelay, UI, vref, bits=sent)
    fixture_error = abs(late.height_v - pin.height_v) / max(abs(pin.height_v), 1e-6) * 100

    # Energy of one DQ over the compared bits, currents as ngspice signs them
    t_start, t_stop = centres[0], centres[0] + result.bits * UI
    vdd = setting.vdd
    vpd_loads = waves["i(vp_dq)"] + waves["i(vp_st)"] + waves["i(vp_sc)"] + waves["i(vp_7)"]
    bias_supplies = waves["i(vd_bias)"] + waves["i(vq_bias)"]
    terms = {
        "driver": (vdd, waves["i(vq_dq)"]),
        "termination": (vdd, -(vdd - waves["v(dram_dq)"]) / 50.0),
        "muxes and predrivers": (vdd, waves["i(vd_dq)"]),
        "VPD": (vdd, -waves["i(vp_dq)"]),
        "bias tenth": (vdd, (bias_supplies + vpd_loads) / 10.0),
    }
    energy = measure.energy_per_bit(time, list(terms.values()), t_start, t_stop, result.bits)
    shares = ", ".join(f"{name} {measure.energy_per_bit(time, [term], t_start, t_stop, result.bits) * 1e12:.3f}"
                       for name, term in terms.items())
    print(f"lane: energy in pJ/bit: {shares}", flush=True)
    vpd = waves["v(vpd)"][window]
    ripple = float(vpd.max() - vpd.min())

    if plot:
        plot_eye(time, waves["v(dram_dq)"], centres, vref, setting.name, plot)

    figures = {
        "errors": result.errors,
        "bits": result.bits,
        "eye_height_mv": pin.height_v * 1e3,
        "eye_width_ui": pin.width_ui,
        "energy_pj_per_bit": energy * 1e12,
        "vpd_ripple_mv": ripple * 1e3,
        "vpd_v": float(vpd.mean()),
        "receiver_delay_ps": tdelay * 1e12,
        "fixture_height_error_pct": fixture_error,
    }
    return figures


def plot_eye(time, volts, centres, vref, name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for centre in centres[1:-1]:
        chosen = (time >= centre - UI) & (time <= centre + UI)
        axes.plot((time[chosen] - centre) / UI, volts[chosen], color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axhline(vref, color="tab:red", linewidth=0.8)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from strobe crossing (UI)")
    axes.set_ylabel("DRAM pin (V)")
    axes.set_title(f"Far-end eye, 8 dB channel, {name} (schematic)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Run the whole lane on transistors at one corner")
    parser.add_argument("--corner", default="tt", help="corner for a hand run outside signoff")
    parser.add_argument("--plot", help="write the far-end eye to this PNG")
    arguments = parser.parse_args()
    setting = corners.from_environment("lane", arguments.corner)
    try:
        figures = lane(setting, plot=arguments.plot or setting.folder / "eye.png")
    except (SimulationError, measure.MeasureError, fixture.FixtureError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
