"""Logic bench: the self-checking bench around the model, and the reset test and the directed
cases of the logic top in Icarus, on its RTL and its gate-level netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .logic_cases import CaseError, failed_checks, parse

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "hc_sequencer.sv", ROOT / "rtl" / "hc_window.sv", ROOT / "rtl" / "hc_logic.sv"]
NETLIST = ROOT / "build" / "rtl" / "hc_logic.syn.v"
RESET_TB = ROOT / "tests" / "cases" / "hc_logic_reset_tb.sv"
EDGES_TB = ROOT / "tests" / "cases" / "hc_logic_edges_tb.sv"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELL_MODELS = [KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v",
               KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_udp.v"]
EDGE_CASES = ("comp_1ps_before_rise", "comp_1ps_after_rise", "comp_1ps_before_fall",
              "comp_1ps_after_fall", "comp_falls_1ps_before_repeat",
              "comp_falls_1ps_after_repeat", "count_on_last_clock", "held_over_windows")
# Icarus's own line at $finish
ICARUS_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")
FIGURES = ("outputs", "edges", "missed", "unknown_at_start", "unknown_in_reset",
           "unknown_after_release")


class BenchError(Exception):
    pass


def icarus(work, bench, label, name, sources):
    """Output of an Icarus testbench on one view of the logic."""
    for source in sources:
        if not source.exists():
            raise BenchError(f"no {source}" + (": run make build first" if source == NETLIST else ""))
    work.mkdir(parents=True, exist_ok=True)
    stem = f"{label}_{name}"
    image = work / f"{stem}.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench),
                               *map(str, sources)], capture_output=True, text=True)
    (work / f"{stem}.compile.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise BenchError(f"iverilog failed on the {name} view, see {stem}.compile.log")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / f"{stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on the {name} view, see {stem}.log")
    return run


def reset_test(work, name, sources):
    """Unknown output bit-edges from reset to three windows after the last hold, and the
    states that the run was meant to pass through and did not, for one view of the logic."""
    run = icarus(work, RESET_TB, "reset", name, sources)
    figures = {}
    for key in FIGURES:
        found = re.findall(rf"^{key} = (\d+)$", run.stdout, re.M)
        if len(found) != 1:
            raise BenchError(f"reset_{name}.log: {len(found)} lines for {key}, one expected")
        figures[key] = int(found[0])
    # a test that starts from known outputs proves nothing about reset
    if figures["unknown_at_start"] == 0:
        raise BenchError(f"the {name} view starts with no unknown output")
    unknown = figures["unknown_in_reset"] + figures["unknown_after_release"]
    if figures["edges"] == 0:
        raise BenchError(f"the reset test of the {name} view looked at no clock edge")
    # A skipped state is a failed check of the logic, not a broken test: a sequencer that
    # stops re-injecting never reaches overload, and must fail the bench rather than stop it.
    missed = re.findall(r"^missed (?!= )(.+)$", run.stdout, re.M)
    if len(missed) != figures["missed"]:
        raise BenchError(f"reset_{name}.log: {len(missed)} missed states listed, "
                         f"{figures['missed']} counted")
    for what in missed:
        print(f"reset test of the {name} view missed: {what}")
    return unknown, figures["missed"]


def edge_cases(work, name, sources):
    """Failed checks of the directed cases, for one view of the logic."""
    run = icarus(work, EDGES_TB, "edges", name, sources)
    if run.stderr.strip():
        raise BenchError(f"the directed cases on the {name} view wrote to stderr, see "
                         f"edges_{name}.log")
    try:
        return parse(run.stdout, EDGE_CASES, ICARUS_FINISH)
    except CaseError as error:
        raise BenchError(f"directed cases on the {name} view: {error}") from None


def model_bench(work):
    """Failed checks of the self-checking Verilator bench around the model."""
    try:
        return failed_checks(work / "model")
    except CaseError as error:
        raise BenchError(f"self-checking bench: {error}") from None


def stale(netlist, sources):
    return any(s.stat().st_mtime > netlist.stat().st_mtime for s in sources)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if args.out is None:
            raise BenchError("no run folder: give --out or set SIGNOFF_DIR")
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not on PATH")
        work = Path(args.out).resolve()
        if NETLIST.exists() and stale(NETLIST, RTL):
            raise BenchError(f"{NETLIST} is older than the RTL: run make build first")
        gate_sources = [NETLIST, *CELL_MODELS]
        rtl, missed_rtl = reset_test(work, "rtl", RTL)
        gates, missed_gates = reset_test(work, "gates", gate_sources)
        edges_rtl = edge_cases(work, "rtl", RTL)
        edges_gates = edge_cases(work, "gates", gate_sources)
        model = model_bench(work)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}")
        return 1
    print(f"unknown_outputs_rtl = {rtl}")
    print(f"unknown_outputs_gates = {gates}")
    print(f"unknown_outputs = {rtl + gates}")
    print(f"failures_model = {model}")
    print(f"failures_edges_rtl = {edges_rtl}")
    print(f"failures_edges_gates = {edges_gates}")
    print(f"failures_reset_rtl = {missed_rtl}")
    print(f"failures_reset_gates = {missed_gates}")
    print(f"failures = {model + edges_rtl + edges_gates + missed_rtl + missed_gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
