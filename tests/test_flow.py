import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

GOOD = """\
opened state1/_0_/A
opened state1/_0_/B_N
begin disabled
state1/_0_ A Y constraint
state1/_0_ B_N Y constraint
end disabled
slack slow max 17.99
slack slow min 0.54
slack fast max 19.02
slack fast min 0.21
[INFO ANT-0002] Found 0 net violations.
"""


def test_final_timing_reads_a_good_report():
    opened, cut, slack, antenna = flow.final_timing(GOOD)
    assert opened == ["state1/_0_/A", "state1/_0_/B_N"]
    assert cut == ["state1/_0_ A -> Y", "state1/_0_ B_N -> Y"]
    assert slack["fast", "min"] == pytest.approx(0.21)
    assert antenna == 0


def test_worst_slack_in_either_order():
    assert flow.worst_slack({("slow", "max"): 3.0, ("slow", "min"): -0.5}, "slow") == -0.5
    assert flow.worst_slack({("slow", "max"): -0.5, ("slow", "min"): 3.0}, "slow") == -0.5


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("state1/_0_ B_N Y constraint", "_07_ B_N Y loop"),
    lambda text: text.replace("begin disabled\n", ""),
    lambda text: text.replace("opened state1/_0_/A\nopened state1/_0_/B_N\n", ""),
    lambda text: text.replace("slack fast min 0.21\n", ""),
    lambda text: text.replace("slack slow max 17.99", "slack slow max 1e+30"),
    lambda text: text.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    lambda text: text + "Warning: There are 2 unconstrained endpoints.\n",
])
def test_final_timing_fails_on_a_loop_or_a_missing_part(edit):
    with pytest.raises(flow.FlowError):
        flow.final_timing(edit(GOOD))


def test_route_drc_counts_and_cross_checks(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n  bbox\nviolation type: Cut spacing\n")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    assert flow.route_drc(reports, logs) == 2
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow.FlowError):
        flow.route_drc(reports, logs)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowError):
        flow.route_drc(reports, logs)
