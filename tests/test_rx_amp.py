"""Receiver amplifier bench tests"""

import math
import shutil
from pathlib import Path

import pytest

from bulrush import corner, rx_amp
from bulrush.rx_amp import AmplifierError, Shift

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "spice/bq_rx_amp.sp"


@pytest.fixture
def log():
    return (CASES / "rx_amp_run.log").read_text()


# Bench log

def test_log_known_answer(log):
    print("figures of a synthetic amplifier log")
    result = rx_amp.figures(rx_amp.parse_log(log, tstop=925e-12))
    assert result["gain_db"] == pytest.approx(10.0, abs=1e-4)
    assert result["gain"] == pytest.approx(3.16228)
    assert result["gain_min"] == 2.5 and result["gain_min_common_v"] == 0.7
    assert result["bandwidth_ghz"] == 25 and result["input_capacitance_ff"] == 26
    assert result["output_common_v"] == 0.58 and result["swing_mv"] == 440
    assert result["delay_ps"] == pytest.approx(6.5)
    assert (result["delay_fall_ps"], result["delay_rise_ps"], result["delay_max_ps"]) == (8, 7, 8)


def test_log_worst_in_both_orders(log):
    print("lowest gain and longest delay with the lines swapped")
    swapped = (log.replace("common 0.45 V gain 3 ", "common 0.45 V gain 2.5 ")
               .replace("common 0.7 V gain 2.5 ", "common 0.7 V gain 3 "))
    result = rx_amp.figures(rx_amp.parse_log(swapped))
    assert result["gain_min"] == 2.5 and result["gain_min_common_v"] == 0.45
    swapped = (log.replace("edge 1 delay fall 6 ps rise 7 ps", "edge 1 delay fall 8 ps rise 5 ps", 1)
               .replace("edge 2 delay fall 8 ps rise 5 ps", "edge 2 delay fall 6 ps rise 7 ps"))
    result = rx_amp.figures(rx_amp.parse_log(swapped))
    assert (result["delay_fall_ps"], result["delay_rise_ps"], result["delay_max_ps"]) == (8, 7, 8)
    assert result["delay_ps"] == pytest.approx(6.5)


@pytest.mark.parametrize("change", [
    ("bandwidth_ghz = 25\n", ""),
    ("bandwidth_ghz = 25\n", "bandwidth_ghz = 2x5\n"),
    ("input_capacitance_ff = 26\n", "input_capacitance_ff = 26\ninput_capacitance_ff = 27\n"),
    ("common 0.7 V gain 2.5 swing 330 mV balance -0.0004 mV\n", ""),
    ("common 0.45 V gain 3 ", "common 0.45 V gain nan "),
    ("common 0.45 V", "common 0.75 V"),
    ("edge 2 delay fall 8 ps rise 5 ps\n", ""),
    ("edge 2 delay fall 8 ps", "edge 2 delay fall -8 ps"),
    ("edge 2 delay fall 8 ps", "edge 2 delay fall 80 ps"),
])
def test_log_garbled_or_missing_fails(log, change):
    print(f"log with {change[0].strip()!r} changed")
    assert change[0] in log
    with pytest.raises(AmplifierError):
        rx_amp.figures(rx_amp.parse_log(log.replace(change[0], change[1], 1)))


def test_short_transient_fails(log):
    print("a transient that ended before its stop time")
    with pytest.raises(AmplifierError, match="ended"):
        rx_amp.parse_log(log, tstop=1e-9)
    with pytest.raises(AmplifierError):
        rx_amp.parse_log("")


def test_inverted_gain_fails(log):
    print("an amplifier whose outputs are swapped")
    inverted = log.replace("common 0.525 V gain 3.16228", "common 0.525 V gain -3.16228")
    with pytest.raises(AmplifierError, match="gain"):
        rx_amp.figures(rx_amp.parse_log(inverted))


# Offset

def test_offset_log():
    text = (CASES / "rx_amp_offset.log").read_text()
    assert rx_amp.parse_offset(text) == pytest.approx(-0.968999)
    for bad in ("", text.replace("offset_mv = -0.968999", "offset_mv = -0.96.8"), text + "offset_mv = 1\n"):
        with pytest.raises(AmplifierError):
            rx_amp.parse_offset(bad)


def test_offset_sigma_known_answer():
    print("root-sum-square of three offset changes")
    shifts = [Shift("nin_p", 720, 1, 1e-3), Shift("nin_n", 720, 1, 1e-3), Shift("ntail", 40, 1, 4e-3)]
    sigma, largest, changes = rx_amp.offset_sigma(0.1, {"nin_p": 1.3, "nin_n": -1.5, "ntail": 0.1}, shifts)
    assert sigma == pytest.approx(math.hypot(1.2, 1.6))
    assert largest == "nin_n" and changes["ntail"] == pytest.approx(0)
    sigma, largest, _ = rx_amp.offset_sigma(0.1, {"nin_p": 1.7, "nin_n": -1.1, "ntail": 0.1}, shifts)
    assert sigma == pytest.approx(math.hypot(1.6, 1.2)) and largest == "nin_p"
    with pytest.raises(AmplifierError):
        rx_amp.offset_sigma(0.1, {"nin_p": 1.3}, shifts)
    with pytest.raises(AmplifierError):
        rx_amp.offset_sigma(0.1, {}, [])


def test_shifts_of_the_cell():
    print("threshold sigma of each amplifier transistor")
    text = CELL.read_text()
    shifts = {shift.device: shift for shift in rx_amp.shifts_of(text)}
    assert set(shifts) == {"nbias", "ntail", "nin_p", "nin_n"}
    assert shifts["nin_p"].sigma_v == pytest.approx(26e-3 / math.sqrt(720))
    assert shifts["ntail"].sigma_v == pytest.approx(26e-3 / math.sqrt(40))

    # Shift one device and leave the others
    shifted = rx_amp.shifted_netlist("* cells\n" + text, shifts["nin_n"])
    lines = [line for line in shifted.splitlines() if "delvtrand" in line]
    assert len(lines) == 1 and lines[0].lower().startswith("nin_n ")
    assert f"delvtrand={shifts['nin_n'].sigma_v:.6e}" in lines[0]
    assert shifted.lower().count(".subckt bq_rx_amp ") == 1
    with pytest.raises(AmplifierError):
        rx_amp.shifts_of(text.replace("bq_rx_amp", "other_amp"))
    with pytest.raises(AmplifierError):
        rx_amp.shifts_of(text.replace(" nfin=720", "", 1))


def test_misses():
    result = {"offset_sigma_mv": 1.4, "bandwidth_ghz": 20.0, "gain_min": 2.0, "gain_min_common_v": 0.7}
    assert rx_amp.misses(result) == []
    assert len(rx_amp.misses(dict(result, offset_sigma_mv=1.6))) == 1
    assert len(rx_amp.misses(dict(result, bandwidth_ghz=7.0, gain_min=0.5))) == 2


# Offset runs on the cell at tt

def test_offset_runs_at_tt(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    print("offset runs of the amplifier at tt")
    setting = corner.from_environment("rx_amp", "tt", cells=["spice/bq_rx_amp.sp"], folder=tmp_path)
    nominal, shifted, shifts = rx_amp.run_offsets(setting, tmp_path)
    assert abs(nominal) < 0.01
    sigma, largest, changes = rx_amp.offset_sigma(nominal, shifted, shifts)

    # A threshold shift on a pair device moves the offset by the same amount
    pair_sigma_mv = 26 / math.sqrt(720)
    assert largest in ("nin_p", "nin_n")
    assert abs(changes["nin_p"]) == pytest.approx(pair_sigma_mv, rel=0.02)
    assert changes["nin_p"] * changes["nin_n"] < 0
    assert sigma == pytest.approx(math.sqrt(2) * pair_sigma_mv, rel=0.02)
