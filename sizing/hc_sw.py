"""Sizes of the source-shifted switches in hc_sw."""

import math
import os
import shutil
import subprocess

from sizing import gmid

# A switch on the summing node sees Vs = Vd = vcm and Vb = 0, which the gm/ID tables
# (Vsb = 0, |Vds| = 1 V) do not cover, so we sweep that bias here.
VCM = 1.5
LENGTH = 0.45e-6
WIDTHS = (0.5e-6, 1e-6, 2e-6, 4e-6)
CLOCK = 100e-9
HOLD_CLOCKS = 24      # rtl/hc_sequencer.sv

DECK = """switch {kind} at {corner}
.lib {models}/cornerMOShv.lib mos_{process}
.temp {temp}
{devices}
.option gmin=1e-24 abstol=1e-24
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def run_deck(name, corner, devices, figures):
    """Run an operating point at a corner; return {figure: value} from 'let' expressions."""
    process, temp = gmid.CORNERS[corner]
    folder = gmid.BUILD / f"{name}_{corner}.{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(gmid.KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    prints = "\n".join(f"let {key} = {expr}\necho \"{key} = $&{key}\"" for key, expr in figures.items())
    (folder / "deck.sp").write_text(DECK.format(kind=name, corner=corner, models=gmid.MODELS,
                                                process=process, temp=temp, devices=devices,
                                                prints=prints))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(gmid.KIT.parent))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                         capture_output=True, text=True)
    (folder / "deck.log").write_text(run.stdout + run.stderr)
    values = {}
    for line in run.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() in figures:
            values[key.strip()] = float(value)
    if run.returncode != 0 or set(values) != set(figures):
        raise RuntimeError(f"switch deck failed, see {folder / 'deck.log'}")
    return values


def nmos_switch(corner, vdd):
    """On-resistance (ohm) of a 1 um switch at vcm, and junction leakage (A) of one
    diffusion at vcm against width, for ng = 1 and the shared drain of ng = 2."""
    lines = [f"Vg g 0 {vdd}", f"Vs s 0 {VCM}", f"Vd d 0 {VCM + 0.01}",
             f"XMon d g s 0 sg13_hv_nmos w=1u l={LENGTH} ng=1"]
    figures = {"ron": "0.01/(-i(Vd))"}
    for k, w in enumerate(WIDTHS):
        for ng in (1, 2):
            lines += [f"Vl{k}{ng} l{k}{ng} 0 {VCM}",
                      f"XMl{k}{ng} l{k}{ng} 0 s 0 sg13_hv_nmos w={w} l={LENGTH} ng={ng}"]
            figures[f"leak{k}{ng}"] = f"-i(Vl{k}{ng})"
    values = run_deck("nmos_switch", corner, "\n".join(lines), figures)
    leak = {(w, ng): values[f"leak{k}{ng}"] for k, w in enumerate(WIDTHS) for ng in (1, 2)}
    return values["ron"], leak


def leak_at(leak, width, ng):
    """Leakage of one diffusion, linear in width between the swept points."""
    points = sorted((w, i) for (w, n), i in leak.items() if n == ng)
    for (w0, i0), (w1, i1) in zip(points, points[1:]):
        if width <= w1 or (w1, i1) == points[-1]:
            return i0 + (i1 - i0) * (width - w0) / (w1 - w0)


def round_width(width, step=0.5e-6):
    return max(step, math.ceil(width / step - 1e-9) * step)


def main():
    ron_slow, _ = nmos_switch("slow_cold", 3.0)
    ron_typ, _ = nmos_switch("typical", 3.3)
    _, leak = nmos_switch("fast_hot", 3.6)
    print(f"1 um switch at vcm: R_on {ron_slow / 1e3:.2f} kohm slow_cold, {ron_typ / 1e3:.2f} kohm typical")

    # Sp settles 65 pF to 0.1 % in 16 clocks: 7 R C <= 1.6 us, with 20 % margin
    r_sp = 0.8 * 1.6e-6 / (7 * 65e-12)
    w_sp = round_width(ron_slow * 1e-6 / r_sp)
    rows = [("Msp", w_sp, 2, "iin", f"R_on <= {r_sp / 1e3:.2f} kohm for 65 pF in 16 clocks at slow_cold, iin on the shared drain")]

    # R_on is highest at ss and 55 C, so the sequencer's reset hold is set there rather than
    # by widening Sp, which would add diffusion on iin
    ron_hot, _ = nmos_switch("slow_hot", 3.0)
    t_sp = 7 * ron_hot * 1e-6 / w_sp * 65e-12
    hold = math.ceil(1.2 * t_sp / CLOCK)
    print(f"Msp settles 65 pF to 0.1 % in {t_sp * 1e6:.2f} us at ss, 55 C, 3.0 V: "
          f"reset hold of at least {hold} clocks, HOLD_CLOCKS = {HOLD_CLOCKS}")
    if hold > HOLD_CLOCKS:
        raise ValueError(f"HOLD_CLOCKS = {HOLD_CLOCKS} is shorter than the {hold} clocks Sp needs")

    # S2 passes 1 pC from 1.15 pF: R_on C of about 5 ns, sum on the shared drain
    w_s2 = round_width(ron_slow * 1e-6 / (5e-9 / 1.15e-12))
    rows.append(("Ms2", w_s2, 2, "sum", "R_on x 1.15 pF about 5 ns at slow_cold"))

    # Sin carries 4 uA only; its width is set by the leakage of its two diffusions, not R_on
    rows.append(("Msin", 1e-6, 1, "sum, iin", "both diffusions count, 4 uA drops 17 mV at slow_cold and 20 mV at ss, 55 C"))

    # T-switch is bypassed by Cf above a few MHz, so the smallest practical width
    rows.append(("Mt1", 0.5e-6, 1, "sum", "reset settling 2 R_on Cf well under the 2.4 us hold"))
    rows.append(("Mt2", 0.5e-6, 1, "", "matches Mt1"))
    rows.append(("Mt3", 0.5e-6, 1, "", "holds mid at vcm against fA"))
    # S1 mirrors S2: the charge its gate couples into crt as it opens then cancels that of S2
    rows.append(("Ms1", w_s2, 2, "", "same as S2, gate overlaps cancel in the delivered charge"))

    total = 0.0
    for name, width, ng, on_sum, reason in rows:
        ron = ron_slow * 1e-6 / width
        sides = [s for s in on_sum.split(", ") if s]
        fa = 0.0
        for side in sides:
            inner = ng == 2 and side in ("iin", "sum")
            fa += leak_at(leak, width, ng if inner else 1) * 1e15
        total += fa
        print(f"{name:5s} w={width * 1e6:.2f}u ng={ng}  R_on {ron / 1e3:5.2f} kohm slow_cold  "
              f"leak {fa:4.2f} fA fast_hot  ({reason})")
    print(f"switch leakage into sum and iin at fast_hot: {total:.2f} fA (estimate, single devices)")


if __name__ == "__main__":
    main()
