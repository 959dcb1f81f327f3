* hc_cref: trimmed reference array, 10 fF units
* The top plate (PLUS) of every unit is on crt, so the bottom plate and its larger
* substrate parasitic hang on the left plates, which the injector drives.
* A drawn unit also couples about 0.71 fF from its top plate to its own bottom plate around
* the MIM's edge, which only extraction gives. The unit is 2.44 um square, 9.32 fF in the
* model, so that it is 10.0 fF with that fringe; the schematic alone reads 7 % low.
.subckt hc_cref crt lm l0 l1 l2 l3 l4
XCm crt lm cap_cmim w=2.44u l=2.44u m=84
XC0 crt l0 cap_cmim w=2.44u l=2.44u m=1
XC1 crt l1 cap_cmim w=2.44u l=2.44u m=2
XC2 crt l2 cap_cmim w=2.44u l=2.44u m=4
XC3 crt l3 cap_cmim w=2.44u l=2.44u m=8
XC4 crt l4 cap_cmim w=2.44u l=2.44u m=16
.ends hc_cref
