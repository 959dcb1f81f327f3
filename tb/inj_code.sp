hyalinecharge inj_code: charge of one injection for the base and for each trim bit, extracted core
.include ../cells/hc_core.spice

* One injection every 400 ns from 600 ns, with the trim pins set 120 ns before it: codes
* 0, 1, 2, 4, 8, 16, then 31. The core is held in reset, so the OTA is a follower that
* keeps sum at its reset level through the T-switch, and the charge that the array returns
* to sum leaves through Vq, between the OTA output and out, which hc_cfc joins.
.param period=400n
.param t_inj=600n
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

* core in reset: T-switch closed, Sin open, Sp holding iin and the chamber's 65 pF at vcm
Xcore iin ota_out out vcm ib_ota rst rst_b in_en in_en_b s1 s2 lm l0 l1 l2 l3 l4 vdda 0 hc_core
Vq ota_out out 0
Csrc iin 0 {csrc}
Vrst rst_s 0 {vdd}
Rrst rst_s rst 1k
Vrstb rstb_s 0 0
Rrstb rstb_s rst_b 1k
Ven en_s 0 0
Ren en_s in_en 1k
Venb enb_s 0 {vdd}
Renb enb_s in_en_b 1k

* Charge meter: Vq's current integrated on 1 pF, so v(qm) in volts is the charge in pC that
* has left through Vq toward the OTA. Integrating i(Vq) over the saved points instead read
* 3 % low on the base and 9 % low on bit 0 at the 5 ns steps of the converter decks.
Fq qm 0 Vq 1
Cq qm 0 1p
Rq qm 0 1e15

* inj at 1.2 V through a pad-side resistance and the up-shifter, one clock long
Vinj inj_s 0 pulse(0 {vddd} {t_inj} 0.2n 0.2n 100n {period})
Rinj inj_s inj 1k
Xlu inj inj_h vddd vdda 0 hc_ls_up
XWinj inj_h 0 cparasitic c=10f
Xinj inj_h t0 t1 t2 t3 t4 s1 s2 lm l0 l1 l2 l3 l4 vchg vcm vdda 0 hc_injector

* Trim levels at vdda, as the up-shifters give them: bit k high in cycle k + 1, every bit
* in the last cycle.
Vt0 t0_s 0 pwl(0 0 880n 0 881n {vdd} 1280n {vdd} 1281n 0 2880n 0 2881n {vdd})
Vt1 t1_s 0 pwl(0 0 1280n 0 1281n {vdd} 1680n {vdd} 1681n 0 2880n 0 2881n {vdd})
Vt2 t2_s 0 pwl(0 0 1680n 0 1681n {vdd} 2080n {vdd} 2081n 0 2880n 0 2881n {vdd})
Vt3 t3_s 0 pwl(0 0 2080n 0 2081n {vdd} 2480n {vdd} 2481n 0 2880n 0 2881n {vdd})
Vt4 t4_s 0 pwl(0 0 2480n 0 2481n {vdd} 2880n {vdd})
Rt0 t0_s t0 1k
Rt1 t1_s t1 1k
Rt2 t2_s t2 1k
Rt3 t3_s t3 1k
Rt4 t4_s t4 1k

* The run starts at power-on, with the supplies, the references and the chamber's
* capacitance charged and every other node at 0 V, and settles in the first 600 ns. An
* operating point of this circuit needed gmin stepping, and where that failed, ngspice
* fell back on a short transient from 0 V that left the 100 nF decoupling of vcm and vchg
* far from charged.
.ic v(vdda)={vdd} v(vddd)={vddd} v(vcm)=1.5 v(vchg)=2.5 v(vth)=2.0 v(iin)=1.5

.control
set num_threads=1
save qm s2 lm
* Steps of 2 ns at most, as in the converter decks. With 5 ns and the drawn OTA's wide
* fingers the run stopped at the plate step of the code-16 cycle (2.6041 us, "timestep too
* small", node vdda) on steps of 0.12 to 0.3 ns; with 2 ns it finished, each weight within
* 0.02 % of the 5 ns run (design notes).
tran 1n 3.3u 0 2n uic

* charge returned to sum in each cycle, from 40 ns before its injection to the next cycle
meas tran m0 find v(qm) at=560n
meas tran m1 find v(qm) at=960n
meas tran m2 find v(qm) at=1360n
meas tran m3 find v(qm) at=1760n
meas tran m4 find v(qm) at=2160n
meas tran m5 find v(qm) at=2560n
meas tran m6 find v(qm) at=2960n
meas tran m7 find v(qm) at=3290n
let q_base_fc = (m1 - m0)*1e3
let q_bit0_fc = (m2 - m1)*1e3 - q_base_fc
let q_bit1_fc = (m3 - m2)*1e3 - q_base_fc
let q_bit2_fc = (m4 - m3)*1e3 - q_base_fc
let q_bit3_fc = (m5 - m4)*1e3 - q_base_fc
let q_bit4_fc = (m6 - m5)*1e3 - q_base_fc
let q_all_fc = (m7 - m6)*1e3
let sum_err_fc = q_all_fc - (q_base_fc + q_bit0_fc + q_bit1_fc + q_bit2_fc + q_bit3_fc + q_bit4_fc)
echo "q_base_fc = $&q_base_fc"
echo "q_bit0_fc = $&q_bit0_fc"
echo "q_bit1_fc = $&q_bit1_fc"
echo "q_bit2_fc = $&q_bit2_fc"
echo "q_bit3_fc = $&q_bit3_fc"
echo "q_bit4_fc = $&q_bit4_fc"
echo "q_all_fc = $&q_all_fc"
echo "sum_err_fc = $&sum_err_fc"

* weights in units of one nominal unit, 10 fF x 1 V
let w_base = q_base_fc/10
let w_bit0 = q_bit0_fc/10
let w_bit1 = q_bit1_fc/10
let w_bit2 = q_bit2_fc/10
let w_bit3 = q_bit3_fc/10
let w_bit4 = q_bit4_fc/10
echo "w_base = $&w_base"
echo "w_bit0 = $&w_bit0"
echo "w_bit1 = $&w_bit1"
echo "w_bit2 = $&w_bit2"
echo "w_bit3 = $&w_bit3"
echo "w_bit4 = $&w_bit4"

* phases of the first cycle: inj at the up-shifter's input to the base plates stepping, and
* how long S2 stays closed
let vh = @Vdda[dc]/2
meas tran t_plate when v(lm)=1.6 rise=1 td=500n
meas tran t_s2_on when v(s2)=vh rise=1 td=500n
meas tran t_s2_off when v(s2)=vh fall=1 td=500n
let t_plate_ns = (t_plate - 600.1e-9)*1e9
let t_s2_closed_ns = (t_s2_off - t_s2_on)*1e9
let t_s2_after_plate_ns = (t_s2_off - t_plate)*1e9
echo "t_plate_ns = $&t_plate_ns"
echo "t_s2_closed_ns = $&t_s2_closed_ns"
echo "t_s2_after_plate_ns = $&t_s2_after_plate_ns"
.endc
.end
