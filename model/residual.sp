hyalinecharge residual: one injection at code 16 in integrate mode, with 65 pF on iin, extracted core
.include ../cells/hc_core.spice

* The core leaves reset at 400 ns as the sequencer releases it (T-switch open, Sp open, then
* Sin closed), and one injection at code 16 starts at 1.5 us with no chamber current. The
* state of the integrator before it and 2.5 us after it gives the charge that it delivered:
*   Q = Cf d(sum - out) + (Cs + C_par) d(iin)
* Part of the injection first lands on Cs and reaches Cf through Sin with a time constant
* of about 0.4 us, so the second state is taken six of them later.
.param csrc=65p

* supplies and references
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.2
Cdda vdda 0 100n
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.2
Cddd vddd 0 100n
Vvcm vcm_s 0 1.5
Rvcm vcm_s vcm 50
Cvcm vcm 0 100n
Vvchg vchg_s 0 2.5
Rvchg vchg_s vchg 50
Cvchg vchg 0 100n
Vvth vth_s 0 2.0
Rvth vth_s vth 50
Cvth vth 0 100n

* bias, and the comparator on out as the OTA's load
Xbias ib_ota ib_cmp vdda 0 hc_bias
Xcmp out vth comp_h ib_cmp vdda 0 hc_comparator
XWcmp out 0 cparasitic c=30f

* core, the OTA output joined to out as in hc_cfc
Xcore iin out out vcm ib_ota rst rst_b in_en in_en_b s1 s2 lm l0 l1 l2 l3 l4 vdda 0 hc_core
Csrc iin 0 {csrc}
Vrst rst_s 0 pwl(0 {vdd} 400n {vdd} 401n 0)
Rrst rst_s rst 1k
Vrstb rstb_s 0 pwl(0 0 400n 0 401n {vdd})
Rrstb rstb_s rst_b 1k
Venb enb_s 0 pwl(0 {vdd} 410n {vdd} 411n 0)
Renb enb_s in_en_b 1k
Ven en_s 0 pwl(0 0 420n 0 421n {vdd})
Ren en_s in_en 1k

* inj at 1.2 V through a pad-side resistance and the up-shifter, one clock long
Vinj inj_s 0 pwl(0 0 1.5u 0 1.5002u {vddd} 1.6u {vddd} 1.6002u 0)
Rinj inj_s inj 1k
Xlu inj inj_h vddd vdda 0 hc_ls_up
XWinj inj_h 0 cparasitic c=10f
Xinj inj_h t0 t1 t2 t3 t4 s1 s2 lm l0 l1 l2 l3 l4 vchg vcm vdda 0 hc_injector

* code 16
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Rt4 vdda t4 1k

* the run starts at power-on, as in the inj_code deck
.ic v(vdda)={vdd} v(vddd)={vddd} v(vcm)=1.5 v(vchg)=2.5 v(vth)=2.0 v(iin)=1.5

.control
set num_threads=1
save out iin xcore.sum
tran 1n 4u 0 5n uic

* the integrator's state before the injection, after it, and its drift before it
meas tran sum_a find v(xcore.sum) at=1.49u
meas tran out_a find v(out) at=1.49u
meas tran iin_a find v(iin) at=1.49u
meas tran sum_b find v(xcore.sum) at=3.99u
meas tran out_b find v(out) at=3.99u
meas tran iin_b find v(iin) at=3.99u
meas tran sum_p find v(xcore.sum) at=0.99u
meas tran out_p find v(out) at=0.99u
let d_feedback_mv = ((sum_b - out_b) - (sum_a - out_a))*1e3
let d_node_mv = (iin_b - iin_a)*1e3
let drift_mv = ((sum_a - out_a) - (sum_p - out_p))*1e3
echo "d_feedback_mv = $&d_feedback_mv"
echo "d_node_mv = $&d_node_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
