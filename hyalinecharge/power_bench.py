"""Power bench: the analog part at 4 uA with the logic co-simulated, then the logic on transistors."""

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .logic_bench import CELL_MODELS, RTL, stale
from .measure import MeasurementError, rising_edges
from .spice import deck_params, number, read_wrdata
from .trim_bench import STDCELL, BenchError, environment

ROOT = Path(__file__).resolve().parent.parent
ANALOG_DECK = ROOT / "tb" / "power_analog.sp"
LOGIC_DECK = ROOT / "tb" / "power_logic.sp"
LOGIC_NETLIST = ROOT / "build" / "rtl" / "hc_logic.syn.spice"
LOGIC_VERILOG = ROOT / "build" / "rtl" / "hc_logic.syn.v"
SEQUENCER = ROOT / "build" / "rtl" / "hc_sequencer.vvp"
# ngspice lowercases a model card's strings, so the sequencer is linked into the run folder
SEQUENCER_LINK = "sequencer.vvp"

# the analog run's clock (d_osc in tb/power_analog.sp), and its reset pin's ramp of 1 ns
# through the bridge, which switches halfway
CLOCK = 100e-9
FIRST_CLOCK_EDGE = 51.1e-9
RESET_RAMP = 1e-9
WINDOW_LEN = 5
# Whole count cycles: the analog run from its third injection edge to its eleventh, the logic
# run from the third to the fifth. At 4 uA two counts take five clocks, one window of the
# logic run's length, so its state repeats over the span. The logic run starts 125 ns before
# the clock edge of the third injection, in the low phase of the clock before, which gives
# its state one edge to settle; its own clock edges are then 25 ns after each multiple of
# 100 ns.
ANALOG_CYCLES = (3, 11)
LOGIC_CYCLES = (3, 5)
LEAD = 125e-9
TAIL = 30e-9
# Injections follow the clock edge by each run's own output delay, the same at every edge; a
# comparator edge sampled on another clock would move one by 100 ns.
EDGE_MATCH = 3e-9
# flops of the kit whose storage nodes are known: slave net5 (Q) and net2, master net4 and net6
FLOPS = ("sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2")


def logic_supply(header):
    match = re.search(r"^\.param\s+vddd\s*=\s*(\S+)", header, re.M | re.I)
    if not match:
        raise BenchError("the header sets no vddd")
    return number(match.group(1))


def subcircuits(path):
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(path).read_text(), re.M | re.I))


def compose(deck, header, netlist, work, overrides=None):
    """The deck with this run's models and cells: its own copies of cells in the netlist are
    dropped, other includes are taken from the project, and the sequencer is linked in."""
    provided = subcircuits(netlist)
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if include:
            path = (deck.parent / include.group(1)).resolve()
            if path.exists():
                if subcircuits(path) and subcircuits(path) <= provided:
                    continue
                line = f".include {path}"
            elif not (work / include.group(1)).exists():
                raise BenchError(f"{deck.name} includes {include.group(1)}, which is nowhere")
        if line.lower().startswith(".param"):
            for name, value in (overrides or {}).items():
                line = re.sub(rf"\b{name}=\S+", f"{name}={value:.6g}", line)
        body.append(line)
    text = "\n".join(body)
    if "$ROOT/build/rtl/hc_sequencer.vvp" in text:
        if not SEQUENCER.exists():
            raise BenchError(f"no {SEQUENCER}: run make build first")
        text = text.replace("$ROOT/build/rtl/hc_sequencer.vvp", f"./{SEQUENCER_LINK}")
        link = work / SEQUENCER_LINK
        if not link.exists():
            link.symlink_to(SEQUENCER)
    if "$ROOT" in text:
        raise BenchError(f"{deck.name} names a file under $ROOT other than the sequencer")
    return "\n".join([lines[0], header, f".include {netlist}", f".include {STDCELL}", text]) + "\n"


def cpu_time(run):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = run()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def simulate(work, deck, header, netlist, names, overrides=None):
    """One ngspice run of a deck; its printed figures and its CPU time."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(compose(deck, header, netlist, work, overrides))
    result, cpu = cpu_time(lambda: subprocess.run(["ngspice", "-b", "run.sp"], cwd=work,
                                                  capture_output=True, text=True))
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0 or "simulation(s) aborted" in log:
        raise BenchError(f"ngspice failed in {work}, see run.log there")
    if "co-simulator" in log or "Unable to open input file" in log:
        raise BenchError(f"the sequencer did not load in {work}")
    if re.search(r"timestep too small|out of interval|^\s*meas .* failed", log, re.I | re.M):
        raise BenchError(f"a step or a measurement failed in {work}, see run.log there")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.M)
        if len(found) != 1:
            raise BenchError(f"{work}/run.log: {len(found)} lines for {name}, one expected")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{work}/run.log: {name} = {found[0]} is not a number") from None
    return figures, cpu


def cycles(edges, span, what):
    first, last = span
    if len(edges) < last:
        raise BenchError(f"{what}: {len(edges)} injections, at least {last} needed")
    return edges[first - 1], edges[last - 1]


def same_edges(reference, edges, what):
    """The edges of a run against the analog run's, which they must follow at a fixed delay."""
    if len(edges) != len(reference):
        raise BenchError(f"{what} made {len(edges)} injections where the analog run made "
                         f"{len(reference)}")
    offset = edges - reference
    if len(offset) and np.ptp(offset) > EDGE_MATCH:
        raise BenchError(f"{what} does not follow the analog run's injections (offsets "
                         f"{offset.min() * 1e9:.2f} to {offset.max() * 1e9:.2f} ns)")


# comparator record

def comparator_events(time, comp, threshold):
    """Times at which the recorded comparator crosses the logic's threshold, and its levels."""
    rises = rising_edges(time, comp, threshold)
    falls = rising_edges(time, -comp, -threshold)
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    return int(comp[0] > threshold), events


def replay(time, comp, start, low, high, path):
    """A PWL source of the recorded comparator output from start on, on the logic run's time:
    each edge as a ramp between its 10 % and 90 % crossings, flat at low or high between. A
    copy of every recorded point cost about 70 time points an edge, one at each corner."""
    swing = high - low
    rises_10 = rising_edges(time, comp, low + 0.1 * swing)
    rises_90 = rising_edges(time, comp, low + 0.9 * swing)
    falls_90 = rising_edges(time, -comp, -(low + 0.9 * swing))
    falls_10 = rising_edges(time, -comp, -(low + 0.1 * swing))
    ramps = []
    for begin, ends, level in ((rises_10, rises_90, (low, high)), (falls_90, falls_10, (high, low))):
        for t in begin:
            later = ends[ends > t]
            if len(later) == 0:
                continue
            ramps.append((t, later[0], *level))
    ramps.sort()
    for (_, end, _, _), (t, _, _, _) in zip(ramps, ramps[1:]):
        if t <= end:
            raise BenchError(f"comparator edges overlap at {t * 1e9:.2f} ns")
    level = high if np.interp(start, time, comp) > low + 0.5 * swing else low
    points = [(0.0, level)]
    for t0, t1, v0, v1 in ramps:
        if t0 <= start:
            level = v1
            points = [(0.0, level)]
            continue
        points += [(t0 - start, v0), (t1 - start, v1)]
    points.append((time[-1] - start, points[-1][1]))
    text = "\n".join(f"+ {t:.6e} {v:.6e}" for t, v in points)
    path.write_text("* comparator output of the analog power run from t_start, written by "
                    "hyalinecharge/power_bench.py\nVcomp comp_s 0 pwl(\n" + text + "\n+ )\n")
    return (len(points) - 2) // 2, int(points[0][1] == high)


# gate-level run

def flops(verilog, spice):
    """Flop instances of the logic: Verilog name, SPICE instance name, cell."""
    text = Path(verilog).read_text()
    found = []
    for cell, name in re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\S+)\s*\(", text, re.M):
        if cell in FLOPS:
            plain = name.lstrip("\\")
            found.append((name, "x" + re.sub(r"[^\w]", "_", plain).lower(), cell))
        elif re.match(r"sg13g2_(s?df|dl)", cell):
            raise BenchError(f"{verilog}: {cell} {name} is a storage cell whose nodes are unknown")
    if not found:
        raise BenchError(f"{verilog}: no flops found")
    instances = {line.split()[0].lower() for line in Path(spice).read_text().splitlines()
                 if line.startswith("X")}
    missing = [s for _, s, _ in found if s not in instances]
    if missing:
        raise BenchError(f"{spice} lacks the flops {', '.join(missing[:5])}")
    return found


def ps(seconds):
    return int(round(seconds * 1e12))


def state_bench(flop_list, comp_start, comp_events, t_release, t_start, t_end):
    """Icarus bench of the gate-level logic on the analog run's clock, reset and comparator."""
    lines = ["// written by hyalinecharge/power_bench.py", "`timescale 1ps / 1ps",
             "module power_state;",
             f"    reg clk = 1'b0, rst_n = 1'b0, isolate = 1'b0, comp = 1'b{comp_start};",
             f"    wire [31:0] window_len = 32'd{WINDOW_LEN};",
             "    wire rst_int, in_en, inj, count, overload, valid, window_overload;",
             "    wire [31:0] n_counts;",
             "    hc_logic dut (.*);",
             f"    initial begin #{ps(FIRST_CLOCK_EDGE)} clk = 1'b1; "
             f"forever #{ps(CLOCK / 2)} clk = ~clk; end",
             f"    initial #{ps(t_release + RESET_RAMP / 2)} rst_n = 1'b1;",
             "    initial begin"]
    now = 0
    for t, level in comp_events:
        if ps(t) > ps(t_end):
            break
        lines.append(f"        #{ps(t) - now} comp = 1'b{level};")
        now = ps(t)
    lines += ["    end",
              "    always @(posedge inj) $display(\"inj %0d\", $time);",
              "    always @(posedge valid) $display(\"valid %0d\", $time);",
              "    initial begin",
              f"        #{ps(t_start)};"]
    for name, spice, _ in flop_list:
        reference = f"dut.{name} " if name.startswith("\\") else f"dut.{name}"
        lines.append(f"        $display(\"flop {spice} %b %b %b\", {reference}.Q, {reference}.CLK, "
                     f"{reference}.D);")
    lines += [f"        #{ps(t_end) - ps(t_start)};",
              "        $display(\"n_counts %b\", n_counts);",
              "        $finish;",
              "    end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def gate_level_run(work, flop_list, comp_start, comp_events, t_release, t_start, t_end):
    """Flop states at t_start, injection and window edges, and n_counts at t_end."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    bench = work / "power_state.v"
    bench.write_text(state_bench(flop_list, comp_start, comp_events, t_release, t_start, t_end))
    image = work / "power_state.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench),
                               str(LOGIC_VERILOG), *map(str, CELL_MODELS)],
                              capture_output=True, text=True)
    (work / "power_state.compile.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise BenchError(f"iverilog failed, see {work}/power_state.compile.log")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "power_state.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed, see {work}/power_state.log")
    states = dict()
    for spice, *levels in re.findall(r"^flop (\S+) (\S) (\S) (\S)$", run.stdout, re.M):
        if any(level not in "01" for level in levels):
            raise BenchError(f"flop {spice} has Q, CLK and D at {''.join(levels)} at t_start")
        states[spice] = tuple(int(level) for level in levels)
    if len(states) != len(flop_list):
        raise BenchError(f"power_state.log: {len(states)} flop states for {len(flop_list)} flops")
    counts = re.findall(r"^n_counts ([01]{32})$", run.stdout, re.M)
    if len(counts) != 1:
        raise BenchError("power_state.log: no n_counts line")
    inj = np.array([int(t) for t in re.findall(r"^inj (\d+)$", run.stdout, re.M)]) * 1e-12
    valid = np.array([int(t) for t in re.findall(r"^valid (\d+)$", run.stdout, re.M)]) * 1e-12
    return states, inj, valid, int(counts[0], 2)


def state_file(flop_list, states, vddd, path):
    """The gate-level state of every flop, held on its latch nodes from power-on until the
    deck's force node falls: a conductance of 10 mS, 100 times a latch's own drive, pulls each
    node to its level and then fades to nothing. The kit's PSP devices keep no initial
    condition from uic, and an operating point from nodesets at every net and latch node
    was still in gmin stepping after 7 to 17 CPU-minutes."""
    level = {0: 0.0, 1: vddd}
    lines = ["* flop states at t_start from the gate-level run, written by "
             "hyalinecharge/power_bench.py"]
    for _, spice, _ in flop_list:
        q, clk, _ = states[spice]
        held = [("net5", q), ("net2", 1 - q)]
        # while the clock is high the master holds the state as well
        if clk:
            held += [("net4", q), ("net6", 1 - q)]
        for node, value in held:
            name = f"xlogic.{spice}.{node}"
            lines.append(f"Bhold_{spice}_{node} {name} 0 "
                         f"i=10m*(v({name})-{level[value]:g})*v(force)")
    path.write_text("\n".join(lines) + "\n")


def supplies(analog, logic):
    """Power of each supply and of both. vddd feeds the level shifters' low side in the analog
    run, and the logic with the pins of its clock tree in the logic run."""
    vdda = analog["p_analog_mw"]
    vddd = analog["p_shift_mw"] + logic["p_logic_mw"] + logic["p_clock_pin_mw"]
    return {"p_vdda_mw": vdda, "p_vddd_mw": vddd, "p_total_mw": vdda + vddd}


def main():
    try:
        folder, header, netlist = environment()
        for built, sources in ((LOGIC_NETLIST, RTL), (LOGIC_VERILOG, RTL), (SEQUENCER, RTL[:1])):
            if not built.exists():
                raise BenchError(f"no {built}: run make build first")
            if stale(built, sources):
                raise BenchError(f"{built} is older than its RTL: run make build first")
        vddd = logic_supply(header)

        # analog part, logic co-simulated
        analog_work = folder / "analog"
        analog, cpu_analog = simulate(analog_work, ANALOG_DECK, header, netlist,
                                      ("p_analog_mw", "p_shift_mw"))
        recorded = read_wrdata(analog_work / "power_analog.dat", ("comp", "inj"))
        analog_edges = rising_edges(recorded["time"], recorded["inj"], vddd / 2)
        analog_span = cycles(analog_edges, ANALOG_CYCLES, "analog run")
        first, last = cycles(analog_edges, LOGIC_CYCLES, "analog run")
        edge = FIRST_CLOCK_EDGE + CLOCK * np.floor((first - FIRST_CLOCK_EDGE) / CLOCK)
        if not 0 < first - edge < 20e-9:
            raise BenchError(f"the analog run's injection at {first * 1e9:.2f} ns follows no "
                             "clock edge of its own")
        t_start = edge - LEAD
        t_end = last + TAIL

        # gate-level logic through reset, on the same clock and comparator
        logic_work = folder / "logic"
        logic_work.mkdir(parents=True, exist_ok=True)
        flop_list = flops(LOGIC_VERILOG, LOGIC_NETLIST)
        comp_start, comp_events = comparator_events(recorded["time"], recorded["comp"], vddd / 2)
        t_release = deck_params(ANALOG_DECK).get("t_release")
        if t_release is None:
            raise BenchError(f"{ANALOG_DECK.name} sets no t_release")
        states, gate_inj, gate_valid, gate_counts = gate_level_run(
            logic_work, flop_list, comp_start, comp_events, t_release, t_start, t_end)
        same_edges(analog_edges[analog_edges < t_end], gate_inj, "the gate-level run")

        # transistor-level logic from t_start
        state_file(flop_list, states, vddd, logic_work / "power_state.inc")
        edges, _ = replay(recorded["time"], recorded["comp"], t_start, 0.0, vddd,
                          logic_work / "power_comp.inc")
        logic, cpu_logic = simulate(logic_work, LOGIC_DECK, header, netlist,
                                    ("p_logic_mw", "p_clock_pin_mw", "t_first_us", "t_last_us"),
                                    {"t_stop": t_end - t_start, "wlen": WINDOW_LEN})
        run = read_wrdata(logic_work / "power_logic.dat", ("inj", "valid", "clk"))
        logic_inj = rising_edges(run["time"], run["inj"], vddd / 2) + t_start
        logic_valid = rising_edges(run["time"], run["valid"], vddd / 2) + t_start
        inside = (analog_edges > t_start) & (analog_edges < t_end)
        same_edges(analog_edges[inside], logic_inj, "the transistor-level logic")
        measured = np.array([logic["t_first_us"], logic["t_last_us"]]) * 1e-6 + t_start
        if np.any(abs(measured - logic_inj[[0, -1]]) > EDGE_MATCH):
            raise BenchError(f"{LOGIC_DECK.name} measures other count cycles than "
                             f"{LOGIC_CYCLES[0]} to {LOGIC_CYCLES[1]}")
        gate_inside = gate_valid[(gate_valid > t_start) & (gate_valid < t_end)]
        if len(gate_inside) == 0:
            raise BenchError("no window ends inside the logic run")
        if len(logic_valid) != len(gate_inside) or np.any(abs(logic_valid - gate_inside) > EDGE_MATCH):
            raise BenchError("the transistor-level logic's windows do not end where the "
                             "gate-level run's do")
        bits = read_wrdata(logic_work / "power_counts.dat", [f"n{k}" for k in range(32)])
        counts = sum(1 << k for k in range(32) if bits[f"n{k}"][-1] > vddd / 2)
        if counts != gate_counts:
            raise BenchError(f"n_counts is {counts} at the end of the transistor-level run, "
                             f"{gate_counts} in the gate-level run")
    except (BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"power bench failed: {error}")
        return 1

    power = supplies(analog, logic)
    print(f"analog run: count cycles {ANALOG_CYCLES[0]} to {ANALOG_CYCLES[1]}, "
          f"{analog_span[0] * 1e6:.4f} to {analog_span[1] * 1e6:.4f} us, {cpu_analog:.1f} CPU-s")
    print(f"logic run: {len(flop_list)} flops from the gate-level state at {t_start * 1e6:.4f} us, "
          f"count cycles {LOGIC_CYCLES[0]} to {LOGIC_CYCLES[1]}, {first * 1e6:.4f} to "
          f"{last * 1e6:.4f} us, {len(gate_inside)} window ends, n_counts {counts}, "
          f"{edges} comparator edges replayed, {cpu_logic:.1f} CPU-s")
    print(f"p_analog_mw = {analog['p_analog_mw']:.6g}")
    print(f"p_shift_mw = {analog['p_shift_mw']:.6g}")
    print(f"p_logic_mw = {logic['p_logic_mw']:.6g}")
    print(f"p_clock_pin_mw = {logic['p_clock_pin_mw']:.6g}")
    for name, value in power.items():
        print(f"{name} = {value:.6g}")
    print("left out: the routed block's clock tree and hold buffers, which the logic run's one "
          "clock driver stands in for; the flow bench's p_added_mw estimates them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
