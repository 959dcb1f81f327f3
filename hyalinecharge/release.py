"""Figures of a run that counts from the release of reset: reset_hold and powerup.

Reset holds iin at vcm through Sp while the chamber keeps drawing its current.
The count window starts where in_en rises and ends at the deck's t_stop. The
state at its start is taken as reset should leave it, with out and sum at vcm
and iin where integrate holds it, so a charge that Cs or the summing node still
hold at the release is counted against the counts that follow it and moves the
figure outside its printed bound.
"""

import argparse
from dataclasses import dataclass
import os
import sys
from pathlib import Path

import numpy as np

from .convert import CLOCK, NODE_PARASITIC
from .measure import (END_TOLERANCE, MeasurementError, Result, Trace, feedback_capacitance,
                      print_figures, rising_edges, sample, STATE_TOLERANCE)
from .spice import deck_params, read_wrdata

SIGNALS = ("inj", "out", "sum", "iin", "en")
# the specification's measurement: at least 40 counts at 4 uA
MIN_COUNTS = 40


@dataclass
class Release:
    result: Result
    cf: float
    enable: float        # in_en rising
    first_edge: float
    vcm: float           # sum held by reset
    iin_offset: float    # iin against sum in integrate
    trace: Trace


def mean_between(trace, start, stop):
    """Time average of iin - sum from start to stop."""
    inside = (trace.time > start) & (trace.time < stop)
    time = np.concatenate(([start], trace.time[inside], [stop]))
    offset = sample(trace.time, trace.iin, time) - sample(trace.time, trace.sum, time)
    return float(np.sum(0.5 * (offset[1:] + offset[:-1]) * np.diff(time)) / (stop - start))


def count_from_release(trace_path, params, min_counts=MIN_COUNTS):
    """Charge per count from in_en rising to the last injection before t_stop."""
    for key in ("i_in", "t_release", "t_stop", "csrc"):
        if key not in params:
            raise MeasurementError(f"deck parameter {key} not found")
    columns = read_wrdata(trace_path, SIGNALS)
    trace = Trace(columns["time"], columns["inj"], columns["out"], columns["sum"], columns["iin"])
    enable_signal = columns["en"]
    if not np.all(np.isfinite(enable_signal)):
        raise MeasurementError("trace signal en holds NaN or infinity")
    t_release, t_stop = params["t_release"], params["t_stop"]
    if trace.time[-1] < t_stop - END_TOLERANCE:
        raise MeasurementError(f"trace ends at {trace.time[-1] * 1e6:.3f} us, before "
                               f"t_stop at {t_stop * 1e6:.3f} us")
    current, c_source = params["i_in"], params["csrc"]
    if current <= 0:
        raise MeasurementError(f"current must be positive, got {current!r}")

    enable = rising_edges(trace.time, enable_signal, 0.5 * enable_signal.max())
    enable = enable[enable > t_release]
    if len(enable) == 0:
        raise MeasurementError("in_en never rises after the release")
    start = enable[0]

    threshold = 0.5 * (trace.inj.max() + trace.inj.min())
    edges = rising_edges(trace.time, trace.inj, threshold)
    if np.any((edges > t_release) & (edges < start)):
        raise MeasurementError("an injection before integrate began")
    edges = edges[(edges > start) & (edges <= t_stop)]
    counts = len(edges) - 1
    if counts < min_counts:
        raise MeasurementError(f"{max(counts, 0)} counts between in_en rising at "
                               f"{start * 1e6:.2f} us and {t_stop * 1e6:.2f} us, "
                               f"at least {min_counts} needed")
    cf = feedback_capacitance(trace, edges, current, c_source + NODE_PARASITIC)

    # The start is taken as reset should leave it: out and sum at the vcm that sum shows
    # half a clock before in_en rises, before Sin shares anything with it, and iin where
    # integrate holds it. The chamber's current holds iin below vcm through Sp in reset
    # and below sum through Sin in integrate, and only the difference moves charge when
    # Sin closes. We take that offset as the mean of iin - sum over the window's second
    # half, and put any drift between its two quarters into the bound. Whatever Cs or the
    # summing node hold apart from that comes out in the figure. The last edge's state is
    # taken before its injection moves charge, so that injection is not counted.
    stop = edges[-1]
    vcm = float(sample(trace.time, trace.sum, start - 0.5 * CLOCK))
    later = edges[len(edges) // 2:]
    middle = later[len(later) // 2]
    offset = mean_between(trace, later[0], stop)
    settling = abs(mean_between(trace, middle, stop) - mean_between(trace, later[0], middle))
    v_sum = sample(trace.time, trace.sum, stop)
    v_out = sample(trace.time, trace.out, stop)
    v_iin = sample(trace.time, trace.iin, stop)
    d_feedback = v_sum - v_out
    d_source = c_source * (v_iin - vcm - offset) + NODE_PARASITIC * (v_sum - vcm)
    charge = (current * (stop - start) + cf * d_feedback + d_source) / counts
    bound = (STATE_TOLERANCE * (cf * abs(d_feedback) + abs(d_source))
             + c_source * settling) / counts
    result = Result(charge=charge, counts=counts, bound=bound, start=start, stop=stop)
    return Release(result=result, cf=cf, enable=start, first_edge=edges[0], vcm=vcm,
                   iin_offset=offset, trace=trace)


def common_figures(release):
    trace = release.trace
    return {
        "first_count_clocks": round(float((release.first_edge - release.enable) / CLOCK), 2),
        # iin as Sin closes against where integrate holds it: Cs dumps this times csrc
        "iin_release_mv": 1e3 * float(sample(trace.time, trace.iin, release.enable)
                                      - release.vcm - release.iin_offset),
        "out_max_v": float(trace.out[trace.time > release.enable].max()),
        "cf_pf": release.cf * 1e12,
    }


def analyse(trace_path, params, min_counts=MIN_COUNTS):
    """Figures of the reset_hold bench."""
    release = count_from_release(trace_path, params, min_counts)
    result, trace = release.result, release.trace
    holding = (trace.time > 0.5 * params["t_release"]) & (trace.time < release.enable)
    figures = {
        "q_release_pc": result.charge * 1e12,
        "n_release": result.counts,
        "bound_release_pct": result.bound_pct,
        "iin_min_reset_v": float(trace.iin[holding].min()),
    }
    figures.update(common_figures(release))
    return figures


def analyse_powerup(trace_path, params, min_counts=MIN_COUNTS):
    """Figures of the powerup bench, named as its row reads them."""
    release = count_from_release(trace_path, params, min_counts)
    result = release.result
    figures = {
        "q4_pc": result.charge * 1e12,
        "n4": result.counts,
        "bound4_pct": result.bound_pct,
    }
    figures.update(common_figures(release))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--trace", default="release.dat", help="trace, relative to $SIGNOFF_DIR")
    parser.add_argument("--deck", default="run.sp", help="deck, relative to $SIGNOFF_DIR")
    parser.add_argument("--powerup", action="store_true",
                        help="print the figures of the powerup bench")
    args = parser.parse_args(argv)

    def figures():
        deck = folder / args.deck
        if not deck.exists():
            raise MeasurementError(f"no deck at {deck}")
        measure = analyse_powerup if args.powerup else analyse
        return measure(folder / args.trace, deck_params(deck))

    return print_figures("powerup" if args.powerup else "release", figures)


if __name__ == "__main__":
    sys.exit(main())
