hyalinecharge core_char: feedback and summing-node capacitance of the extracted core, out's swing
.include ../cells/hc_core.spice

Vdd vdda 0 {vdd}

* vcm and vth from outside
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n
Vth vth_src 0 2.0
Rth vth_src vth 50
Cth vth 0 100n

* bias, and the comparator on the OTA output
Xbias ib_ota ib_cmp vdda 0 hc_bias
Xcmp ota_out vth comp ib_cmp vdda 0 hc_comparator
XWcmp ota_out 0 cparasitic c=30f

* Integrate mode with every switch but Sin open. iin, and sum through Sin, is held at
* 1.5 V by Vin and out by Vout, each with an AC part for one of the two sweeps. Rj joins
* the OTA output to out as hc_cfc does for the first sweep.
Xcore iin ota_out out vcm ib_ota rst rst_b in_en in_en_b s1 s2 lm l0 l1 l2 l3 l4 vdda 0 hc_core
Vin iin 0 dc 1.5 ac 0
Vout out_s 0 dc 1.5 ac 0
Rout out_s out 1
Rj ota_out out 1m

* left plates at vcm
Rlm lm vcm 1k
Rl0 l0 vcm 1k
Rl1 l1 vcm 1k
Rl2 l2 vcm 1k
Rl3 l3 vcm 1k
Rl4 l4 vcm 1k

* switch gates, 0 or vdda through 1 kohm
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
save i(Vin) v(ota_out)
let w = 2*pi*100e3

* Cf: out moves, sum is held, and the charge through Cf leaves by Vin
alter @Vout[acmag]=1
alter @Vin[acmag]=0
ac lin 1 100k 100k
let cf_ff = imag(i(Vin))/w*1e15
echo "cf_ff = $&cf_ff"

* Everything on sum and iin: sum moves through Sin, out is held. The OTA is cut from out
* here, since it would drive out against Vout with its whole open-loop gain.
alter Rj = 1e12
alter @Vout[acmag]=0
alter @Vin[acmag]=1
ac lin 1 100k 100k
let c_node_ff = -imag(i(Vin))/w*1e15
let c_par_ff = c_node_ff - ac1.cf_ff
echo "c_node_ff = $&c_node_ff"
echo "c_par_ff = $&c_par_ff"

* out's swing: the OTA open, sum 50 mV either side of vcm
alter @Vin[dc] = 1.45
op
let out_hi_v = v(ota_out)
echo "out_hi_v = $&out_hi_v"
alter @Vin[dc] = 1.55
op
let out_lo_v = v(ota_out)
echo "out_lo_v = $&out_lo_v"
.endc
.end
