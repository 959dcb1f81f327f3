* hc_ls_down: 3.3 V to 1.2 V level shifter
.subckt hc_ls_down a y vddd vss

* hv inverter on vddd, its pMOS is held off by a 3.3 V high on a
XMhp ab a vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 $ weak at Vgs = -1.08 V, so wide
XMhn ab a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ gate swings to 3.3 V, small is enough

* thin-oxide inverter, y follows a
XMlp y ab vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ as the kit buf_1 output
XMln y ab vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ as the kit buf_1 output
.ends hc_ls_down
