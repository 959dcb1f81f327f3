ota_step: hc_ota as a unity follower, 0.8 V steps

Vdd vdda 0 {vdd}
Ib ib 0 10u

* 1.0 V to 1.8 V and back, 1 ns edges
Vin src 0 pwl(0 1.0 100n 1.0 101n 1.8 600n 1.8 601n 1.0)
Rin src inp 50

Xota inp out out ib vdda 0 hc_ota

* load: 2 pF of Cf to ground, comparator input, wire
XCf out 0 cap_cmim w=36.46u l=36.46u
XWout out 0 cparasitic c=70f
XCmp out 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(inp)
tran 0.1n 1.1u
meas tran t_r20 when v(out)=1.16 rise=1
meas tran t_r80 when v(out)=1.64 rise=1
meas tran t_f80 when v(out)=1.64 fall=1
meas tran t_f20 when v(out)=1.16 fall=1
let slew_up = 0.48/(t_r80 - t_r20)/1e6
let slew_down = 0.48/(t_f20 - t_f80)/1e6
echo "slew_up_v_us = $&slew_up"
echo "slew_down_v_us = $&slew_down"

* settling to 1 mV of the final value
meas tran out_hi find v(out) at=590n
meas tran t_set_up when v(out)=1.799 rise=last from=100n to=590n
meas tran out_lo find v(out) at=1090n
meas tran t_set_dn when v(out)=1.001 fall=last from=600n to=1090n
let settle_up = (t_set_up - 101n)*1e9
let settle_down = (t_set_dn - 601n)*1e9
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"
.endc
.end
