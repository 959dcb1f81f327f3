"""Figures of a convert run: charge per count at the low and the high current."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasurementError, Trace, charge_per_count, feedback_capacitance,
                      print_figures, rising_edges, step_error_pct)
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


def double_gap(current):
    """Interval below which two counts at a steady current are one crossing counted twice."""
    return min(1e-6, 0.5 * NOMINAL_CHARGE / current)


def analyse(trace_path, params, min_counts_high=MIN_COUNTS_HIGH, measure_low=True):
    """Figures of a run; measure_low=False uses the low current for Cf alone."""
    for key in ("i_low", "i_high", "t_step", "t_stop", "csrc", "t_release"):
        if key not in params:
            raise MeasurementError(f"deck parameter {key} not found")
    columns = read_wrdata(trace_path, SIGNALS)
    trace = Trace(columns["time"], columns["inj"], columns["out"], columns["sum"], columns["iin"])
    c_node = params["csrc"] + NODE_PARASITIC
    threshold = 0.5 * (trace.inj.max() + trace.inj.min())
    edges = rising_edges(trace.time, trace.inj, threshold)

    low_start = params["t_release"] + RESET_SETTLE
    low_stop = params["t_step"]
    low_edges = edges[(edges >= low_start) & (edges <= low_stop)]
    cf = feedback_capacitance(trace, low_edges, params["i_low"], c_node)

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
    args = parser.parse_args(argv)

    def figures():
        deck = folder / args.deck
        if not deck.exists():
            raise MeasurementError(f"no deck at {deck}")
        return analyse(folder / args.trace, deck_params(deck))

    return print_figures("convert", figures)


if __name__ == "__main__":
    sys.exit(main())
