"""Sizes of hc_comparator from the gm/ID tables."""

import math

from sizing import gmid

I_TAIL = 10e-6
ALPHA = 1.4          # cross-coupled to diode load ratio, set on the cmp_tran bench
UT = 0.0257
N_SLOPE = 1.35


def fingers(width, finger):
    """Round a width to whole fingers of the given size."""
    count = max(1, round(width / finger))
    return count * finger, count


def main():
    nmos_short = gmid.table("nmos", 0.45e-6)
    nmos_long = gmid.table("nmos", 1e-6)
    pmos_short = gmid.table("pmos", 0.45e-6)

    print("hc_comparator, typical tables, |Vds| = 1 V")

    # tail and bias diode: long and in strong inversion for a good 1:1 copy
    w_tail = nmos_long.width(gm_id=8, i_d=I_TAIL)
    print(f"XMb, XMt  W = {w_tail * 1e6:.2f} um -> 4 um, L = 1 um: {I_TAIL * 1e6:.0f} uA at gm/ID 8, "
          f"Vgs = {nmos_long.at(8)['vgs']:.2f} V on ibias")

    # input pair near weak inversion, so the hysteresis follows n Ut ln(alpha)
    half = I_TAIL / 2
    w_pair = nmos_short.width(gm_id=18, i_d=half)
    print(f"XM1, XM2  W = {w_pair * 1e6:.2f} um -> 6 um, L = 0.45 um: {half * 1e6:.0f} uA at gm/ID 18, "
          f"Vgs = {nmos_short.at(18)['vgs']:.2f} V")

    # diode loads carry 1/(1 + alpha) of each half at balance
    i_diode = half / (1 + ALPHA)
    w_diode, count = fingers(pmos_short.width(gm_id=11, i_d=i_diode), 0.5e-6)
    print(f"XM3, XM4  W = {w_diode * 1e6:.1f} um ({count} x 0.5 um), L = 0.45 um: "
          f"{i_diode * 1e6:.1f} uA at gm/ID 11")

    count_cross = round(count * ALPHA)
    alpha = count_cross / count
    print(f"XM5, XM6  W = {count_cross * 0.5:.1f} um ({count_cross} x 0.5 um): alpha = {alpha:.2f}")
    estimate = 2 * N_SLOPE * UT * math.log(alpha) * 1e3
    print(f"          weak-inversion estimate of the hysteresis 2 n Ut ln(alpha) = {estimate:.0f} mV; "
          f"the bench gives 15 to 18 mV")

    # output copies: all of the tail current on one side in either state
    print(f"XM7, XM8  as XM3: 1:1 copies, up to {I_TAIL * 1e6:.0f} uA in the output branch")
    w_out = 2e-6
    id_per_w = I_TAIL / w_out
    point = min(nmos_long.rows, key=lambda r: abs(r["id_per_w"] - id_per_w))
    print(f"XM9, XM10 W = 2 um, L = 1 um: {I_TAIL * 1e6:.0f} uA at gm/ID {point['gm_id']:.1f}, "
          f"small so o1 settles fast")

    print("XMi1, XMi2 hv inverters 1/0.5 um and 2/1 um: o2 sees a small gate, out drives "
          "hc_ls_down and 30 fF")


if __name__ == "__main__":
    main()
