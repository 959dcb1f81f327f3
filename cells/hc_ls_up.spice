* hc_ls_up: 1.2 V to 3.3 V level shifter
.subckt hc_ls_up a y vddd vdda vss

* input complement on vddd
XMip ab a vddd vddd sg13_hv_pmos w=4u l=0.45u ng=2 $ 4x the nMOS, hv pMOS is weak at 1.08 V and sets the falling delay
XMin ab a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ small, drives one pull-down gate

* pull-downs, gates at vddd only
XMn1 x a vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ 65 uA at 1.08 V slow_cold, 3x the latch pMOS
XMn2 xb ab vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ same as XMn1

* cross-coupled latch
XMp1 x xb vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 $ long and narrow, a third of a pull-down at slow_cold
XMp2 xb x vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 $ same as XMp1

* output inverter, y follows a
XMop y x vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 $ 20 fF plus an hv gate in about 1 ns
XMon y x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ half the pMOS for a mid-rail trip
.ends hc_ls_up
