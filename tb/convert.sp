hyalinecharge convert: 0.5 uA, then a step to 4 uA, sequencer co-simulated
.include ../cells/hc_core.spice
.include ../cells/hc_cfc.spice

.param code=16
.param i_low=0.5u i_high=4u t_step=29.5u t_stop=42.5u
* 0.5 uA holds ten counts after the 24-clock reset at cap wcs, and the 4 uA window (1 us
* after the step to t_stop) the 40 that the measurement takes up to 1.12 pC, the top of
* count_every_corner.
.param csrc=65p
.param t_release=1u t_on=100n
* Each reference's source resistance and decoupling: the board's 50 ohm and 100 nF, or an
* on-chip reference (convert_ref). probe=1 also writes the references' pin currents, the
* supply currents and the reference levels to convert_probe.dat.
.param r_ref=50
.param c_ref=100n
.param probe=0
.csparam t_stop={t_stop}
.csparam probe={probe}

* supplies and references
Vdda vdda_s 0 pwl(0 0 {t_on} {vdd})
Rdda vdda_s vdda 0.2
Cdda vdda 0 100n
Vddd vddd_s 0 pwl(0 0 {t_on} {vddd})
Rddd vddd_s vddd 0.2
Cddd vddd 0 100n
Vvcm vcm_s 0 1.5
Rvcm vcm_s vcm {r_ref}
Cvcm vcm 0 {c_ref}
Vvchg vchg_s 0 2.5
Rvchg vchg_s vchg {r_ref}
Cvchg vchg 0 {c_ref}
Vvth vth_s 0 2.0
Rvth vth_s vth {r_ref}
Cvth vth 0 {c_ref}

* chamber: current out of iin with its own capacitance
Iin iin 0 pwl(0 {i_low} {t_step} {i_low} {t_step + 10n} {i_high})
Csrc iin 0 {csrc}

* The clock is an input of the logic alone, so it stays digital up to the sequencer and
* gives the analog solver no edges to follow. Its first rising edge is at 51.1 ns, where
* an analog clock edge at 50 ns reached the sequencer through a bridge.
Vclk_ctl clk_ctl 0 0
aclk clk_ctl d_clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=356.04)

* Reset and isolate pins, each through a pad-side resistance. They reach the sequencer
* alone, so they enter it through the bridge with no kit buffer of their own.
Vrst rst_s 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vddd})
Rrst rst_s rst_n 1k
Viso iso_s 0 0
Riso iso_s isolate 1k

* Trim pins, static, straight from their sources. A kit buffer on each pin drove nothing
* that moves and cost 28 transistors in every Newton iteration, about 14 % of a convert
* run's CPU time (design notes).
Vt0 trim0 0 {vddd * (code - 2 * floor(code / 2))}
Vt1 trim1 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
Vt2 trim2 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
Vt3 trim3 0 {vddd * (floor(code / 8) - 2 * floor(code / 16))}
Vt4 trim4 0 {vddd * (floor(code / 16) - 2 * floor(code / 32))}

* Sequencer, co-simulated in Icarus. Its outputs leave 5 ns after the clock edge, longer
* than the longest step. ngspice runs Icarus only up to accepted time points, and an
* output that lies further back than the delay makes it cut the accepted step short,
* which can take the solver back behind Icarus ("time reversal").
aadc [rst_n isolate comp_l] [d_rst_n d_isolate d_comp] adc_in
.model adc_in adc_bridge(in_low={vddd / 2} in_high={vddd / 2})
aseq [d_clk d_rst_n d_isolate d_comp] [d_rst d_in_en d_inj d_count d_overload d_restart] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hc_sequencer.vvp"] delay=5n

* Bridges ramp over 2 ns into the kit buffers, and each bridge event also sets a time point
* 0.7 ns into the ramp, below the buffers' threshold, where the solver restarts with short
* steps. A 100 ps ramp fitted whole into the first step after the event (up to 0.5 ns), and
* without the mark the next step (up to 1 ns) took a buffer's edge and the up-shifter's latch
* flip. Where Newton failed in such a step, no shorter retry converged ("timestep too small").
amid_rst d_rst d_rst_m mid
amid_en d_in_en d_in_en_m mid
amid_inj d_inj d_inj_m mid
.model mid d_buffer(rise_delay=0.7n fall_delay=0.7n)
amark [d_rst_m d_in_en_m d_inj_m] [mark_rst mark_en mark_inj] mark
.model mark dac_bridge(out_low=0 out_high=1 t_rise=1.3n t_fall=1.3n)
aout [d_rst d_in_en d_inj d_count d_overload d_restart] [rst_q en_q inj_q count overload restart] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=2n t_fall=2n)
Xbr rst rst_q vddd 0 sg13g2_buf_1
Xben in_en en_q vddd 0 sg13g2_buf_1
Xbinj inj inj_q vddd 0 sg13g2_buf_1
Xbcmp comp_l comp vddd 0 sg13g2_buf_1

* The co-simulated sequencer has no outputs at a DC operating point, which leaves the summing
* node floating there, so the run starts at power-on instead: references and the chamber's
* capacitance charged, every node inside the converter at 0 V, and both supplies rising
* from 0 V in t_on. Stepped on at once, the supplies met a converter still at 0 V, and the
* first time point failed in some runs and not in others as the first step changed
* (design notes).
.ic v(vcm)=1.5 v(vchg)=2.5 v(vth)=2.0 v(iin)=1.5

* converter
Xdut iin vcm vchg vth inj rst in_en trim0 trim1 trim2 trim3 trim4 comp vdda vddd 0 hc_cfc

.control
set num_threads=1
* With XSPICE devices in the circuit ngspice cuts trtol from 7 to 1 for every device, which
* doubles the time points of each injection. At 3, 2 of 8 mismatch samples stalled where the
* comparator flips ("timestep too small"), and a third did with another supply resistance.
* At 2 all three finished, at about the cost of 3.
set xtrtol=2
* Gear, since the PSP gate-resistance node of each hv device is far stiffer than any step,
* and trapezoidal integration leaves an undamped error there after a fast gate edge. It
* stalled ("timestep too small") where the kit buffers switch the up-shifters.
* The default chgtol (1e-14). At 1e-13 a convert run took 43 % less CPU with the same
* charge per count, but runs stalled ("timestep too small") at edges and at the
* comparator's flip, with any step cap from 5 to 2 ns (design notes).
option method=gear
* Steps of 2 ns at most. The comparator's inner nodes move almost linearly up to its flip,
* so the truncation-error test gives no warning, and a step that ran deep into the flip
* failed Newton with no shorter retry converging: a mismatch sample stalled on a 5 ns step
* that began 0.25 V before the cross-coupled pair balanced, another run on one of 3.87 ns
* (design notes).
save v(inj_q) v(count) v(overload) v(comp) v(iin) v(xdut.out) v(xdut.xcore.sum)
if $&probe > 0
  save v(vchg) v(vcm) @rvchg[i] @cvchg[i] @rvcm[i] @cvcm[i] i(vdda) i(vddd)
end
tran 1n $&t_stop 0 2n uic
wrdata convert.dat v(inj_q) v(xdut.out) v(xdut.xcore.sum) v(comp) v(iin) v(overload)
if $&probe > 0
  let i_vchg = @rvchg[i] - @cvchg[i]
  let i_vcm = @rvcm[i] - @cvcm[i]
  wrdata convert_probe.dat v(inj_q) v(vchg) v(vcm) i_vchg i_vcm i(vdda) i(vddd)
end
.endc
.end
