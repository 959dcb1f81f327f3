"""gm/ID tables of the kit's sg13_hv devices, swept in ngspice."""

import csv
import math
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

CORNERS = {
    "typical": ("tt", 27.0),
    "slow_cold": ("ss", -15.0),
    "fast_hot": ("ff", 55.0),
    "slow_hot": ("ss", 55.0),
}

WIDTH = 10e-6
VDS = 1.0
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "vdss")

DECK = """gm/ID sweep {kind} L={length}
.lib {models}/cornerMOShv.lib mos_{process}
.temp {temp}
XM1 d g 0 0 sg13_hv_{kind} w={width} l={length} ng=1
Vd d 0 {vds}
Vg g 0 0
.control
set num_threads=1
save all @n.xm1.nsg13_hv_{kind}[gm] @n.xm1.nsg13_hv_{kind}[gds] @n.xm1.nsg13_hv_{kind}[cgg] @n.xm1.nsg13_hv_{kind}[vdss]
dc Vg 0 {vgs_end} {vgs_step}
let vgs = abs(v(g))
let id = abs(i(Vd))
let gm = abs(@n.xm1.nsg13_hv_{kind}[gm])
let gds = abs(@n.xm1.nsg13_hv_{kind}[gds])
let cgg = abs(@n.xm1.nsg13_hv_{kind}[cgg])
let vdss = abs(@n.xm1.nsg13_hv_{kind}[vdss])
wrdata {out} vgs id gm gds cgg vdss
.endc
.end
"""


def _sweep(kind, length, corner):
    """Run the sweep and return the path of its table."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown device kind {kind!r}: nmos or pmos")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}: one of {', '.join(CORNERS)}")
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    process, temp = CORNERS[corner]
    sign = 1 if kind == "nmos" else -1
    name = f"{kind}_L{length * 1e9:.0f}n_{corner}"
    table = BUILD / f"{name}.csv"
    if table.exists():
        return table
    # a folder per process, so that concurrent callers never share a sweep
    folder = BUILD / f"{name}.{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)

    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / "sweep.sp"
    deck.write_text(DECK.format(kind=kind, length=length, width=WIDTH, models=MODELS,
                                process=process, temp=temp, vds=sign * VDS,
                                vgs_end=sign * 2.5, vgs_step=sign * 0.005,
                                out="sweep.dat"))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                         capture_output=True, text=True)
    (folder / "sweep.log").write_text(run.stdout + run.stderr)
    data = folder / "sweep.dat"
    if run.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice sweep failed, see {folder / 'sweep.log'}")

    rows = []
    for line in data.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        # wrdata repeats the scale before every vector
        values = [float(x) for x in fields[1::2]]
        if len(values) != len(COLUMNS) or not all(math.isfinite(v) for v in values):
            raise RuntimeError(f"unreadable sweep line in {data}: {line!r}")
        rows.append(values)
    if len(rows) < 100:
        raise RuntimeError(f"sweep {data} has only {len(rows)} points")
    partial = folder / "table.csv"
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    os.replace(partial, table)
    return table


class Table:
    """One device at one length and corner, |Vds| = 1 V, Vsb = 0."""

    def __init__(self, kind, length, corner, rows):
        self.kind, self.length, self.corner = kind, length, corner
        peak = max(range(len(rows)), key=lambda k: rows[k]["gm"] / rows[k]["id"])
        # keep the monotonic side: gm/ID falls as Vgs rises past its peak
        self.rows = [r for r in rows[peak:] if r["id"] > 0]
        for r in self.rows:
            r["gm_id"] = r["gm"] / r["id"]
            r["id_per_w"] = r["id"] / WIDTH
            r["ft"] = r["gm"] / (2 * math.pi * r["cgg"]) if r["cgg"] > 0 else float("nan")
            r["gm_gds"] = r["gm"] / r["gds"] if r["gds"] > 0 else float("inf")

    def at(self, gm_id):
        """Interpolated operating point at a given gm/ID (1/V)."""
        rows = self.rows
        if not rows[-1]["gm_id"] <= gm_id <= rows[0]["gm_id"]:
            raise ValueError(f"gm/ID {gm_id} outside {rows[-1]['gm_id']:.2f} to "
                             f"{rows[0]['gm_id']:.2f} for {self.kind} L={self.length}")
        for upper, lower in zip(rows, rows[1:]):
            if lower["gm_id"] <= gm_id <= upper["gm_id"]:
                span = upper["gm_id"] - lower["gm_id"]
                share = 0.0 if span == 0 else (upper["gm_id"] - gm_id) / span
                return {key: upper[key] + share * (lower[key] - upper[key])
                        for key in ("vgs", "id_per_w", "ft", "gm_gds", "vdss", "gm_id")}
        raise ValueError(f"gm/ID {gm_id} not found")

    def width(self, gm_id, i_d):
        """Width in metres that carries i_d at this gm/ID."""
        return i_d / self.at(gm_id)["id_per_w"]


_cache = {}


def table(kind, length, corner="typical"):
    key = (kind, round(length * 1e9), corner)
    if key not in _cache:
        path = _sweep(kind, length, corner)
        with open(path) as handle:
            rows = [{k: float(v) for k, v in row.items()} for row in csv.DictReader(handle)]
        _cache[key] = Table(kind, length, corner, rows)
    return _cache[key]


def main():
    for kind in ("nmos", "pmos"):
        for length in (0.45e-6, 1e-6, 2e-6):
            for corner in CORNERS:
                t = table(kind, length, corner)
                point = t.at(12)
                print(f"{kind} L={length * 1e6:.2f}u {corner:9s} gm/ID=12: "
                      f"Vgs={point['vgs']:.3f} V  ID/W={point['id_per_w']:.3g} A/m  "
                      f"fT={point['ft'] / 1e9:.2f} GHz  gm/gds={point['gm_gds']:.0f}")


if __name__ == "__main__":
    main()
