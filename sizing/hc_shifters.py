"""Sizes of hc_ls_up and hc_ls_down from the gm/ID tables."""

from sizing import gmid

VDDD_MIN = 1.08
VDDA_MAX = 3.6
W_PULL = 3e-6         # hc_ls_up pull-downs, L = 0.45 um
W_LATCH = 0.3e-6      # hc_ls_up latch pMOS, L = 1 um


def id_per_w(table, vgs):
    """Drain current per metre of width at |Vgs|, extrapolated linearly past the sweep."""
    rows = table.rows
    if vgs <= rows[-1]["vgs"]:
        point = min(rows, key=lambda r: abs(r["vgs"] - vgs))
        return point["id_per_w"]
    last, before = rows[-1], rows[-20]
    slope = (last["id_per_w"] - before["id_per_w"]) / (last["vgs"] - before["vgs"])
    return last["id_per_w"] + slope * (vgs - last["vgs"])


def main():
    print("hc_ls_up: hv pull-downs at Vgs = vddd against the latch pMOS at Vgs = vdda, |Vds| = 1 V")
    for corner in ("slow_cold", "typical", "fast_hot"):
        pull = id_per_w(gmid.table("nmos", 0.45e-6, corner), VDDD_MIN) * W_PULL
        latch = id_per_w(gmid.table("pmos", 1e-6, corner), VDDA_MAX) * W_LATCH
        print(f"  {corner:9s} pull-down {pull * 1e6:5.1f} uA, latch pMOS {latch * 1e6:5.1f} uA, "
              f"ratio {pull / latch:.1f}")
    print(f"XMn1, XMn2  W = {W_PULL * 1e6:.0f} um, L = 0.45 um: at least 2x the latch at "
          f"vddd = {VDDD_MIN} V, vdda = {VDDA_MAX} V")
    print(f"XMp1, XMp2  W = {W_LATCH * 1e6:.1f} um, L = 1 um: narrowest long pMOS, still "
          f"charges an inverter gate in about 1 ns")

    pmos = gmid.table("pmos", 0.45e-6, "slow_cold")
    nmos = gmid.table("nmos", 0.45e-6, "slow_cold")
    ratio = id_per_w(nmos, VDDD_MIN) / id_per_w(pmos, VDDD_MIN)
    print(f"XMip, XMin  4/1 um: the hv pMOS gives 1/{ratio:.1f} of the nMOS current per um "
          f"at {VDDD_MIN} V slow_cold, and it sets the falling delay")
    print("XMop, XMon  2/1 um: 20 fF plus an hv inverter gate in about 1 ns")

    print("hc_ls_down: hv inverter on vddd, then a thin-oxide inverter")
    print(f"XMhp  W = 2 um: Vgs = -{VDDD_MIN} V, {id_per_w(pmos, VDDD_MIN) * 2e-6 * 1e6:.1f} uA at slow_cold; "
          f"a 3.3 V high on its gate holds it off")
    print("XMhn  W = 0.5 um: its gate swings to vdda, so it is strong when small")
    print("XMlp, XMln  1.12/0.74 um at 0.13 um: the output stage of the kit sg13g2_buf_1")


if __name__ == "__main__":
    main()
