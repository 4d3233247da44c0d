"""Flow bench parsers"""

from pathlib import Path

import pytest

from bulrush import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def reports(slow="flow_timing_slow.txt", fast="flow_timing_fast.txt"):
    return {"slow": case(slow), "fast": case(fast)}


def test_known_reports_give_the_rows():
    figures = flow.summarise(case("flow_route.log"), case("flow_cts_ok.log"), reports())
    print(figures)
    assert figures == {
        "route_violations": 0,
        "derate_pct": pytest.approx(5.0),
        "word_period_ns": 1.25,
        "ser_period_ns": 0.625,
        "setup_slack_slow_ps": -12.5,
        "hold_slack_slow_ps": 9.9,
        "setup_slack_fast_ps": 250.0,
        "hold_slack_fast_ps": -4.0,
    }


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_either_order(order):
    lines = [("setup_slack_clk_word_ps", -3.0), ("setup_slack_clk_1g6_ps", 7.5)][::order]
    figures = dict(lines, setup_endpoint_clk_word="a/D", setup_endpoint_clk_1g6="b/D", corner="slow")
    print(order, figures)
    assert flow.worst(figures, "setup") == (-3.0, "clk_word", "a/D")


def test_swapped_derate_reads_negative():
    figures = flow.parse_timing(case("flow_timing_swapped.txt"))
    print(flow.derate_pct(figures))
    assert flow.derate_pct(figures) == pytest.approx(-5.0)


def test_derate_takes_the_smaller_side():
    figures = flow.parse_timing(case("flow_timing_slow.txt"))
    figures["derate_net_early_fall"] = 0.98
    assert flow.derate_pct(figures) == pytest.approx(2.0)


def test_route_violations_are_the_last_count():
    assert flow.parse_route_violations(case("flow_route.log")) == 0
    assert flow.parse_route_violations(case("flow_route_left.log")) == 3


@pytest.mark.parametrize("name, message", [
    ("flow_timing_garbled.txt", "garbled value"),
    ("flow_timing_cut.txt", "cut short"),
    ("flow_timing_bad_line.txt", "unparsed line"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_timing(case(name))


def test_missing_hold_section_fails():
    with pytest.raises(flow.FlowError, match="no hold slack"):
        flow.summarise(case("flow_route.log"), case("flow_cts_ok.log"), reports(slow="flow_timing_no_hold.txt"))


def test_register_off_its_tree_fails():
    with pytest.raises(flow.FlowError, match="3 register clock pins of clk_word"):
        flow.summarise(case("flow_route.log"), case("flow_cts_ok.log"), reports(slow="flow_timing_off_tree.txt"))


@pytest.mark.parametrize("name, message", [
    ("flow_cts_skipped.log", "CTS-0041"),
    ("flow_cts_no_tree.log", "skipped clock net clk_word"),
])
def test_skipped_clock_net_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.check_trees(case(name), ["clk_1g6", "clk_word"])


def test_clock_without_a_net_fails():
    with pytest.raises(flow.FlowError, match="no net for clock clk_fast"):
        flow.check_trees(case("flow_cts_ok.log"), ["clk_1g6", "clk_fast"])


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.parse_route_violations(case("flow_route_unfinished.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(tmp_path / "7_timing_slow.txt")


def test_stopped_flow_prints_the_reversed_derate():
    figures = flow.stopped(CASES.joinpath("flow_constraints_reversed.txt").read_text())
    assert figures == {"derate_pct": pytest.approx(-5.0), "word_period_ns": pytest.approx(1.25),
                       "ser_period_ns": pytest.approx(0.625)}


@pytest.mark.parametrize("late, early, expected", [(1.05, 0.97, 3.0), (1.03, 0.95, 3.0), (0.98, 0.95, -2.0)])
def test_stopped_derate_takes_the_smaller_side(late, early, expected):
    text = CASES.joinpath("flow_constraints_reversed.txt").read_text()
    text = text.replace("late_rise = 0.95000", f"late_rise = {late:.5f}").replace("late_fall = 0.95000", f"late_fall = {late:.5f}")
    text = text.replace("early_rise = 1.05000", f"early_rise = {early:.5f}").replace("early_fall = 1.05000", f"early_fall = {early:.5f}")
    assert flow.derate_pct(flow.parse_timing(text), parts=("cell",)) == pytest.approx(expected)


def test_stop_without_a_reversed_derate_fails():
    with pytest.raises(flow.FlowError, match="finds nothing wrong"):
        flow.stopped(CASES.joinpath("flow_constraints_ok.txt").read_text())


@pytest.mark.parametrize("old, new, message", [
    ("end = 1\n", "", "cut short"),
    ("derate_cell_early_fall = 1.05000", "derate_cell_early_fall = 1,05", "garbled"),
    ("period_clk_word_ps = 1250.000\n", "", "no period_clk_word_ps"),
    ("corner = slow", "corner = fast", "not of the slow corner"),
])
def test_bad_constraints_report_fails(old, new, message):
    text = CASES.joinpath("flow_constraints_reversed.txt").read_text().replace(old, new)
    with pytest.raises(flow.FlowError, match=message):
        flow.stopped(text)
