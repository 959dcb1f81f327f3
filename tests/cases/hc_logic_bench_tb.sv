// System-level testbench of the logic: rtl/hc_logic around the real-number model of the
// analog part with the typical corner's parameters, for Verilator --binary --timing.
`timescale 1ns / 1ps

module hc_logic_bench_tb;

    // model parameters, written by hyalinecharge.logic_cases from the parameter file
    `include "hc_logic_bench_params.svh"

    localparam real PI = 3.141592653589793;
    localparam real CLOCK = 100e-9;
    localparam logic [4:0] CODE = 5'd15;
    localparam int CHECKS = 61;
    localparam int BUDGET_CLOCKS = 240000;
    localparam int RESET_CLOCKS = 4;
    // release synchroniser, the 24-clock hold and margin
    localparam int START_CLOCKS = 40;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        isolate = 1'b0;
    logic [31:0] window_len = 32'd0;
    logic        comp_direct = 1'b0;
    logic        comp_forced = 1'b0;
    real         i_in = 0.0;
    real         cs = 65e-12;
    longint      edge_index = 1;

    logic        comp, comp_model;
    logic        rst_int, in_en, inj, count, overload, valid, window_overload;
    logic [31:0] n_counts;

    assign comp = comp_direct ? comp_forced : comp_model;

    hc_logic digital (
        .clk, .rst_n, .isolate, .comp, .window_len,
        .rst_int, .in_en, .inj, .count, .overload,
        .n_counts, .valid, .window_overload
    );

    // The model moves once per clock edge, after the logic, to the time of the next edge
    // (edge n lies at n x 50 ns), as in the model's own top.
    logic step = 1'b0;
    always_ff @(posedge clk or negedge clk) step <= !step;

    /* verilator lint_off UNUSEDSIGNAL */
    real out, sum;
    int  quiet_half;
    /* verilator lint_on UNUSEDSIGNAL */

    hc_cfc_model analog (
        .step, .edge_index, .inj, .rst(rst_int), .in_en, .trim(CODE), .i_in, .cs,
        .vcm(VCM), .vos(VOS), .cf(CF), .c_par(C_PAR), .c_array(C_ARRAY),
        .q_base(Q_BASE), .q_bit0(Q_BIT0), .q_bit1(Q_BIT1), .q_bit2(Q_BIT2),
        .q_bit3(Q_BIT3), .q_bit4(Q_BIT4),
        .gbw(GBW), .f_settle(F_SETTLE), .t_plate(T_PLATE), .residual(RESIDUAL),
        .vtrip_hi(VTRIP_HI), .vtrip_lo(VTRIP_LO),
        .t_cmp_rise(T_CMP_RISE), .t_cmp_fall(T_CMP_FALL),
        .i_leak(I_LEAK), .out_hi(OUT_HI), .out_lo(OUT_LO), .v_sum_min(V_SUM_MIN),
        .comp(comp_model), .out, .sum, .quiet_half
    );

    // clock, and the count of its rising edges
    longint clocks = 0;

    initial forever begin
        #50;
        edge_index = edge_index + 1;
        if (!clk) clocks = clocks + 1;
        clk = !clk;
    end

    // What the logic did, sampled on the falling edge, where every output of the logic
    // is settled.
    // a window result, with the clocks of its first and last count, the count pulses seen
    // before it ended and whether one of them fell on its last clock
    typedef struct {
        longint first;
        longint last;
        int     counts;
        logic   overload;
        int     pulses;
        bit     on_last;
    } result_t;

    int      injections, shortest_gap, longest_gap, pulses;
    longint  last_injection;
    logic    inj_before = 1'b0, overload_before = 1'b0, in_en_before = 1'b0, count_before = 1'b0;
    longint  overload_rose, overload_fell, integrate_began;
    result_t results [$];

    longint gap;

    always @(negedge clk) begin
        gap = clocks - last_injection;
        if (inj && !inj_before) begin
            if (injections > 0 && gap < longint'(shortest_gap)) shortest_gap = int'(gap);
            if (injections > 0 && gap > longint'(longest_gap)) longest_gap = int'(gap);
            injections++;
            last_injection = clocks;
        end
        if (overload && !overload_before && overload_rose < 0) overload_rose = clocks;
        if (!overload && overload_before) overload_fell = clocks;
        if (in_en && !in_en_before) integrate_began = clocks;
        if (valid)
            results.push_back('{clocks - longint'(window_len) + 1, clocks, int'(n_counts),
                                window_overload, pulses, count_before});
        if (count) pulses++;
        inj_before = inj;
        count_before = count;
        overload_before = overload;
        in_en_before = in_en;
    end

    task automatic clear();
        injections = 0;
        pulses = 0;
        count_before = 1'b0;
        shortest_gap = 1 << 30;
        longest_gap = 0;
        last_injection = 0;
        overload_rose = -1;
        overload_fell = -1;
        integrate_began = -1;
        results.delete();
    endtask

    // checks and the tally
    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string name, input string what);
        checks++;
        if (condition) begin
            $display("PASS %s: %s", name, what);
        end else begin
            failures++;
            $display("FAIL %s: %s", name, what);
        end
    endtask

    task automatic note(input string name, input string what);
        $display("note %s: %s", name, what);
    endtask

    // a fixed budget of clocks for the whole bench
    initial begin
        repeat (BUDGET_CLOCKS) @(posedge clk);
        $fatal(1, "the budget of %0d clocks ran out after %0d checks", BUDGET_CLOCKS, checks);
    end

    // expected counts, from the model's charges at the trim code

    function automatic real code_charge();
        return Q_BASE + (CODE[0] ? Q_BIT0 : 0.0) + (CODE[1] ? Q_BIT1 : 0.0)
             + (CODE[2] ? Q_BIT2 : 0.0) + (CODE[3] ? Q_BIT3 : 0.0) + (CODE[4] ? Q_BIT4 : 0.0);
    endfunction

    // one count: the code's charge less the residual, plus the array's right plate
    // times the summing node's lag behind the ramp
    function automatic real count_charge(input real current);
        return code_charge() * (1.0 - RESIDUAL)
             + C_ARRAY * (current + I_LEAK) / CF / (2.0 * PI * GBW);
    endfunction

    // A window that follows another one in the same mode.
    function automatic real later_window(input real current, input int length);
        return (current + I_LEAK) * real'(length) * CLOCK / count_charge(current);
    endfunction

    // The first window after integrate begins. Its first count needs out to climb from
    // vcm + vos to the upper trip point. The window starts a clock after integrate, and
    // the synchroniser and the count register put two more between a crossing and its
    // count, so a crossing is counted only if it comes a clock and the comparator's delay
    // before integrate has run for the window's length.
    function automatic real first_window(input real current, input int length);
        real taken = (current + I_LEAK) * (real'(length - 1) * CLOCK - T_CMP_RISE);
        return (taken - CF * (VTRIP_HI - VCM - VOS)) / count_charge(current) + 1.0;
    endfunction

    // Windows follow back to back from integrate on, so their counts add up exactly to the
    // count pulses seen before the last one ended.
    task automatic window_sum(input string name);
        int sum = 0;
        int on_last = 0;
        foreach (results[k]) begin
            sum += results[k].counts;
            on_last += results[k].on_last;
        end
        check(results.size() > 0 && sum == results[$].pulses, {name, ".window_sum"},
              (results.size() == 0) ? "no result"
                  : $sformatf("%0d windows count %0d, against %0d count pulses before the last ended (%0d on a last clock)",
                              results.size(), sum, results[$].pulses, on_last));
    endtask

    function automatic bit near(input int counts, input real expected);
        return real'(counts) >= expected - 1.0 && real'(counts) <= expected + 1.0;
    endfunction

    // stimulus

    task automatic run(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Reset, then integrate with this window, current and source capacitance. Returns
    // just after the rising edge on which integrate began.
    task automatic start(input string name, input int length, input real current,
                         input real source, input logic direct);
        longint released;
        @(posedge clk);
        #10;
        rst_n = 1'b0;
        isolate = 1'b0;
        comp_direct = direct;
        comp_forced = 1'b0;
        window_len = length;
        i_in = current;
        cs = source;
        run(RESET_CLOCKS);
        #10 rst_n = 1'b1;
        released = clocks;
        clear();
        for (int k = 0; k < START_CLOCKS && !in_en; k++) @(posedge clk);
        #1;
        check(in_en, {name, ".integrate"},
              in_en ? $sformatf("integrate %0d clocks after reset", clocks - released)
                    : $sformatf("no integrate within %0d clocks of reset", START_CLOCKS));
    endtask

    // comparator driven high for a time, from 10 ns after a rising edge
    task automatic comp_high(input int ns);
        @(posedge clk);
        #10 comp_forced = 1'b1;
        #(ns) comp_forced = 1'b0;
    endtask

    // window results as text, such as 4 65(overload) 5
    function automatic string window_list();
        string text = "";
        string flag;
        foreach (results[k]) begin
            flag = results[k].overload ? "(overload)" : "";
            if (k > 0) text = {text, " "};
            text = {text, $sformatf("%0d", results[k].counts), flag};
        end
        if (text == "") text = "none";
        return text;
    endfunction

    function automatic string raised(input bit flag);
        string text = flag ? "raised" : "low";
        return text;
    endfunction

    // cases

    // DR2, comparator driven directly: high for 250 ns, over the end of the inject phase
    // but not past the decision, gives one injection
    task automatic dr2_pulse();
        string name = "dr2_comp_direct_250ns";
        start(name, 100, 0.0, 65e-12, 1'b1);
        run(20);
        comp_high(250);
        run(120);
        check(injections == 1, {name, ".injections"},
              $sformatf("%0d injections, 1 expected", injections));
        check(results.size() > 0 && results[0].counts == 1, {name, ".window"},
              $sformatf("window counts %s, 1 expected in the first", window_list()));
    endtask

    // DR2, comparator driven directly and held for 40 clocks: an injection every second
    // clock, 20 in all, and the window counts them
    task automatic dr2_held();
        string name = "dr2_comp_direct_held";
        start(name, 100, 0.0, 65e-12, 1'b1);
        run(20);
        comp_high(4000);
        run(100);
        check(injections == 20, {name, ".injections"},
              $sformatf("%0d injections, 20 expected", injections));
        check(injections >= 2 && shortest_gap == 2 && longest_gap == 2, {name, ".spacing"},
              (injections < 2) ? "fewer than two injections"
                  : $sformatf("gaps of %0d to %0d clocks, 2 expected", shortest_gap, longest_gap));
        check(results.size() > 0 && results[0].counts == 20, {name, ".window"},
              $sformatf("window counts %s, 20 expected in the first", window_list()));
    endtask

    // DR7, comparator driven directly: runs of 15 and 16 decisions taken high
    task automatic dr7_run(input int decisions);
        string name = $sformatf("dr7_comp_direct_%0d", decisions);
        bit expected = (decisions >= 16);
        start(name, 100, 0.0, 65e-12, 1'b1);
        run(20);
        // a decision every second clock, each from the sample one clock before it
        comp_high(200 * decisions);
        run(100);
        check((overload_rose >= 0) == expected, {name, ".overload"},
              $sformatf("overload %s, %s expected", raised(overload_rose >= 0), raised(expected)));
        check(results.size() > 0 && results[0].overload == expected, {name, ".window_overload"},
              $sformatf("window counts %s, window_overload %0b expected", window_list(), expected));
    endtask

    // A 10 uA, 10 us burst on top of 0.1 uA, from the model's comparator, windows of 50 us
    task automatic burst(input real source);
        string name = $sformatf("burst_%0dpf", int'(source * 1e12));
        localparam int LENGTH = 500;
        localparam int BURST = 100;
        localparam real BASE = 0.1e-6;
        longint burst_began, burst_ended;
        int during, holding, after;
        start(name, LENGTH, BASE, source, 1'b0);
        run(LENGTH + 200);
        burst_began = clocks;
        during = injections;
        i_in = 10e-6;
        run(BURST);
        burst_ended = clocks;
        during = injections - during;
        i_in = BASE;
        run(3 * LENGTH + 20);

        check(overload_rose >= burst_began && overload_rose <= burst_ended, {name, ".overload_in_burst"},
              (overload_rose < 0) ? "overload never rose"
                  : $sformatf("overload rose %0d clocks after the burst began, which lasts %0d",
                              overload_rose - burst_began, BURST));
        holding = -1;
        foreach (results[k])
            if (holding < 0 && overload_rose >= 0 && results[k].last >= overload_rose) holding = k;
        check(holding >= 0 && results[holding].overload, {name, ".window_overload"},
              $sformatf("window counts %s, the window holding the burst flagged", window_list()));
        check(results.size() > 0 && !results[0].overload && results[0].last < burst_began,
              {name, ".no_overload_before"},
              $sformatf("window counts %s, the first one before the burst unflagged", window_list()));
        // at its ceiling the sequencer injects every second clock, from at most 4 clocks
        // after the burst begins
        check(during >= (BURST - 4) / 2, {name, ".ceiling"},
              $sformatf("%0d injections during the burst of %0d clocks, at least %0d expected",
                        during, BURST, (BURST - 4) / 2));
        after = -1;
        foreach (results[k])
            if (after < 0 && overload_fell >= 0 && results[k].first > overload_fell) after = k;
        check(after >= 0 && !results[after].overload
              && near(results[after].counts, later_window(BASE, LENGTH)), {name, ".recovered"},
              (after < 0) ? $sformatf("no window began after overload fell (counts %s)", window_list())
                  : $sformatf("first window after overload fell: %0d counts, %.2f +- 1 expected",
                              results[after].counts, later_window(BASE, LENGTH)));
        window_sum(name);
        note(name, $sformatf("window counts %s, %0d injections in the burst", window_list(), during));
    endtask

    // R2: isolate high for 100 clocks from a point in the second window of 300 at 2 uA.
    // Late in the window, the window's end falls in the reset hold of the mode change.
    task automatic r2_isolate(input string name, input int into);
        localparam int LENGTH = 300;
        localparam real CURRENT = 2e-6;
        longint isolate_rose;
        int first, next, spanning;
        start(name, LENGTH, CURRENT, 65e-12, 1'b0);
        run(LENGTH + into);
        first = results.size();
        @(posedge clk);
        #10 isolate = 1'b1;
        isolate_rose = clocks;
        run(100);
        #10 isolate = 1'b0;
        run(LENGTH + 100);

        next = -1;
        spanning = 0;
        foreach (results[k]) begin
            if (next < 0 && results[k].last > isolate_rose) next = k;
            if (results[k].last > isolate_rose && results[k].last <= integrate_began) spanning++;
        end
        check(first == 1 && spanning == 0, {name, ".discarded"},
              $sformatf("%0d results before isolate (1 expected), %0d from isolate to integrate (none expected)",
                        first, spanning));
        check(next >= 0 && results[next].first > integrate_began && integrate_began > isolate_rose,
              {name, ".one_mode"},
              (next < 0) ? "no result after isolate"
                  : $sformatf("the next window spans clocks %0d to %0d, integrate began again at %0d",
                              results[next].first, results[next].last, integrate_began));
        check(next >= 0 && near(results[next].counts, first_window(CURRENT, LENGTH)), {name, ".count"},
              (next < 0) ? "no result after isolate"
                  : $sformatf("%0d counts, %.2f +- 1 expected", results[next].counts,
                              first_window(CURRENT, LENGTH)));
    endtask

    // a known current over two windows
    task automatic known_current(input string label, input real current, input int length);
        string name = {"count_", label};
        start(name, length, current, 65e-12, 1'b0);
        run(2 * length + 4);
        check(results.size() >= 1 && near(results[0].counts, first_window(current, length)),
              {name, ".first_window"},
              (results.size() < 1) ? "no result"
                  : $sformatf("%0d counts, %.2f +- 1 expected", results[0].counts,
                              first_window(current, length)));
        check(results.size() >= 2 && near(results[1].counts, later_window(current, length)),
              {name, ".second_window"},
              (results.size() < 2) ? $sformatf("%0d results, 2 expected", results.size())
                  : $sformatf("%0d counts, %.2f +- 1 expected", results[1].counts,
                              later_window(current, length)));
        check(results.size() >= 2 && !results[0].overload && !results[1].overload && overload_rose < 0,
              {name, ".no_overload"}, $sformatf("window counts %s, none flagged", window_list()));
        window_sum(name);
    endtask

    // window_len = 0: the converter runs, the counter gives no result
    task automatic zero_window();
        string name = "window_len_zero";
        start(name, 0, 2e-6, 65e-12, 1'b0);
        run(1000);
        check(results.size() == 0, {name, ".no_result"},
              $sformatf("window counts %s, none expected", window_list()));
        check(injections >= 150, {name, ".converts"},
              $sformatf("%0d injections in 1000 clocks at 2 uA, at least 150 expected", injections));
    endtask

    // rst_n low for 4 clocks in the middle of the first window
    task automatic reset_mid_window();
        string name = "reset_mid_window";
        localparam int LENGTH = 300;
        localparam real CURRENT = 2e-6;
        longint reset_at;
        start(name, LENGTH, CURRENT, 65e-12, 1'b0);
        run(150);
        #10 rst_n = 1'b0;
        reset_at = clocks;
        run(RESET_CLOCKS);
        #10 rst_n = 1'b1;
        run(LENGTH + 60);
        check(results.size() >= 1 && results[0].first > integrate_began && integrate_began > reset_at,
              {name, ".discarded"},
              (results.size() < 1) ? "no result after reset"
                  : $sformatf("the first result spans clocks %0d to %0d, integrate began again at %0d",
                              results[0].first, results[0].last, integrate_began));
        check(results.size() >= 1 && near(results[0].counts, first_window(CURRENT, LENGTH)), {name, ".count"},
              (results.size() < 1) ? "no result after reset"
                  : $sformatf("%0d counts, %.2f +- 1 expected", results[0].counts,
                              first_window(CURRENT, LENGTH)));
    endtask

    initial begin
        $display("checks planned = %0d", CHECKS);
        note("bench", $sformatf("trim code %0d, %.5f pC a count at 0.5 uA", CODE,
                                count_charge(0.5e-6) * 1e12));
        dr2_pulse();
        dr2_held();
        dr7_run(15);
        dr7_run(16);
        burst(9e-12);
        burst(65e-12);
        r2_isolate("r2_isolate_mid_window", 150);
        r2_isolate("r2_isolate_late_in_window", 290);
        known_current("0u5", 0.5e-6, 1000);
        known_current("2u", 2e-6, 500);
        known_current("4u", 4e-6, 500);
        known_current("10n", 10e-9, 100000);
        zero_window();
        reset_mid_window();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
