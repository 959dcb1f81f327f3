* leak: current into the summing node held at 1.5 V, integrate state
.include ../cells/hc_core.spice

* The bench's ground is vcm, so that sum and iin sit near 0 V. cap_cmim has a 55 mohm
* series resistor, which ties Cf's inner node to sum with 18 S; at 1.5 V the rounding
* of that node alone (18 S x 1.5 V x 2.2e-16) is several fA, and the operating point
* never converges at an abstol below the figure. Near 0 V the rounding vanishes.
Vss vss 0 -1.5
Vdd vdda vss {vdd}
Vcm vcm_src 0 0
Rcm vcm_src vcm 50
Ccm vcm 0 100n
Ibias ib_ota vss 10u

* Sin closed, Sp open, T-switch open with mid at vcm, S2 open, S1 closed, plates at vcm.
* The OTA output and out are held at vcm, so the OTA needs no loop around it.
* isolate=1 gives the isolate state instead: Sin open, Sp closed.
.param isolate=0
Von on vss {vdd}
.if (isolate == 1)
Xcore iin out out vcm ib_ota vss on vss on on vss vcm vcm vcm vcm vcm vcm vdda vss hc_core
.else
Xcore iin out out vcm ib_ota vss on on vss on vss vcm vcm vcm vcm vcm vcm vdda vss hc_core
.endif
Vout out 0 0

* iin, and through Sin the summing node, held at vcm; positive = charge lost from the node.
* In isolate Sp holds iin, and the meter holds the summing node alone.
.if (isolate == 1)
Vmeter 0 xcore.sum 0
.else
Vmeter 0 iin 0
.endif

.option gmin=1e-22 abstol=1e-20 reltol=1e-6 vntol=1e-12
.control
set num_threads=1
save v(iin) v(vss) v(out) i(Vmeter) v(xcore.sum)

* A transient fallback of 1 ns cannot settle anything, so an operating point that
* Newton, gmin and source stepping all miss fails the run instead of giving a figure.
optran 1 1 1 1n 1n 0
op
let source_fa = i(Vmeter)*1e15
let vsum_mv = (v(xcore.sum) - v(vss) - 1.5)*1e3
echo "vsum_offset_mv = $&vsum_mv"
if abs(vsum_mv) < 1
  echo "ileak_fa = $&source_fa"
else
  echo "leak: sum is not within 1 mV of 1.5 V, no figure"
end

* the figure must not move with gmin
option gmin=1e-25
op
let low_fa = i(Vmeter)*1e15
echo "ileak_gmin25_fa = $&low_fa"
.endc
.end
