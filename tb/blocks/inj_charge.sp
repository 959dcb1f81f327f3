* hc_injector with hc_cref and S1/S2 of hc_sw: phase gaps and charge per injection
Vdd vdda 0 {vdd}

* references through board decoupling
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n
Vchg vchg_src 0 2.5
Rchg vchg_src vchg 50
Cchg vchg 0 100n

* inj, one clock, as from a level shifter
Vinj inj_src 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)
Rinj inj_src inj 100

* gate threshold for the phase gaps
Vhalf half 0 {vdd/2}

* static trim levels
Rhi hi vdda 1k
Rlo lo 0 1k

* code 0
Xia inj lo lo lo lo lo s1a s2a lma l0a l1a l2a l3a l4a vchg vcm vdda 0 hc_injector
Xca crta lma l0a l1a l2a l3a l4a hc_cref
Xsa vcm suma vcm crta vcm lo lo lo lo s1a s2a 0 hc_sw
Vsuma suma 0 1.5

* code 16
Xib inj lo lo lo lo hi s1b s2b lmb l0b l1b l2b l3b l4b vchg vcm vdda 0 hc_injector
Xcb crtb lmb l0b l1b l2b l3b l4b hc_cref
Xsb vcm sumb vcm crtb vcm lo lo lo lo s1b s2b 0 hc_sw
Vsumb sumb 0 1.5

* code 31
Xic inj hi hi hi hi hi s1c s2c lmc l0c l1c l2c l3c l4c vchg vcm vdda 0 hc_injector
Xcc crtc lmc l0c l1c l2c l3c l4c hc_cref
Xsc vcm sumc vcm crtc vcm lo lo lo lo s1c s2c 0 hc_sw
Vsumc sumc 0 1.5

* wire loads as in hc_core and between the blocks
XWcrta crta 0 cparasitic c=20f
XWcrtb crtb 0 cparasitic c=20f
XWcrtc crtc 0 cparasitic c=20f
XWs1 s1c 0 cparasitic c=20f
XWs2 s2c 0 cparasitic c=20f

* The cross-coupled phase pair can leave the operating point stuck at typical; start it at rest.
.nodeset v(s1a)=3 v(s1b)=3 v(s1c)=3 v(s2a)=0 v(s2b)=0 v(s2c)=0
.option method=gear
.control
set num_threads=1
save inj half s1c s2c lmc l4c l0c l4a vchg vcm crtc i(Vsuma) i(Vsumb) i(Vsumc)
tran 20p 180n

* phase gaps, 50 % of the gates, 10 % of the plate step
meas tran t_inj_rise when v(inj)=v(half) rise=1
meas tran t_s1_fall when v(s1c)=v(half) fall=1
meas tran t_s2_rise when v(s2c)=v(half) rise=1
meas tran t_lm_start when v(lmc)=1.6 rise=1
meas tran t_inj_fall when v(inj)=v(half) fall=1
meas tran t_s2_fall when v(s2c)=v(half) fall=1
meas tran t_s1_rise when v(s1c)=v(half) rise=1
meas tran t_lm_end when v(lmc)=2.4 fall=1
let gap_s1_s2_ns = (t_s2_rise - t_s1_fall)*1e9
let gap_s2_plate_ns = (t_lm_start - t_s2_rise)*1e9
let gap_s2_s1_ns = (t_s1_rise - t_s2_fall)*1e9
let gap_s1_plate_ns = (t_lm_end - t_s1_rise)*1e9
let order_rise_ns = (t_lm_start - t_inj_rise)*1e9
let order_fall_ns = (t_lm_end - t_inj_fall)*1e9
echo "gap_s1_s2_ns = $&gap_s1_s2_ns"
echo "gap_s2_plate_ns = $&gap_s2_plate_ns"
echo "gap_s2_s1_ns = $&gap_s2_s1_ns"
echo "gap_s1_plate_ns = $&gap_s1_plate_ns"
echo "order_rise_ns = $&order_rise_ns"
echo "order_fall_ns = $&order_fall_ns"

* plate settling 50 ns into the inject phase
meas tran lm_at50 find v(lmc) at=71n
meas tran l0_at50 find v(l0c) at=71n
meas tran vchg_at50 find v(vchg) at=71n
let lm_err_50ns_mv = (vchg_at50 - lm_at50)*1e3
let l0_err_50ns_mv = (vchg_at50 - l0_at50)*1e3
echo "lm_err_50ns_mv = $&lm_err_50ns_mv"
echo "l0_err_50ns_mv = $&l0_err_50ns_mv"

* a plate whose trim bit is 0 stays at vcm
meas tran l4_idle find v(l4a) at=71n
meas tran vcm_at50 find v(vcm) at=71n
let idle_plate_mv = (l4_idle - vcm_at50)*1e3
echo "idle_plate_mv = $&idle_plate_mv"

* plate error at the end of the phase
meas tran lm_end find v(lmc) at=115n
meas tran vchg_end find v(vchg) at=115n
let lm_err_end_mv = (vchg_end - lm_end)*1e3
echo "lm_err_end_mv = $&lm_err_end_mv"

* charge into the held node, whole cycle
meas tran qa integ i(Vsuma) from=10n to=180n
meas tran qb integ i(Vsumb) from=10n to=180n
meas tran qc integ i(Vsumc) from=10n to=180n
let q0_pc = qa*1e12
let q16_pc = qb*1e12
let q31_pc = qc*1e12
echo "q0_pc = $&q0_pc"
echo "q16_pc = $&q16_pc"
echo "q31_pc = $&q31_pc"

* part of the charge that does not scale with the code (S2 injection, S1 feedthrough)
let q_const_fc = (qa - 84*(qc - qa)/31)*1e15
echo "q_const_fc = $&q_const_fc"
.endc
.end
