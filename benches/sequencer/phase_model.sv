// Behavioural model of the sequencer's phase table, as a list of edges per count

`timescale 1ns / 1ps

module phase_model #(
    parameter int RESET_COUNTS       = 100,
    parameter int SAMPLE_COUNTS      = 50,
    parameter int HOLD_COUNTS        = 200,
    parameter int TRANSFER_COUNTS    = 100,
    parameter int LP_TRANSFER_COUNTS = 200
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range1_in,
    input  logic range0_in,
    input  logic lp_in,
    output logic pixel_reset,
    output logic pixel_select,
    output logic az,
    output logic in_track,
    output logic cf_reset,
    output logic fb,
    output logic adc_track,
    output logic range1_q,
    output logic range0_q,
    output logic vh,
    output logic lp_q,
    output int   count
);

    // Window boundaries in counts of 10 ns
    localparam int S = RESET_COUNTS + SAMPLE_COUNTS;
    localparam int T = S + HOLD_COUNTS;
    localparam int N = T + TRANSFER_COUNTS;
    localparam int LP_N = T + LP_TRANSFER_COUNTS;
    localparam int FB_OPEN = 25;
    localparam int CF_RESET_CLOSE = FB_OPEN + 1;
    localparam int VH_OPEN = S - 5;

    // Reset parks the phases as at the start of RESET, with the pixel
    // deselected and the code and speed cleared. count is -1 until the first
    // edge, which opens a frame at count 0.
    task automatic park();
        pixel_reset  = 1'b1;
        pixel_select = 1'b0;
        az           = 1'b1;
        in_track     = 1'b1;
        cf_reset     = 1'b0;
        fb           = 1'b1;
        adc_track    = 1'b0;
        range1_q     = 1'b0;
        range0_q     = 1'b0;
        vh           = 1'b1;
        lp_q         = 1'b0;
        count        = -1;
    endtask

    // The frame ends on the count where adc_track falls, at its own speed
    function automatic int frame_end();
        return lp_q ? LP_N : N;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            park();
        end else begin
            count = (count < 0 || count == frame_end()) ? 0 : count + 1;
            pixel_select = 1'b1;

            // RESET
            if (count == 0) begin
                pixel_reset = 1'b1;
                az          = 1'b1;
                vh          = 1'b1;
                range1_q    = range1_in;
                range0_q    = range0_in;
                lp_q        = lp_in;
            end
            if (count == FB_OPEN) fb = 1'b0;
            if (count == CF_RESET_CLOSE) cf_reset = 1'b1;

            // SAMPLE
            if (count == RESET_COUNTS) pixel_reset = 1'b0;
            if (count == VH_OPEN) vh = 1'b0;
            if (count == S) az = 1'b0;
            if (count == S + 2) begin
                in_track = 1'b0;
                cf_reset = 1'b0;
            end
            if (count == S + 3) fb = 1'b1;

            // TRANSFER
            if (count == T) begin
                in_track  = 1'b1;
                adc_track = 1'b1;
            end
            if (count == frame_end()) adc_track = 1'b0;
        end
    end

endmodule
