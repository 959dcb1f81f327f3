// Charge-injection sequencer of the converter. It synchronises the comparator
// on a rising and then a falling clock edge, injects one count for one clock
// when the comparator is high, and decides on a repeat two clocks after an
// injection began from the sample taken at the end of the inject phase. Reset
// and every change of isolate hold the integrator in reset for 24 clocks with
// the input precharged, and 16 repeat decisions in a row raise overload. restart
// pulses for one clock when integrate or isolate begins, so that a counting
// window never spans two modes.
`timescale 1ns / 1ps

module hc_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic isolate,
    input  logic comp,
    output logic rst_int,
    output logic in_en,
    output logic inj,
    output logic count,
    output logic overload,
    output logic restart
);

    // Sp needs 1.8 us to settle 65 pF at ss, 55 C and 3.0 V
    localparam int HOLD_CLOCKS = 24;
    localparam int OVERLOAD_RUN = 16;

    // reset release
    logic rst_meta, rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync <= rst_meta;
        end
    end

    // isolate
    logic isolate_meta, isolate_sync;
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            isolate_meta <= 1'b0;
            isolate_sync <= 1'b0;
        end else begin
            isolate_meta <= isolate;
            isolate_sync <= isolate_meta;
        end
    end

    // The second comparator flop runs on the falling edge, so the decision on
    // a rising edge sees the sample of the rising edge one clock before.
    logic comp_meta, comp_sync;
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) comp_meta <= 1'b0;
        else comp_meta <= comp;
    end
    always_ff @(negedge clk or negedge rst_sync) begin
        if (!rst_sync) comp_sync <= 1'b0;
        else comp_sync <= comp_meta;
    end

    // reset hold and mode
    logic [4:0] hold;
    logic isolated;
    wire holding = (hold != 5'd0);
    wire mode_change = (isolate_sync != isolated);

    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            hold <= 5'(HOLD_CLOCKS);
            isolated <= 1'b0;
            rst_int <= 1'b1;
            in_en <= 1'b0;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (mode_change) begin
                hold <= 5'(HOLD_CLOCKS);
                isolated <= isolate_sync;
                rst_int <= 1'b1;
                in_en <= 1'b0;
            end else if (holding) begin
                hold <= hold - 5'd1;
                if (hold == 5'd1) begin
                    rst_int <= 1'b0;
                    in_en <= !isolated;
                    restart <= 1'b1;
                end
            end
        end
    end

    // injection
    typedef enum logic [1:0] {IDLE, INJECT, RECHARGE} state_t;
    state_t state;
    wire active = !rst_int && !mode_change;
    wire deciding = active && (state == IDLE || state == RECHARGE);
    logic [4:0] run;

    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            state <= IDLE;
            inj <= 1'b0;
            count <= 1'b0;
        end else if (!active) begin
            state <= IDLE;
            inj <= 1'b0;
            count <= 1'b0;
        end else begin
            case (state)
                IDLE, RECHARGE: begin
                    if (comp_sync) state <= INJECT;
                    else state <= IDLE;
                    inj <= comp_sync;
                    count <= comp_sync;
                end
                default: begin
                    state <= RECHARGE;
                    inj <= 1'b0;
                    count <= 1'b0;
                end
            endcase
        end
    end

    // overload: length of the run of decisions taken with the comparator high
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            run <= 5'd0;
            overload <= 1'b0;
        end else if (!active) begin
            run <= 5'd0;
            overload <= 1'b0;
        end else if (deciding) begin
            if (!comp_sync) begin
                run <= 5'd0;
                overload <= 1'b0;
            end else if (run < 5'(OVERLOAD_RUN)) begin
                run <= run + 5'd1;
                overload <= (run + 5'd1 == 5'(OVERLOAD_RUN));
            end
        end
    end

endmodule
