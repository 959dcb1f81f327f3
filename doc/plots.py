"""Writes the README's plot of a convert run: out, sum and the injections.

    python3 doc/plots.py build/signoff/hyalinecharge/spec/convert/typical/convert.dat
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyalinecharge.convert import SIGNALS  # noqa: E402
from hyalinecharge.spice import read_wrdata  # noqa: E402


def main(trace, output):
    data = read_wrdata(trace, SIGNALS)
    time = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, data["out"], lw=0.8, label="out")
    top.plot(time, data["sum"], lw=0.8, label="sum")
    top.axhline(2.0, ls=":", c="k", lw=0.8, label="vth")
    top.set_ylim(1.2, 2.8)
    top.set_ylabel("V")
    top.legend(loc="upper left", ncol=3, fontsize=8)
    bottom.plot(time, data["inj"], lw=0.6, c="C2")
    bottom.set_ylabel("inj (V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle("convert bench, typical, extracted core: 0.5 uA, then 4 uA", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=72)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1], Path(__file__).resolve().parent / "convert_typical.png")
