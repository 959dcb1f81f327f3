noise: charge noise of one count, estimated from .noise on the extracted core
.include ../cells/hc_core.spice

* ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
* noise of the clocked converter is estimated from three stationary states of the core. A
* count samples the reference array's right plate twice: when S1 opens (recharge) and when
* S2 opens (inject). The charge left on the array at each opening is C_array times the
* noise across it then (right plate against the left plates, which the injector holds at
* vcm or vchg through about 1 kohm), and the two are independent, so
*   q_n^2 = C_array^2 (v_recharge^2 + v_inject^2)
* per count. The integrator's own noise at the crossing moves only when a count happens,
* not how much charge it carries, so it does not enter q_n.

.param csrc=65p
* the whole array, base and all five bits, with its drawn fringe (hc_cref, design notes)
.param c_array=1.15p
.csparam c_array={c_array}

Vdd vdda 0 {vdd}

* vcm and vth from outside
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n
Vth vth_src 0 2.0
Rth vth_src vth 50
Cth vth 0 100n

* bias, comparator on out
Xbias ib_ota ib_cmp vdda 0 hc_bias
Xcmp out vth comp ib_cmp vdda 0 hc_comparator
XWcmp out 0 cparasitic c=30f

* core, loop closed; the input source of .noise sits in series with the loop and carries 0 V
Xcore iin ota_out out vcm ib_ota rst rst_b in_en in_en_b s1 s2 lm l0 l1 l2 l3 l4 vdda 0 hc_core
Vi out ota_out dc 0 ac 0

* chamber capacitance, and a DC path across Cf that is open over the sweep (as in the loop bench)
Cs iin 0 {csrc}
Lop out iin 1G

* left plates at vcm through the injector's transmission gates (about 1 kohm)
Rlm lm vcm 1k
Rl0 l0 vcm 1k
Rl1 l1 vcm 1k
Rl2 l2 vcm 1k
Rl3 l3 vcm 1k
Rl4 l4 vcm 1k

* switch gates, integrate mode with S1 closed (recharge)
Vrst rst 0 0
Vrstb rst_b 0 {vdd}
Ven in_en 0 {vdd}
Venb in_en_b 0 0
Vs1 s1_s 0 {vdd}
Rs1 s1_s s1 1k
Vs2 s2_s 0 0
Rs2 s2_s s2 1k

.control
set num_threads=1

* operating point: out must sit in the OTA's linear range
op
let out_op = v(out)
let hi = v(vdda) - 0.3
let vd = v(vdda)
set vdv = $&vd
echo "out_op_v = $&out_op"
if (out_op < 0.3) | (out_op > hi)
  echo "noise: out is outside 0.3 V to vdda - 0.3 V at the operating point, no figure"
  quit
end

* recharge: S1 closed, S2 open; the array's right plate at vcm through S1
noise v(xcore.crt, lm) Vi dec 20 1k 10G
setplot noise2
let v_recharge = onoise_total
setplot const

* inject: S2 closed, S1 open; the right plate on the summing node, which the loop holds
alter @Vs1[dc] = 0
alter @Vs2[dc] = $vdv
noise v(xcore.crt, lm) Vi dec 20 1k 10G
setplot noise4
let v_inject = onoise_total
setplot const

* the summing node while integrating, for the datasheet
alter @Vs2[dc] = 0
alter @Vs1[dc] = $vdv
noise v(xcore.sum) Vi dec 20 1k 10G
setplot noise6
let v_sum = onoise_total
setplot const

let recharge_uv = noise2.v_recharge * 1e6
let inject_uv = noise4.v_inject * 1e6
let sum_uv = noise6.v_sum * 1e6
* kT/C of the array at 27 C, to compare with the recharge figure
let ktc_uv = sqrt(1.380649e-23 * 300.15 / c_array) * 1e6
let q_count_ac = c_array * sqrt(noise2.v_recharge^2 + noise4.v_inject^2) * 1e18
echo "v_recharge_uv = $&recharge_uv"
echo "v_inject_uv = $&inject_uv"
echo "v_sum_uv = $&sum_uv"
echo "ktc_array_27c_uv = $&ktc_uv"
echo "q_count_ac = $&q_count_ac"
.endc
.end
