loop: integrator loop gain by Tian's method, integrate and reset modes
.include ../cells/hc_core.spice

Vdd vdda 0 {vdd}

* vcm and vth from outside
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n
Vth vth_src 0 2.0
Rth vth_src vth 50
Cth vth 0 100n

* bias, comparator input on out
Xbias ib_ota ib_cmp vdda 0 hc_bias
Xcmp out vth comp ib_cmp vdda 0 hc_comparator
XWcmp out 0 cparasitic c=30f

* core, with the probe between its OTA output and out
Xcore iin ota_out out vcm ib_ota rst rst_b in_en in_en_b s1 s2 lm l0 l1 l2 l3 l4 vdda 0 hc_core
Vi out ota_out dc 0 ac 0
Ii 0 out dc 0 ac 0

* chamber capacitance, and a DC path across Cf that is open over the sweep; sum is
* inside hc_core, so the path reaches it through iin and Sin
Cs iin 0 {csrc}
Lop out iin 1G

* left plates idle at vcm through the injector
Rlm lm vcm 1k
Rl0 l0 vcm 1k
Rl1 l1 vcm 1k
Rl2 l2 vcm 1k
Rl3 l3 vcm 1k
Rl4 l4 vcm 1k

* switch gates, 0 or vdda through 1 kohm; integrate mode to start
Vrst rst_s 0 0
Rrst rst_s rst 1k
Vrstb rstb_s 0 {vdd}
Rrstb rstb_s rst_b 1k
Ven en_s 0 {vdd}
Ren en_s in_en 1k
Venb enb_s 0 0
Renb enb_s in_en_b 1k
Vs1 s1_s 0 {vdd}
Rs1 s1_s s1 1k
Vs2 s2_s 0 0
Rs2 s2_s s2 1k

.control
set num_threads=1
save v(out) v(vdda) i(Vi)

* operating point: out must sit in the OTA's linear range
op
let out_op = v(out)
let hi = v(vdda) - 0.3
let vd = v(vdda)
set vdv = $&vd
echo "out_op_v = $&out_op"
if (out_op < 0.3) | (out_op > hi)
  echo "loop: out is outside 0.3 V to vdda - 0.3 V at the operating point, no phase margin"
  quit
end

* integrate mode
alter @Vi[acmag]=1
alter @Ii[acmag]=0
ac dec 40 10 1G
alter @Vi[acmag]=0
alter @Ii[acmag]=1
ac dec 40 10 1G
let t_int = -1/(1 - 1/(2*(ac1.i(vi)*ac2.v(out) - ac1.v(out)*ac2.i(vi)) + ac1.v(out) + ac2.i(vi)))
let mag_int = db(t_int)
let ph_int = 180/pi*cph(t_int)
let ph_int = ph_int - 360*floor((ph_int[0] + 180)/360)
meas ac ugf_hz when mag_int=0 fall=1
meas ac ph_ugf find ph_int when mag_int=0 fall=1
let pm = 180 + ph_ugf
let t0_db = mag_int[0]
echo "t0_db = $&t0_db"
echo "pm_deg = $&pm"
* loop gain for the datasheet's plot
wrdata loop_gain.dat mag_int ph_int

* reset mode: T-switch closed, Sin open, Sp closed
alter @Vrst[dc] = $vdv
alter @Vrstb[dc] = 0
alter @Ven[dc] = 0
alter @Venb[dc] = $vdv
alter @Vi[acmag]=1
alter @Ii[acmag]=0
ac dec 40 10 1G
alter @Vi[acmag]=0
alter @Ii[acmag]=1
ac dec 40 10 1G
let t_rst = -1/(1 - 1/(2*(ac3.i(vi)*ac4.v(out) - ac3.v(out)*ac4.i(vi)) + ac3.v(out) + ac4.i(vi)))
let mag_rst = db(t_rst)
let ph_rst = 180/pi*cph(t_rst)
let ph_rst = ph_rst - 360*floor((ph_rst[0] + 180)/360)
meas ac ugf_reset_hz when mag_rst=0 fall=1
meas ac ph_ugf_reset find ph_rst when mag_rst=0 fall=1
let pm_reset = 180 + ph_ugf_reset
echo "pm_reset_deg = $&pm_reset"
.endc
.end
