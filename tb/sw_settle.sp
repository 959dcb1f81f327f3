sw_settle: Sp settling 65 pF from 0 V within the reset hold, then Sin carrying 4 uA
.include ../cells/hc_core.spice

Vdd vdda 0 {vdd}
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n
Vth vth_src 0 2.0
Rth vth_src vth 50
Cth vth 0 100n

* HOLD_CLOCKS of rtl/hc_sequencer.sv at 10 MHz; Sp opens at the end of the hold
.param hold_clocks = 24
.param t_clk = 100n
.param t_open = {10n + hold_clocks*t_clk}

* bias, and the comparator on out as the OTA's load
Xbias ib_ota ib_cmp vdda 0 hc_bias
Xcmp out vth comp ib_cmp vdda 0 hc_comparator
XWcmp out 0 cparasitic c=30f

* chamber: 65 pF starting at 0 V, 4 uA pulled from iin once Sin has closed
Cs iin 0 65p
.ic v(iin)=0
Ichamber iin 0 pwl(0 0 {t_open + 0.1u} 0 {t_open + 0.11u} 4u)

* Reset holds the OTA as a follower of vcm through the T-switch while Sp, closed at 10 ns,
* charges Cs. At the end of the hold Sp opens, and 20 ns later Sin closes and reset ends,
* break-before-make as the sequencer does it.
Vsp sp_src 0 pwl(0 0 10n 0 11n {vdd} {t_open} {vdd} {t_open + 1n} 0)
Rsp sp_src in_en_b 1k
Vsin sin_src 0 pwl(0 0 {t_open + 20n} 0 {t_open + 21n} {vdd})
Rsin sin_src in_en 1k
Vrst rst_src 0 pwl(0 {vdd} {t_open + 20n} {vdd} {t_open + 21n} 0)
Rrst rst_src rst 1k
Vrstb rstb_src 0 pwl(0 0 {t_open + 20n} 0 {t_open + 21n} {vdd})
Rrstb rstb_src rst_b 1k

* S1 closed, S2 open, left plates idle at vcm through the injector
Vs1 s1_s 0 {vdd}
Rs1 s1_s s1 1k
Vs2 s2_s 0 0
Rs2 s2_s s2 1k
Rlm lm vcm 1k
Rl0 l0 vcm 1k
Rl1 l1 vcm 1k
Rl2 l2 vcm 1k
Rl3 l3 vcm 1k
Rl4 l4 vcm 1k

* the hold, read back by the control block
Vopen topen 0 {t_open}

Xcore iin out out vcm ib_ota rst rst_b in_en in_en_b s1 s2 lm l0 l1 l2 l3 l4 vdda 0 hc_core

.option method=gear
.control
set num_threads=1
save iin vcm topen out
op
let t_open = v(topen)
let t_stop = t_open + 1u
let t_sp = t_open - 1n
let t_sin = t_open + 0.4u
let hold_us = (t_open - 10n)*1e6
set t_stop = $&t_stop
set t_sp = $&t_sp
set t_sin = $&t_sin
set hold_us = $&hold_us
tran 1n $t_stop

* settling to 0.1 % of vcm against the hold
meas tran t_settle when v(iin)=1.4985 rise=1
let sp_settle_us = (t_settle - 10n)*1e6
let hold_us = $hold_us
let hold_margin_pct = 100*(hold_us - sp_settle_us)/hold_us
echo "sp_settle_us = $&sp_settle_us"
echo "hold_us = $&hold_us"
echo "hold_margin_pct = $&hold_margin_pct"

* what is left on iin as Sp opens
meas tran v_iin_sp find v(iin) at=$t_sp
meas tran v_vcm_sp find v(vcm) at=$t_sp
let sp_residual_mv = (v_vcm_sp - v_iin_sp)*1e3
echo "sp_residual_mv = $&sp_residual_mv"

* 0.3 us of integrating 4 uA later, out has risen about 0.6 V and sum is the virtual ground
meas tran v_iin_sin find v(iin) at=$t_sin
meas tran v_out_sin find v(out) at=$t_sin
let sin_drop_mv = (1.5 - v_iin_sin)*1e3
let sin_ron_ohm = (1.5 - v_iin_sin)/4u
echo "sin_drop_mv = $&sin_drop_mv"
echo "sin_ron_ohm = $&sin_ron_ohm"
echo "out_sin_v = $&v_out_sin"
.endc
.end
