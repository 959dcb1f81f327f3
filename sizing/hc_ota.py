"""Sizes of hc_ota from the gm/ID tables."""

import math

from sizing import gmid

CMIM = 1.5e-15       # F/um^2, cap_cmim area capacitance
RPPD = 260.0         # ohm/square
I_UNIT = 10e-6       # ibias into the diode
I_PAIR = 20e-6       # each input device
I_OUT = 160e-6       # second stage
GBW = 63e6           # typical target; the real bias with res and cap wcs at 55 C takes 22% off
C_LOAD = 2.1e-12     # Cf, comparator input and wire on out


def main():
    pair = gmid.table("pmos", 0.6e-6)
    load = gmid.table("nmos", 1.5e-6)
    second = gmid.table("nmos", 0.9e-6)
    mirror = gmid.table("pmos", 1e-6)

    rows = []

    # input pair: high gm/ID for gm per current; L = 0.6 um doubles gm/gds over the
    # minimum length, which buys back the gain that the shorter mirror gives up
    w_pair = pair.width(15, I_PAIR)
    gm1 = 15 * I_PAIR
    rows.append(("XM1, XM2", w_pair, 0.6, f"gm/ID 15 at {I_PAIR * 1e6:.0f} uA, gm {gm1 * 1e3:.2f} mS"))

    # mirror load: L = 1.5 um rather than 2 um, because its gate capacitance sets the
    # mirror pole, which cost about 9 degrees of phase margin at fast_hot
    w_load = load.width(9.5, I_PAIR)
    rows.append(("XM3, XM4", w_load, 1.5, f"gm/ID 9.5, gm/gds {load.at(9.5)['gm_gds']:.0f}, "
                 f"fT {load.at(9.5)['ft'] / 1e6:.0f} MHz"))

    # second stage: its gate capacitance on the first stage output pulls the output pole
    # down, so L = 0.9 um rather than 1 um, which still leaves A0 above 82 dB
    w_out = second.width(10, I_OUT)
    gm6 = 10 * I_OUT
    rows.append(("XM6", w_out, 0.9, f"gm/ID 10 at {I_OUT * 1e6:.0f} uA, Vgs {second.at(10)['vgs']:.2f} V "
                 f"against {load.at(9.5)['vgs']:.2f} V on XM4"))

    # pMOS mirror from the 10 uA diode, low gm/ID for a quiet current source
    w_unit = mirror.width(10, I_UNIT)
    rows.append(("XM8", w_unit, 1, f"gm/ID 10 at {I_UNIT * 1e6:.0f} uA, Vdsat {mirror.at(10)['vdss']:.2f} V"))
    rows.append(("XM5", 4 * w_unit, 1, "4 x XM8, 40 uA tail"))
    rows.append(("XM7", 16 * w_unit, 1, "16 x XM8, 160 uA second stage"))

    for name, width, length, reason in rows:
        print(f"{name:9s} W = {width * 1e6:6.1f} um  L = {length} um   {reason}")

    # Miller capacitor for the GBW target
    c_c = gm1 / (2 * math.pi * GBW)
    side = math.sqrt(c_c / 1e-12 * 1e3 / (CMIM * 1e15))
    print(f"XCc       {c_c * 1e12:.2f} pF, cap_cmim {side:.1f} um square")

    # nulling resistor: (1/gm6)(1 + CL/Cc) puts the zero on the output pole; 1.4 times
    # that moves it below the pole for phase lead and holds at the rppd's -10% corner
    r_z = 1.4 * (1 + C_LOAD / c_c) / gm6
    print(f"XRz       {r_z / 1e3:.2f} kohm, rppd w = 1 um, l = {r_z / RPPD:.1f} um")

    p2 = gm6 * c_c / (c_c * 0.35e-12 + 0.35e-12 * C_LOAD + c_c * C_LOAD) / (2 * math.pi)
    print(f"output pole near {p2 / 1e6:.0f} MHz with 0.35 pF on the first stage output")


if __name__ == "__main__":
    main()
