"""Charge per count from a converter trace, with state-corrected endpoints.

Between two injection edges a and b that enclose k injections, charge
balance on the summing node gives

    k Q = I (t_b - t_a) + Cf delta(v_sum - v_out) + C_node delta(v_sum)

with the integrator's state sampled at each edge, just before the injection
moves any charge. The source capacitance sits on iin, behind the input
switch, so where the trace has iin the C_node term follows iin, which lags
sum by the switch's RC (about 230 ns with 65 pF) after each injection. Cf comes from the slope of out in quiet stretches, where
the tails of earlier injections have died away, or at higher currents from
the charge balance of each stretch between injections.
"""

from dataclasses import dataclass
import math

import numpy as np


class MeasurementError(Exception):
    """The trace cannot give a charge per count."""


# Share of Cf and C_node assumed unknown in the printed bound
STATE_TOLERANCE = 0.10
# a trace may end this much before the window's end and still count as whole
END_TOLERANCE = 1e-12


@dataclass
class Trace:
    time: np.ndarray
    inj: np.ndarray
    out: np.ndarray
    sum: np.ndarray
    iin: np.ndarray = None

    @property
    def node(self):
        """The voltage across the source capacitance."""
        return self.sum if self.iin is None else self.iin

    def __post_init__(self):
        arrays = (self.time, self.inj, self.out, self.sum, self.node)
        if any(a is None for a in arrays):
            raise MeasurementError("trace is missing a signal")
        lengths = {len(a) for a in arrays}
        if len(lengths) != 1:
            raise MeasurementError("trace signals differ in length")
        if len(self.time) < 10:
            raise MeasurementError(f"trace has only {len(self.time)} points")
        for name, a in zip(("time", "inj", "out", "sum", "iin"), arrays):
            if not np.all(np.isfinite(a)):
                raise MeasurementError(f"trace signal {name} holds NaN or infinity")
        if np.any(np.diff(self.time) < 0):
            raise MeasurementError("trace time runs backwards")


@dataclass
class Result:
    charge: float        # C per count
    counts: int
    bound: float         # C, from the assumed tolerance on Cf and C_node
    start: float
    stop: float

    @property
    def bound_pct(self):
        return 100.0 * self.bound / self.charge


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def feedback_capacitance(trace, edges, current, c_node, settle=1e-6, guard=50e-9,
                         inject=100e-9, switch_guard=20e-9):
    """Cf from the stretches between injections.

    Where the last injection lies at least settle behind, the slopes of
    (out - sum) and of the source node give Cf = (I + C_node d(node)/dt) /
    d(out - sum)/dt. Cs behind the input switch is still settling there, and
    without its term Cf reads a few percent high. At higher currents no such
    stretch exists, so each stretch from the end of an injection to the next
    one gives Cf from its own charge balance, Cf = (I dt + C_node d(node)) /
    d(out - sum), which holds through the settling tail.
    """
    if current <= 0:
        raise MeasurementError("Cf needs a positive current")
    slopes, balances = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        t1 = stop - guard
        if t1 - (start + settle) >= 0.2e-6:
            window = (trace.time >= start + settle) & (trace.time <= t1)
            if np.count_nonzero(window) >= 5:
                time = trace.time[window]
                feedback = np.polyfit(time, trace.out[window] - trace.sum[window], 1)[0]
                node = np.polyfit(time, trace.node[window], 1)[0]
                slopes.append((feedback, current + c_node * node))
                continue
        # S2 opens a few ns after inj falls, and nothing moves before inj rises again
        t0, t1 = start + inject + switch_guard, stop - switch_guard / 2
        if t1 - t0 < switch_guard:
            continue
        v_sum = sample(trace.time, trace.sum, [t0, t1])
        v_out = sample(trace.time, trace.out, [t0, t1])
        v_node = sample(trace.time, trace.node, [t0, t1])
        d_feedback = (v_out[1] - v_sum[1]) - (v_out[0] - v_sum[0])
        balances.append((d_feedback, current * (t1 - t0) + c_node * (v_node[1] - v_node[0])))
    if slopes:
        feedback, charging = np.array(slopes).T
        slope = float(np.median(feedback))
        if slope <= 0:
            raise MeasurementError(f"out falls between injections (slope {slope:.3g} V/s): "
                                   "wrong current sign or swapped signals")
        cf = float(np.median(charging / feedback))
        if not cf > 0:
            raise MeasurementError(f"Cf of {cf:.3g} F from the quiet stretches: "
                                   "wrong current sign or swapped signals")
        return cf
    if not balances:
        raise MeasurementError("no stretch between injections to take Cf from")
    # least squares over every stretch, so that a stretch where out - sum hardly moves
    # (the OTA still pulling out down after an injection) carries little weight
    d_feedback, charge = np.array(balances).T
    cf = float(np.dot(d_feedback, charge) / np.dot(d_feedback, d_feedback))
    if not cf > 0:
        raise MeasurementError(f"Cf of {cf:.3g} F from the charge balance: "
                               "wrong current sign or swapped signals")
    return cf


def charge_per_count(trace, current, cf, c_node, start, stop, min_counts, period,
                     threshold=None):
    """Charge per count from the injection edges between start and stop."""
    if not (math.isfinite(cf) and cf > 0 and math.isfinite(c_node) and c_node >= 0):
        raise MeasurementError(f"bad capacitances Cf={cf!r}, C_node={c_node!r}")
    if current <= 0:
        raise MeasurementError(f"current must be positive, got {current!r}")
    if trace.time[-1] < stop - END_TOLERANCE:
        raise MeasurementError(f"trace ends at {trace.time[-1] * 1e6:.3f} us, before "
                               f"the window's end at {stop * 1e6:.3f} us")
    if threshold is None:
        threshold = 0.5 * (np.max(trace.inj) + np.min(trace.inj))
    edges = rising_edges(trace.time, trace.inj, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    counts = len(edges) - 1
    if counts < min_counts:
        raise MeasurementError(f"{max(counts, 0)} counts between {start * 1e6:.2f} and "
                               f"{stop * 1e6:.2f} us, at least {min_counts} needed")
    intervals = np.diff(edges)
    if np.all(intervals < 2.5 * period):
        raise MeasurementError("every count is at the two-clock ceiling: "
                               "the converter is over its range")

    a, b = edges[0], edges[-1]
    v_sum = sample(trace.time, trace.sum, [a, b])
    v_out = sample(trace.time, trace.out, [a, b])
    v_node = sample(trace.time, trace.node, [a, b])
    d_feedback = (v_sum[1] - v_out[1]) - (v_sum[0] - v_out[0])
    d_node = v_node[1] - v_node[0]
    total = current * (b - a) + cf * d_feedback + c_node * d_node
    charge = total / counts
    bound = STATE_TOLERANCE * (cf * abs(d_feedback) + c_node * abs(d_node)) / counts
    return Result(charge=charge, counts=counts, bound=bound, start=a, stop=b)


def step_error_pct(q_low, q_high):
    """Charge per count at the high current against the low one, in percent."""
    if not (q_low > 0 and q_high > 0):
        raise MeasurementError("charges must be positive")
    return 100.0 * (q_high / q_low - 1.0)


def print_figures(what, figures_of):
    """Prints figures_of()'s figures as NAME = VALUE lines, or why there are none.

    Returns the exit status of a post-processing command: 1 with no figure."""
    try:
        figures = figures_of()
    except MeasurementError as error:
        print(f"{what} measurement failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
