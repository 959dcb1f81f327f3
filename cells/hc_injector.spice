* hc_injector: local non-overlapping phases and left-plate drive for the reference array

.subckt hc_inj_inv a y vdda vss wn=0.5u wp=1u l=0.45u
XMp y a vdda vdda sg13_hv_pmos w={wp} l={l} ng=1  $ twice wn, hv pMOS mobility
XMn y a vss vss sg13_hv_nmos w={wn} l={l} ng=1
.ends hc_inj_inv

.subckt hc_inj_nor2 a b y vdda vss
XMpa x a vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1  $ series pair, 4x the nMOS
XMpb y b x vdda sg13_hv_pmos w=2u l=0.45u ng=1
XMna y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ drives one switch gate and a delay stage
XMnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends hc_inj_nor2

.subckt hc_inj_nand2 a b y vdda vss
XMpa y a vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1  $ drives a plate switch gate
XMpb y b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
XMna y a x vss sg13_hv_nmos w=1u l=0.45u ng=1  $ series pair
XMnb x b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends hc_inj_nand2

* phase gap, about 1.5 ns at every corner
.subckt hc_inj_delay a y vdda vss
Xi1 a m vdda vss hc_inj_inv wn=0.3u wp=0.6u l=2u  $ long L sets the delay, not a capacitor
Xi2 m y vdda vss hc_inj_inv wn=0.3u wp=0.6u l=2u
.ends hc_inj_delay

* one left plate: pMOS to vchg, transmission gate to vcm
.subckt hc_inj_plate en_b plate vchg vcm vdda vss wc=1u wm=0.5u
Xen en_b en vdda vss hc_inj_inv wn=0.5u wp=1u
XMc plate en_b vchg vdda sg13_hv_pmos w={wc} l=0.45u ng=1  $ Vgs = -2.5 V, an nMOS would not reach 2.5 V
XMn plate en_b vcm vss sg13_hv_nmos w={wm} l=0.45u ng=1  $ gate pair to vcm at 1.5 V
XMp plate en vcm vdda sg13_hv_pmos w={wm} l=0.45u ng=1
.ends hc_inj_plate

.subckt hc_injector inj trim0 trim1 trim2 trim3 trim4 s1 s2 lm l0 l1 l2 l3 l4 vchg vcm vdda vss

* phases
* s1 and s2 are a cross-coupled NOR pair, so each closes only after the delayed copy of
* the other has fallen. The plates follow s1 one delay later: after s2 closes on the way
* up, and after s1 closes on the way down.
Xinjb inj inj_b vdda vss hc_inj_inv wn=0.5u wp=1u
Xs1 inj s2_late s1 vdda vss hc_inj_nor2
Xs2 inj_b s1_late s2 vdda vss hc_inj_nor2
Xd1 s1 s1_late vdda vss hc_inj_delay
Xd2 s2 s2_late vdda vss hc_inj_delay
Xd3 s1_late plate_off vdda vss hc_inj_delay

* trim gating, low = plate to vchg
Xon plate_off plate_on vdda vss hc_inj_inv wn=0.5u wp=1u
Xgm plate_on lm_b vdda vss hc_inj_inv wn=1u wp=2u
Xg0 plate_on trim0 l0_b vdda vss hc_inj_nand2
Xg1 plate_on trim1 l1_b vdda vss hc_inj_nand2
Xg2 plate_on trim2 l2_b vdda vss hc_inj_nand2
Xg3 plate_on trim3 l3_b vdda vss hc_inj_nand2
Xg4 plate_on trim4 l4_b vdda vss hc_inj_nand2

* plate switches (sizing/hc_injector.py): pMOS to vchg at 1.5 ns, gate to vcm at 3 ns with the plate, slow_cold
Xpm lm_b lm vchg vcm vdda vss hc_inj_plate wc=4.7u wm=1.2u
Xp4 l4_b l4 vchg vcm vdda vss hc_inj_plate wc=0.9u wm=0.3u
Xp3 l3_b l3 vchg vcm vdda vss hc_inj_plate wc=0.5u wm=0.3u
Xp2 l2_b l2 vchg vcm vdda vss hc_inj_plate wc=0.3u wm=0.3u
Xp1 l1_b l1 vchg vcm vdda vss hc_inj_plate wc=0.3u wm=0.3u
Xp0 l0_b l0 vchg vcm vdda vss hc_inj_plate wc=0.3u wm=0.3u
.ends hc_injector
