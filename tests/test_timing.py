"""Logic timing and ZQ window headers"""

from pathlib import Path

import pytest

from bulrush import timing

CASES = Path(__file__).parent / "cases"


def test_known_timing_values():
    values = timing.logic_timing(CASES / "timing_known.svh")
    print("known timing:", values)
    assert values == {"TRIM_STEP_CLOCKS": 17, "CAL_CLOCKS": 300, "STABLE_CLOCKS": 3, "SETTLE_CLOCKS": 1001,
                      "ZQ_STEP_CLOCKS": 5, "TRIM_WATCHDOG_CLOCKS": 250, "SETTLE_WATCHDOG_CLOCKS": 1100,
                      "ZQ_WATCHDOG_CLOCKS": 190}


@pytest.mark.parametrize("case, message", [
    ("timing_missing.svh", "lacks ZQ_STEP_CLOCKS"),
    ("timing_duplicate.svh", "STABLE_CLOCKS given twice"),
    ("timing_garbled.svh", "garbled line"),
    ("timing_no_semicolon.svh", "garbled line"),
    ("timing_zero.svh", "ZQ_STEP_CLOCKS = 0"),
    ("timing_absent.svh", "no header"),
])
def test_bad_timing_header_is_refused(case, message):
    print("refusing", case)
    with pytest.raises(timing.TimingError, match=message):
        timing.logic_timing(CASES / case)


def test_known_window():
    assert timing.zq_window(CASES / "window_known.svh") == {"ZQ_CODE_MIN": 23, "ZQ_CODE_MAX": 39}


@pytest.mark.parametrize("case, message", [
    ("window_reversed.svh", "not an ordered pair"),
    ("window_wide.svh", "not an ordered pair"),
    ("window_garbled.svh", "garbled line"),
    ("timing_known.svh", "lacks ZQ_CODE_MIN, ZQ_CODE_MAX"),
    ("window_absent.svh", "no header"),
])
def test_bad_window_header_is_refused(case, message):
    print("refusing", case)
    with pytest.raises(timing.TimingError, match=message):
        timing.zq_window(CASES / case)


def test_project_timing_fits_its_watchdogs():
    # A trim decision takes TRIM_STEP_CLOCKS plus the stable samples, and a ZQ decision adds
    # the zq_clk pulse and the synchroniser; each search must end before its watchdog.
    values = timing.logic_timing()
    print("project timing:", values)
    trim_search = 6 * (values["TRIM_STEP_CLOCKS"] + values["STABLE_CLOCKS"])
    zq_searches = 12 * (values["ZQ_STEP_CLOCKS"] + 4 + values["STABLE_CLOCKS"])
    assert trim_search < values["TRIM_WATCHDOG_CLOCKS"] < values["CAL_CLOCKS"]
    assert values["SETTLE_CLOCKS"] < values["SETTLE_WATCHDOG_CLOCKS"]
    assert zq_searches < values["ZQ_WATCHDOG_CLOCKS"]


def test_project_window_reads():
    window = timing.zq_window()
    print("project window:", window)
    assert set(window) == {"ZQ_CODE_MIN", "ZQ_CODE_MAX"}
