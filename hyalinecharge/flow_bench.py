"""Flow bench: hc_logic through the stock OpenROAD flow on ihp-sg13g2, then its slack at
the slow and fast corners with a 5 % derate. The flow's output goes to flow.log and
slack.log in the run folder ($SIGNOFF_DIR, or --work).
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
DESIGN = "hc_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
# OpenSTA gives an infinite slack where nothing is timed
SLACK_BOUND_NS = 1e6


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results", "objects")}


def kit_libs():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lib = kit / "libs.ref" / "sg13g2_stdcell" / "lib"
    libs = {"slow": lib / "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    for path in libs.values():
        if not path.is_file():
            raise FlowError(f"no Liberty at {path}")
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
    env = dict(os.environ, RESULTS_DIR=str(results),
               SLOW_LIB_FILES=str(libs["slow"]), FAST_LIB_FILES=str(libs["fast"]))
    log = work / "slack.log"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "slack.tcl")],
        log, env, work)
    return log.read_text(errors="replace")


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
    return slack, antenna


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


def read_json(path):
    try:
        return json.loads(path.read_text())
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
    slack, final_antenna = parse_slack(slack_text)
    size = design_size(read_json(paths["logs"] / "6_report.json"))

    lines = [f"{name} = {value:.4f}" for name, value in slack.items()]
    for check in ("setup", "hold"):
        worst = min(slack[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        lines.append(f"{check}_slack_ns = {worst:.4f}")
    lines += [f"drc_errors = {drc}", f"antenna_nets = {antenna}",
              f"final_antenna_nets = {final_antenna}",
              f"violations = {drc + max(antenna, final_antenna)}",
              f"cells = {int(size['cells'])}",
              f"cell_area_um2 = {size['cell_area_um2']:.1f}",
              f"core_area_um2 = {size['core_area_um2']:.1f}",
              f"utilisation_pct = {100 * size['utilisation']:.1f}"]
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
        lines = figures(work, run_slack(work, libs))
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
