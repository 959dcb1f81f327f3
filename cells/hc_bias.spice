* hc_bias: beta-multiplier bias with start-up (sizes from sizing/hc_bias.py)
.subckt hc_bias ib_ota ib_cmp vdda vss

* core, 5 uA a branch
XM1 vn vn vss vss sg13_hv_nmos w=10u l=2u ng=2 $ gm/ID 11 at 5 uA, long L against the Vds gap to XM2
XM2 vp vn rs vss sg13_hv_nmos w=80u l=2u ng=16 $ K = 8, near weak inversion, so rs is close to PTAT
XR rs vss vss rppd w=1u l=20.25u b=3 $ 21.9 kohm, length centres slow_cold and fast_hot on 10 uA
XM3 vn vp vdda vdda sg13_hv_pmos w=24u l=2u ng=4 $ gm/ID 10, long L for a 1:1 mirror
XM4 vp vp vdda vdda sg13_hv_pmos w=24u l=2u ng=4 $ same as XM3
XCb vp vdda cap_cmim w=26u l=26u $ 1 pF, holds the pMOS gates on vdda through supply steps

* outputs, 10 uA each
XM5 ib_ota vn vss vss sg13_hv_nmos w=18.5u l=2u ng=4 $ 2 x XM1 less 8 % for its 1.6 V higher Vds
XM6 ib_cmp vp vdda vdda sg13_hv_pmos w=48u l=2u ng=8 $ 2 x XM4

* start-up
* The pMOS stack keeps su high while vn is low, so the dead state is no DC solution.
* Once the core runs, XMd holds su near 0 V and the stack draws 0.2 to 24 nA.
XMw1 w1 w1 vdda vdda sg13_hv_pmos w=0.45u l=20u ng=1 $ three long diodes, weak pull-up
XMw2 w2 w2 w1 vdda sg13_hv_pmos w=0.45u l=20u ng=1 $ same as XMw1
XMw su su w2 vdda sg13_hv_pmos w=0.45u l=20u ng=1 $ same as XMw1
XMd su vn vss vss sg13_hv_nmos w=2u l=2u ng=1 $ sinks about 1 uA at the running vn, far above the stack
XMs vp su vss vss sg13_hv_nmos w=1u l=1u ng=1 $ start-up device, pulls vp down while su is high
.ends hc_bias
