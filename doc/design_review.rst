Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at
the worst corner. The table keeps each fault that held, how the design answers it, and the
test or run that covers it. A second reading of the plan, again without simulation, added
R1 to R3. The converter as first landed (schematic, three locked corners) was then read
the same way, from its netlists, benches and waveforms and from short benches at crossed
corners, which added L1 to L8. A reading of the converter with its core drawn and
extracted, from a whole CI run and held-out convert runs, added L9 to L12. The planned
isolated p-well of the summing-node switches (I1 to I3) and the work beyond the
specification (B1 to B5) were reviewed before they were built; their rows say so, and each
is covered when its part is built. A reading of the model, the logic and the datasheet, from a whole
CI run with every row met, added M1 to M6, G1 to G5 and D1 to D8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - Reset opened Sin and left Cs floating. At power-up Cs sits at 0 V, so releasing
       reset dumped about 100 pC into the summing node and the OTA railed.
     - serious
     - The precharge switch Sp holds iin at vcm in reset and isolate. Sin and Sp switch
       break-before-make (hc_drive). Sp settles 65 pF to 0.1 % within the 24-clock hold at
       every corner and crossing (L2).
     - The powerup bench: a 10 us vdda ramp with Cs at 0 V, 9 pF and 65 pF, and 4 uA, then
       counts after reset, held to 0.88 to 1.12 pC (row powerup_count, typical). The
       reset_hold bench (`make reset-hold`, outside CI): reset held 100 us at 4 uA with
       9 pF, then released. The reset-mode phase margin is printed by the loop bench
       (pm_reset_deg).
   * - DR2
     - The repeat decision read a comparator sample taken before the injection, giving two
       injections per crossing at low current, or a three-clock spacing at full scale.
     - serious
     - The first synchroniser flop runs on the rising edge and the second on the falling
       edge. The decision two clocks after an injection began uses the sample from the end
       of the inject phase.
     - tests/cases/hc_sequencer_tb.sv (a short comparator pulse gives one injection, a held
       comparator gives one every two clocks), and the same two cases on hc_logic in the
       logic bench (tests/cases/hc_logic_bench_tb.sv, row logic_bench), where the planted
       rising-edge fault (tests/faults/sequencer_edge.patch) is caught. The convert bench
       prints double_05 and min_gap4_clocks, held by rows at every corner.
   * - DR3
     - Matched endpoints on out alone often did not exist, and where they did the residual
       on sum and Cs still differed, so the charge per count was off by up to 1 %.
     - serious
     - Each endpoint is corrected by the integrator's state (hyalinecharge.measure), with a
       printed bound for 10 % on Cf and C_node. There is no figure on too few counts, a bad
       trace or an all-ceiling train.
     - tests/test_measure.py: 0.99, 1.003, 1.013 and 0.904 pC at tau = 119 ns and 169 ns,
       12 counts at 0.5 uA and 44 at 4 uA, and every bad input.
   * - DR4
     - The trim fitted two codes and extrapolated with 3x leverage, and trimmed at 1 uA,
       which left the whole gain-bandwidth error on the 4 uA end.
     - serious
     - Trim at 2.25 uA. Predict the code from code 16, measure it and its neighbour
       toward the error, keep the closer (hyalinecharge.trim).
     - tests/test_trim.py (cap +10 % and -10 %, 0.25 % errors in both orders). The trim
       bench prints trim_err_pct at every corner.
   * - DR5
     - In integrate mode sum has no DC path, so the loop deck's operating point put out at
       a rail.
     - serious
     - The loop deck adds a 1 GH path across Cf and prints no phase margin unless out lies
       between 0.3 V and vdda - 0.3 V at the operating point.
     - The loop bench at all three corners (tb/loop.sp).
   * - DR6
     - With three clocks of latency out peaked at 2.72 V at 4 uA and slow_cold.
     - moderate
     - The latency of DR2 puts the peak near 2.5 V.
     - The convert bench prints out_max_v at every corner.
   * - DR7
     - Above 5 uA out walks to the rail and injections carry up to 2 pC, while overload
       flagged only after 64 injections.
     - serious
     - Overload after 16 decisions in a row taken with the comparator high.
     - tests/cases/hc_sequencer_tb.sv and the logic bench (15 decisions do not set it, 16
       do). In the logic bench a 10 uA, 10 us burst on the real-number model at 9 pF and at
       65 pF raises overload and flags the window that holds it (row logic_bench).
   * - DR8
     - A whole-converter transient of 5 minutes put CI over its CPU budget.
     - serious
     - One transient for both currents, mismatch at typical only, faults on short rows.
     - The CPU time of each bench and of the whole CI is recorded in the design notes. The
       convert transient does not meet the 3 minute target at the corners yet
       (convert_cpu_time on signoff/pending).
   * - DR9
     - At 32 MHz of gain-bandwidth the injection residual carried over between injections
       at 4 uA exceeded its budget.
     - moderate
     - GBW of at least 45 MHz at slow_cold.
     - tb/blocks/ota_ac.sp, and the charge_step row.
   * - R1
     - A start-up bench that times settling against each current's own final value passes
       a bias that never starts, because a dead current is flat too.
     - serious
     - The startup bench prints no figure unless both final currents lie between 6 and
       16 uA and hold still over the last 5 us.
     - tb/startup.sp, and the planted start-up fault (tests/faults/startup_dead.patch).
   * - R2
     - A counting window that spans an isolate period mixes chamber counts with self-test
       counts and reports a valid but wrong current.
     - serious
     - The sequencer gives a restart pulse when integrate or isolate begins, and every mode
       change passes through reset. The window counter must discard its window on it.
     - tests/cases/hc_sequencer_tb.sv checks the pulse. The window counter (rtl/hc_window.sv)
       starts a window on it and discards the window in progress during every reset hold:
       tests/cases/hc_window_tb.sv (restart, isolate and reset cases, run by `make test`),
       and the logic bench's cases with isolate in mid-window and late in a window, on the
       model (row logic_bench).
   * - R3
     - Cf taken from the slope of out at 4 uA reads about three times its value, because
       the settling tails of earlier injections bend the slope.
     - serious
     - Cf comes from the slope of stretches that begin at least 1 us after an injection
       where such stretches exist, and otherwise from the charge balance of each stretch
       between injections, which holds through the tails (L8).
     - tests/test_measure.py (test_cf_from_quiet_stretches_not_from_settling_tails,
       test_cf_at_any_current).
   * - L1
     - Summing-node leakage is largest at slow MOS and 55 C: 8.30 fA at ss, 3.0 V, against
       7.39 fA at fast_hot (schematic), so the row judged at fast_hot alone missed the worst
       case.
     - moderate
     - A row of the project's own, leakage_slow_hot (at most 10 fA at slow_cold taken to
       55 C), in signoff/hc_core.toml and signoff/hyalinecharge.toml.
     - The leak bench on the extracted core in both configurations.
   * - L2
     - Sp settled 65 pF in 1.80 us at ss, 55 C, 3.0 V, longer than the 16-clock reset
       hold, so Sin closed with iin 2.45 mV short of vcm (about 0.16 pC into the first
       count).
     - moderate
     - The hold went to 24 clocks, which adds no diffusion on iin. sizing/hc_sw.py checks
       the hold at that crossing.
     - tb/sw_settle.sp prints the margin against the hold, row sp_settles_in_hold of
       signoff/crossed.toml at every crossing, on the extracted core; tests/cases/hc_sequencer_tb.sv checks the
       clock on which reset ends.
   * - L3
     - With the real bias the OTA's GBW was 40.7 MHz at slow_cold and 39.0 MHz there at
       55 C, against 45 MHz (DR9).
     - moderate
     - Cc from 0.9 to 0.76 pF, with the mirror, second stage and input pair lengths changed
       to keep the unity-gain phase margin, at the same current.
     - Row ota_gbw_real_bias (with ota_pm1_real_bias and ota_a0_real_bias) of
       signoff/crossed.toml at every corner and crossing; charge_step at slow_cold.
   * - L4
     - The leak bench printed a figure from a failed operating point.
     - serious
     - The bench fails when no operating point converges (a 1 ns transient fallback cannot
       settle anything) and prints no figure unless sum lies within 1 mV of 1.5 V. Its
       ground is vcm, so that the operating point converges at an abstol of 1e-20 A.
     - tb/leak.sp, in both configurations.
   * - L5
     - One injection per crossing (double_05) was printed but judged by no row.
     - moderate
     - Rows single_injection_05u (at most 0) and repeat_gap_4u (at least 2 clocks) in
       signoff/hyalinecharge.toml.
     - The convert bench at every corner.
   * - L6
     - A convert run at fast_hot with 65 pF stopped with "timestep too small" at node inj,
       and the trim bench needed a second attempt in 3 of 4 fast_hot runs.
     - serious
     - See the design notes (digital-to-analog boundary). The trim bench has no second
       attempt. chgtol 1e-13, tried for L7, brought stalls back at edges and at the
       comparator's flip with any step cap from 5 to 2 ns, and was not kept (design
       notes).
     - Convert runs at fast_hot at other currents (design notes); the trim bench at every
       corner.
   * - L7
     - The whole CI was near 170 CPU-minutes, which a 2-core machine cannot finish in
       120 minutes once the extracted core, the model and the flow are added.
     - serious
     - A digital clock up to the co-simulated sequencer and a calmer boundary; no kit
       buffers on static pins; the power bench at the default reltol; the OTA drawn with
       wide fingers (47 transistors in the extracted core instead of 134), with the
       converter decks' steps capped at 2 ns, which mended the stall of a mismatch sample
       at the comparator's flip; the trim's neighbour run only where it could win; at most
       four simulations at once in CI (design notes). Tried and not kept: chgtol 1e-13
       (43 % less CPU, but runs stalled). .ci/run prints its own CPU time.
     - The CPU time of each bench and of a whole CI run, in the design notes: the last
       clean-clone run as CI runs it (commit fa67b1b, four simulations at once, with 40
       counts at 4 uA, the model, the logic bench and the flow) took 80.9 CPU-minutes and
       22 minutes. Held to two cores, earlier versions took 121 and 178 CPU-minutes as the
       machine's speed changed.
   * - L8
     - The 4 uA window ended at the trace's last point, so its truncation check could not
       fire, and a low current above about 0.9 uA gave no figure for want of a quiet
       stretch for Cf.
     - moderate
     - The window ends at the deck's t_stop, and Cf comes from the charge balance between
       injections where no quiet stretch exists. The decks' tran takes t_stop from its
       parameter.
     - tests/test_measure.py (test_trace_that_stops_before_t_stop,
       test_charge_with_low_current_above_one_microampere at 0.1, 1.2 and 2.25 uA,
       test_cf_at_any_current up to 4 uA).
   * - L9
     - The specification's measurement takes the mean interval over at least 40 counts at
       4 uA, and the convert, powerup and trim runs take 20 (22 at slow_cold).
     - serious
     - 40 counts at 4 uA in every bench that measures there: convert ends at 42.5 us, the
       trim bench's final run uses that deck, and powerup counts at least 40 from the end
       of the reset hold. The converter decks cap their steps at 2 ns, where a 5 ns step
       into the comparator's flip stalled a mismatch sample and the 9 pF powerup run.
     - The convert and trim runs of a whole CI run, each with at least 40 counts at 4 uA;
       the unit tests of the convert and powerup decks' own timing at 0.88, 1.0 and
       1.12 pC.
   * - L10
     - powerup_count measures 4 uA from 6.5 us after integrate begins, so charge that Cs
       dumped at release would be taken up before the window: 3.25 pC from a 50 mV
       shortfall at 65 pF would still read about 1.009 pC.
     - serious
     - The chamber draws 4 uA throughout, and powerup counts from in_en rising to the last
       injection before t_stop, against the source's charge and the state change of Cf
       and Cs from that moment. At the start out and sum are taken at vcm and iin where
       integrate holds it (its mean offset from sum over the window's second half), so
       what Cs holds apart from that at the release moves the figure. reset_hold shares
       the measurement (hyalinecharge/release.py).
     - powerup_count at 9 and 65 pF; tests/test_release.py, where a trace with charge
       dumped at the release (20 and 50 mV at 65 pF, 50 mV at 9 pF) departs from its
       known charge by more than the printed bound.
   * - L11
     - Cf from a quiet stretch at 0.5 uA leaves out C_node d(iin)/dt while iin still moves
       1 us after an injection, and cf_pf reads 1.3 to 2.9 % high; q05 and q4 move by at
       most 0.02 %.
     - minor
     - Each quiet stretch gives Cf = (I + C_node d(iin)/dt) / d(out - sum)/dt.
     - tests/test_measure.py (test_cf_while_the_source_still_settles, with iin still
       moving by 3 to 6 % of I in the stretch, which the old measurement failed); cf_pf of
       the convert runs (2.0035 pF at typical).
   * - L12
     - signoff/crossed.toml lists hc_ota, hc_sw and hc_cref as schematics, and its loop
       and sw_settle decks include hc_core, which has no estimated wire loads since it was
       drawn, so those crossed rows simulate a bare schematic.
     - minor
     - signoff/crossed.toml gives hc_core its layout, so the loop deck runs the extracted
       core. The sw_settle deck now drives the extracted core in its reset hold (the OTA
       a follower of vcm through the T-switch, biased by hc_bias and loaded by the
       comparator) instead of hc_sw alone with an ideal summing node. The block benches of
       the OTA, the switches and the array keep their schematics, without wire loads.
     - loop and sw_settle at the 13 corners of signoff/crossed.toml (extracted core).
   * - I1
     - The kit's Magic extraction, which LVS uses, gives no isolbox device, so an isolbox
       instance in hc_sw's schematic would fail hc_core's LVS.
     - serious
     - For the isolated p-well, when it is built: the moved switches' bulk on vcm in the
       schematic and no isolbox instance; the ring's tie held by a pending row with a
       tool reason and the layout script's own assertion.
     - Not built: the switches sit in the substrate today (later work beyond the
       specification, listed on signoff/pending as isolated_well).
   * - I2
     - With the isolated well's ring on vdda, vcm present before vdda forward-biases the
       tub and drew 6.5 mA from vcm in the kit's isolbox model.
     - serious
     - Ring and nBuLay tied to vcm, so the tub has zero bias in every supply order.
     - Not built (isolated_well on signoff/pending); the power-up bench with vcm before
       vdda comes with it.
   * - I3
     - In the isolated well an overload burst pulls sum toward the well's clamp at vcm -
       0.6 V within 1 to 2.5 us, so an unflagged burst loses charge sooner than in the
       substrate.
     - minor
     - State the clamp in the datasheet; the model clamps sum there.
     - Not built (isolated_well). The model clamps sum at the substrate junction today,
       and its overload case is in the logic bench.
   * - B1
     - The input pin's ESD diodes in wells at vcm see the OTA's offset, and the kit's rated
       diodes leak 25 fA a millivolt at 55 C, so two channels' offsets add error to the
       subtraction.
     - serious
     - Guard buffer with a trimmed or auto-zeroed offset, a leakage case at the node's
       offset, and the model carrying each channel's offset.
     - Not built: the pin protection and the second channel are later work beyond the
       specification (input_pin and second_channel on signoff/pending).
   * - B2
     - A 2 kV discharge into iin would put 12 V on the switches' drains and gates with no
       series resistance before Sin and Sp.
     - serious
     - A series rppd after the primary diodes, small secondary diodes, a guard line; no
       rating that the kit does not give.
     - Not built (input_pin on signoff/pending).
   * - B3
     - The stock analog pad on vcm conducts into vdda when vcm comes up first, and vcm
       sags to 0.96 V.
     - serious
     - Nothing on vcm's pin conducts at 1.5 V with vdda at 0, or a stated supply order.
     - Not built (input_pin on signoff/pending). The datasheet states that vcm, vchg and
       vth come from outside with no pad.
   * - B4
     - Drawing every block with its schematic's fingers adds at least 72 extracted
       transistors and about 33 CPU-minutes, which CI cannot take.
     - serious
     - Few wide fingers; count the devices and budget the CPU time before drawing.
     - Not built: only hc_core is drawn (every_block_drawn on signoff/pending). The CPU
       time of each bench is recorded in the design notes.
   * - B5
     - The plate lines between hc_injector and hc_core lie in hc_cfc, which no leaf draws,
       so they would be left undrawn and unextracted.
     - minor
     - Estimated wire loads stay on the nets between blocks until hc_cfc is drawn.
     - Open: hc_cfc carries estimated loads on out and the shifted inj today, and none on
       the plate lines; they come with every_block_drawn on signoff/pending.
   * - G1
     - The reset test looked at the outputs three times, the last five clocks after
       release, while the internal reset holds 26 clocks, so no output was seen away from
       its reset value. The isolate flop taken out of reset passed on the RTL.
     - serious
     - The test checks all 39 output bits 1 ns after every rising and falling edge from
       rst_n low until three windows after the last hold, through single comparator
       pulses, a held run of 40 clocks (re-injection and overload) and an isolate toggle,
       and counts every X or Z. It refuses a run that starts with no unknown output or
       skips one of those states.
     - The planted fault isolate_no_reset (the isolate flop out of reset), which the
       logic_reset row catches on both views (530 unknown bit-edges on the RTL, 6,838 on
       the gates); tests/test_logic_reset.py.
   * - G2
     - The power row left out the clock pins' charge and ran the synthesised netlist
       rather than the routed one with its clock tree and hold buffers.
     - minor
     - The clock pins are added to p_total_mw, and the bench prints the power of each
       supply. The routed block's clock tree and hold buffers stay out of the transistor
       run, and the bench says so. The flow bench prints their share by OpenSTA at
       typical (0.054 mW, about 0.034 mW scaled to the transistor run), so the row reads
       4 to 6 % low and still meets 2 mW by a wide margin.
     - The power bench; the flow bench's p_added_mw; tests/test_power_bench.py.
   * - G3
     - No bench put a comparator edge next to a sampling edge.
     - minor
     - Directed cases in Icarus on the RTL and the gates with the comparator rising 1 ps
       before and after a rising and a falling edge, and falling 1 ps around the sample
       that decides a repeat, each expecting exactly one injection and one count on the
       expected clock. The cell models have no setup or hold window, so the gate view
       shows either sampling outcome, never metastability.
     - logic.failures (failures_edges_rtl and failures_edges_gates);
       tests/test_logic_edges.py, where moving either synchroniser flop to the other edge
       fails 5 or 6 checks.
   * - G4
     - The signed-off logic bench checked windows within one count, so a count dropped on
       a window's last clock could pass.
     - minor
     - The directed cases put counts on the last clock of a window, and every case with
       two or more windows, in the directed bench and in the bench around the model, checks
       that n_counts summed over back-to-back windows equals the count pulses exactly.
     - A planted last-clock slip (tests/faults/window_last_clock.patch, used by
       tests/test_logic_edges.py) fails 8 of 32 directed checks and 3 of 61 checks of the
       bench around the model.
   * - G5
     - The flow's violation figure held router DRC and antennas only, so slew,
       capacitance and fanout violations and an SDC pattern that matches nothing went
       unread.
     - minor
     - flow/slack.tcl reads the project's SDC, and the warnings while reading it, the
       slew, capacitance and fanout violations and every object that check_setup reports
       (unconstrained endpoints among them) add into flow.violations. The wires are timed
       from one OpenRCX extraction with the platform's rules, read at both corners.
     - The flow bench; tests/test_flow.py with missing and garbled reports.
   * - M1
     - Each linearity point was the first window after reset, which misses about one
       count because out starts at vcm: 10 pA over 10 s read 0.0 % while later windows
       read +1.0 % two times in three.
     - serious
     - Points under a million counts run four back-to-back windows and report the worst
       of the last three. From a million counts up a point is one window after a leading
       window, read as both N - 1 and N + 1 (1e-4 % at most). The trim's and the
       agreement's charges also come from a window after a leading one.
     - tests/test_model.py (the first window reads 0 % and the point reports +1 %); the
       model bench at three corners (1.0 % at each).
   * - M2
     - The agreement row at 0.5 uA barely exercises the model's own physics: a GBW ten
       times wrong moved it by 0.6 %, inside +-2 %, while at 4 uA it would be off by about
       5 %.
     - serious
     - The locked row stays. The model bench's transistor run is the convert deck (0.5 uA
       then 4 uA to 37 us, at least 20 counts at 4 uA with the state correction at both
       ends) at the trimmed code, and the row
       model_agreement_4u holds the model's charge per count at 4 uA within +-2 % of it at
       every corner.
     - The model bench at three corners.
   * - M3
     - The model's trim took only the injection charges from 27 C runs, so it trimmed away
       a drift of the residual, GBW, offset, leakage and comparator that the production
       trim at 27 C cannot see.
     - serious
     - Every block deck of the model also runs at 27 C with the corner's models, and the
       model's trim uses only that set (at typical the corner's own runs).
     - The model bench's trim code at each corner against the transistor trim's (15, 7 and
       25 both).
   * - M4
     - No planted circuit fault moved a row of the model: trim_gating is absorbed by the
       model's trim. The candidate of an off switch's gate on vcm leaks nothing in the
       leak deck, whose switch nodes all sit at vcm (7.3911 and 8.3031 fA, the same as
       with the gates at 0 V).
     - serious
     - The planted fault tswitch_mid_vss returns the T-switch's mid node to vss instead
       of vcm in the schematic and the layout (LVS still matches). trim_gating stays.
     - The fault's row model_linearity_hot_leak (bench model_low at fast_hot) reads 14 %
       against 5 % with it, because the summing node then leaks 1.32 pA (leak deck,
       fast_hot, extracted).
   * - M5
     - The residual was taken at 65 pF and held for every Cs, and in isolate the model kept
       the integrate-state leakage.
     - minor
     - The residual comes from runs at 9 and 65 pF and is interpolated for the model's
       Cs. The isolate leakage comes from tb/leak.sp in its isolate state (parameter
       isolate, default the integrate state as before).
     - The harness's tests; one model bench run at typical with 9 pF outside CI (model
       against transistors -0.037 % at 0.5 uA and -0.139 % at 4 uA).
   * - M6
     - The model ran the low end with the corner's own leakage only, though the leakage is
       largest at slow MOS and 55 C.
     - minor
     - The bench model_low runs the leak deck at ss and ff taken to 55 C and runs the low
       end (10 pA to 10 nA, 10 s windows) again with the larger of the two.
     - The row model_linearity_hot_leak at fast_hot.
   * - D1
     - An integrator has no block to place: only the core is drawn, and there is no
       drawn macro with pins, abstract or LVS.
     - serious
     - Every block drawn, then the analog part and the logic as one drawn macro with its
       pins, an abstract and LVS, in that order.
     - Not built: later work beyond the specification (every_block_drawn on
       signoff/pending; the macro after it).
   * - D2
     - Nothing stated what the chip around the IP must supply, and every bench fed the
       references through 50 ohm with 100 nF, which no chip holds.
     - serious
     - The datasheet's requirements table for vcm, vchg, vth and the clock: value,
       tolerance and effect, vcm's drift within a window, DC and peak currents (vchg
       sources the chamber's current, vcm carries the parasitics' share in integrate),
       and a source resistance under 500 ohm at any decoupling, or R x C_dec well under a
       clock.
     - The row reference_step (bench reference at typical, 500 ohm with 300 pF on chip,
       -0.056 % against +-0.2 %); `make reference-sweep` with 2 nF (500 ohm met, 1 kohm
       missed, as the bound predicts).
   * - D3
     - The features promised 10 pA to 4 uA and under 10 fA, and only the last section
       said that the IP has no pad and that the kit's analog pad leaks hundreds of pA.
     - serious
     - The pad's leakage and the input connection that the low end needs stand beside
       the claims.
     - The datasheet's features.
   * - D4
     - No operating conditions, ratings or supply sequence, and one power-up run at
       typical with vddd present from the start.
     - serious
     - Tables of operating conditions and absolute maximum ratings from the kit's process
       specification, with the note that the kit rates the hv gate at 3.3 V while vdda
       runs to 3.6 V. Power-up at the extreme corners and with vddd after vdda; the reset
       and the clock that release needs.
     - Rows powerup_slow_cold_vddd_late (65 pF, vddd rising after vdda) and
       powerup_fast_hot (9 pF); the second order at typical and fast_hot and the first at
       slow_cold, run once outside CI, gave the same figures within 2e-6 pC.
   * - D5
     - The overload threshold and the longest run at 4 uA came from no run, and nothing
       described 4 to 5 uA, the recovery, a positive current or a stopped clock.
     - minor
     - A model sweep from 4 to 6 uA with the flag, counts, recovery and bursts, and a
       table of behaviour out of range.
     - `make overload-sweep`; tests/test_overload.py.
   * - D6
     - The charge rows were at 65 pF alone, and no budget added the trim rounding, Cs,
       drift, references and clock against +-2 %.
     - minor
     - The charge per count at 9, 22 and 65 pF, and an error budget.
     - `make cs-sweep` (typical).
   * - D7
     - No drift of the trimmed charge at one process, supply sensitivity, power of each
       supply, leakage at 27 C or offset of iin from vcm.
     - minor
     - Those figures in the datasheet, each with its run.
     - `make drift`, `make supply`, `make leak-typical`, the cs-sweep's probe, and the
       power bench's p_vdda_mw and p_vddd_mw.
   * - D8
     - The leakage row's wording and sign, no met or unmet column, 10 s and 100 s windows
       joined in one curve, the noise per count given two ways, and the logic's DRC said
       to have been run by hand.
     - minor
     - Each corrected: the leakage rows name the integrate state and the sign (the locked
       wording too), the electrical table has a met column, the plot marks the 100 s
       points, the noise reads 126.7 aC in both documents, and the DRC is said to have been
       run once outside CI without the density and extra rules.
     - The datasheet and doc/datasheet.py.
   * - D9
     - Ratings note implied no gate overstress at or below 3.3 V; 1.0 % linearity seemed
       to hold between decade currents.
     - minor
     - Delay-inverter overshoot at every supply stated; between decade currents, one
       count plus trim error.
     - Datasheet; README.
