* hc_sw: Sp settling 65 pF from 0 V, then Sin carrying 4 uA
Vdd vdda 0 {vdd}
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n

* chamber: 65 pF starting at 0 V, 4 uA pulled from iin after 2 us
Cs iin 0 65p
.ic v(iin)=0
Ichamber iin 0 pwl(0 0 2u 0 2.01u 4u)

* Sp closes at 10 ns; Sin takes over break-before-make at 2.5 us
Vsp sp_src 0 pwl(0 0 10n 0 11n {vdd} 2.5u {vdd} 2.501u 0)
Rsp sp_src in_en_b 100
Vsin sin_src 0 pwl(0 0 2.52u 0 2.521u {vdd})
Rsin sin_src in_en 100

* summing node held by the virtual ground, T-switch open with mid at vcm, S1 closed
Vsum sum 0 1.5
Xsw iin sum vcm crt vcm 0 vdda in_en in_en_b vdda 0 0 hc_sw

.option method=gear
.control
set num_threads=1
save iin vcm
tran 1n 3.5u
meas tran t_settle when v(iin)=1.4985 rise=1
let sp_settle_us = (t_settle - 10n)*1e6
echo "sp_settle_us = $&sp_settle_us"
meas tran v_iin_sp find v(iin) at=1.9u
meas tran v_vcm_sp find v(vcm) at=1.9u
let sp_residual_mv = (v_vcm_sp - v_iin_sp)*1e3
echo "sp_residual_mv = $&sp_residual_mv"
meas tran v_iin_sin find v(iin) at=3.4u
let sin_drop_mv = (1.5 - v_iin_sin)*1e3
let sin_ron_ohm = (1.5 - v_iin_sin)/4u
echo "sin_drop_mv = $&sin_drop_mv"
echo "sin_ron_ohm = $&sin_ron_ohm"
.endc
.end
