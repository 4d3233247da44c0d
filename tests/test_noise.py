"""Slicer noise bench tests"""

from pathlib import Path

import numpy as np
import pytest

from bulrush import noise
from bulrush.measure import MeasureError
from bulrush.noise import Fit, NoiseError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 0.7
BAD = (NoiseError, MeasureError)


def known_decisions():
    """Inputs and decisions of noise_counts_known.txt: offset 0.4 mV, sigma 2.0 mV, 400 decisions a level."""
    rows = np.loadtxt(CASES / "noise_counts_known.txt", ndmin=2)
    inputs = np.repeat(rows[:, 0] * 1e-3, rows[:, 2].astype(int))
    decisions = np.concatenate([np.r_[np.ones(int(ones)), np.zeros(int(total - ones))]
                                for ones, total in rows[:, 1:]])
    return inputs, decisions


# Fit

def test_fit_known_gaussian():
    print("fitting 5200 decisions drawn with sigma 2.0 mV and offset 0.4 mV")
    found = noise.fit(*known_decisions())
    assert found.sigma_v == pytest.approx(2.0e-3, rel=0.05)
    assert found.offset_v == pytest.approx(0.4e-3, abs=0.15e-3)
    assert 0.02e-3 < found.sigma_error_v < 0.1e-3
    assert found.decisions == 5200


def test_fit_mirrored_input_moves_the_offset_only():
    print("mirroring input and decisions")
    inputs, decisions = known_decisions()
    straight = noise.fit(inputs, decisions)
    mirrored = noise.fit(-inputs, 1 - decisions)
    assert mirrored.sigma_v == pytest.approx(straight.sigma_v, rel=1e-6)
    assert mirrored.offset_v == pytest.approx(-straight.offset_v, abs=1e-9)


def test_fit_scales_with_the_input():
    print("doubling the inputs doubles sigma")
    inputs, decisions = known_decisions()
    assert noise.fit(2 * inputs, decisions).sigma_v == pytest.approx(2 * noise.fit(inputs, decisions).sigma_v,
                                                                       rel=1e-6)


def test_fit_refuses_a_swapped_sign():
    print("fitting with the input's sign swapped")
    inputs, decisions = known_decisions()
    with pytest.raises(NoiseError, match="swapped"):
        noise.fit(-inputs, decisions)
    with pytest.raises(NoiseError, match="swapped"):
        noise.fit(inputs, 1 - decisions)


@pytest.mark.parametrize("change", ["separated", "all_ones", "short", "nan", "not_binary", "lengths"])
def test_fit_refuses_unusable_decisions(change):
    print(f"fitting {change} decisions")
    inputs = np.repeat(np.arange(-6, 7) * 1e-3, 10)
    decisions = (inputs > 0).astype(int)
    if change == "all_ones":
        decisions[:] = 1
    elif change == "short":
        inputs, decisions = inputs[:5], decisions[:5]
    elif change == "nan":
        inputs = inputs.copy()
        inputs[3] = np.nan
    elif change == "not_binary":
        decisions = decisions * 2
    elif change == "lengths":
        decisions = decisions[:-1]
    with pytest.raises(NoiseError):
        noise.fit(inputs, decisions)


def test_sweep_check():
    print("checking the sweep against the fitted sigma")
    noise.check_sweep(Fit(0.2e-3, 2.0e-3, 0.2e-3, 351), 1.4e-3)
    with pytest.raises(NoiseError, match="reaches"):
        noise.check_sweep(Fit(0.2e-3, 4.5e-3, 0.2e-3, 351), 1.4e-3)
    with pytest.raises(NoiseError, match="reaches"):
        noise.check_sweep(Fit(5.0e-3, 2.0e-3, 0.2e-3, 351), 1.4e-3)
    with pytest.raises(NoiseError, match="reaches"):
        noise.check_sweep(Fit(-5.0e-3, 2.0e-3, 0.2e-3, 351), 1.4e-3)
    with pytest.raises(NoiseError, match="coarser"):
        noise.check_sweep(Fit(0.0, 1.0e-3, 0.2e-3, 351), 1.4e-3)


# Decisions from the waveform

def test_read_decisions_known_waveform():
    # Levels 7 to 12 decide one, level 6 goes 1 0 1 1 0 1 and level 5 0 0 0 1 0 0, the first cycle uncounted
    print("reading six cycles of thirteen slicers")
    inputs, decisions = noise.read_decisions(CASES / "noise_waveform_ok.dat", VDD, cycles=6)
    assert inputs.size == decisions.size == 13 * 5
    levels = inputs.reshape(13, 5)
    assert np.allclose(levels[:, 0], (np.arange(13) - 6) * 1e-3, atol=1e-12)
    counts = decisions.reshape(13, 5).sum(axis=1)
    assert list(counts) == [0] * 5 + [1, 3] + [5] * 6


@pytest.mark.parametrize("name", ["truncated", "garbled", "between", "no_level", "missing"])
def test_read_decisions_refuses_bad_waveforms(name):
    print(f"reading the {name} waveform")
    with pytest.raises(BAD):
        noise.read_decisions(CASES / f"noise_waveform_{name}.dat", VDD, cycles=6)


def test_read_decisions_refuses_the_wrong_count():
    print("asking for more cycles than the run holds")
    with pytest.raises(NoiseError, match="finished cycles"):
        noise.read_decisions(CASES / "noise_waveform_ok.dat", VDD, cycles=7)


# Pair density

def test_pair_figures_known_spectrum():
    # 9 nV/rtHz white with a flicker term of 2.8e-10 V^2 / f
    print("white and flicker noise of a known spectrum")
    frequency = np.logspace(3, 12, 91)
    density = np.sqrt(81e-18 + 2.8e-10 / frequency)
    white, flicker = noise.pair_figures(frequency, density)
    assert white == pytest.approx(81e-18, rel=1e-3)
    assert flicker == pytest.approx(np.sqrt(2.8e-10 * np.log(1e6)), rel=0.02)


def test_pair_figures_refuse_a_sloped_band():
    frequency = np.logspace(3, 12, 91)
    with pytest.raises(NoiseError, match="changes"):
        noise.pair_figures(frequency, 9e-9 * (frequency / 1e10) ** 0.1)


def test_read_density_of_a_run():
    print("reading the pair table of a tt run")
    frequency, density = noise.read_density(CASES / "noise_pair_ok.dat")
    white, _ = noise.pair_figures(frequency, density)
    assert np.sqrt(white) == pytest.approx(9.18e-9, rel=0.01)


@pytest.mark.parametrize("name", ["garbled", "short", "no_header", "missing"])
def test_read_density_refuses_bad_tables(name):
    print(f"reading the {name} pair table")
    with pytest.raises(NoiseError):
        noise.read_density(CASES / f"noise_pair_{name}.dat")


# Logs and cell

def test_transient_log_checks():
    print("checking the transient log")
    log = (CASES / "noise_run_ok.log").read_text()
    density, stop = 8.42716275e-17, 3.789e-9
    assert noise.check_transient(log, density, stop) * 1e12 == pytest.approx(11.09, abs=0.01)
    with pytest.raises(NoiseError, match="drew"):
        noise.check_transient(log, 2 * density, stop)
    with pytest.raises(NoiseError, match="ended"):
        noise.check_transient(log, density, 2 * stop)
    for name in ("unfinished", "failed"):
        with pytest.raises(NoiseError):
            noise.check_transient((CASES / f"noise_run_{name}.log").read_text(), density, stop)


def test_pair_sizes_of_the_cell():
    print("reading the pair from the slicer cell")
    text = (ROOT / "spice/bq_slicer.sp").read_text()
    sizes = noise.pair_sizes(text)
    assert (sizes.fins, sizes.length, sizes.tail_fins, sizes.tail_length) == (16, "20n", 16, "20n")
    unmatched = text.replace("Nin_n node_n inn tail vss nmos_lvt l=20n nfin=16",
                             "Nin_n node_n inn tail vss nmos_lvt l=20n nfin=17")
    swapped = text.replace("Nin_p node_p inp tail", "Nin_p node_p inn tail")
    doubled = text.replace("Nin_p node_p inp tail vss nmos_lvt l=20n nfin=16 m={max(m,1e-3)}",
                           "Nin_p node_p inp tail vss nmos_lvt l=20n nfin=16 m={2*max(m,1e-3)}")
    for bad in (unmatched, swapped, doubled, text.replace("bq_slicer", "other_slicer"), text.replace("Ntail", "* Ntail")):
        assert bad != text
        with pytest.raises(NoiseError):
            noise.pair_sizes(bad)
