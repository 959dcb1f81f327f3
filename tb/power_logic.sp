hyalinecharge power, logic part: the synthesised logic at transistor level from the gate-level state
.include ../build/rtl/hc_logic.syn.spice
.include ../cells/hc_ls_up.spice

* The run starts at t_start of the analog run, in the clock's low phase 25 ns before a rising
* edge, with every flop in the state that the gate-level run of the same netlist had there.
* The power bench sets t_stop and writes both included files.
.param t_stop=0.7u wlen=5
.csparam t_stop={t_stop}

* Measured supply of the logic, ideal: the figure is the average of its current over the span,
* which a decoupling capacitor would shift by the change of its charge between the ends.
Vlog vlog 0 {vddd}

* Pad side, outside the figure: the drivers of the clock, reset and comparator pins and the
* inputs behind the counter's pins. The clock driver has a source of its own, so that the
* power of the clock pin can be printed apart.
Vpad vpad 0 {vddd}
Vclkpad vclkpad 0 {vddd}

* The clock's rising edges reach the flops where the co-simulated sequencer of the analog run
* took them, so that the replayed comparator is sampled on the same edges. A buf_8 drives the
* 124 clock pins with edges of 0.44 ns (10 to 90 %).
Vclk clk_s 0 pulse(0 {vddd} 24.75n 0.2n 0.2n 49.8n 100n)
* A source that loads nothing sets a time point 1 ns before each clock edge, where the solver
* restarts with short steps. Steps of up to 10 ns ran into an edge at its start, and no
* shorter retry converged there ("timestep too small" at the clock buffer).
Vmark mark 0 pulse(0 1 23.75n 1n 0.2n 0 50n)
Rclk clk_s clk_p 50
Xbclk clk clk_p vclkpad 0 sg13g2_buf_8
Vrst rst_s 0 {vddd}
Rrst rst_s rst_p 1k
Xbrst rst_n rst_p vpad 0 sg13g2_buf_4
Viso isolate 0 0

* The analog run's comparator output, written by the power bench as the source Vcomp, enters
* through a kit buffer in place of the down-shifter's output stage, which the analog run
* measures.
.include power_comp.inc
Rcomp comp_s comp_p 1k
Xbcmp comp comp_p vpad 0 sg13g2_buf_1

* window length, static, short so that windows end inside the measurement
Vwl0 wl0 0 {vddd * (wlen - 2 * floor(wlen / 2))}
Vwl1 wl1 0 {vddd * (floor(wlen / 2) - 2 * floor(wlen / 4))}
Vwl2 wl2 0 {vddd * (floor(wlen / 4) - 2 * floor(wlen / 8))}
Vwl3 wl3 0 {vddd * (floor(wlen / 8) - 2 * floor(wlen / 16))}
Vwl4 wl4 0 {vddd * (floor(wlen / 16) - 2 * floor(wlen / 32))}
Vwl5 wl5 0 {vddd * (floor(wlen / 32) - 2 * floor(wlen / 64))}
Vwl6 wl6 0 {vddd * (floor(wlen / 64) - 2 * floor(wlen / 128))}
Vwl7 wl7 0 {vddd * (floor(wlen / 128) - 2 * floor(wlen / 256))}
Vwl8 wl8 0 {vddd * (floor(wlen / 256) - 2 * floor(wlen / 512))}
Vwl9 wl9 0 {vddd * (floor(wlen / 512) - 2 * floor(wlen / 1024))}
Vwl10 wl10 0 {vddd * (floor(wlen / 1024) - 2 * floor(wlen / 2048))}
Vwl11 wl11 0 {vddd * (floor(wlen / 2048) - 2 * floor(wlen / 4096))}
Vwl12 wl12 0 {vddd * (floor(wlen / 4096) - 2 * floor(wlen / 8192))}
Vwl13 wl13 0 {vddd * (floor(wlen / 8192) - 2 * floor(wlen / 16384))}
Vwl14 wl14 0 {vddd * (floor(wlen / 16384) - 2 * floor(wlen / 32768))}
Vwl15 wl15 0 {vddd * (floor(wlen / 32768) - 2 * floor(wlen / 65536))}
Vwl16 wl16 0 {vddd * (floor(wlen / 65536) - 2 * floor(wlen / 131072))}
Vwl17 wl17 0 {vddd * (floor(wlen / 131072) - 2 * floor(wlen / 262144))}
Vwl18 wl18 0 {vddd * (floor(wlen / 262144) - 2 * floor(wlen / 524288))}
Vwl19 wl19 0 {vddd * (floor(wlen / 524288) - 2 * floor(wlen / 1048576))}
Vwl20 wl20 0 {vddd * (floor(wlen / 1048576) - 2 * floor(wlen / 2097152))}
Vwl21 wl21 0 {vddd * (floor(wlen / 2097152) - 2 * floor(wlen / 4194304))}
Vwl22 wl22 0 {vddd * (floor(wlen / 4194304) - 2 * floor(wlen / 8388608))}
Vwl23 wl23 0 {vddd * (floor(wlen / 8388608) - 2 * floor(wlen / 16777216))}
Vwl24 wl24 0 {vddd * (floor(wlen / 16777216) - 2 * floor(wlen / 33554432))}
Vwl25 wl25 0 {vddd * (floor(wlen / 33554432) - 2 * floor(wlen / 67108864))}
Vwl26 wl26 0 {vddd * (floor(wlen / 67108864) - 2 * floor(wlen / 134217728))}
Vwl27 wl27 0 {vddd * (floor(wlen / 134217728) - 2 * floor(wlen / 268435456))}
Vwl28 wl28 0 {vddd * (floor(wlen / 268435456) - 2 * floor(wlen / 536870912))}
Vwl29 wl29 0 {vddd * (floor(wlen / 536870912) - 2 * floor(wlen / 1073741824))}
Vwl30 wl30 0 {vddd * (floor(wlen / 1073741824) - 2 * floor(wlen / 2147483648))}
Vwl31 wl31 0 {vddd * (floor(wlen / 2147483648) - 2 * floor(wlen / 4294967296))}

* The run starts at power-on with every flop held in its state at t_start (power_state.inc)
* while force is high. It falls from 5 to 6 ns, and the logic settles before the first edge.
Vforce force 0 pwl(0 1 5n 1 6n 0)
.include power_state.inc

Xlogic clk rst_n isolate comp wl31 wl30 wl29 wl28 wl27 wl26 wl25 wl24 wl23 wl22 wl21 wl20 wl19 wl18 wl17 wl16 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ rst_int in_en inj count overload n31 n30 n29 n28 n27 n26 n25 n24 n23 n22 n21 n20 n19 n18 n17 n16 n15 n14 n13 n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+ valid window_overload vlog 0 hc_logic

* next stages: the up-shifters of inj, rst and in_en, their supplies outside the figure
Vlsd vlsd 0 {vddd}
Vlsa vlsa 0 {vdd}
Xlu_inj inj inj_h vlsd vlsa 0 hc_ls_up
Xlu_rst rst_int rst_h vlsd vlsa 0 hc_ls_up
Xlu_en in_en en_h vlsd vlsa 0 hc_ls_up
XWinj inj_h 0 cparasitic c=10f

* the counter's pins, each into a kit buffer
Xbo_count count_pin count vpad 0 sg13g2_buf_1
Xbo_overload overload_pin overload vpad 0 sg13g2_buf_1
Xbo_valid valid_pin valid vpad 0 sg13g2_buf_1
Xbo_window_overload window_overload_pin window_overload vpad 0 sg13g2_buf_1
Xbo_n0 n0_pin n0 vpad 0 sg13g2_buf_1
Xbo_n1 n1_pin n1 vpad 0 sg13g2_buf_1
Xbo_n2 n2_pin n2 vpad 0 sg13g2_buf_1
Xbo_n3 n3_pin n3 vpad 0 sg13g2_buf_1
Xbo_n4 n4_pin n4 vpad 0 sg13g2_buf_1
Xbo_n5 n5_pin n5 vpad 0 sg13g2_buf_1
Xbo_n6 n6_pin n6 vpad 0 sg13g2_buf_1
Xbo_n7 n7_pin n7 vpad 0 sg13g2_buf_1
Xbo_n8 n8_pin n8 vpad 0 sg13g2_buf_1
Xbo_n9 n9_pin n9 vpad 0 sg13g2_buf_1
Xbo_n10 n10_pin n10 vpad 0 sg13g2_buf_1
Xbo_n11 n11_pin n11 vpad 0 sg13g2_buf_1
Xbo_n12 n12_pin n12 vpad 0 sg13g2_buf_1
Xbo_n13 n13_pin n13 vpad 0 sg13g2_buf_1
Xbo_n14 n14_pin n14 vpad 0 sg13g2_buf_1
Xbo_n15 n15_pin n15 vpad 0 sg13g2_buf_1
Xbo_n16 n16_pin n16 vpad 0 sg13g2_buf_1
Xbo_n17 n17_pin n17 vpad 0 sg13g2_buf_1
Xbo_n18 n18_pin n18 vpad 0 sg13g2_buf_1
Xbo_n19 n19_pin n19 vpad 0 sg13g2_buf_1
Xbo_n20 n20_pin n20 vpad 0 sg13g2_buf_1
Xbo_n21 n21_pin n21 vpad 0 sg13g2_buf_1
Xbo_n22 n22_pin n22 vpad 0 sg13g2_buf_1
Xbo_n23 n23_pin n23 vpad 0 sg13g2_buf_1
Xbo_n24 n24_pin n24 vpad 0 sg13g2_buf_1
Xbo_n25 n25_pin n25 vpad 0 sg13g2_buf_1
Xbo_n26 n26_pin n26 vpad 0 sg13g2_buf_1
Xbo_n27 n27_pin n27 vpad 0 sg13g2_buf_1
Xbo_n28 n28_pin n28 vpad 0 sg13g2_buf_1
Xbo_n29 n29_pin n29 vpad 0 sg13g2_buf_1
Xbo_n30 n30_pin n30 vpad 0 sg13g2_buf_1
Xbo_n31 n31_pin n31 vpad 0 sg13g2_buf_1

.control
set num_threads=1
option method=gear
save v(inj) v(valid) v(clk) v(vlog) i(Vlog) v(vclkpad) i(Vclkpad)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31)
tran 1n $&t_stop 0 10n uic
let p_logic = -v(vlog) * i(Vlog)
let p_clock = -v(vclkpad) * i(Vclkpad)
* two whole count cycles, from the analog run's third injection edge to its fifth
meas tran t_first when v(inj)=0.5 rise=1
meas tran t_last when v(inj)=0.5 rise=3
meas tran p_logic_w avg p_logic from=t_first to=t_last
meas tran p_clock_w avg p_clock from=t_first to=t_last
let p_logic_mw = p_logic_w * 1e3
let p_clock_pin_mw = p_clock_w * 1e3
echo "p_logic_mw = $&p_logic_mw"
echo "p_clock_pin_mw = $&p_clock_pin_mw"
let t_first_us = t_first * 1e6
let t_last_us = t_last * 1e6
echo "t_first_us = $&t_first_us"
echo "t_last_us = $&t_last_us"
wrdata power_logic.dat v(inj) v(valid) v(clk)
wrdata power_counts.dat v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31)
.endc
.end
