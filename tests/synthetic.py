"""A behavioural converter that writes traces with known charge per count.

The OTA is an integrator of unity-gain frequency gbw, so every injection
leaves a settling tail on sum and out with tau = (Cf + C_node) / (Cf 2 pi gbw).
"""

import math

import numpy as np

VCM = 1.5
VTH = 2.0
CLOCK = 100e-9
# reset hold of rtl/hc_sequencer.sv
HOLD_CLOCKS = 24


def run(charge, currents, cf=2e-12, c_node=65.1e-12, gbw=45e6, t_stop=42.5e-6,
        t_release=1e-6, step=1e-9, inject_time=20e-9, hold_reset=True, iin_reset=VCM,
        r_sin=0.0, c_sum=1e-12):
    """currents: list of (start time, current). Returns a dict of arrays.

    With r_sin the source capacitance sits on iin behind the input switch's resistance,
    and sum keeps c_sum of c_node; otherwise all of c_node is on sum.

    With hold_reset the integrator sits at vcm until integrate begins, HOLD_CLOCKS
    after t_release, and the source capacitance sits at iin_reset until then; closing
    the input switch shares its charge with the summing node."""
    omega = 2 * math.pi * gbw
    n = int(round(t_stop / step)) + 1
    time = np.arange(n) * step
    current = np.zeros(n)
    for start, value in currents:
        current[time >= start] = value
    v_sum = np.full(n, VCM)
    v_out = np.full(n, VCM)
    inj = np.zeros(n)
    v_iin = np.full(n, iin_reset if hold_reset else VCM)
    enable = np.zeros(n)
    clocks_per_step = CLOCK / step
    t_integrate = t_release + HOLD_CLOCKS * CLOCK
    dumped = False

    inject_steps = int(round(inject_time / step))
    state, sample, inject_left = "idle", False, 0
    s, o, node = VCM, VCM, (iin_reset if hold_reset else VCM)
    c_source = c_node - c_sum
    for k in range(1, n):
        t = time[k]
        edge = (k % int(round(clocks_per_step))) == 0 and t > t_integrate
        enable[k] = 1.2 if t >= t_integrate else 0.0
        if hold_reset and t < t_integrate:
            v_sum[k], v_out[k] = VCM, VCM
            continue
        if hold_reset and not dumped and not r_sin:
            s += c_node * (iin_reset - VCM) / (cf + c_node)
            node = s
            dumped = True
        if edge:
            high = o > VTH
            if state == "inject":
                state = "recharge"
                # the sample for the next decision, taken at the end of the inject phase
                sample = high
            elif state == "recharge":
                if sample:
                    state, inject_left = "inject", inject_steps
                else:
                    state = "idle"
                    sample = high
            else:
                if sample:
                    state, inject_left = "inject", inject_steps
                sample = high
        if state == "inject" and inject_left > 0:
            i_inj = charge / (inject_steps * step)
            inject_left -= 1
        else:
            i_inj = 0.0
        inj[k] = 1.2 if state == "inject" else 0.0

        # KCL at sum and iin with the integrating OTA
        d_out = -omega * (s - VCM) * step
        if r_sin:
            i_sin = (s - node) / r_sin
            s += (i_inj + cf * d_out / step - i_sin) * step / (cf + c_sum)
            node += (i_sin - current[k]) * step / c_source
        else:
            s += (i_inj - current[k] + cf * d_out / step) * step / (cf + c_node)
            node = s
        o += d_out
        v_sum[k], v_out[k], v_iin[k] = s, o, node
    return {"time": time, "inj": inj, "out": v_out, "sum": v_sum, "en": enable, "iin": v_iin}


def write_wrdata(path, trace, names=("inj", "out", "sum", "comp", "iin", "overload")):
    columns = []
    for name in names:
        columns.append(trace["time"])
        columns.append(trace.get(name, np.zeros_like(trace["time"])))
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
