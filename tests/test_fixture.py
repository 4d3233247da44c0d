from pathlib import Path
import shutil

import pytest

from bulrush import fixture

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def read_case(name):
    return (CASES / name).read_text()


def test_known_delays_keep_their_edges():
    rise, fall = fixture.parse_delays(read_case("fixture_delay_ok.log"))
    assert rise == pytest.approx(20e-12, rel=1e-6)
    assert fall == pytest.approx(30e-12, rel=1e-6)
    assert fixture.mean_delay(read_case("fixture_delay_ok.log")) == pytest.approx(25e-12, rel=1e-6)


@pytest.mark.parametrize(
    "case",
    [
        "fixture_delay_failed.log",
        "fixture_delay_garbled.log",
        "fixture_delay_aborted.log",
        "fixture_delay_negative.log",
    ],
)
def test_bad_log_raises(case):
    with pytest.raises(fixture.FixtureError):
        fixture.parse_delays(read_case(case))


def test_empty_log_raises():
    with pytest.raises(fixture.FixtureError):
        fixture.parse_delays("")


def test_missing_netlist_raises(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(fixture.FixtureError):
        fixture.receiver_delay(header, tmp_path / "absent.sp", tmp_path / "run")


def test_receiver_delay_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.sp"
    header.write_text(
        ".include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"
    )
    netlists = [ROOT / "spice" / "dram" / "dram_dqs_rx.sp", ROOT / "spice" / "bq_slicer.sp"]

    # run the real receiver at tt
    print("running the strobe receiver at tt")
    delay = fixture.receiver_delay(header, netlists, tmp_path / "run")
    assert 15e-12 < delay < 30e-12
    rise, fall = fixture.parse_delays((tmp_path / "run" / "dqs_rx_delay.log").read_text())
    assert abs(rise - fall) < 5e-12
