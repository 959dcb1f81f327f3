// Window counter of the converter. It counts the sequencer's injections over
// back-to-back windows of window_len clocks, and when a window ends it puts
// the window's count and overload flag on n_counts and window_overload and
// pulses valid for one clock. A window starts on the sequencer's restart
// pulse, and the reset hold of a mode change discards the window in progress,
// so that every result covers whole clocks of one mode only.
`timescale 1ns / 1ps

module hc_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic        restart,
    input  logic        count,
    input  logic        overload,
    input  logic [31:0] window_len,
    output logic [31:0] n_counts,
    output logic        valid,
    output logic        window_overload
);

    logic        running;
    logic [31:0] remaining;
    logic [31:0] counts;
    logic        overloaded;

    // window_len is taken when a window starts; 0 leaves the counter idle
    // until the next restart
    wire last = running && (remaining == 32'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            remaining <= 32'd0;
            counts <= 32'd0;
            overloaded <= 1'b0;
            n_counts <= 32'd0;
            valid <= 1'b0;
            window_overload <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (hold) begin
                running <= 1'b0;
            end else if (restart || last) begin
                if (last) begin
                    n_counts <= counts + {31'd0, count};
                    window_overload <= overloaded | overload;
                    valid <= 1'b1;
                end
                running <= (window_len != 32'd0);
                remaining <= window_len - 32'd1;
                counts <= 32'd0;
                overloaded <= 1'b0;
            end else if (running) begin
                remaining <= remaining - 32'd1;
                counts <= counts + {31'd0, count};
                overloaded <= overloaded | overload;
            end
        end
    end

endmodule
