// Reset test of the logic top from an unknown start, for the RTL and the gate-level netlist.
`timescale 1ns / 1ps

module hc_logic_reset_tb;
    localparam int WINDOW = 16;
    localparam int RESET_CLOCKS = 4;

    logic clk = 1'b0, rst_n = 1'b1, isolate = 1'b0, comp = 1'b0;
    logic [31:0] window_len = 32'(WINDOW);
    logic rst_int, in_en, inj, count, overload, valid, window_overload;
    logic [31:0] n_counts;

    // every flop starts unknown: no initial values anywhere in the design
    hc_logic dut (.*);

    always #50 clk = ~clk;

    localparam int WIDTH = 39;
    wire [WIDTH-1:0] outputs = {rst_int, in_en, inj, count, overload, valid, window_overload,
                                n_counts};

    function automatic string bit_name(input int k);
        if (k < 32) return $sformatf("n_counts[%0d]", k);
        case (k)
            32: return "window_overload";
            33: return "valid";
            34: return "overload";
            35: return "count";
            36: return "inj";
            37: return "in_en";
            default: return "rst_int";
        endcase
    endfunction

    // unknown bit-edges of each output, and the first few printed
    int unknown_bits [WIDTH];
    int printed = 0;

    function automatic int unknown(input string when);
        int n = 0;
        for (int k = 0; k < WIDTH; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                n++;
                unknown_bits[k]++;
                if (printed < 10) begin
                    printed++;
                    $display("unknown %s at %0t ps: %s = %b", when, $time, bit_name(k), outputs[k]);
                end
            end
        return n;
    endfunction

    // What the stimulus reached, from known output levels only. A run that saw no unknown
    // output proves something only if it went through every state below.
    int edges = 0, during = 0, after = 0;
    logic watching = 1'b0;
    int injections = 0, overloads = 0, holds = 0, integrates = 0;
    int isolated_windows = 0, windows_after_hold = 0;
    logic inj_before = 1'b0, overload_before = 1'b0, rst_int_before = 1'b0, in_en_before = 1'b0;
    logic valid_before = 1'b0;

    // Every output bit on every clock edge, 1 ns after it, from rst_n low to the end
    always @(clk) begin
        #1;
        if (watching) begin
            edges++;
            if (!rst_n) during += unknown("in reset");
            else after += unknown("after release");
            if (inj === 1'b1 && inj_before === 1'b0) injections++;
            if (overload === 1'b1 && overload_before === 1'b0) overloads++;
            if (rst_int === 1'b1 && rst_int_before === 1'b0) holds++;
            if (in_en === 1'b1 && in_en_before === 1'b0) begin
                integrates++;
                windows_after_hold = 0;
            end
            if (valid === 1'b1 && valid_before === 1'b0) begin
                windows_after_hold++;
                if (in_en === 1'b0 && rst_int === 1'b0 && isolate) isolated_windows++;
            end
            inj_before = inj;
            overload_before = overload;
            rst_int_before = rst_int;
            in_en_before = in_en;
            valid_before = valid;
        end
    end

    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    // comparator high for a time, from 20 ns after a rising edge
    task automatic comp_high(input int ns);
        @(posedge clk);
        #20 comp = 1'b1;
        #(ns) comp = 1'b0;
    endtask

    int missed = 0;

    task automatic reached(input bit condition, input string what);
        if (!condition) begin
            missed++;
            $display("missed %s", what);
        end
    endtask

    int start;

    initial begin
        // two clocks from the unknown start, then rst_n low for four clocks with the clock running
        clocks(2);
        #10 start = unknown("at the start");
        foreach (unknown_bits[k]) unknown_bits[k] = 0;
        printed = 0;
        #10 rst_n = 1'b0;
        watching = 1'b1;
        clocks(RESET_CLOCKS);
        #10 rst_n = 1'b1;

        // release synchroniser and the 24-clock hold, then single counts and a held run
        // that repeats every second clock and raises overload
        clocks(30);
        comp_high(150);
        clocks(8);
        comp_high(150);
        clocks(8);
        comp_high(4000);
        clocks(20);

        // isolate: a hold, windows in isolate with a count among them, and a hold back
        // to integrate
        #20 isolate = 1'b1;
        clocks(40);
        comp_high(150);
        clocks(40);
        #20 isolate = 1'b0;

        // integrate again for three windows after the hold, with counts in them
        clocks(36);
        comp_high(150);
        clocks(10);
        comp_high(150);
        clocks(3 * WINDOW);
        watching = 1'b0;

        reached(injections >= 24, $sformatf("24 injections (%0d seen)", injections));
        reached(overloads >= 1, "overload");
        reached(holds >= 2, $sformatf("the holds of isolate on and off (%0d seen)", holds));
        reached(integrates >= 2, $sformatf("integrate after reset and after isolate (%0d seen)",
                                          integrates));
        reached(isolated_windows >= 1, "a window in isolate");
        reached(windows_after_hold >= 3, $sformatf("three windows after the last hold (%0d seen)",
                                                  windows_after_hold));
        for (int k = 0; k < WIDTH; k++)
            if (unknown_bits[k] > 0) $display("unknown %s on %0d edges", bit_name(k), unknown_bits[k]);
        $display("outputs = %0d", WIDTH);
        $display("edges = %0d", edges);
        $display("missed = %0d", missed);
        $display("unknown_at_start = %0d", start);
        $display("unknown_in_reset = %0d", during);
        $display("unknown_after_release = %0d", after);
        $finish;
    end
endmodule
