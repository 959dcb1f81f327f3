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
   With the beta multiplier's 7.8 uA at slow_cold the OTA's GBW is 40.5 MHz against the
   45 MHz target of the plan (tb/blocks/bias_ota_ac.sp, slow_cold), and 59.6 MHz at
   fast_hot. The charge_step row at slow_cold shows whether the residual stays inside its
   budget.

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

Injected charge 0.2 % low
   S1 (2 um) coupled more gate charge into the floating crt when it opened than S2 (1 um)
   returned. S1 is now the same device as S2, and the constant part of the injection is
   +0.07 to +0.15 fC (tb/blocks/inj_charge.sp).

Leak bench operating point
   With abstol at 1e-22 A the operating point does not converge, and ngspice silently falls
   back to a transient one. The bench keeps gmin at 1e-22 S and takes the figure from the
   terminal currents of every device on sum and iin, printing the holding source's reading
   beside it.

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
