"""Model bench: the real-number model's parameters from block runs, its trim and sweeps.

Every block run uses the corner's models and the cells of this run ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST), the model runs in build/model/hc_cfc_bench, and the model's charge
per count at 0.5 uA is held against a convert run on transistors at the same code.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import trim, trim_bench
from .convert import CLOCK, MIN_COUNTS_LOW, NODE_PARASITIC, RESET_SETTLE, SIGNALS
from .measure import (MeasurementError, Trace, charge_per_count, feedback_capacitance,
                      rising_edges)
from .spice import deck_params, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
HARNESS = ROOT / "build" / "model" / "hc_cfc_bench"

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
# Below about a threshold or a junction drop under ground, the switches and diffusions
# on sum and iin conduct and feed the node, so it falls no further. Not simulated.
V_SUM_MIN = -0.6
TRIM_TEMP = 27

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

# The transistor run: the convert deck at 0.5 uA alone, ten or eleven counts after reset
# for up to 1.02 pC a count.
TRANSISTOR_CURRENT = 0.5e-6
TRANSISTOR_STOP = 26.5e-6

TRIM_CURRENT = trim_bench.TRIM_CURRENT
TRIM_WINDOW = 0.02
AGREE_WINDOW = 0.1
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


def charges(found):
    """Charges of the base and the trim bits, in C."""
    keys = ["q_base"] + [f"q_bit{k}" for k in range(5)]
    return {key: found[f"{key}_fc"] * 1e-15 for key in keys}


def block_parameters(folder, header, netlist, corner_temp):
    """The model's parameters at the corner, and the charges at 27 C for the trim."""
    charge_keys = ["q_base_fc", "q_all_fc", "t_plate_ns"] + [f"q_bit{k}_fc" for k in range(5)]
    injection = simulate(folder, "inj_code", INJ_CODE, header, netlist, corner_temp,
                         charge_keys)
    if corner_temp == TRIM_TEMP:
        injection_trim = injection
    else:
        injection_trim = simulate(folder, "inj_code_27c", INJ_CODE, header, netlist,
                                  TRIM_TEMP, charge_keys)
    loop = simulate(folder, "loop", LOOP, header, netlist, corner_temp,
                    ["out_op_v", "ugf_hz", "ugf_reset_hz"], params={"csrc": "65p"})
    core = simulate(folder, "core_char", CORE, header, netlist, corner_temp,
                    ["cf_ff", "c_par_ff", "out_hi_v", "out_lo_v"])
    comparator = simulate(folder, "comparator", COMPARATOR, header, netlist, corner_temp,
                          ["vtrip_hi_mv", "vtrip_lo_mv", "t_cmp_rise_ns", "t_cmp_fall_ns"],
                          extra=COMPARATOR_DELAYS, transient=COMPARATOR_TRAN)
    leak = simulate(folder, "leak", LEAK, header, netlist, corner_temp, ["ileak_fa"])
    step = simulate(folder, "residual", RESIDUAL, header, netlist, corner_temp,
                    ["d_feedback_mv", "d_node_mv"])

    # one injection at code 16 into the integrating node, against one into a held node
    cf = core["cf_ff"] * 1e-15
    c_node = CS + core["c_par_ff"] * 1e-15
    delivered = cf * step["d_feedback_mv"] * 1e-3 + c_node * step["d_node_mv"] * 1e-3
    held = (injection["q_base_fc"] + injection["q_bit4_fc"]) * 1e-15

    values = {
        "vcm": VCM,
        "vos": loop["out_op_v"] - VCM,
        "cf": cf,
        "c_par": core["c_par_ff"] * 1e-15,
        "c_array": injection["q_all_fc"] * 1e-15 / V_REF,
        **charges(injection),
        "gbw": loop["ugf_reset_hz"],
        "f_settle": loop["ugf_hz"],
        "t_plate": injection["t_plate_ns"] * 1e-9,
        "residual": 1.0 - delivered / held,
        "vtrip_hi": VTH + comparator["vtrip_hi_mv"] * 1e-3,
        "vtrip_lo": VTH + comparator["vtrip_lo_mv"] * 1e-3,
        "t_cmp_rise": comparator["t_cmp_rise_ns"] * 1e-9,
        "t_cmp_fall": comparator["t_cmp_fall_ns"] * 1e-9,
        "i_leak": leak["ileak_fa"] * 1e-15,
        "out_hi": core["out_hi_v"],
        "out_lo": core["out_lo_v"],
        "v_sum_min": V_SUM_MIN,
    }
    trim_values = dict(values, **charges(injection_trim))
    return values, trim_values


def write_parameters(path, values, note):
    lines = [f"# {note}"] + [f"{key} {value:.10g}" for key, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(parameters, code, current, window, windows=1):
    """One run of the model; returns its figures, n_counts_1 and on."""
    if not HARNESS.exists():
        raise BenchError(f"no {HARNESS}: run make build first")
    command = [str(HARNESS), "--params", str(parameters), "--code", str(code),
               "--current", f"{current:.10g}", "--window", f"{window:.10g}",
               "--windows", str(windows)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model failed: {result.stderr.strip()}")
    found = figures_of(result.stdout)
    for w in range(1, windows + 1):
        if f"n_counts_{w}" not in found:
            raise BenchError(f"the model printed no n_counts_{w}")
    return found


def model_charge(parameters, code, current, window):
    counts = run_model(parameters, code, current, window)["n_counts_1"]
    if counts < 1000:
        raise BenchError(f"{counts:g} counts at {current:g} A: too few for a charge per count")
    return current * window / counts


def count_error_pct(parameters, code, current, window):
    found = run_model(parameters, code, current, window)
    if found["overload_1"]:
        raise BenchError(f"the model raised overload at {current:g} A")
    return 100.0 * (found["n_counts_1"] * COUNT_CHARGE / window / current - 1.0)


def transistor_charge(folder, header, netlist, code, temp):
    """Charge per count of the convert deck at 0.5 uA, code and corner as given."""
    overrides = {"code": code, "i_low": TRANSISTOR_CURRENT, "i_high": TRANSISTOR_CURRENT,
                 "t_step": TRANSISTOR_STOP, "t_stop": TRANSISTOR_STOP}
    try:
        work = trim_bench.run(folder, header, netlist, f"convert_code{code:02d}", overrides,
                              temp)
    except trim_bench.BenchError as error:
        raise BenchError(str(error)) from None
    params = deck_params(work / "run.sp")
    columns = read_wrdata(work / "convert.dat", SIGNALS)
    trace = Trace(columns["time"], columns["inj"], columns["out"], columns["sum"],
                  columns["iin"])
    c_node = params["csrc"] + NODE_PARASITIC
    threshold = 0.5 * (trace.inj.max() + trace.inj.min())
    start = params["t_release"] + RESET_SETTLE
    edges = rising_edges(trace.time, trace.inj, threshold)
    edges = edges[(edges >= start) & (edges <= TRANSISTOR_STOP)]
    cf = feedback_capacitance(trace, edges, TRANSISTOR_CURRENT, c_node)
    return charge_per_count(trace, TRANSISTOR_CURRENT, cf, c_node, start, TRANSISTOR_STOP,
                            MIN_COUNTS_LOW, CLOCK, threshold)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    figures = {}
    try:
        folder, header, netlist = trim_bench.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        corner_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        netlist_path = Path(netlist)

        cpu = children_cpu()
        values, trim_values = block_parameters(folder, header, netlist_path, corner_temp)
        parameters = folder / "model.params"
        trim_parameters = folder / "model_trim.params"
        write_parameters(parameters, values,
                         f"model parameters at {corner}, {corner_temp:g} C, written by "
                         f"hyalinecharge.model_bench from its block runs")
        write_parameters(trim_parameters, trim_values,
                         f"model parameters at {corner} with the charges at 27 C, for the "
                         f"trim, written by hyalinecharge.model_bench")
        cpu_blocks = children_cpu() - cpu

        # production trim on the model
        cpu = children_cpu()

        def measure(code):
            charge = model_charge(trim_parameters, code, TRIM_CURRENT, TRIM_WINDOW)
            print(f"model trim code {code}: {charge * 1e12:.5f} pC at 2.25 uA, 27 C")
            return charge

        result = trim.choose(measure)
        code = result.code

        errors = {}
        for current, label in LINEARITY:
            errors[label] = count_error_pct(parameters, code, current, LINEARITY_WINDOW)
        errors_low = {}
        for current, label in LINEARITY_LOW:
            errors_low[label] = count_error_pct(parameters, code, current,
                                                LINEARITY_LOW_WINDOW)
        q_model = model_charge(parameters, code, TRANSISTOR_CURRENT, AGREE_WINDOW)
        cpu_model = children_cpu() - cpu

        cpu = children_cpu()
        transistor = transistor_charge(folder, header, netlist_path, code,
                                       corner_temp)
        cpu_transistor = children_cpu() - cpu
    except (BenchError, trim_bench.BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"model bench failed: {error}")
        return 1

    lin_err = max(errors.values(), key=abs)
    above_10na = [errors[label] for current, label in LINEARITY if current > 10e-9]
    lin_err_1pa = max(list(errors_low.values()) + above_10na, key=abs)
    figures["code"] = code
    figures["trim_err_pct"] = result.error_pct
    figures["lin_err_pct"] = abs(lin_err)
    figures["lin_err_1pa_pct"] = abs(lin_err_1pa)
    figures["agree_pct"] = 100.0 * (q_model / transistor.charge - 1.0)
    figures["q05_model_pc"] = q_model * 1e12
    figures["q05_transistor_pc"] = transistor.charge * 1e12
    figures["n05_transistor"] = transistor.counts
    figures["bound05_transistor_pct"] = transistor.bound_pct
    for label, error in errors.items():
        figures[f"err_{label}_pct"] = error
    for label, error in errors_low.items():
        figures[f"err100s_{label}_pct"] = error
    figures.update({
        "vos_mv": values["vos"] * 1e3,
        "cf_pf": values["cf"] * 1e12,
        "c_par_ff": values["c_par"] * 1e15,
        "c_array_pf": values["c_array"] * 1e12,
        "q_base_fc": values["q_base"] * 1e15,
        **{f"q_bit{k}_fc": values[f"q_bit{k}"] * 1e15 for k in range(5)},
        "q_base_27c_fc": trim_values["q_base"] * 1e15,
        **{f"q_bit{k}_27c_fc": trim_values[f"q_bit{k}"] * 1e15 for k in range(5)},
        "gbw_mhz": values["gbw"] * 1e-6,
        "f_settle_mhz": values["f_settle"] * 1e-6,
        "residual_pct": 100.0 * values["residual"],
        "t_plate_ns": values["t_plate"] * 1e9,
        "vtrip_hi_mv": (values["vtrip_hi"] - VTH) * 1e3,
        "vtrip_lo_mv": (values["vtrip_lo"] - VTH) * 1e3,
        "t_cmp_rise_ns": values["t_cmp_rise"] * 1e9,
        "t_cmp_fall_ns": values["t_cmp_fall"] * 1e9,
        "i_leak_fa": values["i_leak"] * 1e15,
        "out_hi_v": values["out_hi"],
        "out_lo_v": values["out_lo"],
        "cpu_blocks_s": cpu_blocks,
        "cpu_model_s": cpu_model,
        "cpu_transistor_s": cpu_transistor,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
