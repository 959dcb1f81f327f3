"""Figures of a reset-hold run: the charge per count from the moment integrate begins.

Reset holds iin at vcm through Sp while the chamber keeps drawing its current.
The count window starts where in_en rises, and the state there is taken as
reset should leave it, with out, sum and iin at vcm. A charge that Cs or the
summing node still hold at the release is then counted against the counts
that follow it.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .convert import CLOCK, NODE_PARASITIC
from .measure import (MeasurementError, Trace, feedback_capacitance, print_figures,
                      rising_edges, sample, STATE_TOLERANCE)
from .spice import deck_params, read_wrdata

SIGNALS = ("inj", "out", "sum", "iin", "en")
MIN_COUNTS = 40


def analyse(trace_path, params, min_counts=MIN_COUNTS):
    for key in ("i_in", "t_release", "t_stop", "csrc"):
        if key not in params:
            raise MeasurementError(f"deck parameter {key} not found")
    columns = read_wrdata(trace_path, SIGNALS)
    trace = Trace(columns["time"], columns["inj"], columns["out"], columns["sum"], columns["iin"])
    if trace.time[-1] < params["t_stop"] - 1e-12:
        raise MeasurementError(f"trace ends at {trace.time[-1] * 1e6:.3f} us, before "
                               f"t_stop at {params['t_stop'] * 1e6:.3f} us")
    current, c_node = params["i_in"], params["csrc"] + NODE_PARASITIC

    enable = rising_edges(trace.time, columns["en"], 0.5 * columns["en"].max())
    enable = enable[enable > params["t_release"]]
    if len(enable) == 0:
        raise MeasurementError("in_en never rises after the release")
    start = enable[0]

    threshold = 0.5 * (trace.inj.max() + trace.inj.min())
    edges = rising_edges(trace.time, trace.inj, threshold)
    if np.any((edges > params["t_release"]) & (edges < enable[0])):
        raise MeasurementError("an injection before integrate began")
    edges = edges[edges > start]
    if len(edges) - 1 < min_counts:
        raise MeasurementError(f"{max(len(edges) - 1, 0)} counts after the release, "
                               f"at least {min_counts} needed")
    cf = feedback_capacitance(trace, edges, current, c_node)

    # The start is taken as reset should leave it: out, sum and iin at the vcm that sum
    # shows as in_en rises. Whatever Cs or the summing node hold apart from that comes out
    # in the figure. The state at the last edge is taken before its injection moves
    # charge, so that injection is not counted.
    stop = edges[-1]
    vcm = sample(trace.time, trace.sum, start)
    v_sum = sample(trace.time, trace.sum, stop)
    v_out = sample(trace.time, trace.out, stop)
    v_iin = sample(trace.time, columns["iin"], stop)
    d_feedback = v_sum - v_out
    d_source = params["csrc"] * (v_iin - vcm) + NODE_PARASITIC * (v_sum - vcm)
    counts = len(edges) - 1
    charge = (current * (stop - start) + cf * d_feedback + d_source) / counts
    bound = STATE_TOLERANCE * (cf * abs(d_feedback) + abs(d_source)) / counts

    holding = (trace.time > 0.5 * params["t_release"]) & (trace.time < enable[0])
    return {
        "q_release_pc": charge * 1e12,
        "n_release": counts,
        "bound_release_pct": 100 * bound / charge,
        "first_count_clocks": round(float((edges[0] - enable[0]) / CLOCK), 2),
        "iin_min_reset_v": float(columns["iin"][holding].min()),
        "out_max_v": float(trace.out[trace.time > start].max()),
        "cf_pf": cf * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--trace", default="release.dat", help="trace, relative to $SIGNOFF_DIR")
    parser.add_argument("--deck", default="run.sp", help="deck, relative to $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    def figures():
        deck = folder / args.deck
        if not deck.exists():
            raise MeasurementError(f"no deck at {deck}")
        return analyse(folder / args.trace, deck_params(deck))

    return print_figures("release", figures)


if __name__ == "__main__":
    sys.exit(main())
