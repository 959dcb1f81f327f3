hyalinecharge power, analog part: 4 uA, logic co-simulated, comparator recorded for the logic run
.include ../cells/hc_core.spice
.include ../cells/hc_cfc.spice

.param code=16
.param i_in=4u csrc=65p t_release=0.2u t_stop=6.2u
.csparam t_stop={t_stop}

* measured supplies: vdda, and vddd of the analog part (the level shifters)
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.2
Cdda vdda 0 100n
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.2
Cddd vddd 0 100n

* The kit buffers between the bridges and the shifters stand in for the logic's output and
* input stages, which the logic run measures, so they run from a supply outside the figure.
Vbuf vbuf 0 {vddd}

Vvcm vcm_s 0 1.5
Rvcm vcm_s vcm 50
Cvcm vcm 0 100n
Vvchg vchg_s 0 2.5
Rvchg vchg_s vchg 50
Cvchg vchg 0 100n
Vvth vth_s 0 2.0
Rvth vth_s vth 50
Cvth vth 0 100n

Iin iin 0 {i_in}
Csrc iin 0 {csrc}

* clock, reset, isolate and trim pins as in the convert bench; first rising edge at 51.1 ns
Vclk_ctl clk_ctl 0 0
aclk clk_ctl d_clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=356.04)
Vrst rst_s 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vddd})
Rrst rst_s rst_n 1k
Viso iso_s 0 0
Riso iso_s isolate 1k
Vt0 trim0 0 {vddd * (code - 2 * floor(code / 2))}
Vt1 trim1 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
Vt2 trim2 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
Vt3 trim3 0 {vddd * (floor(code / 8) - 2 * floor(code / 16))}
Vt4 trim4 0 {vddd * (floor(code / 16) - 2 * floor(code / 32))}

* Sequencer co-simulated in Icarus, with the convert bench's bridges, marks and delay. The
* window counter behind it has no output into the analog part.
aadc [rst_n isolate comp_l] [d_rst_n d_isolate d_comp] adc_in
.model adc_in adc_bridge(in_low={vddd / 2} in_high={vddd / 2})
aseq [d_clk d_rst_n d_isolate d_comp] [d_rst d_in_en d_inj d_count d_overload d_restart] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hc_sequencer.vvp"] delay=5n
amid_rst d_rst d_rst_m mid
amid_en d_in_en d_in_en_m mid
amid_inj d_inj d_inj_m mid
.model mid d_buffer(rise_delay=0.7n fall_delay=0.7n)
amark [d_rst_m d_in_en_m d_inj_m] [mark_rst mark_en mark_inj] mark
.model mark dac_bridge(out_low=0 out_high=1 t_rise=1.3n t_fall=1.3n)
aout [d_rst d_in_en d_inj d_count d_overload d_restart] [rst_q en_q inj_q count overload restart] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=2n t_fall=2n)
Xbr rst rst_q vbuf 0 sg13g2_buf_1
Xben in_en en_q vbuf 0 sg13g2_buf_1
Xbinj inj inj_q vbuf 0 sg13g2_buf_1
Xbcmp comp_l comp vbuf 0 sg13g2_buf_1

.ic v(vdda)={vdd} v(vddd)={vddd} v(vcm)=1.5 v(vchg)=2.5 v(vth)=2.0 v(iin)=1.5

Xdut iin vcm vchg vth inj rst in_en trim0 trim1 trim2 trim3 trim4 comp vdda vddd 0 hc_cfc

.control
set num_threads=1
set xtrtol=2
option method=gear
save v(inj) v(comp) v(vdda_s) v(vddd_s) i(Vdda) i(Vddd)
tran 1n $&t_stop 0 5n uic
let p_analog = -v(vdda_s) * i(Vdda)
let p_shift = -v(vddd_s) * i(Vddd)
* whole count cycles, from one injection edge to another
meas tran t_first when v(inj)=0.5 rise=3
meas tran t_last when v(inj)=0.5 rise=11
meas tran p_analog_w avg p_analog from=t_first to=t_last
meas tran p_shift_w avg p_shift from=t_first to=t_last
let p_analog_mw = p_analog_w * 1e3
let p_shift_mw = p_shift_w * 1e3
echo "p_analog_mw = $&p_analog_mw"
echo "p_shift_mw = $&p_shift_mw"
wrdata power_analog.dat v(comp) v(inj)
.endc
.end
