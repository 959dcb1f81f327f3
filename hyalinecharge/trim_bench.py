"""Trim bench: the production trim at 27 C, then 0.5 uA and 4 uA at the corner.

Runs the convert deck in ngspice with the corner's models and the cells of
this run ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). Each trim run holds 0.5 uA
long enough to take Cf from quiet stretches, then steps to the trim current.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import trim
from .convert import analyse
from .measure import MeasurementError
from .spice import deck_params

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tb" / "convert.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

TRIM_CURRENT = 2.25e-6
TRIM_TEMP = 27
# Two counts at 0.5 uA give one quiet stretch for Cf, then at least 12 counts at the trim
# current, for up to 1.12 pC a count.
TRIM_RUN = {"i_low": 0.5e-6, "i_high": TRIM_CURRENT, "t_step": 8.8e-6, "t_stop": 16.6e-6}
TRIM_MIN_COUNTS = 12


class BenchError(Exception):
    pass


def environment():
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.exists():
        raise BenchError(f"no netlist at {netlist}")
    return folder, header, netlist


def control_line(pattern):
    match = re.search(pattern, DECK.read_text(), re.M)
    if not match:
        raise BenchError(f"no line matching {pattern!r} in {DECK}")
    return match


def transient(stop):
    """The convert deck's own tran line, with another stop time."""
    match = control_line(r"^tran\s+(\S+)\s+\S+(.*)$")
    return f"tran {match.group(1)} {stop:g}{match.group(2)}"


def control(stop):
    """The convert deck's control block, with the transient stopping at stop."""
    text = DECK.read_text()
    block = text[text.index(".control"):text.index(".endc")].splitlines()[1:]
    lines = [transient(stop) if re.match(r"^tran\s", line) else line for line in block]
    if not any(line.startswith("tran ") for line in lines):
        raise BenchError(f"no tran line in the control block of {DECK}")
    return lines


SEQUENCER = ROOT / "build" / "rtl" / "hc_sequencer.vvp"
# ngspice lowercases a model card's strings, so the sequencer is linked into each run
# folder under a lowercase name and reached by a relative path
SEQUENCER_LINK = "sequencer.vvp"


def body(overrides):
    """The convert deck without its title and control block, with parameters set."""
    lines = DECK.read_text().splitlines()[1:]
    text = "\n".join(lines)
    text = text[:text.index(".control")]
    text = text.replace("$ROOT/build/rtl/hc_sequencer.vvp", f"./{SEQUENCER_LINK}")
    if "$ROOT" in text:
        raise BenchError(f"{DECK} names a file under $ROOT other than the sequencer")
    text = re.sub(r"^\.include\s+(\S+)",
                  lambda m: f".include {(DECK.parent / m.group(1)).resolve()}", text, flags=re.M)
    out = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in overrides.items():
                line = re.sub(rf"\b{name}=\S+", f"{name}={value:g}", line)
        out.append(line)
    return "\n".join(out)


def simulate(work, header, netlist, name, overrides, temp, t_stop):
    head = re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", header, flags=re.M)
    deck = "\n".join([
        f"hyalinecharge trim bench, {name}",
        head,
        f".include {netlist}",
        f".include {STDCELL}",
        body(overrides),
        ".control",
        *control(t_stop),
        ".endc",
        ".end",
    ]) + "\n"
    (work / "run.sp").write_text(deck)
    if not SEQUENCER.exists():
        raise BenchError(f"no {SEQUENCER}: run make build first")
    link = work / SEQUENCER_LINK
    if not link.exists():
        link.symlink_to(SEQUENCER)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if "co-simulator" in log or "Unable to open input file" in log:
        raise BenchError(f"the sequencer did not load in {work}")
    return result.returncode == 0 and "simulation(s) aborted" not in log


def run(folder, header, netlist, name, overrides, temp):
    """One convert run, which must finish in one attempt."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    t_stop = overrides.pop("t_stop", None) or deck_params(DECK)["t_stop"]
    overrides["t_stop"] = t_stop
    if simulate(work, header, netlist, name, overrides, temp, t_stop):
        return work
    raise BenchError(f"ngspice failed in {work}, see run.log there")


def main():
    try:
        folder, header, netlist = environment()
        corner_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

        def measure(code):
            overrides = dict(TRIM_RUN, code=code)
            work = run(folder, header, netlist, f"trim_code{code:02d}", overrides, TRIM_TEMP)
            figures = analyse(work / "convert.dat", deck_params(work / "run.sp"),
                              min_counts_high=TRIM_MIN_COUNTS, measure_low=False)
            charge = figures["q4_pc"] * 1e-12
            print(f"trim code {code}: {figures['q4_pc']:.5f} pC at 2.25 uA, 27 C "
                  f"({figures['n4']} counts)")
            return charge

        result = trim.choose(measure)
        work = run(folder, header, netlist, f"final_code{result.code:02d}",
                   {"code": result.code}, corner_temp)
        figures = analyse(work / "convert.dat", deck_params(work / "run.sp"))
    except (BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}")
        return 1
    print(f"code = {result.code}")
    print(f"trim_err_pct = {result.error_pct:.4f}")
    print(f"q05_pc = {figures['q05_pc']:.6g}")
    print(f"q4_pc = {figures['q4_pc']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
