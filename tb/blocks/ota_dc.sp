ota_dc: hc_ota output range in an inverting gain of one

Vdd vdda 0 {vdd}
Ib ib 0 10u
Vcm inp 0 1.5
Vs src 0 1.5
R1 src inn 100k
R2 inn out 100k

Xota inp inn out ib vdda 0 hc_ota

.control
set num_threads=1
save v(out) v(inn) v(vdda)
dc Vs -0.6 3.2 5m
let err = v(inn) - 1.5
let gain = -deriv(v(out))/deriv(err)
let gain_db = db(abs(gain) + 1e-3)
let hi = v(vdda)[0] - 0.3
meas dc a_low_db find gain_db when v(out)=0.3
meas dc a_high_db find gain_db when v(out)=hi
meas dc a_mid_db find gain_db when v(out)=1.5
.endc
.end
