// Directed cases of the sequencer: repeat decisions, overload run, reset and isolate.
`timescale 1ns / 1ps

module hc_sequencer_tb;
    logic clk = 1'b0, rst_n = 1'b1, isolate = 1'b0, comp = 1'b0;
    logic rst_int, in_en, inj, count, overload, restart;
    int failures = 0;
    int passes = 0;
    int injections = 0;
    int restarts = 0;
    logic inj_last = 1'b0;

    // reset hold in clocks, from the settling of Sp on 65 pF
    localparam int HOLD = 24;

    hc_sequencer dut (.*);

    always #50 clk = ~clk;

    always @(posedge clk) begin
        #1;
        if (inj && !inj_last) injections++;
        if (restart) restarts++;
        inj_last = inj;
    end

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
        #2;
    endtask

    // comparator high for a time, starting 10 ns after a rising edge
    task automatic pulse(input int ns);
        @(posedge clk);
        #10 comp = 1'b1;
        #(ns) comp = 1'b0;
    endtask

    int base;
    int gaps[$];
    time t_last;
    bit seen;

    // a bound on the run, by clock count
    initial begin
        repeat (2000) @(posedge clk);
        $display("FAIL: the cases did not finish within 2000 clocks");
        $display("%0d passed, %0d failed", passes, failures + 1);
        $finish;
    end

    initial begin
        // flops power up unknown: the test starts with rst_n falling
        #1 rst_n = 1'b0;
        #1;
        check(rst_int === 1'b1 && in_en === 1'b0 && inj === 1'b0, "reset state while rst_n is low");
        clocks(3);
        // two edges to synchronise rst_n, then the hold
        rst_n = 1'b1;
        clocks(HOLD + 1);
        check(rst_int === 1'b1 && in_en === 1'b0, $sformatf("reset still held %0d clocks after rst_n rose", HOLD + 1));
        clocks(1);
        check(rst_int === 1'b0 && in_en === 1'b1, $sformatf("integrate %0d clocks after rst_n rose", HOLD + 2));
        check(restarts == 1, "one restart pulse when integrate begins");

        // a short crossing, the comparator falling base the end of the inject phase
        base = injections;
        pulse(150);
        clocks(8);
        check(injections - base == 1, "one injection for a short comparator pulse");

        // comparator held high: an injection every second clock
        base = injections;
        @(posedge clk);
        #10 comp = 1'b1;
        t_last = 0;
        repeat (40) begin
            @(posedge inj);
            if (t_last != 0) gaps.push_back(int'(($time - t_last) / 100));
            t_last = $time;
        end
        comp = 1'b0;
        foreach (gaps[k]) check(gaps[k] == 2, $sformatf("gap of %0d clocks with the comparator high", gaps[k]));
        check(overload === 1'b1, "overload after a long run");
        clocks(6);
        check(overload === 1'b0, "overload falls when the run ends");

        // 15 decisions high do not set overload, 16 do
        for (int n = 15; n <= 16; n++) begin
            seen = 1'b0;
            clocks(4);
            @(posedge clk);
            #10 comp = 1'b1;
            // the first decision follows two edges of synchronisation, then one every two clocks
            fork
                begin
                    repeat (2 + 2 * (n - 1)) begin
                        @(posedge clk);
                        #2 if (overload) seen = 1'b1;
                    end
                end
            join
            #5 comp = 1'b0;
            clocks(4);
            if (overload) seen = 1'b1;
            check(seen == (n == 16), $sformatf("%0d decisions high: overload %0b", n, seen));
            clocks(6);
        end

        // isolate passes through reset on the way in and on the way out
        base = restarts;
        // two edges to synchronise isolate, one to take the mode, then the hold
        isolate = 1'b1;
        clocks(4);
        check(rst_int === 1'b1 && in_en === 1'b0, "reset on entering isolate");
        clocks(HOLD - 2);
        check(rst_int === 1'b1, $sformatf("isolate: reset still held %0d clocks after the mode changed", HOLD - 1));
        clocks(1);
        check(rst_int === 1'b0 && in_en === 1'b0, "isolate: Sin open, not in reset");
        check(restarts == base + 1, "restart when isolate begins");
        base = injections;
        pulse(150);
        clocks(6);
        check(injections == base + 1, "injections go on in isolate");
        base = restarts;
        isolate = 1'b0;
        clocks(4);
        check(rst_int === 1'b1 && in_en === 1'b0, "reset on leaving isolate");
        clocks(HOLD - 2);
        check(rst_int === 1'b1 && in_en === 1'b0, $sformatf("reset still held %0d clocks after leaving isolate", HOLD - 1));
        clocks(1);
        check(rst_int === 1'b0 && in_en === 1'b1, "integrate again after isolate");
        check(restarts == base + 1, "restart when integrate begins again");

        // asynchronous reset in the middle of an injection
        comp = 1'b1;
        @(posedge inj);
        #20 rst_n = 1'b0;
        #1 check(inj === 1'b0 && rst_int === 1'b1 && in_en === 1'b0, "rst_n stops an injection at once");
        comp = 1'b0;

        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end
endmodule
