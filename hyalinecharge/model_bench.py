"""Model bench: the real-number model's parameters from block runs, its trim and sweeps.

Every block run uses the corner's models and the cells of this run ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST), the model runs in build/model/hc_cfc_bench, and the model's charge
per count at 0.5 uA and at 4 uA is held against a convert run on transistors at the
same code. With --low-end the bench runs the low end at the larger 55 C leakage alone.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from . import trim, trim_bench
from .convert import CLOCK, analyse
from .measure import MeasurementError
from .spice import deck_params, number

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
HARNESS = ROOT / "build" / "model" / "hc_cfc_bench"
LIMITS = ROOT / "signoff" / "hyalinecharge.limits.toml"

INJ_CODE = ROOT / "tb" / "inj_code.sp"
LOOP = ROOT / "tb" / "loop.sp"
LEAK = ROOT / "tb" / "leak.sp"
COMPARATOR = ROOT / "tb" / "blocks" / "bias_cmp_tran.sp"
CORE = ROOT / "model" / "core_char.sp"
RESIDUAL = ROOT / "model" / "residual.sp"

VCM = 1.5
VTH = 2.0
V_REF = 1.0
CS = 65e-12
# the residual's two runs, between which the model interpolates for its Cs
RESIDUAL_CS = (9e-12, 65e-12)
# Below about a threshold or a junction drop under ground, the switches and diffusions
# on sum and iin conduct and feed the node, so it falls no further. Not simulated.
V_SUM_MIN = -0.6
TRIM_TEMP = 27
HOT_TEMP = 55

# The comparator's delays from its trip points to the down-shifter's output, at the
# 0.25 V/us ramp of 0.5 uA and at an injection's fall.
COMPARATOR_DELAYS = [
    "meas tran m_up_y trig v(inp) val=m_vhi rise=1 td=10.5u targ v(y) val=vl rise=2",
    "meas tran m_dn_y trig v(inp) val=m_vlo fall=1 td=11u targ v(y) val=vl fall=2",
    "let t_cmp_rise_ns = m_up_y*1e9",
    "let t_cmp_fall_ns = m_dn_y*1e9",
    'echo "t_cmp_rise_ns = $&t_cmp_rise_ns"',
    'echo "t_cmp_fall_ns = $&t_cmp_fall_ns"',
]
# The deck's 0.2 ns step over all 12 us took 36 CPU-s at slow_cold; a 1 ns limit moved the
# trip points by 6 uV and the delays by 0.14 ns there, at a quarter of the time.
COMPARATOR_TRAN = "tran 0.2n 12u 0 1n"

TRIM_CURRENT = trim_bench.TRIM_CURRENT
TRIM_WINDOW = 0.02
AGREE_WINDOW = 0.1
AGREE_LOW = 0.5e-6
AGREE_HIGH = 4e-6
# the transistor run's end and its fewest counts at 4 uA
TRANSISTOR_STOP = 37e-6
TRANSISTOR_COUNTS_HIGH = 20
# linearity: at least one point a decade, and 0.5, 2 and 4 uA
LINEARITY = [(10e-12, "10pa"), (100e-12, "100pa"), (1e-9, "1na"), (10e-9, "10na"),
             (100e-9, "100na"), (0.5e-6, "500na"), (2e-6, "2ua"), (4e-6, "4ua")]
LINEARITY_WINDOW = 10.0
# Down to 1 pA over 100 s. From 100 nA up a 10 s window already holds a million counts,
# so those points are the 10 s ones.
LINEARITY_LOW = [(1e-12, "1pa"), (10e-12, "10pa"), (100e-12, "100pa"), (1e-9, "1na"),
                 (10e-9, "10na")]
LINEARITY_LOW_WINDOW = 100.0
COUNT_CHARGE = 1e-12
# A window after the first reads floor(X) or floor(X) + 1 counts for X counts of charge,
# as the integrator's state at its start falls. Below a million counts we read three
# such windows; from a million up (1e-4 % a count, where a window costs seconds) one
# window after a short lead, taken as both N - 1 and N + 1, which bound both readings.
WINDOWS_READ = 3
MANY_COUNTS = 1e6
LEAD = 1e-3
LEAD_COUNTS = 10

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")


class BenchError(Exception):
    pass


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def subcircuits(text):
    return set(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))


def deck(path, title, header, netlist, temp, params, extra, transient=None):
    """A deck of the project with this run's models and cells, ready for ngspice.

    An .include of a file whose subcircuits the netlist already holds is dropped, so
    that the netlist's version (the extracted core) is the one simulated."""
    text = path.read_text()
    body = "\n".join(text.splitlines()[1:])
    held = subcircuits(netlist.read_text())

    def include(match):
        target = (path.parent / match.group(1)).resolve()
        if not target.exists():
            raise BenchError(f"{path} includes {target}, which does not exist")
        defined = subcircuits(target.read_text())
        if defined and defined <= held:
            return f"* {match.group(1)}: from the netlist of this run"
        return f".include {target}"

    body = re.sub(r"^\.include\s+(\S+)", include, body, flags=re.M | re.I)
    for name, value in params.items():
        pattern = rf"^(\.param\b.*?\b{name}\s*=\s*)\S+"
        if re.search(pattern, body, re.M | re.I):
            body = re.sub(pattern, rf"\g<1>{value}", body, flags=re.M | re.I)
        else:
            body = f".param {name}={value}\n" + body
    if transient:
        body, count = re.subn(r"^tran\s.*$", transient, body, flags=re.M)
        if count != 1:
            raise BenchError(f"{path} has no single tran line to replace")
    if extra:
        if body.count(".endc") != 1:
            raise BenchError(f"{path} has no single .endc to add measurements before")
        body = body.replace(".endc", "\n".join(extra) + "\n.endc")
    head = re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", header, flags=re.M)
    if head == header and f".temp {temp:g}" not in header:
        raise BenchError("the header sets no .temp")
    return "\n".join([title, head, f".include {netlist}", f".include {STDCELL}", body]) + "\n"


def simulate(folder, name, path, header, netlist, temp, wanted, params=None, extra=(),
             transient=None):
    """Runs one block deck and returns the figures it must print."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    text = deck(path, f"hyalinecharge model bench, {name}", header, netlist, temp,
                params or {}, extra, transient)
    (work / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0 or "simulation(s) aborted" in log:
        raise BenchError(f"ngspice failed in {work}, see run.log there")
    found = figures_of(log)
    missing = [key for key in wanted if key not in found or not math.isfinite(found[key])]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)} (see {work / 'run.log'})")
    return found


def worst(values):
    """The value of largest magnitude; the first of two equal ones."""
    values = list(values)
    if not values:
        raise BenchError("no value to take the worst of")
    return max(values, key=abs)


def charges(found):
    """Charges of the base and the trim bits, in C."""
    keys = ["q_base"] + [f"q_bit{k}" for k in range(5)]
    return {key: found[f"{key}_fc"] * 1e-15 for key in keys}


def block_parameters(folder, header, netlist, temp, cs, tag=""):
    """The model's parameters from block runs at temp with cs on iin, each run named
    with tag."""
    def run(name, path, wanted, **options):
        return simulate(folder, name + tag, path, header, netlist, temp, wanted, **options)

    injection = run("inj_code", INJ_CODE, ["q_base_fc", "q_all_fc", "t_plate_ns"]
                    + [f"q_bit{k}_fc" for k in range(5)])
    loop = run("loop", LOOP, ["out_op_v", "ugf_hz", "ugf_reset_hz"],
               params={"csrc": f"{cs * 1e12:g}p"})
    core = run("core_char", CORE, ["cf_ff", "c_par_ff", "out_hi_v", "out_lo_v"])
    comparator = run("comparator", COMPARATOR,
                     ["vtrip_hi_mv", "vtrip_lo_mv", "t_cmp_rise_ns", "t_cmp_fall_ns"],
                     extra=COMPARATOR_DELAYS, transient=COMPARATOR_TRAN)
    leak = run("leak", LEAK, ["ileak_fa"])
    leak_isolate = run("leak_isolate", LEAK, ["ileak_fa"], params={"isolate": 1})

    # one injection at code 16 into the integrating node, against one into a held node
    cf = core["cf_ff"] * 1e-15
    held = (injection["q_base_fc"] + injection["q_bit4_fc"]) * 1e-15
    residual = []
    for c_source in RESIDUAL_CS:
        step = run(f"residual_{c_source * 1e12:g}p", RESIDUAL, ["d_feedback_mv", "d_node_mv"],
                   params={"csrc": f"{c_source * 1e12:g}p"})
        c_node = c_source + core["c_par_ff"] * 1e-15
        delivered = cf * step["d_feedback_mv"] * 1e-3 + c_node * step["d_node_mv"] * 1e-3
        residual.append(1.0 - delivered / held)

    return {
        "vcm": VCM,
        "vos": loop["out_op_v"] - VCM,
        "cf": cf,
        "c_par": core["c_par_ff"] * 1e-15,
        "c_array": injection["q_all_fc"] * 1e-15 / V_REF,
        **charges(injection),
        "gbw": loop["ugf_reset_hz"],
        "f_settle": loop["ugf_hz"],
        "t_plate": injection["t_plate_ns"] * 1e-9,
        "cs_low": RESIDUAL_CS[0],
        "residual_low": residual[0],
        "cs_high": RESIDUAL_CS[1],
        "residual_high": residual[1],
        "vtrip_hi": VTH + comparator["vtrip_hi_mv"] * 1e-3,
        "vtrip_lo": VTH + comparator["vtrip_lo_mv"] * 1e-3,
        "t_cmp_rise": comparator["t_cmp_rise_ns"] * 1e-9,
        "t_cmp_fall": comparator["t_cmp_fall_ns"] * 1e-9,
        "i_leak": leak["ileak_fa"] * 1e-15,
        "i_leak_isolate": leak_isolate["ileak_fa"] * 1e-15,
        "out_hi": core["out_hi_v"],
        "out_lo": core["out_lo_v"],
        "v_sum_min": V_SUM_MIN,
    }


def corners(path=LIMITS):
    """The corners of the specification, by name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the corners in {path}: {error}") from None
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise BenchError(f"{path} names no corner")
    return found


LIB_SECTION = re.compile(r"^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT|DIO)\.lib)\s+\S+\s*$",
                         re.M | re.I)


def corner_header(header, corner, temp):
    """This run's header with another corner's process, supplies and temperature."""
    process = corner["process"]
    section = {"moslv": f"mos_{process}", "moshv": f"mos_{process}",
               "res": f"res_{corner.get('res', 'typ')}", "cap": f"cap_{corner.get('cap', 'typ')}",
               "hbt": f"hbt_{corner.get('hbt', 'typ')}", "dio": f"dio_{process}"}
    seen = []

    def swap(match):
        seen.append(match.group(2).lower())
        return f"{match.group(1)} {section[match.group(2).lower()]}"

    text = LIB_SECTION.sub(swap, header)
    if sorted(seen) != sorted(section):
        raise BenchError(f"the header's model sections are {seen}, not one of each of "
                         f"{sorted(section)}")
    values = {"vdd": corner["vdd"], **corner.get("params", {})}
    for name, value in values.items():
        text, count = re.subn(rf"^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value:g}",
                              text, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"the header sets {name} {count} times, not once")
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.M)
    if count != 1:
        raise BenchError("the header sets no single .temp")
    return f"* {corner['name']} taken to {temp:g} C\n" + text


def hot_leakage(folder, header, netlist):
    """The summing node's leakage at 55 C with the slow and with the fast MOS corner."""
    table = corners()
    found = {}
    for process in ("ss", "ff"):
        chosen = [corner for corner in table.values() if corner.get("process") == process]
        if len(chosen) != 1:
            raise BenchError(f"{len(chosen)} corners with process {process}, not one")
        corner = chosen[0]
        run = simulate(folder, f"leak_{corner['name']}_{HOT_TEMP}c", LEAK,
                       corner_header(header, corner, HOT_TEMP), netlist, HOT_TEMP, ["ileak_fa"])
        found[process] = run["ileak_fa"] * 1e-15
    return found


def write_parameters(path, values, note):
    lines = [f"# {note}"] + [f"{key} {value:.10g}" for key, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def whole_clocks(seconds):
    return math.ceil(seconds / CLOCK - 1e-9) * CLOCK


def run_model(parameters, code, current, window, windows=1, lead=None, cs=CS):
    """One run of the model; returns its figures, n_counts_1 and on."""
    if not HARNESS.exists():
        raise BenchError(f"no {HARNESS}: run make build first")
    command = [str(HARNESS), "--params", str(parameters), "--code", str(code),
               "--current", f"{current:.10g}", "--window", f"{window:.10g}",
               "--windows", str(windows), "--cs", f"{cs:.10g}"]
    if lead:
        command += ["--lead", f"{lead:.10g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model failed: {result.stderr.strip()}")
    found = figures_of(result.stdout)
    for w in range(1, windows + 1):
        for key in (f"n_counts_{w}", f"overload_{w}"):
            if key not in found:
                raise BenchError(f"the model printed no {key}")
    if lead and "lead_counts" not in found:
        raise BenchError("the model printed no lead_counts")
    return found


def lead_for(current):
    """A lead window that holds at least LEAD_COUNTS counts."""
    return whole_clocks(max(LEAD, LEAD_COUNTS * COUNT_CHARGE / abs(current)))


def model_charge(parameters, code, current, window, cs=CS):
    """Charge per count over one window after a lead."""
    found = run_model(parameters, code, current, window, lead=lead_for(current), cs=cs)
    counts = found["n_counts_1"]
    if counts < 1000:
        raise BenchError(f"{counts:g} counts at {current:g} A: too few for a charge per count")
    if found["overload_1"]:
        raise BenchError(f"the model raised overload at {current:g} A")
    return current * window / counts


def error_pct(counts, current, window):
    return 100.0 * (counts * COUNT_CHARGE / window / current - 1.0)


def linearity_point(parameters, code, current, window, cs=CS):
    """Error of one point in %, the worst that a window after the first can read, and the
    first window's error where it was run."""
    if current * window / COUNT_CHARGE < MANY_COUNTS:
        found = run_model(parameters, code, current, window, windows=1 + WINDOWS_READ, cs=cs)
        read = range(2, 2 + WINDOWS_READ)
        counts = [found[f"n_counts_{w}"] for w in read]
        overload = any(found[f"overload_{w}"] for w in range(1, 2 + WINDOWS_READ))
        first = error_pct(found["n_counts_1"], current, window)
    else:
        found = run_model(parameters, code, current, window, lead=lead_for(current), cs=cs)
        counts = [found["n_counts_1"] - 1, found["n_counts_1"] + 1]
        overload = bool(found["overload_1"] or found["lead_overload"])
        first = None
    if overload:
        raise BenchError(f"the model raised overload at {current:g} A")
    return worst(error_pct(n, current, window) for n in counts), first


def linearity(parameters, code, points, window, cs=CS):
    """Each point's error and its first window's, by label."""
    errors, firsts = {}, {}
    for current, label in points:
        errors[label], first = linearity_point(parameters, code, current, window, cs)
        if first is not None:
            firsts[label] = first
    return errors, firsts


def transistor_charges(folder, header, netlist, code, temp, cs=CS):
    """Figures of the convert deck (0.5 uA, then 4 uA from 29.5 us) at this code and corner.

    The 4 uA part stops at 37 us, about 25 counts: each end of the measurement is corrected
    by the integrator's state, and 20 to 25 counts gave the charge of 42 to 51 counts within
    0.015 % in the convert runs, far inside this row's 2 %. The 4 uA part costs about
    28 CPU-s a microsecond against 3 at 0.5 uA, so stopping 5.5 us earlier saves about a
    third of the run."""
    overrides = {"code": code, "csrc": cs, "t_stop": TRANSISTOR_STOP}
    try:
        work = trim_bench.run(folder, header, netlist, f"convert_code{code:02d}", overrides,
                              temp)
    except trim_bench.BenchError as error:
        raise BenchError(str(error)) from None
    return analyse(work / "convert.dat", deck_params(work / "run.sp"),
                   min_counts_high=TRANSISTOR_COUNTS_HIGH)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_trim(parameters, cs):
    def measure(code):
        charge = model_charge(parameters, code, TRIM_CURRENT, TRIM_WINDOW, cs)
        print(f"model trim code {code}: {charge * 1e12:.5f} pC at 2.25 uA, 27 C")
        return charge

    return trim.choose(measure)


# the points below a million counts in 10 s, where the leakage can move a count
LOW_END = [(current, label) for current, label in LINEARITY
           if current * LINEARITY_WINDOW / COUNT_CHARGE < MANY_COUNTS]


def parameter_figures(values, name=""):
    return {
        f"vos{name}_mv": values["vos"] * 1e3,
        f"cf{name}_pf": values["cf"] * 1e12,
        f"c_par{name}_ff": values["c_par"] * 1e15,
        f"c_array{name}_pf": values["c_array"] * 1e12,
        f"q_base{name}_fc": values["q_base"] * 1e15,
        **{f"q_bit{k}{name}_fc": values[f"q_bit{k}"] * 1e15 for k in range(5)},
        f"gbw{name}_mhz": values["gbw"] * 1e-6,
        f"f_settle{name}_mhz": values["f_settle"] * 1e-6,
        f"residual_9p{name}_pct": 100.0 * values["residual_low"],
        f"residual_65p{name}_pct": 100.0 * values["residual_high"],
        f"t_plate{name}_ns": values["t_plate"] * 1e9,
        f"vtrip_hi{name}_mv": (values["vtrip_hi"] - VTH) * 1e3,
        f"vtrip_lo{name}_mv": (values["vtrip_lo"] - VTH) * 1e3,
        f"t_cmp_rise{name}_ns": values["t_cmp_rise"] * 1e9,
        f"t_cmp_fall{name}_ns": values["t_cmp_fall"] * 1e9,
        f"i_leak{name}_fa": values["i_leak"] * 1e15,
        f"i_leak_isolate{name}_fa": values["i_leak_isolate"] * 1e15,
        f"out_hi{name}_v": values["out_hi"],
        f"out_lo{name}_v": values["out_lo"],
    }


def full_bench(folder, header, netlist, corner_temp, cs, values, parameters, trim_parameters):
    """The trim, both linearity sweeps and the agreement with a transistor run."""
    figures = {}
    cpu = children_cpu()
    result = model_trim(trim_parameters, cs)
    code = result.code
    errors, firsts = linearity(parameters, code, LINEARITY, LINEARITY_WINDOW, cs)
    errors_low, firsts_low = linearity(parameters, code, LINEARITY_LOW, LINEARITY_LOW_WINDOW,
                                       cs)
    q_model = {current: model_charge(parameters, code, current, AGREE_WINDOW, cs)
               for current in (AGREE_LOW, AGREE_HIGH)}
    figures["cpu_model_s"] = children_cpu() - cpu

    cpu = children_cpu()
    transistor = transistor_charges(folder, header, netlist, code, corner_temp, cs)
    figures["cpu_transistor_s"] = children_cpu() - cpu

    # the stretch takes its points from 100 nA up from the 10 s windows
    above = [errors[label] for current, label in LINEARITY if (current, label) not in LOW_END]
    figures.update({
        "code": code,
        "trim_err_pct": result.error_pct,
        "lin_err_pct": abs(worst(errors.values())),
        "lin_err_1pa_pct": abs(worst(list(errors_low.values()) + above)),
        "agree_pct": 100.0 * (q_model[AGREE_LOW] / (transistor["q05_pc"] * 1e-12) - 1.0),
        "agree4_pct": 100.0 * (q_model[AGREE_HIGH] / (transistor["q4_pc"] * 1e-12) - 1.0),
        "q05_model_pc": q_model[AGREE_LOW] * 1e12,
        "q05_transistor_pc": transistor["q05_pc"],
        "n05_transistor": transistor["n05"],
        "bound05_transistor_pct": transistor["bound05_pct"],
        "q4_model_pc": q_model[AGREE_HIGH] * 1e12,
        "q4_transistor_pc": transistor["q4_pc"],
        "n4_transistor": transistor["n4"],
        "bound4_transistor_pct": transistor["bound4_pct"],
    })
    for label, error in errors.items():
        figures[f"err_{label}_pct"] = error
    for label, error in firsts.items():
        figures[f"err_first_{label}_pct"] = error
    for label, error in errors_low.items():
        figures[f"err100s_{label}_pct"] = error
    for label, error in firsts_low.items():
        figures[f"err100s_first_{label}_pct"] = error
    return figures


def low_end_bench(folder, header, netlist, corner, cs, values, trim_parameters):
    """The trim, then the low end with the larger of the slow and fast MOS leakages at
    55 C. No transistor run, so that a fault on it costs little."""
    figures = {}
    cpu = children_cpu()
    hot = hot_leakage(folder, header, netlist)
    hot_parameters = folder / "model_hot_leak.params"
    write_parameters(hot_parameters, dict(values, i_leak=worst([hot["ss"], hot["ff"]])),
                     f"model parameters at {corner} with the larger 55 C leakage, written "
                     f"by hyalinecharge.model_bench from its block runs")
    figures["cpu_hot_leak_s"] = children_cpu() - cpu

    cpu = children_cpu()
    result = model_trim(trim_parameters, cs)
    errors, _ = linearity(hot_parameters, result.code, LOW_END, LINEARITY_WINDOW, cs)
    figures["cpu_model_s"] = children_cpu() - cpu
    figures.update({
        "code": result.code,
        "lin_err_hot_leak_pct": abs(worst(errors.values())),
        "i_leak_ss_55c_fa": hot["ss"] * 1e15,
        "i_leak_ff_55c_fa": hot["ff"] * 1e15,
    })
    for label, error in errors.items():
        figures[f"err_hot_leak_{label}_pct"] = error
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--low-end", action="store_true",
                        help="the low end at the larger 55 C leakage alone")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = trim_bench.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        corner_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        # `--at csrc=...` runs the model and the transistors with another Cs
        cs = number(os.environ.get("SIGNOFF_CSRC", "65p"))
        netlist = Path(netlist)

        # parameters at the corner, and wholly at 27 C for the production trim
        cpu = children_cpu()
        values = block_parameters(folder, header, netlist, corner_temp, cs)
        if corner_temp == TRIM_TEMP:
            trim_values = values
        else:
            trim_values = block_parameters(folder, header, netlist, TRIM_TEMP, cs, "_27c")
        parameters = folder / "model.params"
        trim_parameters = folder / "model_trim.params"
        source = "written by hyalinecharge.model_bench from its block runs"
        write_parameters(parameters, values,
                         f"model parameters at {corner}, {corner_temp:g} C, {source}")
        write_parameters(trim_parameters, trim_values,
                         f"model parameters at {corner} taken to 27 C, for the trim, {source}")
        cpu_blocks = children_cpu() - cpu

        if args.low_end:
            figures = low_end_bench(folder, header, netlist, corner, cs, values,
                                    trim_parameters)
        else:
            figures = full_bench(folder, header, netlist, corner_temp, cs, values, parameters,
                                 trim_parameters)
    except (BenchError, trim_bench.BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"model bench failed: {error}")
        return 1

    figures.update({"cs_pf": cs * 1e12, **parameter_figures(values),
                    **parameter_figures(trim_values, "_27c"), "cpu_blocks_s": cpu_blocks})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
