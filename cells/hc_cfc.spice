* hc_cfc: analog part of the converter
.subckt hc_cfc iin vcm vchg vth inj rst in_en trim0 trim1 trim2 trim3 trim4 comp vdda vddd vss
Xcore iin out out vcm ib_ota rst_h rst_b sin sp s1 s2 lm l0 l1 l2 l3 l4 vdda vss hc_core
Xinj inj_h t0 t1 t2 t3 t4 s1 s2 lm l0 l1 l2 l3 l4 vchg vcm vdda vss hc_injector
Xcmp out vth comp_h ib_cmp vdda vss hc_comparator
Xbias ib_ota ib_cmp vdda vss hc_bias
Xdrv rst_h en_h rst_b sin sp vdda vss hc_drive

* 1.2 V to 3.3 V
Xlu_inj inj inj_h vddd vdda vss hc_ls_up
Xlu_rst rst rst_h vddd vdda vss hc_ls_up
Xlu_en in_en en_h vddd vdda vss hc_ls_up
Xlu_t0 trim0 t0 vddd vdda vss hc_ls_up
Xlu_t1 trim1 t1 vddd vdda vss hc_ls_up
Xlu_t2 trim2 t2 vddd vdda vss hc_ls_up
Xlu_t3 trim3 t3 vddd vdda vss hc_ls_up
Xlu_t4 trim4 t4 vddd vdda vss hc_ls_up

* 3.3 V to 1.2 V
Xld_cmp comp_h comp vddd vss hc_ls_down

* estimated wire loads
XWcmp out vss cparasitic c=30f
XWinj inj_h vss cparasitic c=10f
.ends hc_cfc
