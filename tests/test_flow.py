import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_METRICS = (CASES / "flow_route.json").read_text()
CORNER_REPORT = (CASES / "flow_corner_slow.rpt").read_text()
CORNER_SDC = (CASES / "flow_corner.sdc").read_text()


# route violations

def test_route_violations_takes_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG, ROUTE_METRICS, "") == 0


def test_route_violations_counts_a_dirty_route():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    metrics = ROUTE_METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 3')
    assert flow.route_violations(log, metrics, "violation type: Short\n") == 3


def test_route_violations_needs_the_metrics_to_agree():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    with pytest.raises(FlowError):
        flow.route_violations(log, ROUTE_METRICS, "violation type: Short\n")


def test_route_violations_needs_the_drc_report_to_agree():
    with pytest.raises(FlowError):
        flow.route_violations(ROUTE_LOG, ROUTE_METRICS, "violation type: Short\n")


@pytest.mark.parametrize("log, metrics", [
    (ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = O."), ROUTE_METRICS),
    (ROUTE_LOG.replace("[INFO DRT-0199]", "[INFO DRT-0999]"), ROUTE_METRICS),
    (ROUTE_LOG, ROUTE_METRICS.replace('"detailedroute__route__drc_errors":', '"drc":')),
    (ROUTE_LOG, ROUTE_METRICS[:40]),
])
def test_route_violations_garbled_fails(log, metrics):
    with pytest.raises(FlowError):
        flow.route_violations(log, metrics, "")


# derate

def test_derate_known_answer():
    assert flow.derate_pct(CORNER_SDC) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side_in_both_orders():
    early = CORNER_SDC.replace("-early 0.9500", "-early 0.9700")
    assert flow.derate_pct(early) == pytest.approx(3.0)
    late = CORNER_SDC.replace("-late 1.0500", "-late 1.0200")
    assert flow.derate_pct(late) == pytest.approx(2.0)
    wide = CORNER_SDC.replace("-early 0.9500", "-early 0.9000").replace("-late 1.0500", "-late 1.1000")
    assert flow.derate_pct(wide) == pytest.approx(10.0)


def test_derate_on_cells_alone_leaves_nets_at_zero():
    sdc = CORNER_SDC.replace("-early 0.9500", "-cell_delay -early 0.9500").replace("-late 1.0500", "-cell_delay -late 1.0500")
    assert flow.derate_pct(sdc) == pytest.approx(0.0)
    sdc += "set_timing_derate -net_delay -early 0.9600\nset_timing_derate -net_delay -late 1.0400\n"
    assert flow.derate_pct(sdc) == pytest.approx(4.0)


def test_derate_later_line_overrides_and_a_late_speedup_is_negative():
    sdc = CORNER_SDC + "set_timing_derate -late -clock 0.9800\n"
    assert flow.derate_pct(sdc) == pytest.approx(-2.0)


def test_derate_missing_is_zero():
    assert flow.derate_pct("create_clock -name clk -period 31.2500 [get_ports {in_vec[0]}]\n") == 0


@pytest.mark.parametrize("line", [
    "set_timing_derate -late 1,05",
    "set_timing_derate -late",
    "set_timing_derate -late 1.05 [get_cells u1]",
    "set_timing_derate -slow 1.05",
])
def test_derate_garbled_fails(line):
    with pytest.raises(FlowError):
        flow.derate_pct(CORNER_SDC + line + "\n")


# slack

def test_worst_slack_known_answer_is_the_hold_slack():
    assert flow.worst_slack(CORNER_REPORT, "slow") == pytest.approx(0.4070)


def test_worst_slack_takes_the_smaller_in_both_orders():
    report = CORNER_REPORT.replace("worst slack max 0.9445", "worst slack max 0.2000")
    assert flow.worst_slack(report, "slow") == pytest.approx(0.2000)
    report = CORNER_REPORT.replace("worst slack min 0.4070", "worst slack min -0.0500")
    assert flow.worst_slack(report, "slow") == pytest.approx(-0.0500)


def test_worst_slack_needs_its_own_corner():
    with pytest.raises(FlowError):
        flow.worst_slack(CORNER_REPORT, "fast")


def test_worst_slack_needs_parasitics_on_every_driven_net():
    report = CORNER_REPORT.replace("Found 2 unannotated drivers.\n clkload0/X\n",
                                   "Found 2 unannotated drivers.\n output31/X\n")
    with pytest.raises(FlowError):
        flow.worst_slack(report, "slow")
    report = CORNER_REPORT.replace("Found 0 partially", "Found 1 partially")
    with pytest.raises(FlowError):
        flow.worst_slack(report, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.9445", "worst slack max 0.94.45"),
    ("worst slack min 0.4070", "worst slack min INF"),
    ("worst slack min 0.4070\n", ""),
    ("Found 2 unannotated drivers.", "Found 3 unannotated drivers."),
    ("Found 0 partially unannotated drivers.\n", ""),
])
def test_worst_slack_garbled_fails(old, new):
    with pytest.raises(FlowError):
        flow.worst_slack(CORNER_REPORT.replace(old, new), "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "6_finish.rpt")
