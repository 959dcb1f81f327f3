"""Sizes of the left-plate switches in hc_injector."""

import math

from sizing.hc_sw import run_deck

UNIT = 10e-15 * 1.1  # unit capacitor at cap wcs
PLATES = {"lm": 84, "l4": 16, "l3": 8, "l2": 4, "l1": 2, "l0": 1}
# The step to vchg goes through S2 as well (4.2 kohm at slow_cold), so the pMOS to vchg
# takes a third of that loop; the return to vcm has the whole recharge clock.
TAU_CHG = 1.5e-9
TAU_CM = 3e-9
MIN_WIDTH = 0.3e-6


def plate_switches(corner, vdd):
    """On-resistance (ohm) of 1 um plate switches: pMOS to vchg at 2.5 V, and the
    transmission gate to vcm at 1.5 V (nMOS and pMOS of 1 um each)."""
    devices = "\n".join([
        f"Vdd vdda 0 {vdd}",
        "Vchg chg 0 2.5", "Vpc pc 0 2.49",
        "XMc pc 0 chg vdda sg13_hv_pmos w=1u l=0.45u ng=1",
        "Vcm cm 0 1.5", "Vtg tg 0 1.51",
        "XMn tg vdda cm 0 sg13_hv_nmos w=1u l=0.45u ng=1",
        "XMp tg 0 cm vdda sg13_hv_pmos w=1u l=0.45u ng=1",
    ])
    values = run_deck("plate_switch", corner, devices,
                      {"rchg": "0.01/i(Vpc)", "rcm": "0.01/(-i(Vtg))"})
    return values["rchg"], values["rcm"]


def width_for(r_per_um, cap, tau):
    width = r_per_um * 1e-6 * cap / tau
    return max(MIN_WIDTH, math.ceil(width / 0.1e-6 - 1e-9) * 0.1e-6)


def main():
    rchg, rcm = plate_switches("slow_cold", 3.0)
    print(f"1 um at slow_cold: pMOS to vchg {rchg / 1e3:.2f} kohm, gate to vcm {rcm / 1e3:.2f} kohm")
    for plate, units in PLATES.items():
        cap = units * UNIT
        w_chg = width_for(rchg, cap, TAU_CHG)
        w_cm = width_for(rcm, cap, TAU_CM)
        print(f"{plate}: {units:2d} units {cap * 1e15:6.1f} fF  pMOS to vchg w={w_chg * 1e6:.1f}u "
              f"(tau {rchg * 1e-6 / w_chg * cap * 1e9:.2f} ns)  gate to vcm w={w_cm * 1e6:.1f}u "
              f"(tau {rcm * 1e-6 / w_cm * cap * 1e9:.2f} ns)")
    print("delay stages: two inverters of L = 2 um (0.3u/0.6u), about 1.5 ns a stage pair, "
          "set from the gaps that tb/blocks/inj_charge.sp prints at fast_hot")


if __name__ == "__main__":
    main()
