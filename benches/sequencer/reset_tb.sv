// Reset test of the sequencer: no output may be unknown once rst_n is asserted

`timescale 1ns / 1ps

module sequencer_reset_tb;

    // RESET, SAMPLE, HOLD and TRANSFER at the module's defaults, and the end count
    localparam int FRAME_COUNTS = 100 + 50 + 200 + 100 + 1;
    localparam int LP_FRAME_COUNTS = 100 + 50 + 200 + 200 + 1;
    localparam realtime PERIOD = 10.0;
    localparam realtime FRAME = FRAME_COUNTS * PERIOD;
    localparam realtime LP_FRAME = LP_FRAME_COUNTS * PERIOD;
    localparam int OUTPUTS = 11;
    localparam int RANGE1_Q = 7;
    localparam int VH = 8;
    localparam int RANGE0_Q = 9;
    localparam int LP_Q = 10;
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
    logic range1_in = 1'bx;
    logic range0_in = 1'bx;
    logic lp_in = 1'bx;
    logic [OUTPUTS-1:0] phases;
    int unknowns = 0;
    bit checking = 1'b0;
    bit code_counted = 1'b1;
    string case_name;

    cds_sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .range1_in   (range1_in),
        .range0_in   (range0_in),
        .lp_in       (lp_in),
        .pixel_reset (phases[0]),
        .pixel_select(phases[1]),
        .az          (phases[2]),
        .in_track    (phases[3]),
        .cf_reset    (phases[4]),
        .fb          (phases[5]),
        .adc_track   (phases[6]),
        .range1_q    (phases[RANGE1_Q]),
        .range0_q    (phases[RANGE0_Q]),
        .vh          (phases[VH]),
        .lp_q        (phases[LP_Q])
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    function automatic string phase_name(int index);
        case (index)
            0:        return "pixel_reset";
            1:        return "pixel_select";
            2:        return "az";
            3:        return "in_track";
            4:        return "cf_reset";
            5:        return "fb";
            6:        return "adc_track";
            RANGE1_Q: return "range1_q";
            VH:       return "vh";
            RANGE0_Q: return "range0_q";
            default:  return "lp_q";
        endcase
    endfunction

    task automatic check();
        for (int i = 0; i < OUTPUTS; i++) begin
            if ((i == RANGE1_Q || i == RANGE0_Q) && !code_counted) continue;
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

    // The first count of TRANSFER, or a frame and a half of counts if it never comes
    task automatic wait_transfer();
        int counts = 0;
        do begin
            @(posedge clk);
            #1.0;
            counts++;
        end while (phases[6] !== 1'b1 && counts < LP_FRAME_COUNTS * 3 / 2);
    endtask

    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power-up with the clock stopped: reset alone must clear every output
        {range1_in, range0_in, lp_in} = 3'b000;
        #2.0;
        assert_reset("inputs driven to 0, clock stopped in reset");
        #(10 * PERIOD);
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        release_reset();
        #(2 * FRAME);

        // Reset in the middle of a full-speed frame
        {range1_in, range0_in} = 2'b01;
        #(FRAME / 2 + 3.0);
        assert_reset("code 01, reset in the middle of a full-speed frame");
        repeat (4) @(posedge clk);
        release_reset();
        #(2 * FRAME);

        // Reset in the part of TRANSFER that only a low-power frame has
        {range1_in, range0_in, lp_in} = 3'b111;
        #(2 * LP_FRAME);
        wait_transfer();
        repeat (150) @(posedge clk);
        #3.0;
        assert_reset("code 11 at low power, reset in TRANSFER after count 450");
        repeat (4) @(posedge clk);
        release_reset();
        #(2 * LP_FRAME);

        // Inputs unknown and floating while their driver is still down in
        // reset, driven from the release on
        #(LP_FRAME / 3);
        {range1_in, range0_in, lp_in} = 3'bxxx;
        assert_reset("inputs unknown in reset, driven at release");
        repeat (5) @(posedge clk);
        {range1_in, range0_in, lp_in} = 3'bzzz;
        repeat (5) @(posedge clk);
        @(negedge clk);
        {range1_in, range0_in, lp_in} = 3'b100;
        rst_n = 1'b1;
        #(2 * FRAME);

        // Range code still unknown after the release. range1_q and range0_q
        // latch it at count 0, so they are unknown by design until it is driven
        // and a frame starts; the other nine outputs are still counted. lp_in
        // sets the frame length and is driven here, as it must be by the
        // first frame start.
        #(FRAME / 4);
        assert_reset("range code unknown through the release");
        {range1_in, range0_in} = 2'bxx;
        lp_in = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        code_counted = 1'b0;
        rst_n = 1'b1;
        $display("note: range1_q and range0_q follow the unknown code and are not counted until it is driven");
        #(1.5 * LP_FRAME);
        {range1_in, range0_in} = 2'b01;
        #(LP_FRAME);
        code_counted = 1'b1;
        #(LP_FRAME);

        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(20 * LP_FRAME);
        $fatal(1, "time-out, the stimulus did not finish");
    end

endmodule
