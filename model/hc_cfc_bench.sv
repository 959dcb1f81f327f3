// The converter for the model's harness: the real logic of rtl/ around the
// real-number model of the analog part.
`timescale 1ns / 1ps

module hc_cfc_bench (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        isolate,
    input  logic [31:0] window_len,
    input  logic [4:0]  trim,
    input  longint      edge_index,
    input  real         i_in,
    input  real         cs,

    input  real         vcm,
    input  real         vos,
    input  real         cf,
    input  real         c_par,
    input  real         c_array,
    input  real         q_base,
    input  real         q_bit0,
    input  real         q_bit1,
    input  real         q_bit2,
    input  real         q_bit3,
    input  real         q_bit4,
    input  real         gbw,
    input  real         f_settle,
    input  real         t_plate,
    input  real         residual,
    input  real         vtrip_hi,
    input  real         vtrip_lo,
    input  real         t_cmp_rise,
    input  real         t_cmp_fall,
    input  real         i_leak,
    input  real         out_hi,
    input  real         out_lo,
    input  real         v_sum_min,

    output logic        comp,
    output logic        inj,
    output logic        count,
    output logic        overload,
    output logic [31:0] n_counts,
    output logic        valid,
    output logic        window_overload,
    output real         out,
    output real         sum,
    output int          quiet_half,
    output logic        idle
);

    logic rst_int, in_en;

    // Toggles after every clock edge, once the logic's outputs have moved, so that the
    // model starts each span from the logic's new state.
    logic step;
    always_ff @(posedge clk or negedge clk) step <= !step;

    hc_logic digital (
        .clk, .rst_n, .isolate, .comp, .window_len,
        .rst_int, .in_en, .inj, .count, .overload,
        .n_counts, .valid, .window_overload
    );

    hc_cfc_model analog (
        .step, .edge_index, .inj, .rst(rst_int), .in_en, .trim, .i_in, .cs,
        .vcm, .vos, .cf, .c_par, .c_array,
        .q_base, .q_bit0, .q_bit1, .q_bit2, .q_bit3, .q_bit4,
        .gbw, .f_settle, .t_plate, .residual,
        .vtrip_hi, .vtrip_lo, .t_cmp_rise, .t_cmp_fall,
        .i_leak, .out_hi, .out_lo, .v_sum_min,
        .comp, .out, .sum, .quiet_half
    );

    // Nothing in the logic moves while this holds and comp stays low, so the harness
    // may let one clock stand for many. state 0 is the sequencer's IDLE.
    assign idle = !rst_int && !inj && !count && !overload && !digital.restart
                && digital.sequencer.state == 2'd0
                && !digital.sequencer.comp_meta && !digital.sequencer.comp_sync
                && digital.sequencer.run == 5'd0
                && digital.sequencer.isolate_sync == digital.sequencer.isolated
                && digital.sequencer.isolate_meta == digital.sequencer.isolated
                && isolate == digital.sequencer.isolated;

endmodule
