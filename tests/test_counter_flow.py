from pathlib import Path

import pytest

from benches.counter_flow import ReportError, parse_slack, parse_violations

CASES = Path(__file__).parent / "cases" / "counter_flow"


def case(name):
    return (CASES / name).read_text()


def test_known_report():
    setup, hold, slacks = parse_slack(case("slack_known.rpt"))
    assert (setup, hold) == (pytest.approx(3.696), pytest.approx(0.236))
    assert slacks["slow"] == {"max": pytest.approx(3.696), "min": pytest.approx(0.838)}
    assert slacks["fast"] == {"max": pytest.approx(4.581), "min": pytest.approx(0.236)}


# setup worse at one corner and hold at the other, both ways round
@pytest.mark.parametrize("name, setup, hold", [
    ("slack_known.rpt", 3.696, 0.236),
    ("slack_fast_setup_slow_hold.rpt", 1.250, -0.031),
])
def test_worse_corner_is_taken(name, setup, hold):
    assert parse_slack(case(name))[:2] == (pytest.approx(setup), pytest.approx(hold))


@pytest.mark.parametrize("name, message", [
    ("slack_missing_corner.rpt", "corner fast"),
    ("slack_missing_hold.rpt", "worst slack min for corner fast"),
    ("slack_garbled.rpt", "0.8.38"),
    ("slack_untimed.rpt", "not finite"),
    ("slack_stray_line.rpt", "cannot read"),
])
def test_unreadable_slack_fails(name, message):
    with pytest.raises(ReportError, match=message):
        parse_slack(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(ReportError):
        parse_slack("")


def test_clean_route():
    assert parse_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_violations_are_counted():
    assert parse_violations(case("drc_two.rpt"), case("route_two.log")) == 2


@pytest.mark.parametrize("drc, log, message", [
    ("drc_clean.rpt", "route_two.log", "lists 0 violations"),
    ("drc_two.rpt", "route_clean.log", "lists 2 violations"),
    ("drc_clean.rpt", "route_unfinished.log", "no violation count"),
])
def test_inconsistent_route_fails(drc, log, message):
    with pytest.raises(ReportError, match=message):
        parse_violations(case(drc), case(log))


def test_garbled_drc_line_fails():
    garbled = case("drc_two.rpt").replace("\tbbox", "bbox", 1)
    with pytest.raises(ReportError, match="cannot read"):
        parse_violations(garbled, case("route_two.log"))
