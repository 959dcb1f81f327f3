// Reset test of the logic top from an unknown start, for the RTL and the gate-level netlist.
`timescale 1ns / 1ps

module hc_logic_reset_tb;
    logic clk = 1'b0, rst_n = 1'b1, isolate = 1'b0, comp = 1'b0;
    logic [31:0] window_len = 32'd16;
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

    function automatic int unknown(input string when);
        int n = 0;
        for (int k = 0; k < WIDTH; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                n++;
                $display("unknown %s: %s = %b", when, bit_name(k), outputs[k]);
            end
        return n;
    endfunction

    int start, during, after;

    initial begin
        // two clocks from the unknown start, then rst_n low for four clocks with the clock running
        repeat (2) @(posedge clk);
        #10 start = unknown("at the start");
        #10 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #10 during = unknown("in reset");
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #10 after = unknown("after release");
        $display("outputs = %0d", WIDTH);
        $display("unknown_at_start = %0d", start);
        $display("unknown_in_reset = %0d", during);
        $display("unknown_after_release = %0d", after);
        $finish;
    end
endmodule
