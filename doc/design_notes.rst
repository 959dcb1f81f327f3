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
   With abstol at 1e-22 A the operating point did not converge, and ngspice silently fell
   back to a transient one. The first bench kept gmin at 1e-22 S and summed the terminal
   currents of every device on sum and iin. Those probes are only right for Vds >= 0: the
   kit reports ide and ise in the model's own orientation when a device's drain sits below
   its source, so a probe sum read 9.30 fA where the node's current was 7.39 fA. The holding
   source could not stand in at 1.5 V either, because cap_cmim's 55 mohm series resistor
   ties Cf's inner node to sum with 18 S, and the rounding of that node alone is several fA;
   it read 5.9 to 10.3 fA and no operating point converged below an abstol of 1e-12 A.
   The bench's ground is now vcm, so sum and iin sit near 0 V, the operating point converges
   at an abstol of 1e-20 A and gmin of 1e-22 S, and the holding source reads the figure
   (7.3911 fA at fast_hot, as the old probes gave where they were right). A 1 ns transient
   fallback cannot settle anything, so an operating point that Newton, gmin and source
   stepping all miss fails the run, and the bench prints no figure unless sum lies within
   1 mV of 1.5 V.

Reference unit and its extracted fringe
   The first drawn array gave 7.6 % more charge per count than the schematic (1.0756 pC at
   0.5 uA, typical, extracted core, against 0.9999 pC). Extraction adds about 0.71 fF from
   each unit's top plate to its own bottom plate around the MIM's edge, which the kit's
   cap_cmim model leaves to extraction. With code 16 at cap wcs the trim would have needed
   code 1. The unit went from 2.53 to 2.44 um square, 9.32 fF in the model and 10.0 fF with
   the fringe, so the extracted core gives 1.0058 pC at typical and code 16. The schematic
   alone now reads 7 % low, which only the block benches see, since every converter bench
   runs the extracted core. The fringe of each bit, with its wiring, is 0.90, 1.68, 4.84,
   6.21 and 15.4 fF for bits 0 to 4 and 61.3 fF for the base, so bit 2 is about 0.2 LSB
   heavy.

Drawn core
----------

hc_core (the OTA, the switches, Cf and the reference array) is drawn by layout/hc_core.py
from the kit's PCells, with each device's size read from the cells' SPICE files, so a change of a
size reaches the layout at the next `make layout`. The array is 11 by 11 units with a ring
of dummies; each bit is point-symmetric about the centre, so every bit's centroid lies
exactly there, and each left-plate track runs only as far as its net's last unit in the
row, because a track under the whole row added about 3.7 fF of crt coupling to each bit.
The OTA's input pair and its nMOS mirror are cross-coupled over two rows. S1 and S2 are
drawn alike side by side inside a ptap1 guard ring, with sum on the upper bars and every
gate routed below. Every diffusion on sum and iin is the kit's default for its width (Sin
0.34 um2 a side, S2's shared drain 0.19 um2, the T-switch 0.17 um2, Sp's shared drain
0.285 um2), so the extracted leakage equals the schematic's to four digits: 7.3911 fA at
fast_hot and 8.3031 fA at slow_cold taken to 55 C (`signoff run signoff/hc_core.toml`).
sum carried 36.5 fF of wiring against the 30 fF estimated before, under 0.05 fF of it to
the switch gates and none to the left plates. Its longest part is a 42 um Metal4 run to the
input pair, because Cf sits between the switches and the OTA. The OTA is now drawn with few
wide fingers (the notes on counts at 4 uA and fingers below): 47 transistors in the
extracted core instead of 134, with a well tie row between the rows of each group, and the
Cw lines on sum add up to 33.3 fF in the extraction of the whole CI run of commit fa67b1b.

On the way to zero DRC errors: Metal3 spacing from a wire drawn on the wrong side of its
anchor, pSD spacing at the guard ring's corners, minimum metal area at via stacks, TopVia1
spacing between neighbouring dummies, and a TopMetal1 notch at Cc's tab, because the kit's
cmim draws its top plate 0.54 um inside MIM at 22.5 um. Extraction leaves the rppd body as
a floating net with 2.2 fF to vss, which signoff ties off with 1e15 ohm.

The loop bench breaks the loop between the core's ota_out and out ports, which the level
above joins, so its phase margin is that of the extracted loop. Its DC path across Cf now
runs from out to iin, because sum is inside hc_core, and reaches sum through Sin.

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

Once the core was drawn, the loop and sw_settle rows of signoff/crossed.toml still
simulated hc_core's schematic, which lost its estimated wire loads when it was drawn. The
configuration now gives hc_core its layout, so loop runs the extracted core, and
tb/sw_settle.sp drives the extracted core through its reset hold (the OTA a follower of vcm
through the T-switch, biased by hc_bias and loaded by the comparator) instead of hc_sw
with an ideal summing node. On the extracted core (`signoff sim signoff/crossed.toml
sw_settle loop`, the 13 corners) Sp leaves 24.9 % of the hold at ss, 55 C, 3.0 V, the same
1.80 us as the schematic, and up to 73.0 % elsewhere, and the loop's phase margin is 108.6
to 130.9 deg. The OTA's own block benches (ota_ac, bias_ota_ac) and those of the switches
and the array keep the schematics, without wire loads.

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
   5 ns steps. The converter benches then used trapezoidal integration with 5 ns steps at
   most, which gave the same charge per count as gear to 0.001 % (0.99986 against
   0.99985 pC) and 25 % less CPU. They went back to gear once the stalls at the
   digital-to-analog boundary were found and mended (below).

Stalls at the digital-to-analog boundary
   A convert run at fast_hot with 65 pF stopped with "timestep too small" at some currents,
   and the trim bench needed a second attempt (gear, 2 ns steps) in 3 of 4 fast_hot runs.
   A trim-style run at fast_hot stopped at 10.3521 us at the internal gate node of the
   up-shifter's input pMOS, exactly where the sequencer's inj event reached its bridge.
   After a bridge event the solver takes its first step (up to 0.5 ns) before it knows
   where the ramp ends. A 100 ps ramp (and 300 and 500 ps) fitted wholly into that step, so
   the kit buffer's edge and the up-shifter's latch flip fell into one Newton solve, and
   when it failed no shorter retry converged, down to 6.25e-21 s, with itl4 at 100 or 1000
   alike. The analog clock's edges usually kept the steps short there, which is why it
   failed at some currents only. An RC or 200 ohm in front of the buffer did not help. The
   bridges now ramp over 2 ns, and a d_buffer and dac_bridge that load nothing set a time
   point 0.7 ns into each ramp, just below the buffers' threshold, where the solver
   restarts with short steps (0.04 to 0.15 ns through the threshold). Without that mark the
   next step (up to 1 ns) still took the buffer's flip (a code-31 trim run at 8.757 us,
   power-up at 9 pF at 29.257 us). The trim bench runs each transient once.

Trapezoidal integration at a gate edge
   The PSP gate-resistance node of each hv device is far stiffer than any step, and
   trapezoidal integration leaves an undamped error there after a fast gate edge: runs
   stalled mid-flip at 0.1 uA (29.657 us) and in the code-31 trim run. Gear passed both,
   so the converter benches use gear again, now that the boundary no longer stalls it.

Time reversal in the co-simulation
   With a digital clock and a sequencer output delay shorter than a step, the Icarus shim
   logged 9 to 34 time reversals a run, and signoff voids a run with an error line. ngspice
   advances Icarus only at accepted time points, and an output placed further back than the
   step cuts the accepted step short, which can take the solver behind Icarus. The
   sequencer's outputs now leave 5 ns after the clock edge, one maximum step, and no
   reversal was seen after that.

Stalls at the comparator's flip in mismatch samples
   With the boundary mended, a first whole run still lost 2 of its 8 mismatch samples at
   typical: both stopped with "timestep too small" where out crossed the comparator's trip
   point at 4 uA (31.71 us, trouble with node vdda, and 32.50 us). Those runs had ngspice's
   trtol for XSPICE circuits (xtrtol) raised from 1 to 3, and the cross-coupled pair's flip
   then began in a step too long for Newton. The stall is fragile rather than systematic:
   at xtrtol 3, sample 2 finished with any of 1 ohm of supply resistance, reltol 5e-4 or
   chgtol 1e-15, while itl4 = 25 did not help, and sample 1, which had finished, stalled at
   34.68 us with 1 ohm of supply resistance. xtrtol 1 finished both stalled samples but
   doubled the CPU time of a convert run (about 10 against 5 minutes), which would take
   the whole CI past 180 CPU-minutes. At xtrtol 2 every case that had stalled at 3
   finished (samples 1 with 1 ohm, 2 and 5), as did samples 1 and 3 and the fast_hot and
   slow_cold runs, at about 5 % more CPU than 3, so the converter benches use 2.

Runs at other currents at fast_hot
   With the mended boundary, xtrtol 2 and the decks of this version (static pins with no
   buffer, the run ending 7.5 us after the step), convert runs at fast_hot, code 16, with
   other low currents before the step to 4 uA all finished (`signoff sim
   signoff/hyalinecharge.toml convert --corner fast_hot --at i_low=...`, extracted core).
   0.1 uA held for 124 us (`--at t_step=124u --at t_stop=131.5u`): 0.9161 pC at 0.1 uA
   (12 counts), 0.9204 pC at 4 uA. 1 uA: 0.9173 and 0.9204 pC. 2.25 uA: 0.9186 and
   0.9204 pC. With no quiet stretch above 1 uA, Cf came from the charge balance between
   injections: 1.804 pF at 1 and 2.25 uA against 1.811 pF from the slope at 0.1 uA. The
   untrimmed charge is low because the unit is small at cap bcs, which the trim takes out.
   The same runs with xtrtol 1 and the earlier decks gave the same figures to four digits.

Trim bench lost the sequencer in a folder with capitals
   ngspice lowercases the strings of a model card, so the trim bench's absolute path to the
   sequencer's image failed in a clone whose folder name had capitals. The co-simulation
   then ran with no sequencer, no injection happened, and the bench failed for want of
   counts. The bench now links the image into each run folder under a lowercase name, and
   fails at once when ngspice reports that the co-simulation did not load.

Too few counts at 4 uA at slow_cold
   Cref is 10 % larger at cap wcs, so 4 uA gives only 3.65 counts a microsecond, and the
   first convert run at slow_cold had 37 counts where the measurement needs 40, and 9
   counts at 0.5 uA where it needs 10. The 0.5 uA part then ended at 27.8 us and the 4 uA
   part was 13 us long, enough for 1.12 pC a count (later 7.5 us, below).

Counts after the longer reset hold
   The 24-clock hold starts integrate 0.8 us later, which left exactly 10 counts at 0.5 uA
   at typical (extracted core), the least that the measurement takes, and would have left 9
   at slow_cold. The 0.5 uA part now ends at 29.5 us (and the run then ended at 42.5 us,
   later 37 us, below). The trim runs
   step at 8.8 us, so that two counts at 0.5 uA still give Cf at cap wcs, and the power run
   is 6.2 us long, so that its eleventh injection lies inside it.

Whole CI over 140 CPU-minutes
   The whole CI took 169 CPU-minutes, over the 140 that leave room for the model and the
   flow. A profile of a typical convert run cut at 34 us (ngspice's rusage and perf)
   put 84 % of the run in the devices' load, most of it the PSP evaluation, with 62,665
   Newton iterations for 17,684 time points: the CPU time goes as Newton iterations times
   transistors, not as the time points alone. Attempts, each a whole typical convert run
   beside the baseline (several runs at once, so only the ratios count):

   - Longer steps between events (10 and 20 ns instead of 5): 14 and 21 % fewer time points
     and the same CPU time within 1 %; at 20 ns the Icarus shim logged a time reversal.
     Not kept.
   - The seven kit buffers on static pins (five trim pins, and rst_n and isolate, which
     reach only the co-simulated sequencer) drove nothing that moves. Without them:
     393 against 455 CPU-s (14 % less), every figure the same to five digits. Kept in
     convert, powerup and reset_hold.
   - The 4 uA part costs about 28 CPU-s a microsecond against about 3 at 0.5 uA, where an
     injection comes every 2 us instead of every 0.25 us: a run 6 us shorter at 4 uA took
     284 against 455 CPU-s. Each charge estimate is corrected by the integrator's state at
     both ends, so its error does not fall with the count; cut to 20 to 25 counts, the
     traces of earlier runs gave the charge of their 42 to 51 counts within 0.015 %
     (typical 1.01052 against 1.01054 pC, fast_hot 0.92037 against 0.92037 pC, slow_cold
     1.10078 against 1.10066 pC, a mismatch sample 1.01055 against 1.01057 pC). The
     measurement now takes 20 counts at 4 uA, and the run ends at 37 us, 7.5 us after the
     step, which holds 23 counts at 1.12 pC, the top of count_every_corner (a unit test
     checks the deck's own timing at 0.88, 1.0 and 1.12 pC). The powerup run's last 4 uA
     part is cut the same way, to 7.5 us. Kept; but the specification's measurement
     takes 40 counts at 4 uA (next note, and signoff/pending).
   - Both together: a typical convert run took 365 against 548 CPU-s side by side (four
     runs at once), and 316 CPU-s with one other run beside it, with q05 1.00586 and q4
     1.01053 pC against 1.00587 and 1.01054 pC. That is still over the plan's 3 minutes
     (convert_cpu_time on signoff/pending).
   - The power bench ran at reltol 1e-4 with no reason on record. At the default 1e-3 it
     took 538 and 622 CPU-s against 1241 CPU-s, with 0.8213 against 0.8201 mW (0.15 %).
     Kept.

   The next whole CI run, held to two cores, took 120.7 CPU-minutes, and a second one of
   the same code 178.4, as the machine ran slower (below); their figures, equal to the last
   digit, are those of the README.

Counts at 4 uA, fingers of the drawn OTA, and the charge floor (tried, not kept)
   None of the changes below is in this version; each is kept here with its runs. The
   decks, the measurement and the drawn core are those of the three green CI runs before
   (the outcome is at the end of this note).

   Forty counts. The specification's measurement takes the mean interval over at least 10
   counts at 0.5 uA and 40 at 4 uA; the cut to 20 at 4 uA (note above) falls short of it.
   The measurement was set to 40 counts at 4 uA again, with convert ending at 42.5 us (40
   counts in the 12 us after 30.5 us at 1.12 pC; the unit test of the deck's own timing at
   0.88, 1.0 and 1.12 pC passed) and powerup at 33 us (12.8 us at 4 uA). It stays on
   signoff/pending (measurement_counts_4u).

   Fingers. Each drawn finger is one transistor of the extracted netlist, and the core held
   134 of them: the OTA's pMOS mirror alone had 84 fingers of 6 um (XM7 ng = 64). The
   mirror's unit finger was made 24 um (XM8 one finger, XM5 four, XM7 sixteen), the input
   pair has four fingers of 22 um each, the nMOS mirror two, the second stage four: 47
   transistors in the extracted core, 254 in the converter instead of 341. The 22 um pair
   fingers put P+ more than 20 um from a well tie (LU.a, four errors); with a tie row
   between the rows of each group too, signoff/hc_core.toml passed again (zero DRC errors,
   LVS match, leakage 7.39 fA at fast_hot and 8.30 fA at slow_cold taken to 55 C, the same
   as before). On the schematic, the OTA's gain-bandwidth on the real bias is 48.6 MHz at
   its worst crossing (signoff/crossed.toml, 48.8 before), and the loop's phase margin at
   slow_cold 117.1 to 118.2 deg (loop bench, extracted). A probe of 8 us at 4 uA alone
   (typical) took the same Newton iterations (31,305 against 31,590) with 2,052 equations
   instead of 2,661; the whole typical convert run gave q05 1.0058 and q4 1.0105 pC, as
   before to four digits.

   The charge floor. On the same probe, 1,826 of the 3,570 time points from 5 to 8 us were
   steps of 10 to 100 ps, in the 10 ns after each clock edge that moves inj: the solver
   followed every edge of the shifters, the injector's gates and the plate drivers with
   steps near 50 ps. ngspice scales the truncation-error bound of each charge by reltol
   times the larger of the charge and chgtol (default 1e-14 C), so the femtocoulomb
   charges of small gates set it. Attempts on the probe (Newton iterations, time points):

   - default: 31,305 and 7,866; reltol 2e-3: 27,843 and 6,162 (not kept);
   - bridge ramps of 4 ns instead of 2: 33,077 and 7,991 (not kept);
   - xtrtol 3 with chgtol 1e-13: 14,623 and 3,236 (not kept: xtrtol 3 stalled before);
   - chgtol 1e-13: 17,817 and 3,766; chgtol 1e-12: 9,367 and 2,204.

   Whole convert runs, side by side on the machine (several runs at once, so only the
   ratios count), at typical: 563 CPU-s at the default, 322 at 1e-13, 190 at 1e-12. The
   charge per count against the default:

   .. list-table::
      :header-rows: 1

      * - corner
        - q05 default / 1e-13 / 1e-12 (pC)
        - q4 default / 1e-13 / 1e-12 (pC)
      * - typical
        - 1.00582 / 1.00579 / 1.00579
        - 1.01050 / 1.01048 / 1.01048
      * - slow_cold
        - 1.0952 / 1.09520 / 1.09519
        - 1.1006 / 1.10059 / 1.10060
      * - fast_hot
        - 0.91659 / 0.916593 / 0.916547
        - 0.92034 / 0.920334 / 0.920291

   Both agree within 0.005 %, far inside each run's printed bound (0.002 to 0.06 %). The
   power bench, whose sequencer is stdcells at transistor level, stalled at 1e-12
   ("timestep too small" at vdda at 0.6 us), and at 1e-13 its run held fewer than the 11
   injections that its measurement needs by 6.2 us; it keeps the default. convert, powerup,
   reset_hold and the trim bench (which runs the convert deck's control block) took chgtol
   1e-13 for the runs below (1e-12 was not tried further, since it stalled the power bench
   and puts the floor at the charge of a whole count), and it was later withdrawn, as runs
   stalled at it (below). With it, convert runs at fast_hot with 0.1 uA (136.5 us), 1 and
   2.25 uA before the step to 4 uA all finished once: q05 0.91607, 0.91722 and 0.9186 pC,
   q4 0.92039, 0.92038 and 0.92036 pC, 333, 264 and 370 CPU-s with four to six runs beside
   them (`signoff sim ... convert --corner fast_hot --at i_low=...`, extracted core).
   powerup at typical gave 1.0101 pC at 9 pF and 1.0096 pC at 65 pF, 166 CPU-s a run.

   All three together, side by side with the deck before them (typical, with one other run
   beside both): 374.8 CPU-s for the 42.5 us run against 588.6 CPU-s for the 37 us run
   with 20 counts at 4 uA, the old fingers and the default chgtol.

   The first whole CI run with these changes (a clean clone on all eight cores, 95.8
   CPU-minutes, 21.7 minutes) lost two runs to "timestep too small": mismatch sample 8 at
   typical at the initial time point, and the trim bench's run of code 16 at slow_cold
   (27 C, 2.25 uA) at 14.06 us. The stalls were of two kinds, each with its own fix.

   - The initial time point. The decks started from power-on with the supplies and
     references charged by .ic and every node inside the converter at 0 V, so the first
     step had to find the whole converter switched on at once. Sample 8 failed there at
     either chgtol, and finished with the core drawn before (each extracted finger draws
     its own mismatch, so the draw changed with the fingers). Larger gmin (1e-11), itl4
     50 and a 1 ns step cap did not help; the first step did, but as a lottery: of tstep
     0.05, 0.1, 0.2, 0.5 and 1 ns (ngspice starts at a tenth of it), slow_cold failed at
     0.05 and 0.1 ns and sample 8 at all but 0.1 and 0.2 ns, and with chgtol 5e-14 the
     slow_cold trim run failed at 1.9 ps. With both supplies rising from 0 V in 100 ns
     (t_on), and the references and Cs charged by .ic as before, both runs passed their
     first 3 us at all five steps, with sum, out and iin at 1.5 V from 0.5 us on, before
     reset is released. convert and reset_hold (and so the trim bench) start that way;
     powerup keeps its own 10 us vdda ramp. A first version also ramped the references
     from 0 V: with their 50 ohm and 100 nF, vcm then rose with a 5 us time constant, and
     in a whole sign-off run every trim run ended with each count at the two-clock ceiling;
     it was not kept.
   - Stalls 2 to 3 ns after a sequencer output moved. A whole sign-off run with tstep
     0.1 ns (build/s11, outside CI) lost three more: convert at slow_cold at the first
     time point (above), the trim bench's final run at fast_hot at 40.158 us and its run
     of code 7 at slow_cold at 15.759 us; each time 7 to 8 ns after a clock edge, so 2 to
     3 ns after the sequencer's outputs moved, where the bridge ramps end and the kit
     buffers and up-shifters switch. The slow_cold trim run stalled there again when
     repeated (deterministic), and finished with the steps capped at 4 ns (127 CPU-s) or
     2 ns (149 CPU-s). The cap had been 5 ns, equal to the sequencer's delay, which the
     solver seldom reached near an edge at the default chgtol and often reaches at 1e-13.
   - A stall at the comparator's flip. With the 4 ns cap and the supply ramp, a whole
     sign-off run (build/s11, outside CI) finished every run, but the convert run at
     fast_hot with 2.25 uA before the step stalled at 15.462 us. Every node saved up to
     15.4623 us showed steps of 4 ns up to the last, of 3.87 ns, which ran into the
     comparator's flip as out reached 2.0175 V (its inner stages moving at 0.3 to 0.4
     V/ns): the stall that xtrtol 3 met in the mismatch samples before. Repeated from that
     run's deck up to 15.6 us: itl4 30 stalled at the same point; chgtol 5e-14, rshunt
     1e15 and a 2 ns cap each went past it. The decks were given a 2 ns cap, which
     keeps every step into an edge or a flip at half the 4 ns that failed, at about 20 %
     more CPU than 4 ns (149 against 127 CPU-s on the slow_cold trim run above, side by
     side).

   chgtol withdrawn. With the 2 ns cap, a set of runs outside CI (convert at the three
   corners and eight mismatch samples of another seed, `signoff sim ... convert --samples 8
   --seed 101`, and the three fast_hot currents above) lost two more before it was stopped:
   convert at fast_hot at 40.161 us and seed-101 sample 1 at 33.863 us ("trouble with node
   vdda"). Of about 95 runs at chgtol 1e-13, six stalled in mid-run, at caps of 5, 4 and
   2 ns, against none at the default in the three green whole CI runs with the old fingers
   and the runs outside them. The
   converter decks went back to the default chgtol with the 5 ns cap, keeping the 40
   counts, the new fingers and the supply ramp (the initial-point failure came at either
   chgtol).

   Outcome. The whole CI run of that version (commit ab76184, a clean clone, at most four
   simulations at once) lost mismatch sample 6 at 35.716 us ("timestep too small",
   "trouble with node vdda") at the default chgtol and the 5 ns cap; every other convert
   and trim run had finished when the run was stopped, with power and powerup still
   running (trim at 27 C picked codes 15, 7 and 25 as before). With
   the old fingers, the same sample finished in each of the three green runs before; each
   extracted finger draws its own mismatch, so the draw changed with the fingers. No fix
   was made, nor a whole run to test one, so this version goes back to the decks,
   the measurement (20 counts at 4 uA) and the drawn core of those green runs, whose
   ngspice runs repeat exactly, and keeps only the limit of four simulations at once in
   .ci/run. Left for later, in this order: the wide fingers (20 % fewer device
   evaluations) with the stall of sample 6 found and mended; 40 counts at 4 uA; a supply
   ramp at the start if the first time point fails again. All three were taken up later
   (the notes below).

Reset held at 4 uA
   `make reset-hold` holds reset for 100 us with 4 uA and 9 pF on iin, then releases it
   (tb/reset_hold.sp, typical, extracted core). Sp held iin at 1.4915 V through the reset,
   8.5 mV below vcm, so nothing went to the substrate. Counted from the moment integrate
   began, with the state taken as reset should leave it (next notes), 51 counts gave
   1.0117 pC each (bound 0.31 %), against 1.0105 pC at 4 uA in the convert run at
   typical. Cs stood 3.9 mV above its integrate level at the release, which it handed to
   the chamber uncounted (35 fC at 9 pF). The first count came 4 clocks after integrate
   began and out peaked at 2.49 V (`make reset-hold`, the decks and core of this version).
   With iin taken at vcm at the start, as before, the figure read 1.0096 pC.

Forty counts at 4 uA
   The measurement takes 40 counts at 4 uA, as the specification's measurement does, and
   convert ends at 42.5 us: 40 counts fit in the 12 us after 30.5 us at 1.12 pC, and the
   unit test of the deck's own timing passes at 0.88, 1.0 and 1.12 pC. The trim bench's
   final run uses the same deck. With the OTA's narrow fingers of the version before and
   5 ns steps, every run finished in one attempt (`signoff sim`, extracted core): convert
   at typical (1.0058 and 1.0105 pC, 47 counts at 4 uA), slow_cold (1.0953 and 1.1008 pC,
   42 counts) and fast_hot (0.9166 and 0.9204 pC, 51 counts), the eight mismatch samples
   at typical (q_step_pct 0.44 to 0.49 %, 46 or 47 counts), the trim bench at the three
   corners (codes 15, 7 and 25, 47 counts in each final run), and convert at fast_hot with
   2.25 uA before the step (0.9186 and 0.9204 pC). The charges equal those of the 20-count
   runs within 0.01 %, as the cut had found. A typical run took 237 CPU-s against 164 CPU-s
   for the 37 us run beside it, 45 % more, which the wide fingers (next note) win back.

Wide fingers of the drawn OTA, and the step cap at the comparator's flip
   The OTA's fingers are as wide as matching allows again (the note on counts at 4 uA and
   fingers above): 47 transistors in the extracted core instead of 134, and both supplies
   rise from 0 V in 100 ns at the start of convert and reset_hold. signoff/hc_core.toml
   passed with no DRC error, an LVS match, and 7.39 fA at fast_hot and 8.30 fA at
   slow_cold taken to 55 C.

   With 5 ns steps, mismatch sample 6 of the convert bench at typical stalled at 35.716 us
   ("timestep too small", trouble with node vdda), as in the whole CI run of ab76184, and
   again at the same point when run with more nodes saved. Nothing digital moved there,
   and vdda stood at 3.2999 V. out was rising through 2.009 V towards the comparator's
   upper trip point (about 2.020 V), 22 ns after the comparator had fallen, when the dip
   after an injection reached 1.984 V, just under its lower trip. Every earlier rise in
   the run came at least 45 ns after a fall. Inside the comparator one node of the
   cross-coupled pair fell almost linearly at 32 mV/ns, so the truncation-error test let
   the steps grow to the cap (0.45 ns up to 5 ns over the last ten steps), and the failed
   5 ns step began with the pair 0.25 V from balance. The 17 earlier upward flips of the
   run reached that point with steps of 0.2 to 2 ns, or took 5 ns steps that began 0.29 V
   or more away. The step ended inside the pair's regeneration, Newton failed there, and
   no shorter retry converged: the stall of the 3.87 ns step above.

   Run again from its deck, sample 6 finished with caps of 4, 2.5 and 2 ns. The converter
   decks (convert, powerup and reset_hold, and the trim bench, which runs convert's control
   block) cap their steps at 2 ns, about half the shortest step on record that failed at a
   flip. Side by side at typical, sample 7 took 187.9 CPU-s at 5 ns, 189.8 at 4 ns and
   213.7 at 2 ns, with the same charge per count to five digits, and the nominal 40-count
   run took 261.2 CPU-s with the narrow fingers at 5 ns and 223.8 with the wide fingers at
   2 ns (q05 1.00573 and 1.00568 pC, q4 1.01054 and 1.0105 pC). With the wide fingers and
   the 2 ns cap the eight samples (q_step_pct 0.46 to 0.49 %), slow_cold, fast_hot, the
   trim bench at the three corners and reset_hold (1.0096 pC with iin taken at vcm at the
   start, as the design notes had it before) all finished. The cap makes such a stall
   unlikely but does not exclude it: at chgtol 1e-13, runs stalled even with 2 ns.

   inj_code, with its 5 ns cap, then stopped at typical with the wide fingers at
   2.6041 us ("timestep too small", node vdda), at the plate step of the code-16 cycle:
   plate_on rising, the bit-4 and base plate drivers switching, on steps of 0.12 to
   0.3 ns, so the cap was not what let the failing step grow. With a 2 ns cap, as in the
   converter decks, it finished in 7.4 against 5.5 CPU-s, with each weight within 0.02 %
   of the figures that the 5 ns run had printed before it stopped (84.407 against 84.393
   units for the base). The cap changes the step history before the plate step rather
   than the step that failed, so this mend is weaker than the one at the comparator's
   flip; the cause inside the plate drivers' switching was not isolated further.

Cf while Cs still settles
   At 0.5 uA, Cf was I over the slope of out - sum in stretches that start 1 us after an
   injection. Cs sits behind Sin, so iin still moves there, and Cf read 2.0407 against
   2.0035 pF at typical, 2.2667 against 2.2025 pF at slow_cold and 1.8276 against
   1.8043 pF at fast_hot (the convert traces above). Each stretch now gives
   Cf = (I + C_node d(iin)/dt) / d(out - sum)/dt, and we take the median. q05 and q4
   moved by 0.01 % at most. The powerup runs, which take Cf from the charge balance at
   4 uA, give 2.003 pF at typical, which agrees. The model bench takes Cf from the same
   function.

The power-up case counted from the release
   powerup measured 4 uA from 6.5 us after integrate began, with both ends corrected by
   the integrator's state, so a charge that Cs dumped at the release was made up before
   the window opened: a synthetic trace with Cs 50 mV short at 65 pF (3.25 pC) read
   1.000 pC. The chamber now draws 4 uA throughout, and the count runs from in_en rising
   to the last injection before t_stop (27.5 us, 12.9 us of integrate, at least 40 counts
   up to 1.12 pC). reset_hold shares the measurement (hyalinecharge/release.py).

   At the start, out and sum are taken at vcm and iin where integrate holds it. The
   chamber holds iin 8.3 mV below vcm through Sp in reset and, on average, 12.3 mV below
   sum through Sin in integrate, and only the difference moves charge when Sin closes.
   Taken at vcm, iin read 0.9969 pC at 65 pF, since the static offset counted as a dump.
   The offset is the mean of iin - sum over the window's second half, and its drift
   between the two quarters of that half goes into the bound. A dump leaves the bound
   above about 0.16 pC at 9 pF and 0.24 pC at 65 pF (tests/test_release.py).

   At typical (`signoff sim ... powerup --corner typical`, extracted core) the runs give
   1.0091 pC at 9 pF and 1.0132 pC at 65 pF, 49 counts each, bounds 0.36 and 0.32 %, with
   iin 4.0 mV above its integrate level at the release (0.26 pC at 65 pF). With 5 ns
   steps the 9 pF run stopped at 24.149 us ("timestep too small", node vdda), where a
   step ran into the comparator's flip as out passed 2.02 V: the stall of the mismatch
   samples in an earlier note. The deck caps its steps at 2 ns, half the 4 ns that failed
   there before, and 65 pF gave 1.01319 pC at 5 ns and 1.01324 pC at 2 ns. A time mark on
   out just below the comparator's threshold also passed at 9 pF, but the solver was back
   at 5 ns steps before the flip, so it was not kept.

Trim runs
   The trim measures code 16, predicts the code and measures it, then the neighbour
   toward the remaining error. The neighbour is now left out where, with each of the two
   measurements 0.25 % off in the worst direction (the unit test's errors), it could not
   come closer to 1 pC than the predicted code. In the runs above slow_cold (code 7 at
   0.99891 pC) and fast_hot (code 25 at 1.00110 pC) took two trim runs instead of three,
   and typical (code 15, whose neighbour is code 16) took two as before. The codes are
   those of the runs before.

Unit tests with an absolute floor
   pytest.approx keeps its default absolute tolerance of 1e-12 when only rel is given,
   so every comparison of a charge or capacitance in farads or coulombs passed anything
   within 1 pF or 1 pC. Those comparisons now set abs=0 or compare in pF and pC; every
   test still passed.

Model and logic
---------------

The real-number model (model/hc_cfc_model.sv) runs the real sequencer and window counter
(rtl/hc_logic.sv) in Verilator, and takes its parameters from block runs that the model
bench makes at the same corner (hyalinecharge/model_bench.py). Figures below are from
`signoff sim` runs of the model bench at each corner, extracted core, with the machine
shared with other simulations.

Injection into a held node reads high
   The model first took its charge per code from tb/inj_code.sp alone, which injects into
   sum held by the OTA in reset, and read 0.31 % (typical), 0.86 % (slow_cold) and 0.15 %
   (fast_hot) above a convert run at 0.5 uA at the same code. One injection at code 16 into
   the integrating node with 65 pF on iin (model/residual.sp) delivers 0.34, 0.92 and
   0.18 % less than into the held node. The single-pole estimate of the plan's budget does
   not describe it: the extracted loop's unity-gain frequency at 65 pF is 44 MHz at
   typical, because Sin hides Cs, so by that estimate the residual would be e^-27. Where
   the charge goes was not isolated. The model bench measures the residual at every corner
   and the model takes it off each injection; the agreement with the transistors at 0.5 uA
   is now -0.03 to -0.06 %.

Charge read from an integrated current
   inj_code first integrated the current through its sense source over the saved points,
   which at the converter decks' 5 ns maximum step read the base 3 % and bit 0 9 % low
   against a 0.1 ns run (104 CPU-s). The current is now integrated on 1 pF by a
   current-controlled source, which the solver keeps within its tolerances: within 0.02 %
   of the 0.1 ns run at 11 CPU-s.

inj_code's operating point
   With the planted trim_gating fault at fast_hot the operating point failed, and ngspice
   fell back on a short transient from 0 V that left vcm's 100 nF at 1.30 V; the base read
   70 units and the run stopped with "timestep too small". The deck now starts at power-on
   with the supplies, references and Cs charged, as the convert deck does, and injects
   from 600 ns on; the charges equal the operating-point runs within 0.01 fC.

Model speed in Verilator
   The first model took 1.9 us a clock at 4 uA, 190 s for a 10 s window. Verilator inlines
   every call of a function with its own zero-initialised locals, and the model ran on a
   strobe of its own before each edge, four evaluations a clock. It now moves once after
   each edge, on a toggle of the clock's edges, with one call site for each function, and
   the crossing search tests its Newton step before the bracket (a root met exactly fell
   back on 20 halvings). 4 uA over 10 s costs 35 to 47 CPU-s.

Idle-clock skipping
   Skipping first jumped over a window's start, whose restart pulse had not yet reached
   the window counter, and over current steps that the model had not yet seen. It now
   also needs no restart pending and no step in the clock, and the harness gives the
   asynchronous reset a falling edge at start, since two-state flops see none at time 0.
   Counts and final state equal those of every-clock stepping at 30 pA, 3 nA, 300 nA,
   1 uA and 4.4 uA over two windows each (tests/test_model.py).

The first window after reset
   Each linearity point used to be the first window after reset. out starts that window
   at vcm, about one count (Cf (vtrip - vcm) = 1.02 pC) below the trip point, so the
   window reads floor(X - 0.02) counts for X counts of charge, while every later window
   reads floor(X) or floor(X) + 1 as the integrator's state at its start falls. At 10 pA
   over 10 s (X = 100.6 at typical) the first window read 100 counts (0.0 %) and later
   ones 101 (+1.0 %) two times in three. Below a million counts a point now runs four
   back-to-back windows and reports the worst of the last three. From a million counts up
   (100 nA and above over 10 s, 10 nA over 100 s) a window costs seconds and one count is
   1e-4 %, so the point is one window after a lead window of at least 1 ms and ten
   counts, taken as both N - 1 and N + 1, which bound the two readings that a later
   window can give. The stretch figure takes its points from 100 nA up from the 10 s
   windows in the same way; 100 s windows there would cost about 8 CPU-minutes a corner.
   The leading window (harness option --lead) also serves the trim's and the agreement's charges
   per count. The model now reads 1.0 % at every corner (10 pA over 10 s, and 1 pA over
   100 s, one count in a hundred); at typical it read 0.64 % before.

Agreement at 4 uA
   The agreement row compares the model with the transistors at 0.5 uA, where the
   residual is calibrated and the model's own dynamics hardly matter (the ramp's lag gives
   0.07 % of the charge). The bench's transistor run is now the convert deck as it stands
   at the trimmed code, 0.5 uA and then 4 uA, measured as the convert bench measures it,
   in place of 26.5 us at 0.5 uA alone. Run to 42.5 us (47 counts at 4 uA), the model
   read -0.036 % (typical), -0.073 % (slow_cold) and -0.025 % (fast_hot) against the
   transistors at 4 uA, and -0.033, -0.065 and -0.020 % at 0.5 uA; that run cost 2.7
   times the old one (437 against 159 CPU-s at typical on a shared machine). It now stops
   at 37 us and takes at least 20 counts at 4 uA (the whole CI note below).

Trim parameters at 27 C
   The model's trim took only the injection charges from runs at 27 C; the residual, GBW,
   offset, leakage and comparator stayed at the corner's temperature, so the trim removed
   drift that the real production trim at 27 C cannot see. Away from typical the bench
   now runs every block deck twice, at the corner's temperature and at 27 C with the
   corner's models, and the trim runs on the second set. The model's codes are 15, 7 and
   25 at typical, slow_cold and fast_hot, the same as the trim bench's on transistors.
   With the slow corner the residual is 1.18 % at 27 C against 0.94 % at -15 C, a
   difference that the model's figures at slow_cold now keep.

Residual against Cs, and the isolate leakage
   The residual was taken at 65 pF and held for every Cs. model/residual.sp now runs at
   9 and 65 pF, and the harness interpolates between the two for its --cs and holds the
   end values beyond them: 0.432 and 0.379 % at typical, 1.091 and 0.940 % at slow_cold,
   0.184 and 0.195 % at fast_hot. In isolate the model kept the integrate-state leakage,
   though Sp then holds iin and its diffusions are off the summing node. tb/leak.sp has a parameter isolate (default
   0, the integrate state that its rows use, with the same figures as before) which opens
   Sin, closes Sp and puts the meter on the summing node itself: 1.46 fA against 2.76 fA
   at typical, 4.58 against 8.30 fA at slow MOS and 55 C. Against the transistors at
   9 pF (`signoff sim signoff/hyalinecharge.toml model --corner typical --at csrc=9p`,
   which runs the model and the convert deck with that Cs; run once, outside CI) the model
   reads -0.037 % at 0.5 uA and -0.139 % at 4 uA, at code 15 as at 65 pF.

The low end at the larger 55 C leakage
   Each corner's model ran with its own leakage, 7.39 fA at fast_hot, while the leakage is
   largest at slow MOS and 55 C (8.30 fA). A bench of its own (model_low, the model bench
   with --low-end) runs the leak deck at the slow and the fast corner taken to 55 C, each
   header built from this run's by the corner table of the specification (MOS and diode
   sections from the process, res, cap and hbt from the corner, its supplies), trims the
   model, and runs the low end (10 pA to 10 nA over 10 s) with the larger of the two
   leakages; from 100 nA up 8 fA moves a count by under 1e-5 %. It needs no transistor
   run, so it costs block runs alone (101 CPU-s at fast_hot on a shared machine), and so
   does its fault. At fast_hot it reads 1.0 %, the same as lin_err_pct, since 8 fA is
   0.08 % of 10 pA.

A circuit fault that moves the model
   The design review ("Review of the model, the logic and the datasheet", M4) proposed an
   off switch's gate returned to vcm instead of 0 V as the fault. In the leak deck every
   node of the summing node's switches sits at vcm, so a channel has no voltage across it
   at any gate voltage: with the gates of Mt1, Sp and S2 on vcm the deck read 7.3911 and
   8.30314 fA (one ngspice run each, not kept, on the extracted core with the fast and
   slow MOS models at 55 C), the same as with them at 0 V to the last digit. A
   slip that does defeat the source shifting is the T-switch's shunt Mt3 returning mid to
   vss instead of vcm: Mt1 then holds 1.5 V at zero gate-source voltage. Drawn that way
   in a copy (tests/faults/tswitch_mid_vss.patch, schematic and layout script, LVS
   matched), the leak deck read 1321.8 fA at fast_hot and 40.8 fA at slow_cold taken to
   55 C (`signoff sim` of the leak bench, extracted). The fault entry holds the model's
   hot-leakage row to it: with the patch model_low reads 14 % at fast_hot (10 pA over
   10 s, 1.32 pA of leakage), and the full model bench there read 14 % for lin_err_pct
   and 133 % for the stretch, while both agreement rows held, since the model and the
   transistors see the same leakage.

What the model leaves out
   The residual is measured at code 16 and interpolated straight between 9 and 65 pF; no
   run checks the straight line in between. The loop's unity-gain frequencies come from
   the loop deck at the bench's Cs alone. The comparator has one delay for each
   direction, which does not vary with out's slope. v_sum_min (-0.6 V, where the
   junctions on the summing node conduct) is a set value, not a simulated one. The
   harness holds one state for a whole run, so it gives the model the leakage of that
   state; a run that changes state midway would keep the first one's.

Noise read on the wrong node
   The first noise deck read the array's right plate against ground and gave 169 uV in
   the recharge state, nearly three times the 60 uV of kT/C on 1.15 pF, because the left
   plates' own kT/C on their parasitic to the substrate rode on it. The charge that a count
   keeps is set by the voltage across the array, so tb/noise.sp now reads the right plate
   against the base's left plate: 67 uV when S1 opens and 87 uV when S2 opens, 126.7 aC a
   count (`make noise`, typical, extracted core).

Reset test that saw only reset values
   The reset test looked at the outputs three times, the last five clocks after the
   release, while the sequencer holds rst_int for 26 clocks, so it saw every output at its
   reset value only. With the sequencer's mode flop isolated left out of reset
   (tests/faults/isolate_no_reset.patch) the RTL view read 0 unknown bits, although in_en
   goes unknown where the hold ends; the gate-level view read 2, through the netlist's
   X pessimism alone. The test (tests/cases/hc_logic_reset_tb.sv) now looks at every
   output bit 1 ns after every clock edge, rising and falling, from rst_n low until
   three windows of 16 clocks or more after the last hold, 589 edges of 39 bits. On the
   way it drives single comparator pulses, a comparator held for 40 clocks (20 injections
   and overload) and isolate for 80 clocks, with a window and a count in isolate and a
   hold at each change. Every unknown bit on every edge counts into unknown_outputs, and a
   clean run that did not pass through each of those states is refused. The logic bench
   on a copy with the fault counts 530 on the RTL view (in_en on every edge from the end
   of the hold) and 6,838 on the gates, and the fault entry isolate_no_reset holds the
   logic_reset row to it; the clean logic counts 0 on both views (`signoff sim` of the
   logic bench into build/work/logic_final).

Comparator edges next to a sampling edge
   The model moves comp only at clock edges, and the logic bench's pulses began 10 ns
   after a rising edge, so no case changed comp next to the edge that samples it. The
   directed cases (tests/cases/hc_logic_edges_tb.sv, in Icarus on the RTL and on the
   gate-level netlist) raise comp 1 ps before and 1 ps after a rising edge and a falling
   edge, for 150 ns each. Each gives exactly one injection and one count, which begins on
   the next rising edge for comp before rising edge p (on p + 1) and one clock later for
   comp after it (on p + 2); both falling-edge cases are sampled on the rising edge after
   them. comp falling 1 ps before or after the edge whose sample takes the repeat
   decision gives one injection or two, two clocks apart. The bench checks the clock of
   the injection exactly, so either synchroniser flop moved to the other clock edge fails
   it (with either flop moved in a copy of the RTL, 5 and 6 checks failed). The cells'
   Verilog models have no setup or hold window, so the gate-level view shows the logic's
   two outcomes of a sample, never a metastable one, which the two-flop synchroniser is
   there to resolve.

A count on a window's last clock
   The logic bench judged windows within one count, so a count dropped on a window's last
   clock was caught only where it pushed a window out of its band. The directed cases now put counts on the last clock of two windows of 8
   clocks (the bench checks that valid follows the count at once) and hold the comparator
   for 40 clocks over windows of 5, which puts a count on the last clock of four of them.
   Each case checks that n_counts over its back-to-back windows adds up exactly to the
   count pulses seen before the last window ended; the model bench makes the same check
   in its six cases with two windows or more. A copy of the window counter that leaves the
   last clock's count out (tests/faults/window_last_clock.patch, used by
   tests/test_logic_edges.py) fails 8 of the 32 directed checks on the RTL and fails on
   the gates too; in the model bench it fails the exact sums of burst_9pf and count_2u,
   and count_2u's first window by 0.09 of a count beyond its one-count band. The logic
   bench's failures now adds up the model bench's 61 checks and the 32 directed checks
   on each view, all passed in the same run.

Logic through the OpenROAD flow
   hc_logic (sequencer and window counter, 124 flops, 1,073 cells) goes through the kit's
   stock flow on a 205 um die at 61.6 % utilisation, timed at the slow and fast corners
   with a 5 % derate (flow/, hyalinecharge/flow_bench.py). In the runs made while building
   it (`signoff sim` of the flow bench, four runs, the same database each time), the worst
   setup slack was 7.81 ns, set by the 10 ns bound on rst_n into the window counter's
   resets, and the worst hold slack 0.125 ns at the fast corner. The router and the final
   antenna check reported no violation, and the kit's KLayout DRC, run once outside CI
   without the density and extra rules, found none. The window counter's flops clear on rst_n
   directly, which is safe only because rst_int stays high for at least 26 clocks after a
   release; the SDC's exception on rst_n rests on that. A run takes 4.7 to 5.8
   CPU-minutes on one core, about 80 % of it in detailed routing (9.5 CPU-minutes in the
   run into build/work/flow, on a machine shared with other simulations).

Flow checks left in the log
   The violations figure counted router DRC errors and antenna nets only; slew,
   capacitance and fanout violations and unconstrained endpoints went to the log unread,
   and so would a port pattern in the SDC that matches nothing. flow/slack.tcl now reads
   the project's SDC rather than the flow's 6_final.sdc, which keeps only what matched,
   and counts the warnings while reading it (a pattern that matches nothing gives
   STA-0366); it also counts OpenSTA's max slew, capacitance and fanout violations
   against the Liberty's limits and every object that check_setup reports (unconstrained
   endpoints, ports without a delay, unclocked flops, loops). All of them add into
   violations, and the bench fails if a count is missing or garbled. OpenROAD 26Q2
   crashes counting fanout violations when no max_fanout is set, so slack.tcl sets the
   Liberty's own default of 8. On the routed database of the run into build/work/flow,
   with isolat for isolate in the SDC, sdc_warnings read 2; without the output delays,
   setup_issues read 78 (39 unconstrained endpoints and 39 outputs without a delay); and
   a max transition of 0.5 ns gave 56 slew violations, where the worst slew is 0.79 ns at
   the slow corner and 0.34 ns at the fast one. With the project's SDC every count is 0.

Wires at typical RC at every corner
   The flow extracts the route once, with OpenRCX and the platform's rcx_patterns.rules,
   a single extraction model whose wire resistances are the kit's typical sheet
   resistances (Metal1 110, Metal2 to Metal5 88 and TopMetal1 18 mohm/sq); its
   capacitances were not compared with the kit's corners. slack.tcl reads that one SPEF
   at the slow, fast and typical corners, so only the cells change with the corner and
   the wires are timed at typical RC throughout.

Power with the logic at transistor level
   The synthesised logic (hc_logic, 597 cells, 6,870 transistors) costs 30 to 68 CPU-s a
   clock at transistor level, so the old single transient with the sequencer at transistor
   level (12.5 CPU-minutes in the last CI run) would have taken roughly an hour with the
   window counter. Run alone through reset, the logic stopped with "timestep too small"
   where integrate begins, at 2.85 us after 17.5 CPU-minutes (2 ns steps) and at 2.75 us
   after 12.5 (10 ns). The power bench (hyalinecharge/power_bench.py) now records the
   comparator in a run of the analog part with the logic co-simulated, runs the gate-level
   netlist through reset in Icarus on that record, and starts a 6.5-clock transistor-level
   run of the logic from its flops' state there, which must repeat the analog run's
   injections and the gate-level run's window end and n_counts. The total is the analog
   run's vdda and vddd power over count cycles 3 to 11 plus the logic run's over count
   cycles 3 to 5, with a window end every five clocks, more often than any real use. The
   kit buffers that stand in for the logic's pins in the analog run, and the pad-side
   drivers of the logic run, draw from supplies outside the figure. The power of the
   clock driver into the logic's 124 clock pins (p_clock_pin_mw) was first printed apart
   and left out, since the clock comes from outside; the charge of those pins is the
   block's own, so it now counts on vddd, and the bench prints each supply (p_vdda_mw,
   p_vddd_mw). At typical (`signoff sim` of the power bench into build/work/power,
   extracted core): vdda 0.8103 mW, vddd 0.0417 mW (level shifters 0.0001, logic 0.0343,
   clock pins 0.0072), 0.852 mW in all, against 0.845 mW without the clock pins and
   0.821 mW for the old bench with the sequencer alone.

What the power row leaves out
   The logic run simulates the synthesised netlist (597 cells) with one buf_8 on the
   clock pins, not the routed block (1,073 cells), which adds a clock tree of 41 buffers
   and 7 dummy loads, 75 hold buffers (dlygate4sd3), 74 port buffers and 71 repair
   buffers. A transistor run of the routed netlist would cost well over the logic run's
   460 CPU-s, so it is not made. The flow bench prints instead OpenSTA's power of the
   routed block at typical and 10 MHz, with the parasitics of the route and comp toggling
   0.8 times a clock as at 4 uA (`signoff sim` of the flow bench into build/work/flow):
   0.120 mW in all, of which the clock tree 0.0535 mW and the hold, port and repair
   buffers 0.0002 mW together (p_added_mw 0.0537). OpenSTA gives the synthesised netlist
   0.0656 mW, where the transistor run gives 0.0415 mW with the clock pins, 0.63 times as
   much. Scaled alike, the clock tree adds about 0.034 mW, 4 % of the 0.852 mW total, and
   0.054 mW (6 %) as OpenSTA has it, so the row reads 4 to 6 % low, still far from its
   2 mW limit. Nearly all of it is the clock tree's internal power; the flow's CTS
   settings (clusters of 8 on buf_8 and buf_16) were not tuned for power.

Initial state of the transistor-level logic
   With uic and .ic on every net and latch node, the PSP devices kept none of it (no
   injection in 1.16 us). The operating point from nodesets or held .ic values took 2.7
   CPU-minutes in one run and was still in gmin stepping after 9 to 17 CPU-minutes in three
   others. Each latch node is now held by a 10 mS conductance that fades to zero from 5 to
   6 ns after power-on.

Steps into a clock edge
   With steps of up to 10 or 50 ns the logic run stopped with "timestep too small" at the
   start of a clock edge; 2 ns steps passed but cost 20 time points a quiet half clock. A
   source that loads nothing now sets a time point 1 ns before each edge, with steps up to
   10 ns. reltol 1e-2 saved a third of the time points and stalled at 0.825 us; not kept.

Replayed comparator
   A PWL copy of every recorded point cost about 70 time points an edge. Each edge is now one
   ramp between its 10 % and 90 % crossings.

Datasheet runs
--------------

Runs made for the datasheet's requirements, power-up and characterisation. Figures are
from `signoff sim` on the schematic with the extracted core and the sequencer
co-simulated, one run at a time in each command and at most two commands at once, on a
day when the machine was shared with other simulations. CPU times are from `time -v` of
each command.

The reference on a chip
   The reference_step row runs convert with 500 ohm and 300 pF on each reference
   (convert_ref bench) and reads vchg - vcm at the moment inj falls. At typical: 2.20 mV
   below 1.000 V at 0.5 uA and 2.76 mV at 4 uA, -0.057 % from 0.5 to 4 uA against the
   +-0.2 % of its row; the charge per count read 1.0036 and 1.0077 pC (0.41 % apart,
   against 0.47 % with 50 ohm and 100 nF). Each count's own dip (1 pC on 300 pF) is most of
   the 2.2 mV and is the same at every rate. With 300 pF, R x C_dec is 150 ns, close to the
   250 ns between counts at 4 uA, so the plates do not yet see the full I R: a larger
   decoupling at 500 ohm moves the figure to the -0.175 % of I R / V_ref, which the row's
   limit just covers (-0.179 % with 2 nF, below). The run took 457 CPU-s (7.6
   CPU-minutes). The row's own bench (reference) now stops at 18 us with the step at
   14 us and prints the probe's figures alone: -0.056 % in 91.5 CPU-s at typical on an
   otherwise idle machine (`signoff sim ... reference --corner typical`). The whole deck
   stays as convert_ref for the make targets.

   The probe trace (probe=1) saves the resistors' and capacitors' currents of the
   references and the supply sources' currents; it changes nothing that the other rows
   simulate (the 65 pF run of `make cs-sweep` repeats the CI figures, below). vchg delivered
   4.38 uA at 4 uA, 0.38 uA above the chamber's current: the left plates' parasitics are
   charged from vcm to vchg at every count and given back to vcm, which took 0.41 uA out of
   the IP.

A large decoupling that does not settle within the run
   The first reference sweep put 100 nF behind 500 ohm and 1 kohm to show the full I R of
   a large decoupling, and read +0.007 % and -0.011 % from 0.5 to 4 uA where I R / V_ref
   gives -0.175 % and -0.35 %. With R x C_dec of 50 and 100 us the decoupling was still
   moving from the start of the run (vchg 1.27 and 1.48 mV low already at 0.5 uA, against
   I R of 0.25 and 0.5 mV) and took only a small part of the step within the 13 us at
   4 uA. The sweep now uses 2 nF (R x C_dec of 1 and 2 us, several counts at 4 uA, and
   settled or nearly so within the run): -0.179 % at 500 ohm, met against the reference
   row's +-0.2 %, and -0.305 % at 1 kohm, missed, where I R / V_ref gives -0.175 and
   -0.35 % (`make reference-sweep`, 879 CPU-s for both). The 100 nF steady state rests
   on the I R argument alone.

Power-up at the corners and in the second order
   powerup at slow_cold with 65 pF read 1.1052 pC (45 counts, bound 0.39 %), at fast_hot
   with 9 pF 0.9195 pC (54 counts, bound 0.31 %). With vddd rising from 0 V at 10 us over
   1 us, after vdda's ramp, typical with 65 pF read 1.0132 pC, the same as with vddd up from
   the start (1.0132 pC in the CI run of fa67b1b); slow_cold with 65 pF and fast_hot with
   9 pF in that order gave the same figures as in the first order within 2e-6 pC. The reset
   hold starts only when the logic's rst_n is released at 12 us, so whatever the switches
   did while vddd was down is undone before integrate begins. One run took 323 to 397
   CPU-s here, against 144 to 162 CPU-s for the typical runs of the CI run of fa67b1b; the
   typical run in the second order took 339 CPU-s, so the machine was about 2.1 times
   slower than on that day, and the three new rows add about 2.6 to 3.2 CPU-minutes each
   at that day's speed.

   `signoff sim ... powerup --corner slow_cold --at csrc=65p` also ran the second-order
   row's t_ddd = 10u at that corner, since `--at` overrides the parameters of each row's
   own combinations rather than replacing them. That is how the second order came to run at
   the two extreme corners; `--at t_ddd=10u` with it runs one case alone. Since both orders
   gave the same figures, CI now runs the second order once, at slow_cold with 65 pF
   (powerup_slow_cold_vddd_late), where vddd is lowest and the up-shifters are slowest,
   and no longer at typical (the whole CI note below).

The flag and the runs at high current
   The architecture (section "Modes and sequences") and the earlier datasheet gave
   overload from about 4.65 uA and a longest run of about 5 injections at 4 uA, from no
   run. The model's sweep (`make overload-sweep`,
   typical, 65 pF) gives a longest run of 3 at 4 uA, 7 at 4.65 uA and 12 at 4.8 uA, and the
   flag from between 4.8 and 4.9 uA. A burst above 5 uA that lasts under 16 decisions
   (3.2 us) can still be flagged, because the comparator stays high until the burst's excess
   has been counted: 6 uA for 3 us and 10 uA for 2 us were flagged, 6 uA for 2 us and 10 uA
   for 1 us were not. The datasheet now states what the model gives.

The kit's gate rating and 3.6 V
   The kit's process specification rates the hv MOS gate at 3.3 V (sections 2.4 and 2.5),
   while the specification runs vdda to 3.6 V, where the up-shifters' latches and the
   drivers put the whole vdda across hv gates. Every corner simulates 3.6 V, but the kit's
   documents give no lifetime there; the datasheet says so beside its ratings.

Leakage at 27 C
   `make leak-typical` (leak bench at typical, extracted core) gave 2.76 fA at 27 C, and
   7.71 fA with the typical process at 55 C (the leakage_slow_hot row's temperature).

Charge against Cs, temperature and supplies
   `make cs-sweep` (convert_ref with 50 ohm and 100 nF and the probe, typical, code 16)
   gave 1.0052, 1.0047 and 1.0057 pC at 0.5 uA and 1.0109, 1.0102 and 1.0104 pC at 4 uA
   with 9, 22 and 65 pF: 0.1 % at most between them, where the architecture's single-pole
   estimate of the injection residual (section "Budgets") gave about 0.7 % (the residual does not follow that estimate,
   see "Injection into a held node reads high"). The 65 pF run repeats the CI run of
   fa67b1b to every printed digit (1.0057 pC, 0.4723 %), so the probe's saved currents
   change nothing. `make drift` (0.5 uA alone, code 15, typical models) gave 0.99426,
   0.99466 and 0.99489 pC at -15, 27 and 55 C, and `make supply` 0.99508 and 0.99433 pC at
   vdda 3.0 and 3.6 V and 0.99466 and 0.99465 pC at vddd 1.08 and 1.32 V. The three make
   targets took 1297, 496 and 666 CPU-s: a full convert run about 430 CPU-s and a 0.5 uA
   run about 165 CPU-s on this day.

Whole CI over its budget after the review's repairs
---------------------------------------------------

The first whole CI run with the model's, the logic's and the datasheet's repairs (commit
0f90b51, .ci/run in a clean clone exactly as CI runs it) failed, and it cost too much:

- The planted fault sequencer_edge stopped the logic bench instead of failing it. The new
  reset test refused a clean run that skipped a state it was meant to pass through, and a
  sequencer that re-injects only on the comparator's rising edge never makes the 24
  injections of the held run, so the bench exited with no figure, which is no catch. A
  skipped state is now a failed check of the logic (failures_reset_rtl and
  failures_reset_gates in logic.failures); the patched logic now reads 22 failures, the
  clean logic 0.
- It took 191.3 CPU-minutes (user 188.9 plus system 2.4) and 52.2 minutes, and a convert
  run at typical alone took 259.5 CPU-s right after it, so CI took 44 times that run
  against 36. The new cases had been costed on a shared machine. The model bench's
  transistor run to 42.5 us took 547 to 677 s a corner, the reference row's whole convert
  run 430 s, and five powerup runs 310 to 353 s each.

Three cuts, none of which drops a row or a corner: the model bench's transistor run stops
at 37 us and takes at least 20 counts at 4 uA (the model rows above); the reference row
runs its own short case to 18 us with the probe's figures alone (-0.056 % against -0.057 %
from the whole deck); and the second supply order runs once, at slow_cold with 65 pF, in
place of a separate typical run, since both orders gave the same figures within 2e-6 pC
at every corner. The next whole run (commit 8ca93df) was green with every configuration
SIGNOFF PASS, in 166.8 CPU-minutes (user 165.0 plus system 1.8) and 45.3 minutes. A
convert run at typical alone right after it took 409.6 CPU-s, and 400 s inside it, so CI
took 24 to 25 times that run. The machine's speed moved by 1.6 times within the hour
between the two convert runs alone (259.5 and 409.6 CPU-s for the same deck and the same
figures); against the faster of the two the second run would be 39 times, so the margin
rests on the machine's speed as much as on the cuts. A third whole run (commit a3c83f3,
which adds only documents, a refactor of the convert measurement that gave the same
figures on five traces of the run before, and two pending rows) was green with the same
figures, in 190.6 CPU-minutes (user 188.4 plus system 2.2) and 52.3 minutes; its convert
run at typical took 383 s, and the same run alone right after it 399.3 CPU-s, so that CI
took 29 times that run.

The whole run of commit 474db2e (documents only since 8ca93df; every figure of the report
equal to the README's) was green with every configuration SIGNOFF PASS, in 169.9
CPU-minutes (user 167.9 plus system 2.0) and 45.7 minutes. Its convert run at typical took
396 s inside it, but the same run alone right after it only 246.8 CPU-s (user 245.0 plus
system 1.8), so CI took 41 times that run, against 36. The next whole run, of commit
e266708 (one README line more; every figure equal to the last digit), took 146.9
CPU-minutes (user 145.4 plus system 1.6) and 39.2 minutes, and the convert run alone right
after it 258.0 CPU-s (user 256.1 plus system 1.9), so 34 times. Over five whole runs CI's
own CPU stayed between 147 and 191 minutes while the convert run alone beside it took 247
to 410 CPU-s, and the ratio read 24 to 44, over 36 in two of the five; it follows the
machine's speed at the time more than anything in the project, so the whole run's time
stays on signoff/pending (ci_cpu_time). Inside the run of 474db2e, with four runs at once,
every convert run took 337 to 404 s, 1.4 to 1.6 times the quiet run; whether fewer runs
at once would cost less CPU in all was not measured.

CPU time of the benches
-----------------------

The last whole CI run (commit e266708, .ci/run in a fresh clone with an empty HOME and
../shared beside it, exactly as CI runs it, at most four simulations at once on the eight
cores of the development machine) was green: crossed, hc_core and hyalinecharge all SIGNOFF
PASS (32 of 32 rows and 6 of 6 faults in hyalinecharge). It took 146.9 CPU-minutes (user
145.4 plus system 1.6, from `time`) and 39.2 minutes; a convert run at typical alone right
after it took 258.0 CPU-s. Each run's time in the table is the span of its run folder
there, with at most four runs sharing the machine, which equals its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - runs
     - CPU time of one run
   * - convert, each corner and mismatch sample
     - 42.5 us, 0.5 uA then 4 uA
     - 11
     - 5.0 to 5.8 min (59.1 min in all)
   * - trim, each corner
     - two runs of 16.6 us at 27 C, then the convert run at the corner
     - 3
     - 8.9 to 9.3 min (27.2 min in all)
   * - model, each corner
     - block decks at the corner and at 27 C (inj_code, loop, leak in two states, comparator,
       core_char, residual at 9 and 65 pF), a convert run of 37 us at the trimmed code,
       the model's trim and sweeps in Verilator
     - 3
     - 6.4 to 6.9 min (20.2 min in all)
   * - model_low, fast_hot
     - the leak deck at ss and ff taken to 55 C, the model's low end at the larger leakage
     - 1
     - 1.1 min
   * - powerup
     - 27.5 us, 10 us ramp, 4 uA throughout: 9 and 65 pF at typical, 65 pF at slow_cold with
       vddd after vdda, 9 pF at fast_hot
     - 4
     - 3.7 to 3.9 min (15.1 min in all)
   * - reference
     - 18 us with 500 ohm and 300 pF on each reference, typical
     - 1
     - 1.9 min
   * - power
     - 6.2 us of the analog part at 4 uA, the logic in Icarus, then 6.5 clocks of the logic
       at transistor level (6,870 transistors)
     - 1
     - 7.3 min
   * - flow
     - the OpenROAD flow of hc_logic on one core, its timing and checks at two corners, and
       OpenSTA's power of the routed block
     - 1
     - 6.3 min
   * - inj_code, each corner
     - one injection cycle for the base and each trim bit, extracted core
     - 3
     - 12 to 14 s each
   * - logic
     - the reset test on every clock edge and the directed cases on the RTL and the
       gate-level netlist, the Verilator bench around the model (build included)
     - 1
     - 21 s
   * - loop, startup, leak
     - AC, 40 us of bias start-up, DC
     - 17
     - under 5 s each
   * - the six faults of signoff/hyalinecharge.toml
     - startup, inj_code at three corners, the logic bench three times, model_low at
       fast_hot with the T-switch fault
     - 6
     - 69 s in all (wall, runs side by side)
   * - signoff/crossed.toml, every bench at 13 corners
     - AC, DC and short transients, loop and sw_settle on the extracted core
     - 78
     - 42 s in all (wall, four at once)
   * - signoff/hc_core.toml
     - DRC, LVS, extraction, leak, the layout fault
     - 1
     - under 1 minute in all

The convert transient still misses the plan's 3 minute target (5.0 to 5.8 minutes a run
in the last CI run, 5.1 at typical, with 4.3 alone right after it; 5.6 to 6.7 in the run of
474db2e and 4.9 to 6.7 in that of 8ca93df; 3.0 to 3.5 minutes in the
run of fa67b1b, for 42.5 us with 40 counts at 4 uA; 3.0 to 4.1 for the
37 us run of bf54c94, 2.8 to 4.5 in the run of 66aa501 and 4.6 to 8.2 in the one before, on
a slower day of the machine). Each PSP evaluation costs about 10 us here, so the converter's
250 transistors cost about 4 ms an iteration, and an injection costs far more than the
ramps between them: the 4 uA part takes about 28 CPU-s a microsecond against 3 at 0.5 uA. Attempts, in order: KLU (15 % faster with 0.5 ns steps,
slower with larger ones, not kept); a 10 ns step cap (2.1 times faster, kept, later 5 ns
for robustness); removing the clock buffer (1.8 times faster, kept); trapezoidal
integration (25 % faster than gear, kept, later dropped for the stalls at gate edges);
looser reltol (no gain); a digital clock into the co-simulated sequencer with 2 ns bridge
ramps (1.8 times faster, kept, once the boundary no longer stalled); xtrtol 3 (a further
1.4 times, dropped for the comparator stalls) and xtrtol 2 (kept); 10 and 20 ns step caps
(no gain); no kit buffers on static pins (14 %, kept); the 4 uA part cut from 13 to 7.5 us
(about 35 %, kept, and later taken back for the 40 counts that the specification's
measurement takes, 45 % more); the OTA's wide fingers (14 % less with the 2 ns step cap
that they needed, kept). Measured on one thread with the machine otherwise idle, a typical
run took 516.7 s before the digital clock and 254 s after it with xtrtol 3 (schematic
core).
