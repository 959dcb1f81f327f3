* hc_core: summing-node core (OTA, switches, Cf, reference array), as drawn in layout/hc_core.py
* The OTA output and out are separate ports, joined by the level above, so that a bench
* can break the loop between them.
.include hc_ota.spice
.include hc_sw.spice
.include hc_cref.spice

.subckt hc_core iin ota_out out vcm ibias rst rst_b in_en in_en_b s1 s2 lm l0 l1 l2 l3 l4 vdda vss
Xota vcm sum ota_out ibias vdda vss hc_ota
Xsw iin sum out crt vcm rst rst_b in_en in_en_b s1 s2 vss hc_sw
Xcref crt lm l0 l1 l2 l3 l4 hc_cref

* Cf 2 pF: 36.46 um square cap_cmim, top plate on sum for the smaller bottom-plate load on the virtual ground
XCf sum out cap_cmim w=36.46u l=36.46u
.ends hc_core
