// Directed cases of the logic top in Icarus, RTL or gate-level netlist: comparator edges
// 1 ps from a clock edge, and window counts against the count pulses.
`timescale 1ns / 1ps

module hc_logic_edges_tb;
    localparam int CHECKS = 32;
    localparam int RESET_CLOCKS = 4;
    localparam int START_CLOCKS = 40;
    localparam real NEAR = 0.001;

    logic clk = 1'b0, rst_n = 1'b1, isolate = 1'b0, comp = 1'b0;
    logic [31:0] window_len = 32'd8;
    logic rst_int, in_en, inj, count, overload, valid, window_overload;
    logic [31:0] n_counts;

    hc_logic dut (.*);

    // clock, and the count of its rising edges
    int clocks = 0;

    initial forever begin
        #50;
        if (!clk) clocks++;
        clk = !clk;
    end

    // What the logic did, sampled on the falling edge. A window that ends on rising edge
    // k shows valid from k on and took the count pulses seen before it.
    int injections, pulses, first_injection, gap;
    int last_injection, integrate_began;
    logic inj_before, count_before, in_en_before;
    int window_counts [$];
    int window_pulses [$];
    bit last_clock [$];

    always @(negedge clk) begin
        if (valid === 1'b1) begin
            window_counts.push_back(int'(n_counts));
            window_pulses.push_back(pulses);
            last_clock.push_back(count_before === 1'b1);
        end
        if (inj === 1'b1 && inj_before !== 1'b1) begin
            if (injections == 0) first_injection = clocks;
            else if (gap < 0 || clocks - last_injection < gap) gap = clocks - last_injection;
            injections++;
            last_injection = clocks;
        end
        if (count === 1'b1) pulses++;
        if (in_en === 1'b1 && in_en_before !== 1'b1 && integrate_began < 0) integrate_began = clocks;
        inj_before = inj;
        count_before = count;
        in_en_before = in_en;
    end

    task automatic clear();
        injections = 0;
        pulses = 0;
        first_injection = -1;
        last_injection = -1;
        gap = -1;
        integrate_began = -1;
        inj_before = 1'b0;
        count_before = 1'b0;
        in_en_before = 1'b0;
        window_counts.delete();
        window_pulses.delete();
        last_clock.delete();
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

    // Icarus gives an empty string for a ?: between two formatted strings
    function automatic string pick(input bit condition, input string yes, input string no);
        if (condition) return yes;
        return no;
    endfunction

    task automatic run(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Reset, then integrate with windows of this length. Returns on the falling edge after
    // the rising edge began, on which integrate began and the sequencer set restart.
    int began;

    task automatic start(input string name, input int length);
        @(posedge clk);
        #10;
        rst_n = 1'b0;
        comp = 1'b0;
        window_len = length;
        run(RESET_CLOCKS);
        #10 rst_n = 1'b1;
        clear();
        for (int k = 0; k < START_CLOCKS && integrate_began < 0; k++) @(negedge clk);
        #1;
        began = integrate_began;
        check(began >= 0, {name, ".integrate"},
              pick(began >= 0, $sformatf("integrate on clock %0d", began),
                   $sformatf("no integrate within %0d clocks of reset", START_CLOCKS)));
    endtask

    // Every count pulse belongs to one window, and windows follow back to back. So the
    // window counts add up exactly to the pulses seen before the last window ended, and
    // none may come after it.
    task automatic sum_check(input string name, input int windows);
        int sum = 0;
        int taken = window_pulses.size() ? window_pulses[$] : 0;
        foreach (window_counts[k]) sum += window_counts[k];
        check(window_counts.size() >= windows && sum == taken && taken == pulses,
              {name, ".window_sum"},
              $sformatf("%0d windows (at least %0d expected) count %0d, against %0d count pulses, %0d of them before the last window ended",
                        window_counts.size(), windows, sum, pulses, taken));
    endtask

    // The comparator rises 1 ps from a clock edge and stays high 150 ns, over one or two
    // rising edges, so exactly one injection. The first flop samples on the rising edge:
    // before rising edge p the injection begins on edge p + 1, after it on p + 2, and an
    // edge next to the falling edge between p and p + 1 is sampled on p + 1.
    task automatic near_edge(input string name, input bit falling, input bit after, input int latency);
        int sampled;
        start(name, 8);
        run(5);
        // now at a rising edge; the edge of the case is the next rising or falling one
        sampled = clocks + 1;
        #((falling ? 50.0 : 100.0) + (after ? NEAR : -NEAR)) comp = 1'b1;
        #150 comp = 1'b0;
        run(3 * 8);
        check(injections == 1 && pulses == 1, {name, ".one_count"},
              $sformatf("%0d injections and %0d count pulses, 1 each expected", injections, pulses));
        check(first_injection - sampled == latency, {name, ".latency"},
              pick(injections == 0, "no injection",
                   $sformatf("injection on rising edge %0d after the edge of the case, %0d expected",
                             first_injection - sampled, latency)));
        sum_check(name, 3);
    endtask

    // The comparator rises 10 ns after rising edge p and falls 1 ps from edge p + 3, whose
    // sample takes the repeat decision: one injection if it falls before, two clocks apart
    // if after.
    task automatic near_repeat(input string name, input bit after);
        int expected = after ? 2 : 1;
        start(name, 8);
        run(5);
        #10 comp = 1'b1;
        #(290.0 + (after ? NEAR : -NEAR)) comp = 1'b0;
        run(3 * 8);
        check(injections == expected && pulses == expected, {name, ".counts"},
              $sformatf("%0d injections and %0d count pulses, %0d each expected", injections,
                        pulses, expected));
        check(expected == 1 || gap == 2, {name, ".gap"},
              pick(expected == 1, "one injection, no gap",
                   $sformatf("%0d clocks between injections, 2 expected", gap)));
        sum_check(name, 3);
    endtask

    // Counts on the last clock of windows 1 and 2 and inside window 3, 8 clocks each. The
    // first window begins on edge r = began + 1 and ends on edge r + 8, which takes the
    // count set on edge r + 7 from a comparator that rises just before edge r + 6.
    task automatic last_clock_counts();
        string name = "count_on_last_clock";
        localparam int LENGTH = 8;
        int expected [3] = '{1, 1, 1};
        bit placed;
        start(name, LENGTH);
        for (int w = 0; w < 3; w++) begin
            // to just before rising edge began + 8 w + 7, or + 4 in window 3
            while (clocks < began + LENGTH * w + (w < 2 ? 6 : 3)) @(posedge clk);
            #(100.0 - NEAR) comp = 1'b1;
            #150 comp = 1'b0;
        end
        run(2 * LENGTH);
        placed = last_clock.size() >= 3 && last_clock[0] && last_clock[1] && !last_clock[2];
        check(placed, {name, ".placed"},
              pick(placed, "counts on the last clock of windows 1 and 2 only",
                   "the counts missed the last clocks of windows 1 and 2"));
        check(window_counts.size() >= 3 && window_counts[0] == expected[0]
              && window_counts[1] == expected[1] && window_counts[2] == expected[2],
              {name, ".windows"},
              pick(window_counts.size() < 3,
                   $sformatf("%0d windows, 3 expected", window_counts.size()),
                   $sformatf("windows count %0d %0d %0d, 1 1 1 expected", window_counts[0],
                             window_counts[1], window_counts[2])));
        sum_check(name, 3);
    endtask

    // Comparator held 40 clocks over windows of 5: a count every second clock, on the last
    // clock of every other window
    task automatic held_over_windows();
        string name = "held_over_windows";
        int on_last = 0;
        start(name, 5);
        run(3);
        #10 comp = 1'b1;
        #4000 comp = 1'b0;
        run(15);
        foreach (last_clock[k]) on_last += last_clock[k];
        check(injections == 20 && pulses == 20 && gap == 2, {name, ".counts"},
              $sformatf("%0d injections and %0d count pulses two clocks apart, 20 each expected",
                        injections, pulses));
        check(on_last >= 3, {name, ".on_last_clock"},
              $sformatf("%0d windows with a count on their last clock, at least 3 expected", on_last));
        sum_check(name, 9);
    endtask

    initial begin
        $display("checks planned = %0d", CHECKS);
        near_edge("comp_1ps_before_rise", 1'b0, 1'b0, 1);
        near_edge("comp_1ps_after_rise", 1'b0, 1'b1, 2);
        near_edge("comp_1ps_before_fall", 1'b1, 1'b0, 1);
        near_edge("comp_1ps_after_fall", 1'b1, 1'b1, 1);
        near_repeat("comp_falls_1ps_before_repeat", 1'b0);
        near_repeat("comp_falls_1ps_after_repeat", 1'b1);
        last_clock_counts();
        held_over_windows();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
