bias_ota_ac: open-loop gain of hc_ota with its integrator load, biased by hc_bias

Vdd vdda 0 {vdd}

* hc_bias sinks ib_ota, its ib_cmp output into a comparator-like nMOS diode
Xbias ib ib_cmp vdda 0 hc_bias
XMcmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=2

* input at vcm
Vin src 0 dc 1.5 ac 1
Rin src inp 50

* DC feedback only, inn at AC ground
Lfb out inn 1G
Cgnd inn 0 1

Xota inp inn out ib vdda 0 hc_ota

* load: Cf to the summing node, comparator input, wire
XCf inn out cap_cmim w=36.46u l=36.46u
XWout out 0 cparasitic c=70f
XCmp out 0 cparasitic c=20f

.control
set num_threads=1
save v(out) v(inp) v(inn)
op
print v(out) v(inn)
let ib_ua = abs(@n.xota.xm8.nsg13_hv_pmos[ids])*1e6
echo "ib_ua = $&ib_ua"
ac dec 40 1 1G
let gain = v(out)/v(inp)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac a0_db find gain_db at=10
meas ac gbw_hz when gain_db=0
meas ac phase_ugf find phase when gain_db=0
let pm = 180 + phase_ugf
echo "pm1_deg = $&pm"
.endc
.end
