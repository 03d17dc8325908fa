// Vector wrapper for ngspice's d_cosim on Icarus

`timescale 1ns / 1ps

module cds_sequencer_cosim #(
    parameter int HOLD_COUNTS        = 200,
    parameter int TRANSFER_COUNTS    = 100,
    parameter int LP_TRANSFER_COUNTS = 200
) (
    input  logic [4:0]  stimulus,
    output logic [10:0] phases
);

    cds_sequencer #(
        .HOLD_COUNTS       (HOLD_COUNTS),
        .TRANSFER_COUNTS   (TRANSFER_COUNTS),
        .LP_TRANSFER_COUNTS(LP_TRANSFER_COUNTS)
    ) sequencer (
        .clk         (stimulus[0]),
        .rst_n       (stimulus[1]),
        .range1_in   (stimulus[2]),
        .range0_in   (stimulus[3]),
        .lp_in       (stimulus[4]),
        .pixel_reset (phases[0]),
        .pixel_select(phases[1]),
        .az          (phases[2]),
        .in_track    (phases[3]),
        .cf_reset    (phases[4]),
        .fb          (phases[5]),
        .adc_track   (phases[6]),
        .range1_q    (phases[7]),
        .vh          (phases[8]),
        .range0_q    (phases[9]),
        .lp_q        (phases[10])
    );

endmodule
