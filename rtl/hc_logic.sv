// Logic of the converter: the charge-injection sequencer and the window
// counter behind it, on the 1.2 V supply. rst_int, in_en and inj go to the
// up-shifters of the analog part, comp comes from its down-shifter.
`timescale 1ns / 1ps

module hc_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        isolate,
    input  logic        comp,
    input  logic [31:0] window_len,
    output logic        rst_int,
    output logic        in_en,
    output logic        inj,
    output logic        count,
    output logic        overload,
    output logic [31:0] n_counts,
    output logic        valid,
    output logic        window_overload
);

    logic restart;

    hc_sequencer sequencer (
        .clk, .rst_n, .isolate, .comp,
        .rst_int, .in_en, .inj, .count, .overload, .restart
    );

    hc_window window (
        .clk, .rst_n,
        .hold(rst_int), .restart, .count, .overload, .window_len,
        .n_counts, .valid, .window_overload
    );

endmodule
