"""Writes the datasheet's generated parts from one whole sign-off run.

    python3 doc/datasheet.py RUN LABEL [NOISE NOISE_LABEL]

RUN is the run's folder of signoff/hyalinecharge.toml (build/signoff/hyalinecharge after
`signoff run`), LABEL names that run in the datasheet, and NOISE is the folder of a
`make noise` run (build/long/noise), named by NOISE_LABEL. It rewrites the electrical and noise tables of
doc/datasheet.rst between their markers, and writes doc/linearity.png and
doc/loop_gain.png.
"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
DATASHEET = DOC / "datasheet.rst"
CORNERS = ("typical", "slow_cold", "fast_hot")

# what each bench simulates
SOURCE = {
    "convert": "schematic, core extracted",
    "convert_ref": "schematic, core extracted",
    "reference": "schematic, core extracted",
    "model_low": "model",
    "trim": "schematic, core extracted",
    "powerup": "schematic, core extracted",
    "power": "schematic, core extracted, logic at transistor level",
    "loop": "schematic, core extracted",
    "startup": "schematic",
    "leak": "extracted core",
    "inj_code": "extracted core, schematic injector",
    "model": "model",
    "logic": "RTL and gate level",
    "flow": "routed layout",
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class DatasheetError(Exception):
    pass


def rows():
    """Every row of the converter's configuration, locked ones first, in file order."""
    locked = tomllib.loads((ROOT / "signoff" / "hyalinecharge.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / "hyalinecharge.toml").read_text())
    return ([dict(row, own=False) for row in locked.get("spec", [])]
            + [dict(row, own=True) for row in own.get("spec", [])])


def limit(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    return f"{text} {unit}".strip() + (" (stretch)" if row.get("stretch") else "")


def values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"no {path}")
    table = defaultdict(lambda: defaultdict(list))
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            table[entry["row"]][corner].append(float(entry["value"]))
    return table


def met(row, numbers):
    """Whether every figure of a row lies within its limit."""
    low, high = row.get("min"), row.get("max")
    inside = all((low is None or value >= low) and (high is None or value <= high)
                 for value in numbers)
    return "yes" if inside else "no"


def shown(numbers):
    if not numbers:
        return ""
    low, high = min(numbers), max(numbers)
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def electrical(run, label):
    table = values(run)
    lines = [
        f"Figures of {label}. Each row gives its limit and the figures at each corner where",
        "it is judged (a range where the row runs at several conditions or mismatch samples;",
        "a blank where the row is not judged at that corner), what was simulated, and the",
        "bench. The logic's and the flow's rows have no corner and stand under typical. Rows",
        "marked (own) are the project's own, beyond the specification's table. The column",
        "met says whether every figure of the row lies within its limit; a stretch row",
        "gates nothing.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 28 13 11 11 11 8 18",
        "",
        "   * - row",
        "     - limit",
        "     - typical",
        "     - slow_cold",
        "     - fast_hot",
        "     - met",
        "     - simulated (bench)",
    ]
    missing = []
    for row in rows():
        bench = row["figure"].split(".")[0]
        figures = table.get(row["name"])
        if not figures:
            missing.append(row["name"])
            continue
        # a bare |x| would be a substitution in reST
        about = row["about"].replace("|", "\\|") + (" (own)" if row["own"] else "")
        lines += [
            f"   * - {about}",
            f"     - {limit(row)}",
            *[f"     - {shown(figures.get(corner, []))}" for corner in CORNERS],
            f"     - {met(row, [v for numbers in figures.values() for v in numbers])}",
            f"     - {SOURCE[bench]} ({bench})",
        ]
    if missing:
        lines += ["", "Rows with no figure in that run: " + ", ".join(missing) + "."]
    return lines


def printed(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def noise(folder, label):
    logs = sorted(Path(folder).glob("spec/noise/*/run.log"))
    if not logs:
        raise DatasheetError(f"no noise run under {folder}")
    figures = printed(logs[0])
    needed = ("v_recharge_uv", "v_inject_uv", "v_sum_uv", "ktc_array_27c_uv", "q_count_ac")
    absent = [name for name in needed if name not in figures]
    if absent:
        raise DatasheetError(f"{logs[0]} lacks {', '.join(absent)}")
    charge = figures["q_count_ac"]
    return [
        f"Estimates of {label} (typical, 65 pF, extracted core):",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - quantity",
        "     - estimate",
        "   * - noise across the array when S1 opens (recharge)",
        f"     - {figures['v_recharge_uv']:.0f} uV rms (kT/C of 1.15 pF: "
        f"{figures['ktc_array_27c_uv']:.0f} uV)",
        "   * - noise across the array when S2 opens (inject)",
        f"     - {figures['v_inject_uv']:.0f} uV rms",
        "   * - charge noise of one count",
        f"     - {charge:.1f} aC rms, {charge * 1e-6 * 100:.4f} % of 1 pC",
        "   * - relative noise of a window of N counts",
        f"     - {charge * 1e-6:.2e} / sqrt(N): {charge * 1e-6 / 10:.1e} at 10 pA over 10 s",
        "   * - summing node while integrating (moves only when a count falls)",
        f"     - {figures['v_sum_uv']:.0f} uV rms",
        "",
        "The charge noise is far below the quantisation of one count in a window, so the",
        "converter's resolution is set by counting, not by noise.",
    ]


def replace(text, marker, lines):
    start = f".. {marker}: generated by doc/datasheet.py, do not edit by hand"
    end = f".. end of {marker}"
    if start not in text or end not in text:
        raise DatasheetError(f"doc/datasheet.rst lacks the markers of the {marker}")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return head + start + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


LINEARITY = re.compile(r"^err(100s)?_(\d+)(pa|na|ua)_pct$")
SCALE = {"pa": 1e-12, "na": 1e-9, "ua": 1e-6}


def linearity_plot(run, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    plotted = 0
    for corner in CORNERS:
        log = Path(run) / "spec" / "model" / corner / "command.log"
        if not log.exists():
            raise DatasheetError(f"no {log}")
        points = {}
        long_windows = set()
        for name, value in printed(log).items():
            match = LINEARITY.match(name)
            if not match:
                continue
            current = int(match.group(2)) * SCALE[match.group(3)]
            # 100 s windows below 100 nA, where 10 s holds too few counts
            if match.group(1) or current not in points:
                points[current] = value
            if match.group(1):
                long_windows.add(current)
        if not points:
            raise DatasheetError(f"{log} has no linearity points")
        currents = np.array(sorted(points))
        errors = np.array([points[c] for c in currents])
        long = np.array([c in long_windows for c in currents])
        colour = f"C{plotted}"
        top.loglog(currents, currents * (1 + errors / 100), "-", c=colour, lw=0.8, label=corner)
        bottom.semilogx(currents, errors, "-", c=colour, lw=0.8, label=corner)
        for axis, values in ((top, currents * (1 + errors / 100)), (bottom, errors)):
            plot = axis.loglog if axis is top else axis.semilogx
            plot(currents[~long], values[~long], "o", c=colour, ms=3)
            plot(currents[long], values[long], "s", c=colour, ms=4, mfc="none")
        plotted += 1
    span = np.array([1e-12, 4e-6])
    top.loglog(span, span, "k:", lw=0.8)
    top.set_ylabel("count-derived current (A)")
    top.plot([], [], "ko", ms=3, label="10 s window")
    top.plot([], [], "ks", ms=4, mfc="none", label="100 s window")
    top.legend(fontsize=8)
    bottom.axhline(5, c="r", lw=0.8)
    bottom.axhline(-5, c="r", lw=0.8)
    bottom.set_ylim(-6, 6)
    bottom.set_ylabel("error (%)")
    bottom.set_xlabel("chamber current (A)")
    figure.suptitle(f"model, trimmed code, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "linearity.png", dpi=72)
    return plotted


def loop_plot(run, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for csrc in ("9p", "22p", "65p"):
        path = Path(run) / "spec" / "loop" / f"typical_csrc_{csrc}" / "loop_gain.dat"
        if not path.exists():
            raise DatasheetError(f"no {path}")
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] != 4:
            raise DatasheetError(f"{path} is not a wrdata table of two vectors")
        top.semilogx(data[:, 0], data[:, 1], lw=0.9, label=f"Cs {csrc}F")
        bottom.semilogx(data[:, 0], data[:, 3], lw=0.9, label=f"Cs {csrc}F")
    top.axhline(0, c="k", lw=0.6)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=8)
    bottom.axhline(-180, c="k", lw=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.suptitle(f"integrator loop gain, typical, extracted core, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "loop_gain.png", dpi=72)


def main(argv):
    if len(argv) not in (3, 5):
        raise SystemExit(__doc__)
    run, label = argv[1], argv[2]
    text = DATASHEET.read_text()
    text = replace(text, "electrical table", electrical(run, label))
    if len(argv) == 5:
        text = replace(text, "noise table", noise(argv[3], argv[4]))
    short = label.split(" (")[0]
    linearity_plot(run, short)
    loop_plot(run, short)
    DATASHEET.write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
