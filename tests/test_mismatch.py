"""Mismatch bench tests"""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from bulrush import corner, mismatch
from bulrush.mismatch import MismatchError

CASES = Path(__file__).parent / "cases"
SIGMA_V = 26e-3


class Constant:
    """A stand-in generator that draws the same value every time."""

    def __init__(self, value):
        self.value = value

    def standard_normal(self):
        return self.value


class Listed:
    """A stand-in generator that draws the given values in turn."""

    def __init__(self, values):
        self.values = iter(values)

    def standard_normal(self):
        return next(self.values)


def cells():
    return (CASES / "mismatch_cells.sp").read_text()


def amplifier():
    return (corner.ROOT / "spice/bq_rx_amp.sp").read_text()


def bias():
    return (CASES / "mismatch_bias.sp").read_text()


def drawn_offsets(text):
    """delvtrand of every transistor line, by subcircuit and device."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
        match = re.search(r"delvtrand=(\S+)", line)
        if match:
            found[f"{current}.{words[0].lower()}"] = float(match[1])
    return found


def test_each_instance_gets_its_own_definition():
    print("drawing the replica's two slice groups")
    text, draws = mismatch.seed_cells(cells(), bias(), 1)
    found = mismatch.definitions(text)
    assert {"bq_replica_xpullup", "bq_replica_xpulldown"} <= set(found)
    assert [child for _, _, child, _ in mismatch.instances(found["bq_replica"])] == ["bq_replica_xpullup",
                                                                                      "bq_replica_xpulldown"]
    offsets = drawn_offsets(text)
    assert offsets["bq_replica_xpullup.npu"] != offsets["bq_replica_xpulldown.npu"]

    # The shared slice stays nominal for the other users, and the regulator is not drawn
    assert "delvtrand" not in " ".join(found["bq_slice"].body)
    assert "delvtrand" not in " ".join(found["bq_vpdreg"].body)

    # One definition a drawn block
    assert len(re.findall(r"(?im)^\.subckt bq_opamp\b", text)) == 1
    assert len(re.findall(r"(?im)^\.subckt bq_zqcmp\b", text)) == 1
    assert [draw.path for draw in draws] == [
        "bq_replica.xpullup.npu", "bq_replica.xpullup.npd", "bq_replica.xpulldown.npu", "bq_replica.xpulldown.npd",
        "bq_opamp.nin_p", "bq_opamp.nin_m", "bq_opamp.nsource", "bq_zqcmp.nin_p", "bq_zqcmp.nin_n"]


def test_sigma_follows_fins_and_group_count():
    print("sigma of each device against nfin x m")
    text, draws = mismatch.seed_cells(cells(), bias(), 1)
    sigma = {draw.path: draw.sigma_v for draw in draws}
    assert sigma["bq_replica.xpullup.npu"] == pytest.approx(SIGMA_V / math.sqrt(17 * 4))
    assert sigma["bq_replica.xpulldown.npd"] == pytest.approx(SIGMA_V / math.sqrt(20 * 9))
    assert sigma["bq_opamp.nin_p"] == pytest.approx(SIGMA_V / math.sqrt(32))
    assert sigma["bq_opamp.nsource"] == pytest.approx(SIGMA_V / math.sqrt(4 * 6))


def test_written_value_is_the_draw():
    print("a constant draw of +1 writes exactly one sigma")
    found = mismatch.definitions(cells())
    draws = []
    lines = mismatch.sample(found, "bq_replica", "bq_replica", {}, Constant(1.0), "bq_replica", draws)
    offsets = drawn_offsets("\n".join(lines))
    assert offsets["bq_replica_xpullup.npu"] == pytest.approx(SIGMA_V / math.sqrt(68), rel=1e-6)
    assert offsets["bq_replica_xpulldown.npd"] == pytest.approx(SIGMA_V / math.sqrt(180), rel=1e-6)
    lines = mismatch.sample(found, "bq_replica", "bq_replica", {}, Constant(-2.0), "bq_replica", [])
    assert drawn_offsets("\n".join(lines))["bq_replica_xpullup.npu"] == pytest.approx(-2 * SIGMA_V / math.sqrt(68),
                                                                                       rel=1e-6)


def test_same_seed_same_draw_other_seed_other_draw():
    print("seed 3 twice, then seed 4")
    first, _ = mismatch.seed_cells(cells(), bias(), 3)
    again, _ = mismatch.seed_cells(cells(), bias(), 3)
    other, _ = mismatch.seed_cells(cells(), bias(), 4)
    assert first == again
    assert drawn_offsets(first).keys() == drawn_offsets(other).keys()
    assert all(drawn_offsets(first)[key] != drawn_offsets(other)[key] for key in drawn_offsets(first))


def test_driver_draw_scales_with_its_group():
    print("driver groups at codes 20 and 30")
    low, low_draws = mismatch.driver_cells(cells(), 5, 20)
    high, high_draws = mismatch.driver_cells(cells(), 5, 30)
    assert {"bq_slice_main", "bq_slice_off"} <= set(mismatch.definitions(high))
    for at_low, at_high in zip(low_draws, high_draws):
        assert at_low.delvtrand_v / at_low.sigma_v == pytest.approx(at_high.delvtrand_v / at_high.sigma_v)
    main = {draw.path: draw for draw in high_draws}
    assert main["driver.main.npu"].sigma_v == pytest.approx(SIGMA_V / math.sqrt(17 * 30))
    assert main["driver.off.npu"].sigma_v == pytest.approx(SIGMA_V / math.sqrt(17 * 18))
    with pytest.raises(MismatchError):
        mismatch.driver_cells(cells(), 5, 48)


def test_earlier_draws_stay_as_they_were():
    print("draws of seeds 1 to 20 against those kept from before the amplifier stream")
    kept = {}
    for line in (CASES / "mismatch_seed_draws.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        seed, path, value = line.split()
        kept.setdefault(int(seed), []).append((path, float(value)))
    assert sorted(kept) == list(range(1, 21))
    for seed, expected in kept.items():
        _, draws = mismatch.seed_cells(cells(), bias(), seed)
        _, driver = mismatch.driver_cells(cells(), seed, 30)
        assert [(draw.path, draw.delvtrand_v) for draw in draws + driver] == expected


def test_amplifier_stream_is_the_fourth_child():
    print("the first three streams against a spawn of three, and the amplifiers' own")
    for seed in (1, 20):
        three = np.random.default_rng(seed).spawn(3)
        four = mismatch.streams(seed)
        assert len(four) == 4
        for before, after in zip(three, four):
            assert np.array_equal(before.standard_normal(8), after.standard_normal(8))
        last = np.random.default_rng(seed).spawn(4)[3].standard_normal(4)
        _, draws = mismatch.amplifier_cells(amplifier(), seed)
        assert [draw.delvtrand_v / draw.sigma_v for draw in draws[:4]] == pytest.approx(last, rel=1e-12)


def test_eight_amplifiers_each_drawn():
    print("eight amplifier copies of seed 2")
    text, draws = mismatch.amplifier_cells(cells() + amplifier(), 2)
    found = mismatch.definitions(text)
    assert sorted(found) == [f"bq_rx_amp_dq{pin}" for pin in range(8)]
    assert len(draws) == 32
    sigma = {draw.path: draw.sigma_v for draw in draws}
    assert sigma["rx_amp.dq5.nin_n"] == pytest.approx(SIGMA_V / math.sqrt(720))
    assert sigma["rx_amp.dq0.ntail"] == pytest.approx(SIGMA_V / math.sqrt(40))
    offsets = drawn_offsets(text)
    pairs = [offsets[f"bq_rx_amp_dq{pin}.nin_p"] for pin in range(8)]
    assert len(set(pairs)) == 8
    again, _ = mismatch.amplifier_cells(cells() + amplifier(), 2)
    assert again == text
    with pytest.raises(MismatchError, match="bq_rx_amp"):
        mismatch.amplifier_cells(cells(), 2)


@pytest.mark.parametrize("order", [1, -1])
def test_vref_error_is_half_the_spread(order):
    print(f"VREF error of known offsets, order {order}")
    offsets = [1.5, -0.5, 3.0, -2.0, 0.0, 0.25, 1.0, -1.0][::order]
    errors, worst = mismatch.vref_errors(offsets)
    assert worst == pytest.approx(2.5)
    assert errors == pytest.approx([value - 0.5 for value in offsets])
    assert mismatch.vref_errors([4.0, 4.0])[1] == pytest.approx(0.0)
    assert mismatch.vref_errors([0.0, -3.0][::order])[1] == pytest.approx(1.5)


@pytest.mark.parametrize("offsets", [[], [1.0, math.nan], [1.0, "x"], None, [1.0, math.inf]])
def test_garbled_offsets_fail(offsets):
    print(f"VREF error of {offsets!r}")
    with pytest.raises(MismatchError):
        mismatch.vref_errors(offsets)


def test_amplifier_log():
    print("reading an amplifier log")
    found = mismatch.parse_amplifiers((CASES / "mismatch_rx_amp_ok.log").read_text())
    assert found == pytest.approx([-1.21081, 1.64848, -1.04597, 1.89951, -0.756256, -0.287342, 1.05333, 0.438097])


@pytest.mark.parametrize("name", ["mismatch_rx_amp_missing.log", "mismatch_rx_amp_repeated.log",
                                  "mismatch_rx_amp_garbled.log", "mismatch_rx_amp_unfinished.log",
                                  "mismatch_rx_amp_outside.log"])
def test_bad_amplifier_log_fails(name):
    print(f"reading {name}")
    with pytest.raises(MismatchError):
        mismatch.parse_amplifiers((CASES / name).read_text())


def test_eye_height():
    print("reading the eye height of a read table")
    assert mismatch.eye_height_mv(CASES / "mismatch_read_table_ok.json") == pytest.approx(120.0)


@pytest.mark.parametrize("name", ["mismatch_read_table_absent.json", "mismatch_read_table_no_height.json",
                                  "mismatch_read_table_negative.json", "mismatch_read_table_truncated.json"])
def test_bad_read_table_fails(name):
    print(f"reading {name}")
    with pytest.raises(MismatchError, match="read model table"):
        mismatch.eye_height_mv(CASES / name)


def test_amplifier_offsets_follow_their_draws(tmp_path, monkeypatch):
    print("offsets of eight amplifiers in ngspice, each input device of DQk shifted by a known amount")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    # Shift the pad-side device of DQ0 to DQ3 and the VREF-side device of DQ4 to DQ7, by 1 to 4 sigma
    values = []
    for pin in range(8):
        step = float(pin % 4 + 1)
        values += [0.0, 0.0, step, 0.0] if pin < 4 else [0.0, 0.0, 0.0, step]
    monkeypatch.setattr(mismatch, "streams", lambda seed: [None, None, None, Listed(values)])
    setting = corner.from_environment("mismatch_test", "tt", cells=["spice/bq_rx_amp.sp", "spice/bq_slicer.sp"],
                                      folder=tmp_path)
    found = mismatch.seed_amplifiers(setting, tmp_path, 1, setting.netlist)
    sigma = SIGMA_V / math.sqrt(720)

    # A lower threshold on the pad side balances at a lower pad voltage
    expected = [-(pin % 4 + 1) * sigma * 1e3 if pin < 4 else (pin % 4 + 1) * sigma * 1e3 for pin in range(8)]
    print("offsets", [f"{value:+.3f}" for value in found["offsets_mv"]], "mV")
    assert found["offsets_mv"] == pytest.approx(expected, abs=0.03)
    assert found["cpu_s"] > 0


@pytest.mark.parametrize("name", ["mismatch_bad_nodes.sp", "mismatch_bad_nfin.sp", "mismatch_bad_m.sp",
                                  "mismatch_bad_mosfet.sp"])
def test_unreadable_transistor_fails(name):
    print(f"drawing {name}")
    with pytest.raises(MismatchError):
        mismatch.seed_cells(cells().replace(".subckt bq_zqcmp", ".subckt old_zqcmp") + (CASES / name).read_text(),
                            bias(), 1)


def test_missing_or_twice_drawn_block_fails():
    print("a netlist without the comparator, and a device drawn twice")
    with pytest.raises(MismatchError, match="bq_zqcmp"):
        mismatch.seed_cells(cells().replace("bq_zqcmp", "other_block"), bias(), 1)
    drawn, _ = mismatch.seed_cells(cells(), bias(), 1)
    with pytest.raises(MismatchError, match="delvtrand"):
        mismatch.seed_cells(drawn, bias(), 1)
    with pytest.raises(MismatchError, match="more than once"):
        mismatch.seed_cells(cells(), bias().replace("Xvpdreg gate vpd vdd vss bq_vpdreg",
                                                    "Xsecond half mid gate vdd vss bq_opamp"), 1)


def test_mismatch_figure_divides_by_the_pull_up():
    print("mismatch of 50 and 53 ohm both ways")
    assert mismatch.mismatch_pct(50.0, 53.0) == pytest.approx(6.0)
    assert mismatch.mismatch_pct(53.0, 50.0) == pytest.approx(300 / 53)
    with pytest.raises(MismatchError):
        mismatch.mismatch_pct(50.0, -1.0)


def result(seed, untrimmed, trimmed, r_pu, r_pd, rx_offset=1.0, rx_vref_error=0.5):
    return {"seed": seed, "untrimmed_pct": untrimmed, "trimmed_pct": trimmed,
            "trimmed": {"r_pu_ohm": r_pu, "r_pd_ohm": r_pd}, "rx_offset_mv": rx_offset,
            "rx_vref_error_mv": rx_vref_error}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_either_order(order):
    print(f"worst of two seeds, order {order}")
    results = [result(1, 7.0, 0.5, 48.0, 52.5, 3.1, 1.2), result(2, 2.0, 1.5, 53.0, 49.0, 2.4, 2.2)][::order]
    figures = mismatch.figures(results)
    assert figures == {"untrimmed_pct": 7.0, "trimmed_pct": 1.5, "r_pu_ohm": 53.0, "r_pd_ohm": 52.5,
                       "rx_offset_worst_mv": 3.1, "rx_vref_error_worst_mv": 2.2}
    assert mismatch.furthest([47.0, 52.0][::order]) == 47.0
    with pytest.raises(MismatchError):
        mismatch.furthest([])


@pytest.mark.parametrize("crossing, code, out_of_range", [(9.5, 9, False), (-9.5, -9, False), (0.5, 0, False),
                                                          (30.5, 30, False), (40, 31, True), (-40, -31, True)])
def test_search_follows_the_logic(crossing, code, out_of_range):
    print(f"trim search against an offset crossing at code {crossing}")
    senses = []

    # Sense is high while the trimmed offset is below zero, below the crossing code
    for step in range(6):
        _, _, codes = mismatch.search_trim(senses + [0] * (6 - len(senses)))
        senses.append(int(codes[step] < crossing))
    assert mismatch.search_trim(senses)[:2] == (code, out_of_range)


def test_trim_log():
    print("reading a trim search log")
    found = mismatch.parse_trim((CASES / "mismatch_trim_ok.log").read_text())
    assert found == {"code": -9, "out_of_range": False, "senses": [0, 1, 0, 1, 1, 0]}
    found = mismatch.parse_trim((CASES / "mismatch_trim_range.log").read_text())
    assert found["code"] == 31 and found["out_of_range"]


@pytest.mark.parametrize("name", ["mismatch_trim_missing.log", "mismatch_trim_garbled.log",
                                  "mismatch_trim_wrong_code.log", "mismatch_trim_unfinished.log"])
def test_bad_trim_log_fails(name):
    print(f"reading {name}")
    with pytest.raises(MismatchError):
        mismatch.parse_trim((CASES / name).read_text())


def test_offset_and_driver_logs():
    print("reading the op-amp and driver logs")
    assert mismatch.parse_offset((CASES / "mismatch_opamp_ok.log").read_text()) == pytest.approx(11.522)
    rows = mismatch.parse_driver((CASES / "mismatch_driver_ok.log").read_text())
    assert rows["untrimmed"]["r_pd_ohm"] == pytest.approx(53.5391)
    assert rows["trimmed"]["r_pd_ohm"] == pytest.approx(50.5219)
    assert rows["trimmed"]["vpd_v"] == pytest.approx(0.475812)


@pytest.mark.parametrize("name", ["mismatch_opamp_garbled.log", "mismatch_opamp_missing.log"])
def test_bad_offset_log_fails(name):
    print(f"reading {name}")
    with pytest.raises(MismatchError):
        mismatch.parse_offset((CASES / name).read_text())


@pytest.mark.parametrize("name", ["mismatch_driver_missing.log", "mismatch_driver_garbled.log",
                                  "mismatch_driver_negative.log"])
def test_bad_driver_log_fails(name):
    print(f"reading {name}")
    with pytest.raises(MismatchError):
        mismatch.parse_driver((CASES / name).read_text())


def test_drawn_threshold_reaches_the_device(tmp_path):
    print("threshold of a drawn transistor against its nominal copy in ngspice")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / "mismatch_shift_cells.sp").read_text()
    found = mismatch.definitions(text)
    drawn = mismatch.sample(found, "shift", "shift_drawn", {"m": 2.0}, Constant(1.0), "shift", [])
    setting = corner.from_environment("mismatch_test", "tt", cells=[], folder=tmp_path)
    setting.netlist.write_text(text + "\n" + "\n".join(drawn) + "\n")
    log = mismatch.run_deck(setting, tmp_path / "shift", "Threshold shift", CASES / "mismatch_shift.sp")
    values = corner.measures(log, ["vt_nominal", "vt_drawn"])
    assert values["vt_nominal"] < 0.6

    # BSIM-CMG subtracts delvtrand from the threshold, so a positive draw lowers it
    assert values["vt_drawn"] - values["vt_nominal"] == pytest.approx(-SIGMA_V / 2, abs=0.5e-3)


@pytest.mark.parametrize("text, value", [("17", 17.0), ("20n", 20e-9), ("4meg", 4e6), ("{max(m,1e-3)}", 4.0),
                                         ("{ 48 - m }", 44.0), ("{2*m+1}", 9.0), ("0.5k", 500.0)])
def test_values(text, value):
    print(f"evaluating {text}")
    assert mismatch.evaluate(text, {"m": 4.0}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{count}", "{m +}", "{__import__('os')}", "17x"])
def test_unreadable_value_fails(text):
    print(f"evaluating {text}")
    with pytest.raises(MismatchError):
        mismatch.evaluate(text, {"m": 4.0})



# Runs side by side, with stand-ins for the decks and the logic

def stand_in_bench(monkeypatch, tmp_path, broken_seed=None, broken_table=False):
    from bulrush import dc

    def table_run():
        if broken_table:
            raise corner.SimulationError("ngspice failed on model_opamp_run.sp (exit 1): Timestep too small")
        return "log"

    def seed_run(name):
        def run(setting, folder, seed, netlist):
            if seed == broken_seed and name == "trim":
                raise corner.SimulationError("ngspice failed on mismatch_trim_run.sp (exit 1): Timestep too small")
            return {"code": 0, "out_of_range": False, "offset_mv": 0.1 * seed, "offset_swapped_mv": 0.0,
                    "min_input_mv": 0.06, "offsets_mv": [0.2 * seed, -0.1, 0.0, 0.3, 0.1, -0.2, 0.05, 0.0],
                    "cpu_s": 1.0}
        return run

    for name in mismatch.SEED_RUNS:
        monkeypatch.setitem(mismatch.SEED_RUNS, name, seed_run(name))
    monkeypatch.setattr(mismatch, "flatten", lambda path: "")
    monkeypatch.setattr(mismatch, "seed_netlist", lambda folder, cells, bias, seed: (folder / "cells.spice", 176))
    monkeypatch.setattr(dc, "table_calls", lambda setting, folder: [(table_run,), (table_run,)])
    monkeypatch.setattr(dc, "collect", lambda setting, folder, found: {"found": found})
    monkeypatch.setattr(mismatch, "zq_codes", lambda tables, fronts, setting, folder:
                        ({front["seed"]: 30 for front in fronts}, {}))
    monkeypatch.setattr(mismatch, "driver", lambda setting, folder, cells, front:
                        {**front, "cpu": {**front["cpu"], "driver": 1.0}})
    return corner.Corner("tt", 0.7, 25, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_failing_seed_run_is_that_seed_failure(tmp_path, monkeypatch):
    setting = stand_in_bench(monkeypatch, tmp_path, broken_seed=2)
    results, failures = mismatch.run(setting, tmp_path / "run", seeds=range(1, 4), workers=2)
    assert [result["seed"] for result in results] == [1, 3]
    assert [result["opamp_offset_mv"] for result in results] == pytest.approx([0.1, 0.3])
    assert [result["rx_offset_mv"] for result in results] == pytest.approx([0.3, 0.6])
    assert [result["rx_vref_error_mv"] for result in results] == pytest.approx([0.25, 0.4])
    assert set(results[0]["cpu"]) == {"comparator", "trim", "op-amp", "rx_amp", "driver"}
    assert list(failures) == [2] and "trim" in failures[2] and "Timestep too small" in failures[2]


def test_failing_table_run_reaches_the_caller(tmp_path, monkeypatch):
    setting = stand_in_bench(monkeypatch, tmp_path, broken_table=True)
    with pytest.raises(corner.SimulationError, match="model_opamp_run.sp.*Timestep too small"):
        mismatch.run(setting, tmp_path / "run", seeds=range(1, 4), workers=2)
