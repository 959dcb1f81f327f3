hyalinecharge power: 4 uA, sequencer as its synthesised netlist of kit cells
.include ../cells/hc_core.spice
.include ../cells/hc_cfc.spice
.include ../build/rtl/hc_sequencer.syn.spice

.param code=16
.param i_in=4u csrc=65p t_release=0.2u t_stop=6.2u
.csparam t_stop={t_stop}

* measured supplies
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.2
Cdda vdda 0 100n
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.2
Cddd vddd 0 100n

* pad-side buffers run from a supply of their own, outside the figure
Vpad vpad 0 {vddd}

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

Vclk clk_s 0 pulse(0 {vddd} 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_s clk_p 50
Xbclk clk clk_p vpad 0 sg13g2_buf_1
Vrst rst_s 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vddd})
Rrst rst_s rst_p 1k
Xbrst rst_n rst_p vpad 0 sg13g2_buf_1
Viso isolate 0 0
Vt0 trim0 0 {vddd * (code - 2 * floor(code / 2))}
Vt1 trim1 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
Vt2 trim2 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
Vt3 trim3 0 {vddd * (floor(code / 8) - 2 * floor(code / 16))}
Vt4 trim4 0 {vddd * (floor(code / 16) - 2 * floor(code / 32))}

* power-on start, as in the convert bench
.ic v(vdda)={vdd} v(vddd)={vddd} v(vcm)=1.5 v(vchg)=2.5 v(vth)=2.0 v(iin)=1.5

Xseq clk rst_n isolate comp rst in_en inj count overload restart vddd 0 hc_sequencer
Xdut iin vcm vchg vth inj rst in_en trim0 trim1 trim2 trim3 trim4 comp vdda vddd 0 hc_cfc

.control
set num_threads=1
* Steps of 2 ns at most: with 10 ns (gear) and 5 ns (trapezoidal) the solver stalled at clock
* edges of the stdcell flops and at the first injection. The default reltol (1e-3) gives the
* power of reltol 1e-4 to 0.2 % at half the CPU time (design notes).
option method=gear
save v(inj) v(vdda_s) v(vddd_s) i(Vdda) i(Vddd) v(xdut.out)
tran 1n $&t_stop 0 2n uic
let p_analog = -v(vdda_s) * i(Vdda)
let p_logic = -v(vddd_s) * i(Vddd)
* whole count cycles, from one injection edge to another
meas tran t_first when v(inj)=0.5 rise=3
meas tran t_last when v(inj)=0.5 rise=11
meas tran p_analog_w avg p_analog from=t_first to=t_last
meas tran p_logic_w avg p_logic from=t_first to=t_last
let p_total_mw = (p_analog_w + p_logic_w) * 1e3
let p_analog_mw = p_analog_w * 1e3
let p_logic_mw = p_logic_w * 1e3
let count_rate_mhz = 8 / (t_last - t_first) / 1e6
echo "p_total_mw = $&p_total_mw"
echo "p_analog_mw = $&p_analog_mw"
echo "p_logic_mw = $&p_logic_mw"
echo "count_rate_mhz = $&count_rate_mhz"
.endc
.end
