hyalinecharge powerup: 10 us vdda ramp with Cs at 0 V and 4 uA, then counts after reset
.include ../cells/hc_core.spice
.include ../cells/hc_cfc.spice

.param code=16
.param i_in=4u
.param csrc=65p
* Integrate begins about 14.6 us in, after the 24-clock hold. The 12.9 us from there to t_stop
* hold the 40 counts that the measurement takes at 1.12 pC, the top of powerup_count.
.param t_release=12u t_ramp=10u t_stop=27.5u
* vddd is up from the start, or with t_ddd > 0 it rises from 0 V over 1 us from t_ddd on
.param t_ddd=0
.csparam t_stop={t_stop}

* supplies and references
Vdda vdda_s 0 pwl(0 0 {t_ramp} {vdd})
Rdda vdda_s vdda 0.2
Cdda vdda 0 100n
.if (t_ddd > 0)
Vddd vddd_s 0 pwl(0 0 {t_ddd} 0 {t_ddd + 1u} {vddd})
.else
Vddd vddd_s 0 {vddd}
.endif
Rddd vddd_s vddd 0.2
Cddd vddd 0 100n
Vvcm vcm_s 0 1.5
Rvcm vcm_s vcm 50
Cvcm vcm 0 100n
Vvchg vchg_s 0 2.5
Rvchg vchg_s vchg 50
Cvchg vchg 0 100n
Vvth vth_s 0 2.0
Rvth vth_s vth 50
Cvth vth 0 100n

* chamber: 4 uA out of iin from the start, through the ramp, the reset and the counts
Iin iin 0 {i_in}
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

* vdda and Cs start at 0 V, the references are up, and so is vddd unless it comes later
.if (t_ddd > 0)
.ic v(vdda)=0 v(vddd)=0 v(vcm)=1.5 v(vchg)=2.5 v(vth)=2.0 v(iin)=0
.else
.ic v(vdda)=0 v(vddd)={vddd} v(vcm)=1.5 v(vchg)=2.5 v(vth)=2.0 v(iin)=0
.endif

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
option method=gear
save v(inj_q) v(en_q) v(iin) v(xdut.out) v(xdut.xcore.sum)
* Steps of at most 2 ns. With 5 ns the 9 pF run stalled at 24.149 us ("timestep too small",
* node vdda), where a 5 ns step ran into the comparator's latch flip as out passed 2.02 V.
tran 1n $&t_stop 0 2n uic
wrdata powerup.dat v(inj_q) v(xdut.out) v(xdut.xcore.sum) v(iin) v(en_q)
.endc
.end
