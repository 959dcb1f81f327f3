* hc_sw: Sp settling 65 pF from 0 V within the reset hold, then Sin carrying 4 uA
Vdd vdda 0 {vdd}
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n

* HOLD_CLOCKS of rtl/hc_sequencer.sv at 10 MHz; Sp opens at the end of the hold
.param hold_clocks = 24
.param t_clk = 100n
.param t_open = {10n + hold_clocks*t_clk}

* chamber: 65 pF starting at 0 V, 4 uA pulled from iin once Sin has closed
Cs iin 0 65p
.ic v(iin)=0
Ichamber iin 0 pwl(0 0 {t_open + 0.1u} 0 {t_open + 0.11u} 4u)

* Sp closes at 10 ns; Sin takes over break-before-make 20 ns after the hold
Vsp sp_src 0 pwl(0 0 10n 0 11n {vdd} {t_open} {vdd} {t_open + 1n} 0)
Rsp sp_src in_en_b 100
Vsin sin_src 0 pwl(0 0 {t_open + 20n} 0 {t_open + 21n} {vdd})
Rsin sin_src in_en 100

* the hold, read back by the control block
Vopen topen 0 {t_open}

* summing node held by the virtual ground, T-switch open with mid at vcm, S1 closed
Vsum sum 0 1.5
Xsw iin sum vcm crt vcm 0 vdda in_en in_en_b vdda 0 0 hc_sw

.option method=gear
.control
set num_threads=1
save iin vcm topen
op
let t_open = v(topen)
let t_stop = t_open + 1u
let t_sp = t_open - 1n
let t_sin = t_open + 0.9u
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

meas tran v_iin_sin find v(iin) at=$t_sin
let sin_drop_mv = (1.5 - v_iin_sin)*1e3
let sin_ron_ohm = (1.5 - v_iin_sin)/4u
echo "sin_drop_mv = $&sin_drop_mv"
echo "sin_ron_ohm = $&sin_ron_ohm"
.endc
.end
