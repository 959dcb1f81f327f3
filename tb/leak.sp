* leak: current into the summing node held at 1.5 V, integrate state
.include ../cells/hc_core.spice

Vdd vdda 0 {vdd}
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50
Ccm vcm 0 100n
Ibias ib_ota 0 10u

* Sin closed, Sp open, T-switch open with mid at vcm, S2 open, S1 closed, plates at vcm
Von on 0 {vdd}
Xcore iin out vcm ib_ota 0 on on 0 on 0 vcm vcm vcm vcm vcm vcm vdda 0 hc_core

* Hold iin, and through Sin the summing node, at 1.5 V. The source follows out weakly,
* so that the open-loop OTA settles with out near vcm and not at a rail.
Ehold hold 0 vol='1.5 + 0.01*(v(out) - 1.5)'
Vmeter hold iin 0

* The operating point does not converge with abstol below about 1e-13 A (1e-16 A without
* the OTA), and at 1e-12 A the holding source reads within a few fA only. We take the figure
* from the terminal currents of every device on sum and iin instead, which depend on the node
* voltages alone, and print the source's reading beside it.
.option gmin=1e-22 reltol=1e-6 vntol=1e-9
.control
set num_threads=1
save all @n.xcore.xsw.xmsin.nsg13_hv_nmos[ide] @n.xcore.xsw.xmsin.nsg13_hv_nmos[ise]
+ @n.xcore.xsw.xmsp.nsg13_hv_nmos[ide] @n.xcore.xsw.xmt1.nsg13_hv_nmos[ide]
+ @n.xcore.xsw.xms2.nsg13_hv_nmos[ide] @n.xcore.xota.xm1.nsg13_hv_pmos[ige]
+ @n.xcore.xsw.xmsin.nsg13_hv_nmos[as] @n.xcore.xsw.xmsin.nsg13_hv_nmos[ad]
+ @n.xcore.xsw.xmsin.nsg13_hv_nmos[ps] @n.xcore.xsw.xmsin.nsg13_hv_nmos[pd]
+ @n.xcore.xsw.xmsp.nsg13_hv_nmos[ad] @n.xcore.xsw.xmsp.nsg13_hv_nmos[pd]
+ @n.xcore.xsw.xmt1.nsg13_hv_nmos[ad] @n.xcore.xsw.xmt1.nsg13_hv_nmos[pd]
+ @n.xcore.xsw.xms2.nsg13_hv_nmos[ad] @n.xcore.xsw.xms2.nsg13_hv_nmos[pd]
op

* shares, current drawn out of sum and iin (positive = charge lost from the node)
let sin_fa = (@n.xcore.xsw.xmsin.nsg13_hv_nmos[ide] + @n.xcore.xsw.xmsin.nsg13_hv_nmos[ise])*1e15
let sp_fa = @n.xcore.xsw.xmsp.nsg13_hv_nmos[ide]*1e15
let tswitch_fa = @n.xcore.xsw.xmt1.nsg13_hv_nmos[ide]*1e15
let s2_fa = @n.xcore.xsw.xms2.nsg13_hv_nmos[ide]*1e15
let ota_fa = @n.xcore.xota.xm1.nsg13_hv_pmos[ige]*1e15
let ileak_fa = sin_fa + sp_fa + tswitch_fa + s2_fa + ota_fa
let source_fa = i(Vmeter)*1e15
let vsum_mv = (v(xcore.sum) - 1.5)*1e3
let vout = v(out)
echo "ileak_fa = $&ileak_fa"
echo "share_sin_fa = $&sin_fa"
echo "share_sp_fa = $&sp_fa"
echo "share_tswitch_fa = $&tswitch_fa"
echo "share_s2_fa = $&s2_fa"
echo "share_ota_gate_fa = $&ota_fa"
echo "ileak_source_fa = $&source_fa"
echo "vsum_offset_mv = $&vsum_mv"
echo "vout_v = $&vout"

* junction geometry on sum and iin, as the kit computed it
let sin_as = @n.xcore.xsw.xmsin.nsg13_hv_nmos[as]*1e12
let sin_ad = @n.xcore.xsw.xmsin.nsg13_hv_nmos[ad]*1e12
let sin_ps = @n.xcore.xsw.xmsin.nsg13_hv_nmos[ps]*1e6
let sin_pd = @n.xcore.xsw.xmsin.nsg13_hv_nmos[pd]*1e6
let sp_ad = @n.xcore.xsw.xmsp.nsg13_hv_nmos[ad]*1e12
let sp_pd = @n.xcore.xsw.xmsp.nsg13_hv_nmos[pd]*1e6
let t_ad = @n.xcore.xsw.xmt1.nsg13_hv_nmos[ad]*1e12
let t_pd = @n.xcore.xsw.xmt1.nsg13_hv_nmos[pd]*1e6
let s2_ad = @n.xcore.xsw.xms2.nsg13_hv_nmos[ad]*1e12
let s2_pd = @n.xcore.xsw.xms2.nsg13_hv_nmos[pd]*1e6
echo "sin_as_um2 = $&sin_as"
echo "sin_ad_um2 = $&sin_ad"
echo "sin_ps_um = $&sin_ps"
echo "sin_pd_um = $&sin_pd"
echo "sp_ad_um2 = $&sp_ad"
echo "sp_pd_um = $&sp_pd"
echo "tswitch_ad_um2 = $&t_ad"
echo "tswitch_pd_um = $&t_pd"
echo "s2_ad_um2 = $&s2_ad"
echo "s2_pd_um = $&s2_pd"

* the figure must not move with gmin
option gmin=1e-25
op
let low_fa = (@n.xcore.xsw.xmsin.nsg13_hv_nmos[ide] + @n.xcore.xsw.xmsin.nsg13_hv_nmos[ise] + @n.xcore.xsw.xmsp.nsg13_hv_nmos[ide] + @n.xcore.xsw.xmt1.nsg13_hv_nmos[ide] + @n.xcore.xsw.xms2.nsg13_hv_nmos[ide] + @n.xcore.xota.xm1.nsg13_hv_pmos[ige])*1e15
echo "ileak_gmin25_fa = $&low_fa"
.endc
.end
