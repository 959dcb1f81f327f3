import json

import pytest

from hyalinecharge import flow_bench
from hyalinecharge.flow_bench import FlowError

SLACK = """\
[INFO ORD-0030] Using 1 thread(s).
setup_slack_slow_ns = 7.813902634992299
hold_slack_slow_ns = 0.3656414718937597
setup_slack_fast_ns = 9.07424294722477
hold_slack_fast_ns = 0.12496087851506334
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
final_antenna_nets = 0
"""

ROUTE = {"detailedroute__route__drc_errors": 0,
         "detailedroute__antenna__violating__nets": 0}

REPORT = {"finish__design__instance__count__stdcell": 1073,
          "finish__design__instance__area__stdcell": 16111.9,
          "finish__design__core__area": 26138.2,
          "finish__design__instance__utilization__stdcell": 0.61641}

VIOLATION = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 40.1, 22.3 ) - ( 40.3, 22.5 ) on Layer Metal2
"""


def work_folder(tmp_path, route=ROUTE, report=REPORT, drc=""):
    paths = flow_bench.folders(tmp_path)
    for folder in paths.values():
        folder.mkdir(parents=True)
    (paths["logs"] / "5_2_route.json").write_text(json.dumps(route))
    (paths["logs"] / "6_report.json").write_text(json.dumps(report))
    (paths["reports"] / "5_route_drc.rpt").write_text(drc)
    return tmp_path


def as_dict(lines):
    return dict(line.split(" = ") for line in lines)


def test_figures_of_a_clean_run(tmp_path):
    figures = as_dict(flow_bench.figures(work_folder(tmp_path), SLACK))
    assert figures["setup_slack_ns"] == "7.8139"
    assert figures["hold_slack_ns"] == "0.1250"
    assert figures["violations"] == "0"
    assert figures["cells"] == "1073"
    assert figures["utilisation_pct"] == "61.6"


def test_violations_add_up(tmp_path):
    route = {"detailedroute__route__drc_errors": 1,
             "detailedroute__antenna__violating__nets": 2}
    slack = SLACK.replace("Found 0 net", "Found 3 net").replace("nets = 0", "nets = 3")
    figures = as_dict(flow_bench.figures(work_folder(tmp_path, route=route, drc=VIOLATION), slack))
    assert figures["violations"] == "4"


@pytest.mark.parametrize("line, message", [
    ("hold_slack_fast_ns = 0.12496087851506334", "no hold_slack_fast_ns"),
    ("final_antenna_nets = 0", "no final_antenna_nets"),
])
def test_missing_figure_fails(line, message):
    with pytest.raises(FlowError, match=message):
        flow_bench.parse_slack(SLACK.replace(line + "\n", ""))


@pytest.mark.parametrize("value", ["INF", "1e+30", "-1e30", "nan", "0.1ns", ""])
def test_slack_that_is_not_a_time_fails(value):
    text = SLACK.replace("= 7.813902634992299", f"= {value}")
    with pytest.raises(FlowError):
        flow_bench.parse_slack(text)


def test_antenna_result_against_its_report():
    with pytest.raises(FlowError, match="disagree"):
        flow_bench.parse_slack(SLACK.replace("nets = 0", "nets = 2"))
    with pytest.raises(FlowError, match="disagree"):
        flow_bench.parse_slack(SLACK.replace("[INFO ANT-0002] Found 0 net violations.\n", ""))


@pytest.mark.parametrize("route", [
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": -1},
    {"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": True, "detailedroute__antenna__violating__nets": 0},
])
def test_bad_route_metrics_fail(route):
    with pytest.raises(FlowError, match="not a count"):
        flow_bench.route_violations(route, "")


def test_drc_report_must_agree_with_the_count():
    with pytest.raises(FlowError, match="counted none"):
        flow_bench.route_violations(ROUTE, VIOLATION)
    errors = dict(ROUTE, detailedroute__route__drc_errors=3)
    with pytest.raises(FlowError, match="does not list"):
        flow_bench.route_violations(errors, "")


def test_missing_reports_fail(tmp_path):
    work = work_folder(tmp_path)
    (flow_bench.folders(work)["reports"] / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowError, match="5_route_drc.rpt"):
        flow_bench.figures(work, SLACK)
    (flow_bench.folders(work)["logs"] / "5_2_route.json").write_text("{")
    with pytest.raises(FlowError, match="cannot read"):
        flow_bench.figures(work, SLACK)


def test_missing_size_fails(tmp_path):
    report = dict(REPORT)
    del report["finish__design__core__area"]
    with pytest.raises(FlowError, match="finish__design__core__area"):
        flow_bench.figures(work_folder(tmp_path, report=report), SLACK)


def test_no_flow_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_bench.main(["--work", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "FLOW_HOME" in err


def test_work_inside_flow_home_is_refused(tmp_path):
    with pytest.raises(FlowError, match="inside FLOW_HOME"):
        flow_bench.run_flow(tmp_path / "work", tmp_path)
