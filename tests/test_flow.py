import json

import pytest

from hyalinecharge import flow_bench
from hyalinecharge.flow_bench import FlowError

SLACK = """\
[INFO ORD-0030] Using 1 thread(s).
constraints begin
constraints end
setup_slack_slow_ns = 7.813902634992299
hold_slack_slow_ns = 0.3656414718937597
setup_slack_fast_ns = 9.07424294722477
hold_slack_fast_ns = 0.12496087851506334
max_slew_violations = 0
max_capacitance_violations = 0
max_fanout_violations = 0
setup_issues = 0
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

UNMATCHED = "[WARNING STA-0366] port 'isolat' not found."

ISSUES = """\
setup issue: Warning: There are 2 unconstrained endpoints.
  valid
  inj
setup issue: Warning: There is 1 output port missing set_output_delay.
  valid
setup_issues = 3
"""

DESIGN_POWER = {"Sequential": {"total": 6.0e-05}, "Clock": {"total": 5.0e-05},
                "Total": {"internal": 1.0e-04, "switching": 2.0e-05, "total": 1.2e-04}}

CELLS = [{"name": "clkbuf_0_clk", "total": 3.0e-05},
         {"name": "clkload3", "total": 2.0e-05},
         {"name": "hold12", "total": 4.0e-06},
         {"name": "input3", "total": 2.0e-06},
         {"name": "output17", "total": 1.0e-06},
         {"name": "place40", "total": 5.0e-07},
         {"name": "window.counts\\[16\\]$_DFFE_PN0P_", "total": 6.25e-05},
         {"name": "_1384_", "total": 0.0}]

SYNTH_POWER = {"Total": {"total": 6.56e-05}}

VIOLATION = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 40.1, 22.3 ) - ( 40.3, 22.5 ) on Layer Metal2
"""


def cells_json(cells):
    """As OpenSTA writes it, with a bus bit's brackets escaped."""
    return json.dumps(cells).replace("\\\\[", "\\[").replace("\\\\]", "\\]")


def work_folder(tmp_path, route=ROUTE, report=REPORT, drc="", cells=CELLS):
    paths = flow_bench.folders(tmp_path)
    for folder in paths.values():
        folder.mkdir(parents=True)
    (paths["logs"] / "5_2_route.json").write_text(json.dumps(route))
    (paths["logs"] / "6_report.json").write_text(json.dumps(report))
    (paths["reports"] / "5_route_drc.rpt").write_text(drc)
    (tmp_path / "power_design.json").write_text(json.dumps(DESIGN_POWER))
    (tmp_path / "power_cells.json").write_text(cells_json(cells))
    (tmp_path / "power_synth.json").write_text(json.dumps(SYNTH_POWER))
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
    assert figures["setup_issues"] == "0"
    assert figures["sdc_warnings"] == "0"
    assert figures["p_routed_mw"] == "0.12"
    assert figures["p_clock_tree_mw"] == "0.05"
    assert figures["p_hold_buffers_mw"] == "0.004"
    assert figures["p_port_buffers_mw"] == "0.003"
    assert figures["p_repair_buffers_mw"] == "0.0005"
    assert figures["p_added_mw"] == "0.0575"
    assert figures["p_synthesised_mw"] == "0.0656"


def test_violations_add_up(tmp_path):
    route = {"detailedroute__route__drc_errors": 1,
             "detailedroute__antenna__violating__nets": 2}
    slack = SLACK.replace("Found 0 net", "Found 3 net").replace("nets = 0", "nets = 3")
    figures = as_dict(flow_bench.figures(work_folder(tmp_path, route=route, drc=VIOLATION), slack))
    assert figures["violations"] == "4"


@pytest.mark.parametrize("name, value", [
    ("max_slew_violations", 5), ("max_capacitance_violations", 7), ("max_fanout_violations", 11),
])
def test_design_rule_violations_add_up(tmp_path, name, value):
    slack = SLACK.replace(f"{name} = 0", f"{name} = {value}")
    figures = as_dict(flow_bench.figures(work_folder(tmp_path), slack))
    assert figures[name] == str(value)
    assert figures["violations"] == str(value)


def test_unconstrained_endpoints_and_unmatched_ports_add_up(tmp_path):
    slack = SLACK.replace("setup_issues = 0\n", ISSUES)
    slack = slack.replace("constraints begin\n", f"constraints begin\n{UNMATCHED}\n{UNMATCHED}\n")
    figures = as_dict(flow_bench.figures(work_folder(tmp_path), slack))
    assert figures["setup_issues"] == "3"
    assert figures["sdc_warnings"] == "2"
    assert figures["violations"] == "5"


def test_warnings_outside_the_constraints_are_not_theirs():
    slack = SLACK.replace("constraints end\n", f"constraints end\n{UNMATCHED}\n")
    assert flow_bench.parse_slack(slack)[2]["sdc_warnings"] == 0


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("constraints begin\n", ""), "constraints being read"),
    (lambda text: text.replace("constraints end\n", ""), "constraints being read"),
    (lambda text: text.replace("constraints begin\nconstraints end\n",
                               "constraints end\nconstraints begin\n"), "other than once"),
    (lambda text: text + "constraints begin\nconstraints end\n", "other than once"),
    (lambda text: text.replace("setup_issues = 0\n", ""), "no setup_issues"),
    (lambda text: text.replace("max_fanout_violations = 0", "max_fanout_violations = 0.5"),
     "not a count"),
    (lambda text: text.replace("max_slew_violations = 0", "max_slew_violations = -2"),
     "not a count"),
    (lambda text: text.replace("setup_issues = 0", "setup_issues = 2"), "2 with 0 issues"),
    (lambda text: text.replace("setup_issues = 0\n", ISSUES.replace("= 3", "= 0")),
     "0 with 2 issues"),
])
def test_garbled_checks_fail(edit, message):
    with pytest.raises(FlowError, match=message):
        flow_bench.parse_slack(edit(SLACK))


def test_power_of_the_added_cells():
    total, groups = flow_bench.added_power(DESIGN_POWER, CELLS)
    assert total == 1.2e-04
    assert groups == {"clock_tree": 5.0e-05, "hold_buffers": 4.0e-06, "port_buffers": 3.0e-06,
                      "repair_buffers": 5.0e-07}


@pytest.mark.parametrize("design, cells, message", [
    ({"Sequential": {"total": 1e-4}}, CELLS, "no total power"),
    ({"Total": {"total": 0.0}}, CELLS, "not a power"),
    ({"Total": {"total": "1.2e-04"}}, CELLS, "not a power"),
    (DESIGN_POWER, [], "no cell"),
    (DESIGN_POWER, CELLS[:-2], "add up to"),
    (DESIGN_POWER, CELLS + [{"name": "hold99"}], "not a cell's power"),
    (DESIGN_POWER, CELLS + [{"name": "hold99", "total": -1e-6}], "hold99 has power"),
])
def test_bad_power_reports_fail(design, cells, message):
    with pytest.raises(FlowError, match=message):
        flow_bench.added_power(design, cells)


@pytest.mark.parametrize("name", ["power_design.json", "power_cells.json", "power_synth.json"])
def test_missing_power_report_fails(tmp_path, name):
    work = work_folder(tmp_path)
    (work / name).unlink()
    with pytest.raises(FlowError, match=f"cannot read .*{name}"):
        flow_bench.figures(work, SLACK)


def test_bus_bit_names_must_be_unescaped(tmp_path):
    path = tmp_path / "cells.json"
    path.write_text(cells_json(CELLS))
    with pytest.raises(FlowError, match="cannot read"):
        flow_bench.read_json(path)
    assert flow_bench.read_json(path, bracketed_names=True)[6]["name"] == \
        "window.counts[16]$_DFFE_PN0P_"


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
