* hc_cref: trimmed reference array, 10 fF cap_cmim units
* The top plate (PLUS) of every unit is on crt, so the bottom plate and its larger
* substrate parasitic hang on the left plates, which the injector drives.
.subckt hc_cref crt lm l0 l1 l2 l3 l4
XCm crt lm cap_cmim w=2.53u l=2.53u m=84
XC0 crt l0 cap_cmim w=2.53u l=2.53u m=1
XC1 crt l1 cap_cmim w=2.53u l=2.53u m=2
XC2 crt l2 cap_cmim w=2.53u l=2.53u m=4
XC3 crt l3 cap_cmim w=2.53u l=2.53u m=8
XC4 crt l4 cap_cmim w=2.53u l=2.53u m=16
.ends hc_cref
