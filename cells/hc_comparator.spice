* hc_comparator: continuous-time comparator with hysteresis, out high when inp > inm
.subckt hc_comparator inp inm out ibias vdda vss

* bias
XMb ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=2 $ 10 uA diode at gm/ID 8
XMt tail ibias vss vss sg13_hv_nmos w=4u l=1u ng=2 $ 1:1 tail, 10 uA

* input pair
XM1 n1 inp tail vss sg13_hv_nmos w=6u l=0.45u ng=2 $ 5 uA at gm/ID 18, near weak inversion
XM2 n2 inm tail vss sg13_hv_nmos w=6u l=0.45u ng=2 $ same as XM1

* diode loads and cross-coupled pair
XM3 n1 n1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=5 $ diode, 2.1 uA at balance, gm/ID 11
XM4 n2 n2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=5 $ same as XM3
XM5 n1 n2 vdda vdda sg13_hv_pmos w=3.5u l=0.45u ng=7 $ cross, 7/5 of XM3 for about 20 mV of hysteresis
XM6 n2 n1 vdda vdda sg13_hv_pmos w=3.5u l=0.45u ng=7 $ same as XM5

* differential to single ended
XM7 o1 n2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=5 $ 1:1 copy of XM4
XM8 o2 n1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=5 $ 1:1 copy of XM3, pulls o2 up when inp wins
XM9 o1 o1 vss vss sg13_hv_nmos w=2u l=1u ng=1 $ mirror diode, up to 10 uA
XM10 o2 o1 vss vss sg13_hv_nmos w=2u l=1u ng=1 $ 1:1 copy of XM9

* output buffer, two hv inverters
XMi1p o3 o2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 $ small load on o2
XMi1n o3 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ half the pMOS
XMi2p out o3 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 $ drives hc_ls_down and 30 fF of wire
XMi2n out o3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ half the pMOS
.ends hc_comparator
