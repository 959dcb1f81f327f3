"""Sizes of hc_bias from the gm/ID tables."""

from sizing import gmid

RPPD = 260.0          # ohm/square, typical
I_CORE = 5e-6         # each core branch
I_OUT = 10e-6         # each output
K = 8                 # XM2 : XM1
W1 = 10e-6
L_CORE = 2e-6
R_WIDTH = 1e-6
SEGMENTS = 4          # b = 3
BODY = 0.79           # share of the table's delta Vgs left once XM2's source sits on rs
R_LENGTH = 20.25e-6   # trimmed in tb/blocks/bias_op.sp to centre slow_cold and fast_hot on 10 uA


def vgs_at(table, current_density):
    """Vgs (V) and gm/ID where the device carries this current per metre of width."""
    rows = table.rows
    for low, high in zip(rows, rows[1:]):
        if low["id_per_w"] <= current_density <= high["id_per_w"]:
            share = (current_density - low["id_per_w"]) / (high["id_per_w"] - low["id_per_w"])
            return (low["vgs"] + share * (high["vgs"] - low["vgs"]),
                    low["gm_id"] + share * (high["gm_id"] - low["gm_id"]))
    raise ValueError(f"{current_density} A/m outside the table")


def rppd_ohms(length):
    """rppd resistance from the kit's length formula, b = SEGMENTS - 1."""
    width = R_WIDTH + 0.006e-6
    bends = SEGMENTS - 1
    effective = SEGMENTS * length + (2 / 1.85 * width + 0.18e-6) * bends
    return RPPD * effective / width


def main():
    nmos = gmid.table("nmos", L_CORE)
    pmos = gmid.table("pmos", L_CORE)

    # core pair
    vgs1, gm_id1 = vgs_at(nmos, I_CORE / W1)
    vgs2, gm_id2 = vgs_at(nmos, I_CORE / (K * W1))
    print(f"XM1       W = {W1 * 1e6:5.1f} um  L = 2 um  gm/ID {gm_id1:.1f}, Vgs {vgs1:.3f} V at {I_CORE * 1e6:.0f} uA")
    print(f"XM2       W = {K * W1 * 1e6:5.1f} um  L = 2 um  K = {K}, gm/ID {gm_id2:.1f}, Vgs {vgs2:.3f} V")
    for corner in ("slow_cold", "fast_hot"):
        table = gmid.table("nmos", L_CORE, corner)
        delta = vgs_at(table, I_CORE / W1)[0] - vgs_at(table, I_CORE / (K * W1))[0]
        print(f"          delta Vgs at {corner}: {delta * 1e3:.0f} mV")

    # resistor
    delta = vgs1 - vgs2
    r_estimate = BODY * delta / I_CORE
    print(f"XR        delta Vgs {delta * 1e3:.0f} mV, {BODY:.2f} of it across R: {r_estimate / 1e3:.1f} kohm")
    print(f"          rppd w = 1 um, {SEGMENTS} segments of {R_LENGTH * 1e6:.2f} um = "
          f"{rppd_ohms(R_LENGTH) / 1e3:.1f} kohm (trimmed at the three corners)")

    # pMOS mirror and outputs
    point = pmos.at(10)
    w4 = pmos.width(10, I_CORE)
    print(f"XM3, XM4  W = {w4 * 1e6:5.1f} um  L = 2 um  gm/ID 10, Vsg {point['vgs']:.3f} V")
    early = nmos.at(round(gm_id1))["gm_gds"] / gm_id1
    gap = 2.3 - vgs1
    correction = 1 / (1 + gap / early)
    print(f"XM5       W = {2 * W1 * correction * 1e6:5.1f} um  L = 2 um  2 x XM1, less {(1 - correction) * 100:.0f} % "
          f"for a {gap:.1f} V higher Vds (VA {early:.0f} V)")
    print(f"XM6       W = {2 * w4 * 1e6:5.1f} um  L = 2 um  2 x XM4, sources ib_cmp")

    # start-up
    sense = I_CORE * 2e-6 / W1
    print(f"XMd       W = 2 um    L = 2 um  sinks {sense * 1e6:.1f} uA at the running vn")
    print("XMw1..3   W = 0.45 um L = 20 um  three diodes, 0.2 to 24 nA once su is low")
    print("XMs       W = 1 um    L = 1 um   pulls vp down while su is high")
    print("XCb       1 pF from vp to vdda")


if __name__ == "__main__":
    main()
