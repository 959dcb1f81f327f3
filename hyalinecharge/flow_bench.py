"""Flow bench: hc_logic through the stock OpenROAD flow on ihp-sg13g2, then its slack at
the slow and fast corners with a 5 % derate, its design rule and constraint checks, and its
power at typical against the synthesised netlist's. The flow's output goes to flow.log,
slack.log and power_synth.log in the run folder ($SIGNOFF_DIR, or --work).
"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SDC = FLOW / "constraint.sdc"
NETLIST = ROOT / "build" / "rtl" / "hc_logic.syn.v"
RTL = [ROOT / "rtl" / name for name in ("hc_sequencer.sv", "hc_window.sv", "hc_logic.sv")]
DESIGN = "hc_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
# OpenSTA gives an infinite slack where nothing is timed
SLACK_BOUND_NS = 1e6
# counts that slack.tcl prints, each added to the violations
CHECK_COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
                "setup_issues")
# Cells that the flow adds to the synthesised logic, by the names it gives them: the clock
# tree's buffers and dummy loads, hold buffers, port buffers and repair buffers
ADDED = {"clock_tree": r"clkbuf_|clkload", "hold_buffers": r"hold\d",
         "port_buffers": r"(input|output)\d", "repair_buffers": r"place\d"}
# the instances' powers add up to the design's within OpenSTA's printed digits
POWER_SUM_TOLERANCE = 0.01


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results", "objects")}


def kit_libs():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lib = kit / "libs.ref" / "sg13g2_stdcell" / "lib"
    lef = kit / "libs.ref" / "sg13g2_stdcell" / "lef"
    libs = {"slow": lib / "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": lib / "sg13g2_stdcell_fast_1p32V_m40C.lib",
            "typical": lib / "sg13g2_stdcell_typ_1p20V_25C.lib",
            "tech_lef": lef / "sg13g2_tech.lef", "cell_lef": lef / "sg13g2_stdcell.lef"}
    for path in libs.values():
        if not path.is_file():
            raise FlowError(f"no {path.suffix[1:]} file at {path}")
    return libs


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    home = Path(home).resolve()
    if not (home / "Makefile").is_file():
        raise FlowError(f"no Makefile in FLOW_HOME {home}")
    return home


def run(command, log, env, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def run_flow(work, home):
    if work == home or home in work.parents:
        raise FlowError(f"work folder {work} lies inside FLOW_HOME")
    # a fresh run every time: make would take results of an older run as up to date
    for folder in folders(work).values():
        if folder.exists():
            shutil.rmtree(folder)
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1",
               "finish"]
    run(command, work / "flow.log", env, work)


def run_slack(work, libs):
    results = folders(work)["results"]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    for name in ("power_design.json", "power_cells.json"):
        if (work / name).exists():
            (work / name).unlink()
    env = dict(os.environ, RESULTS_DIR=str(results), SDC_FILE=str(SDC),
               SLOW_LIB_FILES=str(libs["slow"]), FAST_LIB_FILES=str(libs["fast"]),
               TYP_LIB_FILES=str(libs["typical"]))
    log = work / "slack.log"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "slack.tcl")],
        log, env, work)
    return log.read_text(errors="replace")


def run_power_synth(work, libs):
    """OpenSTA's power of the synthesised netlist that the power bench runs on transistors."""
    if not NETLIST.is_file():
        raise FlowError(f"no {NETLIST}: run make build first")
    if any(source.stat().st_mtime > NETLIST.stat().st_mtime for source in RTL):
        raise FlowError(f"{NETLIST} is older than the RTL: run make build first")
    if (work / "power_synth.json").exists():
        (work / "power_synth.json").unlink()
    env = dict(os.environ, NETLIST=str(NETLIST), SDC_FILE=str(SDC),
               TYP_LIB_FILES=str(libs["typical"]),
               LEF_FILES=f"{libs['tech_lef']} {libs['cell_lef']}")
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "power_synth.tcl")],
        work / "power_synth.log", env, work)


def parse_slack(text):
    """Slack at each corner and the final antenna count from slack.tcl's output."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    slack = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            name = f"{check}_slack_{corner}_ns"
            if name not in figures:
                raise FlowError(f"no {name} in the timing output")
            try:
                value = float(figures[name])
            except ValueError:
                raise FlowError(f"{name} is not a number: {figures[name]!r}") from None
            if not math.isfinite(value) or abs(value) >= SLACK_BOUND_NS:
                raise FlowError(f"{name} = {figures[name]}: no path is timed")
            slack[name] = value
    if "final_antenna_nets" not in figures:
        raise FlowError("no final_antenna_nets in the timing output")
    antenna = count(figures["final_antenna_nets"], "final_antenna_nets")
    reported = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", text)
    if not reported or int(reported[-1]) != antenna:
        raise FlowError("the final antenna check's report and its result disagree")
    checks = {}
    for name in CHECK_COUNTS:
        if name not in figures:
            raise FlowError(f"no {name} in the timing output")
        checks[name] = count(figures[name], name)
    listed = len(re.findall(r"^setup issue: ", text, re.M))
    if (checks["setup_issues"] == 0) != (listed == 0):
        raise FlowError(f"setup_issues = {checks['setup_issues']} with {listed} issues listed")
    checks["sdc_warnings"] = sdc_warnings(text)
    return slack, antenna, checks


def sdc_warnings(text):
    """Warnings and errors while the constraints were read, such as a port pattern that
    matches nothing."""
    lines = text.splitlines()
    try:
        begin = lines.index("constraints begin")
        end = lines.index("constraints end")
    except ValueError:
        raise FlowError("the timing output does not show the constraints being read") from None
    if end < begin or lines.count("constraints begin") != 1 or lines.count("constraints end") != 1:
        raise FlowError("the timing output reads the constraints other than once")
    return sum(1 for line in lines[begin + 1:end] if re.search(r"\[(WARNING|ERROR) ", line))


def count(value, name):
    if isinstance(value, bool) or not re.fullmatch(r"\d+", str(value).strip()):
        raise FlowError(f"{name} is not a count: {value!r}")
    return int(value)


def route_violations(metrics, drc_report):
    """Router DRC errors and antenna nets of 5_2_route.json, checked against the DRC report."""
    drc = count(metrics.get("detailedroute__route__drc_errors"), "detailedroute__route__drc_errors")
    antenna = count(metrics.get("detailedroute__antenna__violating__nets"),
                    "detailedroute__antenna__violating__nets")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if drc == 0 and drc_report.strip():
        raise FlowError("5_route_drc.rpt lists violations where the router counted none")
    if drc > 0 and listed == 0:
        raise FlowError("the router counted DRC errors that 5_route_drc.rpt does not list")
    return drc, antenna


def power_total(report, name):
    try:
        value = report["Total"]["total"]
    except (KeyError, TypeError):
        raise FlowError(f"{name} has no total power") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise FlowError(f"{name}: total power {value!r} is not a power")
    return float(value)


def added_power(design, cells):
    """Power of the routed block at typical, and of the cells the flow added, in W."""
    total = power_total(design, "power_design.json")
    if not isinstance(cells, list) or not cells:
        raise FlowError("power_cells.json lists no cell")
    groups = dict.fromkeys(ADDED, 0.0)
    summed = 0.0
    for cell in cells:
        try:
            name, value = cell["name"], cell["total"]
        except (KeyError, TypeError):
            raise FlowError(f"power_cells.json: {cell!r} is not a cell's power") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise FlowError(f"power_cells.json: {name} has power {value!r}")
        summed += value
        for group, pattern in ADDED.items():
            if re.match(pattern, name):
                groups[group] += value
                break
    if abs(summed - total) > POWER_SUM_TOLERANCE * total:
        raise FlowError(f"the cells' powers add up to {summed:.4g} W, the design's is {total:.4g} W")
    return total, groups


def read_json(path, bracketed_names=False):
    """A JSON file. OpenSTA's power report by instance writes a bus bit's name as
    window.counts\\[16\\], an escape that JSON does not know; with bracketed_names it is
    read as window.counts[16]."""
    try:
        text = path.read_text()
        if bracketed_names:
            text = text.replace("\\[", "[").replace("\\]", "]")
        return json.loads(text)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def design_size(report):
    names = {"cells": "finish__design__instance__count__stdcell",
             "cell_area_um2": "finish__design__instance__area__stdcell",
             "core_area_um2": "finish__design__core__area",
             "utilisation": "finish__design__instance__utilization__stdcell"}
    size = {}
    for key, name in names.items():
        value = report.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise FlowError(f"6_report.json has no usable {name}")
        size[key] = value
    return size


def figures(work, slack_text):
    paths = folders(work)
    metrics = read_json(paths["logs"] / "5_2_route.json")
    drc_path = paths["reports"] / "5_route_drc.rpt"
    if not drc_path.is_file():
        raise FlowError(f"no {drc_path}")
    drc, antenna = route_violations(metrics, drc_path.read_text(errors="replace"))
    slack, final_antenna, checks = parse_slack(slack_text)
    size = design_size(read_json(paths["logs"] / "6_report.json"))
    routed, groups = added_power(read_json(work / "power_design.json"),
                                 read_json(work / "power_cells.json", bracketed_names=True))
    synthesised = power_total(read_json(work / "power_synth.json"), "power_synth.json")

    lines = [f"{name} = {value:.4f}" for name, value in slack.items()]
    for check in ("setup", "hold"):
        worst = min(slack[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        lines.append(f"{check}_slack_ns = {worst:.4f}")
    lines += [f"drc_errors = {drc}", f"antenna_nets = {antenna}",
              f"final_antenna_nets = {final_antenna}"]
    lines += [f"{name} = {value}" for name, value in checks.items()]
    lines += [f"violations = {drc + max(antenna, final_antenna) + sum(checks.values())}",
              f"cells = {int(size['cells'])}",
              f"cell_area_um2 = {size['cell_area_um2']:.1f}",
              f"core_area_um2 = {size['core_area_um2']:.1f}",
              f"utilisation_pct = {100 * size['utilisation']:.1f}",
              f"p_routed_mw = {routed * 1e3:.4g}"]
    lines += [f"p_{group}_mw = {value * 1e3:.4g}" for group, value in groups.items()]
    lines += [f"p_added_mw = {sum(groups.values()) * 1e3:.4g}",
              f"p_synthesised_mw = {synthesised * 1e3:.4g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR")
                             else None)
        if work is None:
            raise FlowError("give --work or set SIGNOFF_DIR")
        work = work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        libs = kit_libs()
        run_flow(work, flow_home())
        slack_text = run_slack(work, libs)
        run_power_synth(work, libs)
        lines = figures(work, slack_text)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow bench: {usage.ru_utime + usage.ru_stime:.0f} CPU-s in the flow and timing",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
