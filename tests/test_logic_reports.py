"""Figures of the logic benches and the logic flow."""

import os
import pathlib
import sys
import time

import pytest

from mislope import flow, logic, measure

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Logic testbench and reset test

def test_bench_counts_of_a_failing_run():
    counts = logic.read_counts(case("logic_bench_failing.log"), ["failures", "checks"])
    assert counts == {"failures": 2, "checks": 280}


def test_reset_test_count():
    assert logic.read_counts(case("reset_test.log"), ["unknown_outputs"]) == {"unknown_outputs": 3}


def test_bench_that_stopped_early_fails():
    with pytest.raises(measure.MeasureError, match="missing figure: failures"):
        logic.read_counts(case("logic_bench_truncated.log"), ["failures", "checks"])


@pytest.mark.parametrize("line", ["failures = 2x", "failures = -1", "failures = 2.5",
                                  "failures = nan", "failures ="])
def test_garbled_count_fails(line):
    with pytest.raises(measure.MeasureError):
        logic.read_counts(f"{line}\nchecks = 280\n", ["failures", "checks"])


def test_count_printed_twice_fails():
    with pytest.raises(measure.MeasureError, match="printed 2 times"):
        logic.read_counts("failures = 0\nchecks = 280\nfailures = 3\n", ["failures", "checks"])


def test_failing_tool_raises(tmp_path):
    command = [sys.executable, "-c", "import sys; print('partial'); sys.exit(3)"]
    with pytest.raises(measure.MeasureError, match="exited with 3"):
        logic.run(command, tmp_path / "tool.log", tmp_path)
    assert "partial" in (tmp_path / "tool.log").read_text()


def test_missing_tool_raises(tmp_path):
    with pytest.raises(OSError):
        logic.run(["mislope-no-such-tool"], tmp_path / "tool.log", tmp_path)


# Flow reports

def test_slack_of_each_corner_and_worst():
    each, worst = flow.read_slack(case("flow_slack.rpt"))
    assert each["setup_slack_slow_ns"] == pytest.approx(3.8667)
    assert each["hold_slack_fast_ns"] == pytest.approx(0.1052)
    assert worst == {"setup": pytest.approx(3.8667), "hold": pytest.approx(0.1052)}


def test_worst_slack_in_the_other_corners_keeps_its_sign():
    # Here setup is worst at fast and hold at slow, both negative
    each, worst = flow.read_slack(case("flow_slack_swapped.rpt"))
    assert worst == {"setup": pytest.approx(-0.3), "hold": pytest.approx(-0.04)}


def test_garbled_slack_fails():
    with pytest.raises(measure.MeasureError):
        flow.read_slack(case("flow_slack_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(measure.MeasureError, match="fast"):
        flow.read_slack(case("flow_slack_missing_corner.rpt"))


def test_slack_reported_twice_fails():
    text = case("flow_slack.rpt") + "hold_slack_fast_ns = 0.9000\n"
    with pytest.raises(measure.MeasureError, match="2 times"):
        flow.read_slack(text)


def test_route_violations_after_the_last_iteration():
    assert flow.read_route_violations(case("route_metrics.json")) == 0
    assert flow.read_route_violations(case("route_metrics_violations.json")) == 12


@pytest.mark.parametrize("name", ["route_metrics_no_count.json", "route_metrics_truncated.json"])
def test_unreadable_route_metrics_fail(name):
    with pytest.raises(measure.MeasureError):
        flow.read_route_violations(case(name))


@pytest.mark.parametrize("value", ['"0"', "-1", "true", "null", "1.5"])
def test_route_violations_must_be_a_count(value):
    with pytest.raises(measure.MeasureError):
        flow.read_route_violations(f'{{"detailedroute__route__drc_errors": {value}}}')


def test_stale_or_missing_report_fails(tmp_path):
    report = tmp_path / "mislope_slack.rpt"
    report.write_text(case("flow_slack.rpt"))
    hour_ago = time.time() - 3600
    os.utime(report, (hour_ago, hour_ago))
    with pytest.raises(measure.MeasureError, match="older"):
        flow.read_fresh(report, time.time() - 60)
    with pytest.raises(measure.MeasureError, match="missing"):
        flow.read_fresh(tmp_path / "6_report.json", time.time() - 60)
    assert flow.read_fresh(report, hour_ago - 60).startswith("setup_slack_slow_ns")
