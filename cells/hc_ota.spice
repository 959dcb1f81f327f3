* hc_ota: two-stage Miller OTA, pMOS input pair (sizes from sizing/hc_ota.py)
.subckt hc_ota inp inn out ibias vdda vss
* Fingers: each drawn finger is one transistor of the extracted netlist and costs a device
* evaluation in every Newton step of every bench, so fingers are as wide as matching allows
* (the pMOS mirror shares one 24 um unit finger). With 84 pMOS fingers in the mirror the
* extracted core held 134 transistors and a converter run took twice the CPU time of the
* schematic (design notes, "Whole CI over 140 CPU-minutes").

* bias mirror, 10 uA in
XM8 ibias ibias vdda vdda sg13_hv_pmos w=24u l=1u ng=1 $ 10 uA diode at gm/ID 10; one 24 um finger, the mirror's unit
XM5 tail ibias vdda vdda sg13_hv_pmos w=96u l=1u ng=4 $ 4 x XM8, 40 uA tail

* input pair in its own n-well, inn on the diode side
XM1 d1 inn tail tail sg13_hv_pmos w=88u l=0.6u ng=4 $ 20 uA at gm/ID 15, L = 0.6 um doubles gm/gds; bulk on tail saves 0.3 V of tail headroom
XM2 d2 inp tail tail sg13_hv_pmos w=88u l=0.6u ng=4 $ same as XM1
XM3 d1 d1 vss vss sg13_hv_nmos w=18.6u l=1.5u ng=2 $ gm/ID 9.5, L = 1.5 um keeps the mirror pole clear of the unity-gain frequency
XM4 d2 d1 vss vss sg13_hv_nmos w=18.6u l=1.5u ng=2 $ same as XM3

* second stage
XM6 out d2 vss vss sg13_hv_nmos w=91.6u l=0.9u ng=4 $ 160 uA at gm/ID 10, Vgs matches XM4's Vds, short L for less gate load on d2
XM7 out ibias vdda vdda sg13_hv_pmos w=384u l=1u ng=16 $ 16 x XM8, 160 uA

* Miller compensation
XRz d2 mid vss rppd w=1u l=12.7u b=0 $ 3.3 kohm, zero just below the output pole
XCc mid out cap_cmim w=22.5u l=22.5u $ 0.76 pF: 62 MHz at typical, 48 MHz at ss with wcs passives and 55 C, on the real bias
.ends hc_ota
