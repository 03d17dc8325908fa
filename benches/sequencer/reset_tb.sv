// Reset test of the sequencer: no output may be unknown once rst_n is asserted

`timescale 1ns / 1ps

module sequencer_reset_tb;

    // RESET, SAMPLE, HOLD and TRANSFER at the module's defaults, and count N
    localparam int FRAME_COUNTS = 100 + 50 + 200 + 100 + 1;
    localparam realtime PERIOD = 10.0;
    localparam realtime FRAME = FRAME_COUNTS * PERIOD;
    localparam int OUTPUTS = 9;
    localparam int RANGE_Q = 7;
    localparam int VH = 8;
    localparam int PRINTED = 100;

    // The netlist's registers take one unit delay to clear
`ifdef GATE_LEVEL
    localparam realtime RESET_SETTLE = 2.0;
`else
    localparam realtime RESET_SETTLE = 0.5;
`endif

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'bx;
    logic range_in = 1'bx;
    logic [OUTPUTS-1:0] phases;
    int unknowns = 0;
    bit checking = 1'b0;
    bit range_counted = 1'b1;
    string case_name;

    cds_sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .range_in    (range_in),
        .pixel_reset (phases[0]),
        .pixel_select(phases[1]),
        .az          (phases[2]),
        .in_track    (phases[3]),
        .cf_reset    (phases[4]),
        .fb          (phases[5]),
        .adc_track   (phases[6]),
        .range_q     (phases[RANGE_Q]),
        .vh          (phases[VH])
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    function automatic string phase_name(int index);
        case (index)
            0:       return "pixel_reset";
            1:       return "pixel_select";
            2:       return "az";
            3:       return "in_track";
            4:       return "cf_reset";
            5:       return "fb";
            6:       return "adc_track";
            RANGE_Q: return "range_q";
            default: return "vh";
        endcase
    endfunction

    task automatic check();
        for (int i = 0; i < OUTPUTS; i++) begin
            if (i == RANGE_Q && !range_counted) continue;
            if ($isunknown(phases[i])) begin
                unknowns++;
                if (unknowns <= PRINTED)
                    $display("UNKNOWN %0t, %s: %s is %b", $realtime, case_name, phase_name(i), phases[i]);
                if (unknowns == PRINTED)
                    $display("further unknowns are counted and not printed");
            end
        end
    endtask

    // Sampled 1 ns after every clock edge, and every 5 ns while the clock is stopped
    always @(clk) begin
        #1.0;
        if (checking) check();
    end

    initial forever begin
        #(PERIOD / 2);
        if (checking && !clock_on) check();
    end

    task automatic assert_reset(string name);
        case_name = name;
        $display("case at %0t: %s", $realtime, name);
        rst_n = 1'b0;
        #(RESET_SETTLE);
        checking = 1'b1;
        check();
    endtask

    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power-up with the clock stopped: reset alone must clear every output
        range_in = 1'b0;
        #2.0;
        assert_reset("inputs driven, range_in 0, clock stopped in reset");
        #(10 * PERIOD);
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        release_reset();
        #(2 * FRAME);

        // Reset in the middle of a frame
        range_in = 1'b1;
        #(FRAME / 2 + 3.0);
        assert_reset("inputs driven, range_in 1, reset in the middle of a frame");
        repeat (4) @(posedge clk);
        release_reset();
        #(2 * FRAME);

        // range_in unknown and floating while its driver is still down in reset,
        // driven from the release on
        #(FRAME / 3);
        range_in = 1'bx;
        assert_reset("range_in unknown in reset, driven at release");
        repeat (5) @(posedge clk);
        range_in = 1'bz;
        repeat (5) @(posedge clk);
        @(negedge clk);
        range_in = 1'b0;
        rst_n = 1'b1;
        #(2 * FRAME);

        // range_in still unknown after the release. range_q latches range_in at
        // count 0, so it is unknown by design until range_in is driven and a
        // frame starts; the eight phases are still counted throughout.
        #(FRAME / 4);
        assert_reset("range_in unknown through the release");
        range_in = 1'bx;
        repeat (4) @(posedge clk);
        @(negedge clk);
        range_counted = 1'b0;
        rst_n = 1'b1;
        $display("note: range_q follows the unknown range_in and is not counted until it is driven");
        #(1.5 * FRAME);
        range_in = 1'b1;
        #(FRAME);
        range_counted = 1'b1;
        #(FRAME);

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
