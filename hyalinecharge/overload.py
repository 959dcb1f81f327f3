"""Overload and out-of-range behaviour of the real-number model, for the datasheet.

    python3 -m hyalinecharge.overload --params FILE [--model BINARY] [--code N] [--out DIR]

FILE is a parameter file that the model bench wrote (model.params in its run folder).
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

CLOCK = 100e-9
STEADY_UA = (4.0, 4.2, 4.4, 4.5, 4.6, 4.65, 4.7, 4.75, 4.8, 4.9, 5.0, 5.2, 5.5, 6.0)
BURST_UA = (6.0, 10.0)
BURST_US = (1.0, 2.0, 3.0, 3.2, 4.0, 6.0)
BURST_BASE = 1e-6
BURST_AT = 30e-6
BURST_CS = (65e-12, 9e-12)


class ModelError(Exception):
    pass


def run_model(binary, params, code, current, window, windows, steps=(), trace=None, cs=None):
    command = [str(binary), "--params", str(params), "--code", str(code),
               "--current", f"{current:.6e}", "--window", f"{window:.6e}",
               "--windows", str(windows)]
    for time, value in steps:
        command += ["--step", f"{time:.6e}:{value:.6e}"]
    if cs is not None:
        command += ["--cs", f"{cs:.6e}"]
    if trace is not None:
        command += ["--trace", str(trace)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"{' '.join(command)} exited with {done.returncode}: "
                         f"{done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ModelError(f"unread line from the model: {line!r}")
        figures[name] = float(value)
    counts = [int(figures[f"n_counts_{k}"]) for k in range(1, windows + 1)
              if f"n_counts_{k}" in figures]
    flags = [int(figures[f"overload_{k}"]) for k in range(1, windows + 1)
             if f"overload_{k}" in figures]
    if len(counts) != windows or len(flags) != windows:
        raise ModelError(f"{len(counts)} window results from the model, {windows} expected")
    return counts, flags, figures


def read_trace(path):
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != 8 or len(data) < 2:
        raise ModelError(f"{path} is not a model trace")
    return {"time": data[:, 0], "inj": data[:, 2], "overload": data[:, 5], "out": data[:, 6],
            "sum": data[:, 7]}


def injection_times(trace):
    inj = trace["inj"] > 0.5
    return trace["time"][1:][inj[1:] & ~inj[:-1]] if len(inj) else np.array([])


def longest_run(times):
    """Longest run of injections two clocks apart: decisions in a row with comp high."""
    if len(times) == 0:
        return 0
    gaps = np.round(np.diff(times) / CLOCK).astype(int)
    best = run = 1
    for gap in gaps:
        run = run + 1 if gap == 2 else 1
        best = max(best, run)
    return best


def steady(binary, params, code, folder):
    """Counts, flag and longest run at steady currents, from the second window on."""
    window, rows = 200e-6, []
    for current_ua in STEADY_UA:
        trace = folder / f"steady_{current_ua:g}ua.txt"
        counts, flags, _ = run_model(binary, params, code, current_ua * 1e-6, window, 3,
                                     trace=trace)
        data = read_trace(trace)
        later = data["time"] > data["time"][-1] - 2 * window
        times = injection_times({key: value[later] for key, value in data.items()})
        rows.append({"current_ua": current_ua, "counts": counts[1:], "flags": flags[1:],
                     "run": longest_run(times),
                     "raised": bool(data["overload"][later].max() > 0.5)})
    reference = np.mean(rows[0]["counts"]) / rows[0]["current_ua"]
    for row in rows:
        row["reading_pct"] = 100.0 * (np.mean(row["counts"]) / row["current_ua"] / reference - 1)
    return rows, window


def recovery(binary, params, code, folder):
    """6 uA for 40 us, then 2 uA: when the flag falls and how much charge comes back."""
    window, windows = 50e-6, 4
    step_at = 60e-6
    trace = folder / "recovery.txt"
    counts, flags, _ = run_model(binary, params, code, 6e-6, window, windows,
                                 steps=[(20e-6, 6e-6), (step_at, 2e-6)], trace=trace)
    data = read_trace(trace)
    after = data["time"] >= step_at
    flagged = data["time"][after & (data["overload"] > 0.5)]
    flag_falls_us = (flagged[-1] - step_at) * 1e6 if len(flagged) else 0.0
    times = injection_times(data)
    late = times[times > step_at]
    regular = late[1:][np.diff(late) > 2.5 * CLOCK]
    first_regular_us = (regular[0] - step_at) * 1e6 if len(regular) else float("nan")
    reference, _, _ = run_model(binary, params, code, 2e-6, window, windows)
    return {"counts": counts, "flags": flags, "flag_falls_us": flag_falls_us,
            "regular_us": first_regular_us, "reference": reference}


def bursts(binary, params, code):
    """Bursts on 1 uA: the window's flag and the counts lost against the charge."""
    window, windows = 100e-6, 2
    rows = []
    for cs in BURST_CS:
        base, _, _ = run_model(binary, params, code, BURST_BASE, window, windows, cs=cs)
        charge = BURST_BASE * window * windows / sum(base)
        for amplitude_ua in BURST_UA:
            for length_us in BURST_US:
                steps = [(BURST_AT, amplitude_ua * 1e-6),
                         (BURST_AT + length_us * 1e-6, BURST_BASE)]
                counts, flags, _ = run_model(binary, params, code, BURST_BASE, window,
                                             windows, steps=steps, cs=cs)
                extra = (amplitude_ua * 1e-6 - BURST_BASE) * length_us * 1e-6 / charge
                rows.append({"cs_pf": cs * 1e12, "amplitude_ua": amplitude_ua,
                             "length_us": length_us, "flag": flags[0], "extra": extra,
                             "lost": sum(base) + extra - sum(counts)})
    return rows


def reverse(binary, params, code):
    """A current into iin: counts and the integrator's state at the end."""
    rows = []
    for current in (-10e-9, -1e-6):
        counts, flags, figures = run_model(binary, params, code, current, 100e-6, 2)
        rows.append({"current_na": current * 1e9, "counts": counts, "flags": flags,
                     "out_v": figures["out_end_v"], "sum_v": figures["sum_end_v"]})
    # -1 uA until 50 us, then 1 uA: the charge taken in must be made up before counts resume
    counts, flags, _ = run_model(binary, params, code, -1e-6, 100e-6, 2,
                                 steps=[(50e-6, 1e-6)])
    reference, _, _ = run_model(binary, params, code, 1e-6, 100e-6, 2)
    return rows, {"counts": counts, "reference": reference}


def report(steady_rows, window, recovered, burst_rows, reverse_rows):
    lines = [f"steady currents, windows 2 and 3 of {window * 1e6:g} us, reading against 4 uA"]
    for row in steady_rows:
        lines.append(f"  {row['current_ua']:5.2f} uA: counts {row['counts']}, "
                     f"reading {row['reading_pct']:+.2f} %, longest run {row['run']}, "
                     f"overload {'raised' if row['raised'] else 'never'}, "
                     f"window flags {row['flags']}")
    lines += [
        "recovery: 6 uA until 60 us, then 2 uA, windows of 50 us",
        f"  counts {recovered['counts']} (2 uA throughout: {recovered['reference']}), "
        f"flags {recovered['flags']}",
        f"  overload last high {recovered['flag_falls_us']:.2f} us after the step, "
        f"counts at the 2 uA rate from {recovered['regular_us']:.2f} us after it",
        f"bursts on {BURST_BASE * 1e6:g} uA from {BURST_AT * 1e6:g} us, two windows of 100 us",
    ]
    for row in burst_rows:
        lines.append(f"  {row['cs_pf']:g} pF, {row['amplitude_ua']:4.1f} uA for "
                     f"{row['length_us']:3.1f} us: "
                     f"window flag {row['flag']}, {row['extra']:.1f} counts of extra charge, "
                     f"{row['lost']:.1f} counts lost")
    reverse_rows, back = reverse_rows
    lines.append("current into iin, two windows of 100 us")
    for row in reverse_rows:
        lines.append(f"  {row['current_na']:g} nA: counts {row['counts']}, flags {row['flags']}, "
                     f"out {row['out_v']:.3f} V, sum {row['sum_v']:.3f} V at the end")
    lines.append(f"  -1 uA until 50 us, then 1 uA: counts {back['counts']} "
                 f"(1 uA throughout: {back['reference']})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model.params of a model bench run")
    parser.add_argument("--model", default="build/model/hc_cfc_bench")
    parser.add_argument("--code", type=int, default=15)
    parser.add_argument("--out", default="build/long/overload")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (Path(args.model), Path(args.params)):
        if not path.exists():
            print(f"overload: no {path}", file=sys.stderr)
            return 1
    try:
        steady_rows, window = steady(args.model, args.params, args.code, folder)
        recovered = recovery(args.model, args.params, args.code, folder)
        burst_rows = bursts(args.model, args.params, args.code)
        reverse_rows = reverse(args.model, args.params, args.code)
    except ModelError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    lines = [f"model {args.model}, parameters {args.params}, code {args.code}"]
    lines += report(steady_rows, window, recovered, burst_rows, reverse_rows)
    (folder / "overload.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
