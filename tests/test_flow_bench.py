"""Known answers for the flow bench's report reading."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_route_metrics_take_the_final_count_not_an_iteration():
    found = bench.metrics(CASES / "flow_route_metrics.json", bench.ROUTE_METRICS)
    assert found == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1,
                     "detailedroute__antenna__violating__pins": 0}


@pytest.mark.parametrize("case", ["flow_route_metrics_missing.json", "flow_route_metrics_garbled.json",
                                  "no_such_report.json"])
def test_a_missing_or_garbled_metric_file_fails(case):
    with pytest.raises(bench.ReportError):
        bench.metrics(CASES / case, bench.ROUTE_METRICS)


def test_slack_keeps_setup_and_hold_apart():
    assert bench.slack(CASES / "flow_slack_slow.log", "slow") == (2.4843, 0.9144)
    # hold first in the file, and negative
    assert bench.slack(CASES / "flow_slack_hold_worse.log", "fast") == (4.2298, -0.015)


def test_worst_is_the_smaller_in_both_orders():
    assert bench.worst((2.4843, 0.9144)) == 0.9144
    assert bench.worst((0.9144, 2.4843)) == 0.9144
    assert bench.worst((4.2298, -0.015)) == -0.015


def test_a_log_of_the_other_corner_fails():
    with pytest.raises(bench.ReportError):
        bench.slack(CASES / "flow_slack_slow.log", "fast")


@pytest.mark.parametrize("case", ["flow_slack_no_hold.log", "flow_slack_twice.log", "flow_slack_garbled.log",
                                  "no_such_log.log"])
def test_a_missing_repeated_or_garbled_slack_fails(case):
    with pytest.raises(bench.ReportError):
        bench.slack(CASES / case, "slow")
