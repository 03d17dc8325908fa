// CDS column phase sequencer.
// A frame counter running from the 100 MHz bench clock steps through RESET,
// SAMPLE, HOLD and TRANSFER and decodes every switch phase from the count, so
// each edge lands on a fixed count and the ordering never depends on driver skew.
// The range code and lp are latched at the start of RESET and take effect from
// that frame on, and a frame with lp set has a TRANSFER of LP_TRANSFER_COUNTS.
// vh holds the OTA's VCM input from the start of RESET until five counts before
// az falls. A frame ends on the count where adc_track falls, and fb stays on
// into the next RESET so the OTA clears the feedback capacitor inside its own
// loop before cf_reset ties its plate to VCM. Outputs are registered and the
// asynchronous reset parks them in the RESET state.

`timescale 1ns / 1ps

module cds_sequencer #(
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
    output logic lp_q
);

    // Event counts within a frame
    localparam int S = RESET_COUNTS + SAMPLE_COUNTS;
    localparam int T = S + HOLD_COUNTS;
    localparam int N = T + TRANSFER_COUNTS;
    localparam int FRAME = N + 1;
    localparam int LP_N = T + LP_TRANSFER_COUNTS;
    localparam int LP_FRAME = LP_N + 1;
    localparam int FB_RELEASE = 25;
    localparam int VH_RELEASE = S - 5;
    localparam int WIDTH = $clog2((LP_FRAME > FRAME ? LP_FRAME : FRAME) + 1);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next_count;
    logic [WIDTH-1:0] last_count;
    logic [WIDTH-1:0] transfer_end;

    // A frame's length follows the lp latched at its own start. An unknown
    // lp_q would make the count unknown, so lp_in must be driven by the first
    // frame start.
    assign last_count   = lp_q ? WIDTH'(LP_FRAME - 1) : WIDTH'(FRAME - 1);
    assign transfer_end = lp_q ? WIDTH'(LP_N) : WIDTH'(N);
    assign next_count   = (count == last_count) ? '0 : count + 1'b1;

    // Frame counter, parked on the last count so the first edge opens RESET
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= WIDTH'(FRAME - 1);
        end else begin
            count <= next_count;
        end
    end

    // Phase decode, one cycle ahead of the registers
    logic next_pixel_reset;
    logic next_az;
    logic next_in_track;
    logic next_cf_reset;
    logic next_fb;
    logic next_adc_track;
    logic next_vh;

    always_comb begin
        next_pixel_reset = next_count < WIDTH'(RESET_COUNTS);
        next_az          = next_count < WIDTH'(S);
        next_in_track    = (next_count < WIDTH'(S + 2)) || (next_count >= WIDTH'(T));
        next_cf_reset    = (next_count > WIDTH'(FB_RELEASE)) && (next_count < WIDTH'(S + 2));
        next_fb          = (next_count < WIDTH'(FB_RELEASE)) || (next_count >= WIDTH'(S + 3));
        next_adc_track   = (next_count >= WIDTH'(T)) && (next_count < transfer_end);
        next_vh          = next_count < WIDTH'(VH_RELEASE);
    end

    // Registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pixel_reset  <= 1'b1;
            pixel_select <= 1'b0;
            az           <= 1'b1;
            in_track     <= 1'b1;
            cf_reset     <= 1'b0;
            fb           <= 1'b1;
            adc_track    <= 1'b0;
            range1_q     <= 1'b0;
            range0_q     <= 1'b0;
            vh           <= 1'b1;
            lp_q         <= 1'b0;
        end else begin
            pixel_reset  <= next_pixel_reset;
            pixel_select <= 1'b1;
            az           <= next_az;
            in_track     <= next_in_track;
            cf_reset     <= next_cf_reset;
            fb           <= next_fb;
            adc_track    <= next_adc_track;
            vh           <= next_vh;
            if (next_count == '0) begin
                range1_q <= range1_in;
                range0_q <= range0_in;
                lp_q     <= lp_in;
            end
        end
    end

endmodule
