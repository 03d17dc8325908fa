// CDS column phase sequencer.
// A frame counter running from the 100 MHz bench clock steps through RESET,
// SAMPLE, HOLD and TRANSFER and decodes every switch phase from the count, so
// each edge lands on a fixed count and the ordering never depends on driver skew.
// The range input is latched at the start of RESET and only takes effect from
// that frame on. vh holds the OTA's VCM input from the start of RESET until five
// counts before az falls, so the held node has settled when the offset is stored. A frame ends on the count where adc_track falls, and fb stays on
// into the next RESET so the OTA clears the feedback capacitor inside its own
// loop before cf_reset ties its plate to VCM. Outputs are registered and the
// asynchronous reset parks them in the RESET state.

`timescale 1ns / 1ps

module cds_sequencer #(
    parameter int RESET_COUNTS    = 100,
    parameter int SAMPLE_COUNTS   = 50,
    parameter int HOLD_COUNTS     = 200,
    parameter int TRANSFER_COUNTS = 100
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_in,
    output logic pixel_reset,
    output logic pixel_select,
    output logic az,
    output logic in_track,
    output logic cf_reset,
    output logic fb,
    output logic adc_track,
    output logic range_q,
    output logic vh
);

    // Event counts within a frame
    localparam int S = RESET_COUNTS + SAMPLE_COUNTS;
    localparam int T = S + HOLD_COUNTS;
    localparam int N = T + TRANSFER_COUNTS;
    localparam int FRAME = N + 1;
    localparam int FB_RELEASE = 25;
    localparam int VH_RELEASE = S - 5;
    localparam int WIDTH = $clog2(FRAME + 1);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next_count;

    assign next_count = (count == WIDTH'(FRAME - 1)) ? '0 : count + 1'b1;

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
        next_adc_track   = (next_count >= WIDTH'(T)) && (next_count < WIDTH'(N));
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
            range_q      <= 1'b0;
            vh           <= 1'b1;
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
                range_q <= range_in;
            end
        end
    end

endmodule
