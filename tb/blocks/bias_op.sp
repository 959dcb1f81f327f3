bias_op: hc_bias at full supply from a DC operating point, loaded by the OTA and the comparator

Vsup sup 0 {vdd}
Rsup sup vdda 1
Cdec vdda 0 100n

Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n

Xbias ib_ota ib_cmp vdda 0 hc_bias

Vm_ota ota_ib ib_ota 0
Xota vcm out out ota_ib vdda 0 hc_ota

Vth vth_src 0 2.0
Rth vth_src vth 50
Cth vth 0 100n
Vm_cmp ib_cmp cmp_ib 0
Xcmp out vth comp cmp_ib vdda 0 hc_comparator

.control
set num_threads=1
op
let ota_ua = i(Vm_ota)*1e6
let cmp_ua = i(Vm_cmp)*1e6
let start_na = abs(@n.xbias.xmw.nsg13_hv_pmos[ids])*1e9
let rs_mv = v(xbias.rs)*1e3
echo "i_ota_ua = $&ota_ua"
echo "i_cmp_ua = $&cmp_ua"
echo "i_start_na = $&start_na"
echo "v_rs_mv = $&rs_mv"
.endc
.end
