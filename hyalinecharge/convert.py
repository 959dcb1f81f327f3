"""Figures of a convert run: charge per count at the low and the high current."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasurementError, Trace, charge_per_count, feedback_capacitance,
                      print_figures, rising_edges, sample, step_error_pct)
from .spice import deck_params, read_wrdata

SIGNALS = ("inj", "out", "sum", "comp", "iin", "overload")
CLOCK = 100e-9
# summing-node wiring and switch junctions on top of the source capacitance
NODE_PARASITIC = 0.1e-12
# Reset holds for 24 clocks after the release's two synchroniser clocks (rtl/hc_sequencer.sv).
# The low window starts once integrate has begun, the high one 1 us after the step.
HOLD_CLOCKS = 24
RESET_SETTLE = (HOLD_CLOCKS + 3) * CLOCK
STEP_SETTLE = 1e-6
MIN_COUNTS_LOW = 10
# the specification's measurement: at least 10 counts at 0.5 uA and 40 at 4 uA
MIN_COUNTS_HIGH = 40
NOMINAL_CHARGE = 1e-12


# columns of convert_probe.dat, which a run with probe=1 writes
PROBE_SIGNALS = ("inj", "vchg", "vcm", "i_vchg", "i_vcm", "i_vdda", "i_vddd")
# vchg - vcm at the deck's sources
REF_SOURCE = 1.0
# reset after the release: the first clocks settle the supplies' step into the hold
RESET_QUIET = (10 * CLOCK, HOLD_CLOCKS * CLOCK)


def double_gap(current):
    """Interval below which two counts at a steady current are one crossing counted twice."""
    return min(1e-6, 0.5 * NOMINAL_CHARGE / current)


def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold, linearly interpolated."""
    return rising_edges(time, -signal, -threshold)


def mean_over(time, signal, start, stop):
    """Time average of signal from start to stop."""
    if not stop > start:
        raise MeasurementError(f"empty span from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = sample(time, signal, points)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def windows(params, low_only=False):
    """The low and the high count windows of a run, as (start, stop) pairs."""
    low = (params["t_release"] + RESET_SETTLE, min(params["t_step"], params["t_stop"]))
    if low_only:
        return {"05": low}
    return {"05": low, "4": (params["t_step"] + STEP_SETTLE, params["t_stop"])}


def probe(probe_path, trace_path, params, low_only=False):
    """References, pin currents, supply power and iin's offset from a run with probe=1."""
    for key in ("vdd", "vddd"):
        if key not in params:
            raise MeasurementError(f"deck parameter {key} not found")
    columns = read_wrdata(probe_path, PROBE_SIGNALS)
    for name in PROBE_SIGNALS:
        if not np.all(np.isfinite(columns[name])):
            raise MeasurementError(f"probe signal {name} holds NaN or infinity")
    time = columns["time"]
    main_trace = read_wrdata(trace_path, SIGNALS)
    inj = columns["inj"]
    threshold = 0.5 * (inj.max() + inj.min())
    starts = rising_edges(time, inj, threshold)
    ends = falling_edges(time, inj, threshold)
    vref = columns["vchg"] - columns["vcm"]

    figures = {}
    samples = {}
    for label, (start, stop) in windows(params, low_only).items():
        edges = starts[(starts >= start) & (starts <= stop)]
        if len(edges) < 3:
            raise MeasurementError(f"{len(edges)} injections in the {label} window of the probe")
        first, last = edges[0], edges[-1]
        # the plates leave vchg as inj falls
        taken = ends[(ends > first) & (ends < last)]
        samples[label] = float(np.mean(sample(time, vref, taken)))
        figures[f"vref{label}_sag_mv"] = 1e3 * (REF_SOURCE - samples[label])
        figures[f"i_vchg{label}_ua"] = 1e6 * mean_over(time, columns["i_vchg"], first, last)
        figures[f"i_vcm{label}_ua"] = 1e6 * mean_over(time, columns["i_vcm"], first, last)
        figures[f"p_vdda{label}_mw"] = -1e3 * params["vdd"] * mean_over(
            time, columns["i_vdda"], first, last)
        figures[f"p_vddd{label}_mw"] = -1e3 * params["vddd"] * mean_over(
            time, columns["i_vddd"], first, last)
        offset = sample(main_trace["time"], main_trace["iin"], time) - columns["vcm"]
        figures[f"iin_vcm{label}_mv"] = 1e3 * mean_over(time, offset, first, last)
        span = (time >= first) & (time <= last)
        figures[f"i_vchg{label}_peak_ma"] = 1e3 * float(np.abs(columns["i_vchg"][span]).max())
        figures[f"i_vcm{label}_peak_ma"] = 1e3 * float(np.abs(columns["i_vcm"][span]).max())
    if not low_only:
        figures["vref_step_pct"] = 100.0 * (samples["4"] / samples["05"] - 1.0)

    # reset holds iin at vcm through Sp, so vcm takes the chamber's current
    quiet = (params["t_release"] + RESET_QUIET[0], params["t_release"] + RESET_QUIET[1])
    figures["i_vcm_reset_ua"] = 1e6 * mean_over(time, columns["i_vcm"], *quiet)
    return figures


def read_run(trace_path, params, keys):
    """The run's trace, node capacitance, inj threshold and injection edges."""
    for key in keys:
        if key not in params:
            raise MeasurementError(f"deck parameter {key} not found")
    columns = read_wrdata(trace_path, SIGNALS)
    trace = Trace(columns["time"], columns["inj"], columns["out"], columns["sum"], columns["iin"])
    c_node = params["csrc"] + NODE_PARASITIC
    threshold = 0.5 * (trace.inj.max() + trace.inj.min())
    return trace, c_node, threshold, rising_edges(trace.time, trace.inj, threshold)


def low_window(trace, edges, params, c_node):
    """The low current's window, its injection edges, and Cf from its quiet stretches."""
    low_start, low_stop = windows(params, low_only=True)["05"]
    low_edges = edges[(edges >= low_start) & (edges <= low_stop)]
    cf = feedback_capacitance(trace, low_edges, params["i_low"], c_node)
    return (low_start, low_stop), low_edges, cf


def analyse_low(trace_path, params):
    """Figures of a run that stops at the step: the low current alone."""
    trace, c_node, threshold, edges = read_run(
        trace_path, params, ("i_low", "t_step", "t_stop", "csrc", "t_release"))
    (low_start, low_stop), low_edges, cf = low_window(trace, edges, params, c_node)
    low = charge_per_count(trace, params["i_low"], cf, c_node, low_start, low_stop,
                           MIN_COUNTS_LOW, CLOCK, threshold)
    return {
        "q05_pc": low.charge * 1e12,
        "n05": low.counts,
        "bound05_pct": low.bound_pct,
        "cf_pf": cf * 1e12,
        "double_05": int(np.count_nonzero(np.diff(low_edges) < double_gap(params["i_low"]))),
    }


def analyse(trace_path, params, min_counts_high=MIN_COUNTS_HIGH, measure_low=True):
    """Figures of a run; measure_low=False uses the low current for Cf alone."""
    trace, c_node, threshold, edges = read_run(
        trace_path, params, ("i_low", "i_high", "t_step", "t_stop", "csrc", "t_release"))
    (low_start, low_stop), low_edges, cf = low_window(trace, edges, params, c_node)

    high = charge_per_count(trace, params["i_high"], cf, c_node,
                            params["t_step"] + STEP_SETTLE, params["t_stop"],
                            min_counts_high, CLOCK, threshold)

    high_edges = edges[edges >= params["t_step"] + STEP_SETTLE]
    after_step = trace.time >= params["t_step"]
    figures = {
        "q4_pc": high.charge * 1e12,
        "out_max_v": float(trace.out[after_step].max()),
        "cf_pf": cf * 1e12,
        "n4": high.counts,
        "bound4_pct": high.bound_pct,
        # to 1 ns, so that a two-clock gap does not read 1.99998 from the edge timing
        "min_gap4_clocks": round(float(np.diff(high_edges).min() / CLOCK), 2),
    }
    if not measure_low:
        return figures

    low = charge_per_count(trace, params["i_low"], cf, c_node, low_start, low_stop,
                           MIN_COUNTS_LOW, CLOCK, threshold)
    figures.update({
        "q05_pc": low.charge * 1e12,
        "q_step_pct": step_error_pct(low.charge, high.charge),
        "n05": low.counts,
        "bound05_pct": low.bound_pct,
        # one injection per crossing: no two counts closer than half the nominal interval
        "double_05": int(np.count_nonzero(np.diff(low_edges) < double_gap(params["i_low"]))),
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--trace", default="convert.dat",
                        help="trace, relative to $SIGNOFF_DIR")
    parser.add_argument("--deck", default="run.sp", help="deck, relative to $SIGNOFF_DIR")
    parser.add_argument("--low-only", action="store_true",
                        help="a run that stops at the step: figures of 0.5 uA alone")
    parser.add_argument("--probe", nargs="?", const="convert_probe.dat",
                        help="also the figures of a run with probe=1, from this trace")
    parser.add_argument("--probe-only", action="store_true",
                        help="the probe's figures alone, for a run too short to measure "
                             "the charge per count")
    args = parser.parse_args(argv)
    if args.probe_only and not args.probe:
        args.probe = "convert_probe.dat"

    def figures():
        deck = folder / args.deck
        if not deck.exists():
            raise MeasurementError(f"no deck at {deck}")
        params = deck_params(deck)
        if args.probe_only:
            result = {}
        elif args.low_only:
            result = analyse_low(folder / args.trace, params)
        else:
            result = analyse(folder / args.trace, params)
        if args.probe:
            result.update(probe(folder / args.probe, folder / args.trace, params,
                                args.low_only))
        return result

    return print_figures("convert", figures)


if __name__ == "__main__":
    sys.exit(main())
