startup: hc_bias from a 10 us vdda ramp, loaded by the OTA and the comparator
.include ../cells/hc_ota.spice

* supply ramp from 0 V through the board impedance
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdda 1
Cdec vdda 0 100n

* vcm from outside
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n

Xbias ib_ota ib_cmp vdda 0 hc_bias

* OTA as a follower, its ibias diode sinks into ib_ota
Vm_ota ota_ib ib_ota 0
Xota vcm out out ota_ib vdda 0 hc_ota

* comparator, its ibias diode fed from ib_cmp
Vth vth_src 0 2.0
Rth vth_src vth 50
Cth vth 0 100n
Vm_cmp ib_cmp cmp_ib 0
Xcmp out vth comp cmp_ib vdda 0 hc_comparator

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(Vm_ota) i(Vm_cmp) v(vdda) v(xbias.vn) v(xbias.vp) v(xbias.su)
tran 10n 40u
let i_ota = i(Vm_ota)
let i_cmp = i(Vm_cmp)
meas tran ota_final find i_ota at=40u
meas tran cmp_final find i_cmp at=40u
meas tran ota_ripple pp i_ota from=35u to=40u
meas tran cmp_ripple pp i_cmp from=35u to=40u
let ota_ua = ota_final*1e6
let cmp_ua = cmp_final*1e6
echo "i_ota_ua = $&ota_ua"
echo "i_cmp_ua = $&cmp_ua"

* settling only for a bias that came up and holds still
* Band 6 to 16 uA: the beta multiplier spans 7.8 to 12.5 uA over the corners, a dead bias stays at nA.
let ripple = (ota_ripple + cmp_ripple)*1e6
if (ota_ua > 6) & (ota_ua < 16) & (cmp_ua > 6) & (cmp_ua < 16) & (ripple < 0.1)
  let e_ota = abs(i_ota/ota_final - 1) - 0.01
  let e_cmp = abs(i_cmp/cmp_final - 1) - 0.01
  let e_max = 0.5*(e_ota + e_cmp + abs(e_ota - e_cmp))
  meas tran t_last when e_max=0 cross=last
  let t_settle = t_last*1e6
  echo "t_settle_us = $&t_settle"
else
  echo "startup: a bias current ended outside 6 to 16 uA or still moves, so no settling time"
end
.endc
.end
