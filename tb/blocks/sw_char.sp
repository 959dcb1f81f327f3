* hv nMOS switch: on-resistance and drain leakage against geometry
Vdd vdda 0 {vdd}
Vcm vcm 0 1.5
Vd1 d1 0 1.51
XMon1 d1 vdda vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1

* drain diffusions at 1.5 V, gate 0 V, source at 1.5 V
Vs s 0 1.5
Va da 0 1.5
XMa da 0 s 0 sg13_hv_nmos w=1u l=0.45u ng=1
Vb db 0 1.5
XMb db 0 s 0 sg13_hv_nmos w=1u l=0.45u ng=2
Vc dc 0 1.5
XMc dc 0 s 0 sg13_hv_nmos w=2u l=0.45u ng=2
Vd dd 0 1.5
XMd dd 0 s 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=1e-20 ps=2.68u pd=1e-14
Ve de 0 1.5
XMe de 0 s 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=1e-14
Vf df 0 1.5
XMf df 0 s 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
Vg dg 0 1.5
XMg dg 0 s 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=1e-20 ps=2.68u pd=2u

.option gmin=1e-24 abstol=1e-24
.control
set num_threads=1
op
let ron = 0.01/(-i(Vd1))
echo "ron_w1_ohm = $&ron"
let a = -i(Va)*1e15
let b = -i(Vb)*1e15
let c = -i(Vc)*1e15
let d = -i(Vd)*1e15
let e = -i(Ve)*1e15
let f = -i(Vf)*1e15
let g = -i(Vg)*1e15
echo "w1_fa = $&a"
echo "w1_ng2_fa = $&b"
echo "w2_ng2_fa = $&c"
echo "w1_edge_fa = $&d"
echo "w1_area_fa = $&e"
echo "w03_fa = $&f"
echo "w1_perim2u_fa = $&g"
.endc
.end
