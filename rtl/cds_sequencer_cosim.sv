// Vector wrapper for ngspice's d_cosim on Icarus

`timescale 1ns / 1ps

module cds_sequencer_cosim #(
    parameter int HOLD_COUNTS     = 200,
    parameter int TRANSFER_COUNTS = 100
) (
    input  logic [2:0] stimulus,
    output logic [8:0] phases
);

    cds_sequencer #(
        .HOLD_COUNTS    (HOLD_COUNTS),
        .TRANSFER_COUNTS(TRANSFER_COUNTS)
    ) sequencer (
        .clk         (stimulus[0]),
        .rst_n       (stimulus[1]),
        .range_in    (stimulus[2]),
        .pixel_reset (phases[0]),
        .pixel_select(phases[1]),
        .az          (phases[2]),
        .in_track    (phases[3]),
        .cf_reset    (phases[4]),
        .fb          (phases[5]),
        .adc_track   (phases[6]),
        .range_q     (phases[7]),
        .vh          (phases[8])
    );

endmodule
