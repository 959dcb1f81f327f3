Design notes
============

Each failure met while building the converter, with its cause and fix. Figures name the
bench and corner that printed them; all are from the transistor-level schematic with
estimated wire loads unless a note says otherwise.

Blocks
------

Bias spread with a Vgs/R reference
   A first bias was a threshold-referenced Vgs/R source, chosen because a beta multiplier
   with rppd spread from 9.6 uA (slow_cold) to 15.4 uA (fast_hot). The specification asks
   for a beta multiplier, so hc_bias went back to one, with R set so that the two extreme
   corners sit evenly about 10 uA: 7.8 uA at slow_cold, 9.9 uA at typical and 12.5 uA at
   fast_hot (tb/blocks/bias_op.sp). The spread is physical (rppd moves 10 % with the corner
   and the current follows temperature), so the startup bench accepts 6 to 16 uA.

Bias relaxation oscillation
   The Vgs/R core oscillated with a 2.4 us period when it left the dead state, because two
   poles of its loop were close. 1 pF on the gate node fixed it. The beta multiplier keeps
   1 pF from vp to vdda, which also holds the pMOS gates through supply steps.

ib_ota 8.5 % above ib_cmp
   XM5's drain sits about 1.6 V higher than XM1's, and the nMOS Early voltage at L = 2 um
   is about 19 V. XM5 is 8 % narrower than twice XM1.

Start-up current after start
   A single long pMOS pull-up on the start-up node drew 0.42 uA once the bias ran. A stack
   of three long pMOS diodes draws at most 24 nA (fast_hot) and still holds the node high
   while the core is dead.

Start-up from an operating point
   A start-up that only coupled the supply ramp through a capacitor left the dead state as
   a valid DC solution, which a bench starting from an operating point could find. The
   diode-stack start-up pulls the node high at DC, so an operating point at full supply
   lands in the live state at every corner (tb/blocks/bias_op.sp).

Start-up bench passed a dead bias
   A bench that times settling against each current's own final value passes a bias that
   never starts. The bench prints no figure unless both final currents are credible and
   hold still over the last 5 us, because a single sample can also catch an oscillating
   bias inside the band.

OTA gain of 77 dB
   Body effect on the input pair and an L = 1 um load. The pair's bulk moved to its tail,
   which also gives back 0.3 V of tail headroom at slow_cold, and the load went to
   L = 2 um. A0 is 82 dB at every corner (tb/blocks/ota_ac.sp).

OTA gain-bandwidth follows the bias
   The bias is constant-gm, so the input pair's gm goes as 1/R, and Cc is a MIM capacitor.
   The OTA's GBW therefore goes as 1/(R Cc) and is lowest with res and cap wcs: 40.7 MHz at
   slow_cold and 39.0 MHz at slow_cold taken to 55 C (tb/blocks/bias_ota_ac.sp), against
   the 45 MHz that keeps the injection residual inside its budget. Cc went from 0.9 to
   0.76 pF (sizing target 63 MHz at typical). That alone left 57.7 deg of unity-gain phase
   margin at fast_hot, so the non-dominant poles were moved up rather than the current
   raised: the mirror load from L = 2 to 1.5 um, the second stage from 1 to 0.9 um, and the
   input pair from 0.45 to 0.6 um, which doubles its gm/gds and gives the gain back. Every
   mirror ratio is unchanged, so the OTA's current and the power row stay where they were.
   With the real bias: 52.2 MHz at slow_cold, 48.8 MHz at slow_cold and 55 C, 62.3 MHz at
   typical, 76.2 MHz at fast_hot; PM1 63.9 deg at worst (ff, -15 C, 3.6 V); A0 82.0 dB at
   worst (bias_ota_ac, schematic).

Comparator hysteresis too small
   With the cross-coupled pMOS at 1.2 times the diode load the hysteresis was 5.4 mV, below
   the 2 n Ut ln(alpha) estimate of 13 mV, because near the trip point the cross-coupled
   pair is in triode. alpha = 1.4 gives 15 to 18 mV (tb/blocks/cmp_tran.sp).

Comparator delay counted from vth
   The hysteresis is symmetric, so the comparator trips about 8 mV above vth, which a
   0.25 V/us ramp reaches 35 ns later. From its trip point the delay is 14 to 16 ns, from
   vth 45 to 53 ns. The delay only shifts when a count happens at low current and does not
   enter the charge per count. At 4 uA the ramp is 2 V/us and the delay from vth is 13 to
   15 ns, inside the 40 ns that the output-range budget allows.

Up-shifter's slow falling edge at low vddd
   The vddd complement inverter's hv pMOS was weak at 0.9 to 1.08 V. It was widened from
   2 to 4 um.

Sin's on-resistance
   Below 1 kohm Sin would need about 4.5 um of width and would leak about 15 fA alone, more
   than the whole leakage row. Sin stays at 1 um (3 kohm at typical, 4 kohm at slow_cold),
   which hides Cs from the loop sooner and raises the phase margin.

Sp settling at slow MOS and 55 C
   Sp was sized to settle 65 pF in a 16-clock reset hold at slow_cold, but the hv nMOS's
   on-resistance is highest at ss and 55 C, where Sp needs 1.80 us at 3.0 V (and 1.67 us at
   sf, 55 C). Sin then closed with iin 2.45 mV short of vcm and dumped about 0.16 pC into
   the first count. A wider Sp would add diffusion on iin, so the sequencer's hold went to
   24 clocks instead. sw_settle prints the settling time against the hold: 1.80 us against
   2.4 us (24.9 % margin) at ss, 55 C, 3.0 V. sizing/hc_sw.py checks the hold at that
   crossing and stops if HOLD_CLOCKS is shorter.

Injected charge 0.2 % low
   S1 (2 um) coupled more gate charge into the floating crt when it opened than S2 (1 um)
   returned. S1 is now the same device as S2, and the constant part of the injection is
   +0.07 to +0.15 fC (tb/blocks/inj_charge.sp).

Leak bench operating point
   With abstol at 1e-22 A the operating point does not converge, and ngspice silently falls
   back to a transient one. The bench keeps gmin at 1e-22 S and takes the figure from the
   terminal currents of every device on sum and iin, printing the holding source's reading
   beside it.

Crossed corners
---------------

Beyond the three locked corners, each block's shortest bench was run once at the crossings
that the specification's ranges allow: slow MOS hot and fast MOS cold at both supply ends
(vdd 3.0 V with vddd 1.08 V, 3.6 V with 1.32 V), sf and fs at the temperature and supply
ends that stress them, and the passives against the MOS (ss with res and cap bcs, ff with
res and cap wcs). The corners are in signoff/crossed.toml, whose rows keep every case that
failed there, and CI runs it (about 2 CPU-minutes). Figures are schematic, from `signoff
sim signoff/crossed.toml` on the present cells.

.. list-table::
   :header-rows: 1

   * - crossing
     - OTA GBW, MHz
     - OTA PM1, deg
     - Sp settle, us
     - hysteresis, mV
     - injector gap, ns
     - loop PM, deg
     - start-up, us
   * - ss, 55 C, 3.0 V
     - 48.8
     - 71.9
     - 1.80
     - 19.4
     - 1.91
     - 116.3
     - 9.23
   * - ss, 55 C, 3.6 V
     - 51.9
     - 72.1
     - 1.02
     - 19.4
     - 1.62
     - 126.1
     - 9.49
   * - ff, -15 C, 3.0 V
     - 77.1
     - 64.1
     - 1.01
     - 14.5
     - 1.38
     - 117.4
     - 9.39
   * - ff, -15 C, 3.6 V
     - 82.5
     - 63.9
     - 0.65
     - 14.5
     - 1.18
     - 128.1
     - 9.61
   * - sf, -15 C, 3.6 V
     - 68.7
     - 67.6
     - 0.75
     - 15.1
     - 1.25
     - 128.7
     - 9.57
   * - sf, 55 C, 3.0 V
     - 59.7
     - 68.3
     - 1.67
     - 19.2
     - 1.87
     - 113.7
     - 9.26
   * - fs, -15 C, 3.0 V
     - 62.2
     - 68.5
     - 1.08
     - 14.5
     - 1.42
     - 120.8
     - 9.36
   * - fs, 55 C, 3.6 V
     - 61.6
     - 69.0
     - 0.89
     - 18.5
     - 1.54
     - 125.6
     - 9.53
   * - ss, -15 C, 3.0 V, res and cap bcs
     - 73.6
     - 64.9
     - 1.36
     - 15.2
     - 1.55
     - 112.8
     - 9.38
   * - ff, 55 C, 3.6 V, res and cap wcs
     - 54.7
     - 71.6
     - 0.85
     - 18.3
     - 1.47
     - 129.2
     - 9.56

The targets are 45 MHz, 60 deg, the 2.4 us reset hold, 10 to 30 mV, 1 ns, 50 deg and
10 us. No block stopped working at any crossing. Before the fixes above, five crossed
cases failed: the OTA's GBW at ss and 55 C at both supplies and at ff with res and cap wcs
(39.0 to 43.0 MHz, and 40.7 MHz at the locked slow_cold), and Sp within a 16-clock hold at
ss, 55 C, 3.0 V and at sf, 55 C, 3.0 V. The rows ota_gbw_real_bias and sp_settles_in_hold of signoff/crossed.toml
keep them. Closest to a target: the injector's smallest phase gap, 1.18 ns at ff, -15 C,
3.6 V, and bias start-up, 9.61 us there. Sin drops 20.2 mV at 4 uA at ss, 55 C, 3.0 V,
which moves iin once by about 18 mV at a step from 0.5 to 4 uA (about 1.1 pC into Cs). A
wider Sin would add diffusion on iin and sum, so it stays.

The comparator's delay (at most 16.8 ns from its trip point at 0.25 V/us), its fall after
an injection (at most 26.0 ns against 85 ns), the shifters' edges (at most 1.79 ns) and the
injected charge at code 16 (0.904 to 1.097 pC, following the cap corner alone) were inside
their targets at every crossing.

Converter
---------

No operating point with the co-simulated sequencer
   The co-simulated sequencer gives no outputs at a DC operating point, so rst and in_en
   read 0 there, the summing node floats and gmin and source stepping fail. ngspice then
   falls back to a transient operating point, which took longer than the rest of the run.
   The convert and power benches start at power-on instead (uic), with supplies,
   references and Cs charged, and every converter node at 0 V. The bias start-up and the
   reset then act as they do on a real power-up.

Convert transient too slow
   The first whole-converter transient had not finished after 20 minutes. Its steps were
   capped at the 0.5 ns print step, and every edge of a clock buffer cost about 28 time
   points. The run now caps steps at 10 ns, and the clock reaches the co-simulated
   sequencer through 50 ohm without a kit buffer. Each PSP evaluation costs about 10 us
   here, so the 250 transistors cost about 4 ms an iteration.

Timestep too small at a latch flip
   With gear integration and steps up to 10 ns, a trim run stopped with "timestep too
   small" where the comparator's positive feedback flipped (7.94 us into a 2.25 uA run at
   typical), and the power bench stopped at clock edges of the stdcell flops (2.45 us once,
   3.13 us another time). Trapezoidal integration passed the same points, as did gear with
   5 ns steps. The converter benches now use trapezoidal integration with 5 ns steps at
   most. On the typical convert run this gave the same charge per count as gear to
   0.001 % (0.99986 against 0.99985 pC) and 25 % less CPU.

Stalls in the trim runs at fast_hot
   Trapezoidal integration with 5 ns steps still stalled three times in the fast_hot trim
   runs, at the kit buffer that drives inj, where gear with 2 ns steps passed. The trim
   bench therefore runs a stalled transient once more with gear and 2 ns steps, and fails
   if that stalls too. The signoff decks have no such second attempt; none of their runs
   stalled in the last whole run.

Trim bench lost the sequencer in a folder with capitals
   ngspice lowercases the strings of a model card, so the trim bench's absolute path to the
   sequencer's image failed in a clone whose folder name had capitals. The co-simulation
   then ran with no sequencer, no injection happened, and the bench failed for want of
   counts. The bench now links the image into each run folder under a lowercase name, and
   fails at once when ngspice reports that the co-simulation did not load.

Too few counts at 4 uA at slow_cold
   Cref is 10 % larger at cap wcs, so 4 uA gives only 3.65 counts a microsecond, and the
   first convert run at slow_cold had 37 counts where the measurement needs 40, and 9
   counts at 0.5 uA where it needs 10. The 0.5 uA part now ends at 27.8 us and the 4 uA
   part is 13 us long, enough for 1.12 pC a count.

CPU time of the benches
-----------------------

Wall time of each ngspice run, one thread each, in a whole `signoff run` on 8 cores with
every core busy (schematic). That run took 23 minutes and 110 CPU-minutes. With the trim
runs lengthened to 15.8 us, the whole run in CI takes 35 to 40 minutes, over the 30 minute
aim. The power run (17 minutes) starts only after the convert samples, and the order of
the benches in the configuration does not change that.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - time of one run
   * - convert, each corner and mismatch sample
     - 40.8 us, 0.5 uA then 4 uA
     - 5.7 to 7.0 min
   * - powerup
     - 32 us, 10 us ramp, then 0.5 uA and 4 uA
     - 5.2 min
   * - trim, each corner
     - two or three runs of 15.8 us at 27 C, then the convert run at the corner
     - 12 to 20 min
   * - power
     - 5.4 us at 4 uA, sequencer at transistor level (about 1500 devices)
     - 17 min
   * - loop, startup, leak
     - AC, 40 us of bias start-up, DC
     - under 5 s each

The convert transient misses the plan's 3 minute target by a factor of about 2. Each PSP
evaluation costs about 10 us here, so the converter's 250 transistors cost about 4 ms an
iteration, and an injection costs far more time points than the ramps between them.
Attempts so far, each measured on a 6 us stretch of the same deck: KLU (15 % faster with
0.5 ns steps, slower with larger ones, not kept); a 10 ns step cap (2.1 times faster,
kept, later 5 ns for robustness); removing the clock buffer (1.8 times faster, kept);
trapezoidal integration (25 % faster than gear on the whole run, kept); a purely digital
clock (3 times faster again, but the solver stalled where the sequencer's outputs
switched, not kept); looser reltol (no gain).
