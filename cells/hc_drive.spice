* hc_drive: reset complement and break-before-make drive of Sin and Sp
.subckt hc_drive rst en rst_b sin sp vdda vss

* rst_b for the T-switch middle node
XPr rst_b rst vdda vdda sg13_hv_pmos w=2u l=0.45u   ; drives one small switch gate, a few ns is plenty
XNr rst_b rst vss vss sg13_hv_nmos w=1u l=0.45u

* en delayed by four slow inverters, about 2 ns each, so that Sin and Sp never overlap
XPd1 d1 en vdda vdda sg13_hv_pmos w=0.6u l=2u   ; long L sets the delay, not the load
XNd1 d1 en vss vss sg13_hv_nmos w=0.3u l=2u
XPd2 d2 d1 vdda vdda sg13_hv_pmos w=0.6u l=2u
XNd2 d2 d1 vss vss sg13_hv_nmos w=0.3u l=2u
XPd3 d3 d2 vdda vdda sg13_hv_pmos w=0.6u l=2u
XNd3 d3 d2 vss vss sg13_hv_nmos w=0.3u l=2u
XPd4 en_d d3 vdda vdda sg13_hv_pmos w=0.6u l=2u
XNd4 en_d d3 vss vss sg13_hv_nmos w=0.3u l=2u

* Sin closes late and opens early: sin = en and en_d
XPa1 sin_b en vdda vdda sg13_hv_pmos w=1u l=0.45u  ; NAND, then an inverter for the switch gate
XPa2 sin_b en_d vdda vdda sg13_hv_pmos w=1u l=0.45u
XNa1 sin_b en na vss sg13_hv_nmos w=1u l=0.45u
XNa2 na en_d vss vss sg13_hv_nmos w=1u l=0.45u
XPa3 sin sin_b vdda vdda sg13_hv_pmos w=4u l=0.45u     ; Sin's gate, a few fF, within 1 ns
XNa3 sin sin_b vss vss sg13_hv_nmos w=2u l=0.45u

* Sp opens early and closes late: sp = not (en or en_d)
XPo1 po en vdda vdda sg13_hv_pmos w=4u l=0.45u     ; NOR with a stacked pMOS, twice as wide
XPo2 sp en_d po vdda sg13_hv_pmos w=4u l=0.45u
XNo1 sp en vss vss sg13_hv_nmos w=1u l=0.45u
XNo2 sp en_d vss vss sg13_hv_nmos w=1u l=0.45u
.ends hc_drive
