// Self-checking testbench of the sequencer against the phase model

`timescale 1ns / 1ps

module sequencer_tb #(
    parameter int HOLD_COUNTS = 200
);

    localparam int RESET_COUNTS = 100;
    localparam int SAMPLE_COUNTS = 50;
    localparam int TRANSFER_COUNTS = 100;
    localparam int S = RESET_COUNTS + SAMPLE_COUNTS;
    localparam int T = S + HOLD_COUNTS;
    localparam int N = T + TRANSFER_COUNTS;
    localparam int FRAME_COUNTS = N + 1;
    localparam int FB_OPEN = 25;
    localparam int VH_OPEN = S - 5;
    localparam int OUTPUTS = 9;
    localparam realtime PERIOD = 10.0;

    // A reset must park the outputs without waiting for an edge. The netlist's
    // registers take one unit delay to clear.
`ifdef GATE_LEVEL
    localparam realtime RESET_SETTLE = 2.0;
`else
    localparam realtime RESET_SETTLE = 0.5;
`endif

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic range_in = 1'b0;
    logic [OUTPUTS-1:0] dut_phases;
    logic [OUTPUTS-1:0] model_phases;
    int count;
    int failures = 0;

    // Phase vector order, as in the cosimulation wrapper
    localparam int PIXEL_RESET = 0;
    localparam int PIXEL_SELECT = 1;
    localparam int AZ = 2;
    localparam int IN_TRACK = 3;
    localparam int CF_RESET = 4;
    localparam int FB = 5;
    localparam int ADC_TRACK = 6;
    localparam int RANGE_Q = 7;
    localparam int VH = 8;

    // pixel_reset, az, in_track, fb and vh on, the rest off
    localparam logic [OUTPUTS-1:0] PARKED = 9'b1_0010_1101;

    function automatic string phase_name(int index);
        case (index)
            PIXEL_RESET:  return "pixel_reset";
            PIXEL_SELECT: return "pixel_select";
            AZ:           return "az";
            IN_TRACK:     return "in_track";
            CF_RESET:     return "cf_reset";
            FB:           return "fb";
            ADC_TRACK:    return "adc_track";
            RANGE_Q:      return "range_q";
            default:      return "vh";
        endcase
    endfunction

    // The gate-level netlist has the bench's HOLD length built in
`ifdef GATE_LEVEL
    cds_sequencer dut (
`else
    cds_sequencer #(
        .HOLD_COUNTS(HOLD_COUNTS)
    ) dut (
`endif
        .clk         (clk),
        .rst_n       (rst_n),
        .range_in    (range_in),
        .pixel_reset (dut_phases[PIXEL_RESET]),
        .pixel_select(dut_phases[PIXEL_SELECT]),
        .az          (dut_phases[AZ]),
        .in_track    (dut_phases[IN_TRACK]),
        .cf_reset    (dut_phases[CF_RESET]),
        .fb          (dut_phases[FB]),
        .adc_track   (dut_phases[ADC_TRACK]),
        .range_q     (dut_phases[RANGE_Q]),
        .vh          (dut_phases[VH])
    );

    phase_model #(
        .HOLD_COUNTS(HOLD_COUNTS)
    ) model (
        .clk         (clk),
        .rst_n       (rst_n),
        .range_in    (range_in),
        .pixel_reset (model_phases[PIXEL_RESET]),
        .pixel_select(model_phases[PIXEL_SELECT]),
        .az          (model_phases[AZ]),
        .in_track    (model_phases[IN_TRACK]),
        .cf_reset    (model_phases[CF_RESET]),
        .fb          (model_phases[FB]),
        .adc_track   (model_phases[ADC_TRACK]),
        .range_q     (model_phases[RANGE_Q]),
        .vh          (model_phases[VH]),
        .count       (count)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(string what);
        failures++;
        $display("FAIL %0t, count %0d: %s", $realtime, count, what);
    endtask

    // Strobe
    // Every output is compared 1 ns before the next rising edge, so a
    // gate-level netlist with unit delays has settled by then.
    logic [OUTPUTS-1:0] current;
    logic [OUTPUTS-1:0] previous;
    int previous_count = -2;
    bit range_watch = 1'b0;
    logic range_expected;

    function automatic bit rose(int index);
        return previous[index] === 1'b0 && current[index] === 1'b1;
    endfunction

    function automatic bit fell(int index);
        return previous[index] === 1'b1 && current[index] === 1'b0;
    endfunction

    task automatic check_edges();
        bit in_frame;
        in_frame = previous_count >= 0 && count == (previous_count + 1) % FRAME_COUNTS;

        // Non-overlap on every count
        if (fell(AZ) && fell(IN_TRACK))
            fail("az and in_track released on the same count");
        if (fell(IN_TRACK) && previous[AZ] !== 1'b0)
            fail("in_track fell while az was still on");
        if (rose(FB) && (previous[IN_TRACK] !== 1'b0 || previous[CF_RESET] !== 1'b0))
            fail($sformatf("fb rose with in_track %b and cf_reset %b on the count before",
                           previous[IN_TRACK], previous[CF_RESET]));
        if (current[FB] === 1'b1 && current[CF_RESET] === 1'b1)
            fail("fb and cf_reset both on");
        if (current[VH] === 1'b1 && current[AZ] !== 1'b1)
            fail("vh on while az is off");
        if (!in_frame) return;

        // End of TRANSFER and the start of the next frame
        if (count == N && !fell(ADC_TRACK))
            fail($sformatf("adc_track did not fall at N (%b to %b)", previous[ADC_TRACK], current[ADC_TRACK]));
        if (count == 0 && previous_count == N) begin
            if (!rose(AZ)) fail("az did not rise at N+1");
            if (!rose(PIXEL_RESET)) fail("pixel_reset did not rise at N+1");
            if (current[FB] !== 1'b1) fail("fb not on when az rose at N+1");
            if (current[IN_TRACK] !== 1'b1) fail("in_track not on at N+1");
            if (!rose(VH)) fail("vh did not rise at N+1");
        end
        if (count == FB_OPEN) begin
            if (!fell(FB)) fail("fb did not fall 250 ns into RESET");
            if (current[CF_RESET] !== 1'b0) fail("cf_reset on while fb falls");
        end
        if (count == FB_OPEN + 1 && !rose(CF_RESET))
            fail("cf_reset did not rise one count after fb fell");

        // Release order at the end of SAMPLE
        if (count == VH_OPEN && !fell(VH))
            fail("vh did not fall five counts before az");
        if (count == VH_OPEN - 1 && current[VH] !== 1'b1)
            fail("vh off before S-5");
        if (count == S) begin
            if (!fell(AZ)) fail("az did not fall at S");
            if (current[IN_TRACK] !== 1'b1) fail("in_track off at S");
        end
        if (count == S + 1 && (current[AZ] !== 1'b0 || current[IN_TRACK] !== 1'b1))
            fail($sformatf("az %b and in_track %b at S+1", current[AZ], current[IN_TRACK]));
        if (count == S + 2) begin
            if (!fell(IN_TRACK)) fail("in_track did not fall at S+2");
            if (!fell(CF_RESET)) fail("cf_reset did not fall at S+2");
        end
        if (count == S + 3 && !rose(FB))
            fail("fb did not rise at S+3");
        if (count == T && !(rose(IN_TRACK) && rose(ADC_TRACK)))
            fail("in_track and adc_track did not rise at T");

        // Range latched only at the start of a frame
        if (range_watch && count != 0 && current[RANGE_Q] !== previous[RANGE_Q])
            fail("range_q changed inside a frame");
        if (range_watch && count == 0 && current[RANGE_Q] !== range_expected)
            fail($sformatf("range_q %b at the frame start, range_in was %b", current[RANGE_Q], range_expected));
    endtask

    initial forever begin
        @(posedge clk);
        #(PERIOD - 1.0);
        current = dut_phases;
        for (int i = 0; i < OUTPUTS; i++)
            if (current[i] !== model_phases[i])
                fail($sformatf("%s is %b, the model gives %b", phase_name(i), current[i], model_phases[i]));
        if (rst_n === 1'b1) check_edges();
        previous = current;
        previous_count = rst_n === 1'b1 ? count : -2;
    end

    // Stimulus
    // Each step starts 1 ns after the rising edge that enters a count, away
    // from both edges, so the RTL and a gate-level netlist see the same order.
    task automatic wait_count(int target);
        do begin
            @(posedge clk);
            #1.0;
        end while (count != target);
    endtask

    task automatic run_frames(int frames);
        repeat (frames) wait_count(N);
    endtask

    task automatic change_range_in_hold(logic value);
        wait_count(S + HOLD_COUNTS / 2);
        range_in = value;
        range_expected = value;
        range_watch = 1'b1;
        wait_count(1);
    endtask

    // Reset asserted inside a window and released on a falling edge
    task automatic reset_at(int target, string window);
        logic [OUTPUTS-1:0] restart;
        wait_count(target);
        rst_n = 1'b0;
        range_watch = 1'b0;
        #(RESET_SETTLE);
        if (dut_phases !== PARKED)
            fail($sformatf("reset in %s: outputs %b, parked state %b", window, dut_phases, PARKED));
        repeat (4) begin
            @(negedge clk);
            if (dut_phases !== PARKED)
                fail($sformatf("held in reset: outputs %b, parked state %b", dut_phases, PARKED));
        end
        rst_n = 1'b1;

        restart = PARKED;
        restart[PIXEL_SELECT] = 1'b1;
        restart[RANGE_Q] = range_in;
        @(posedge clk);
        #(PERIOD - 1.0);
        if (count != 0)
            fail($sformatf("the first count after reset is %0d", count));
        if (dut_phases !== restart)
            fail($sformatf("first count after reset: outputs %b, expected %b", dut_phases, restart));
        range_expected = range_in;
        range_watch = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("sequencer bench, HOLD_COUNTS %0d", HOLD_COUNTS);
        #1.0 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        run_frames(2);
        change_range_in_hold(1'b1);
        run_frames(1);
        change_range_in_hold(1'b0);

        // a pulse on range_in that is gone before the frame starts
        wait_count(S);
        range_in = 1'b1;
        wait_count(T);
        range_in = 1'b0;
        run_frames(1);

        reset_at(T + TRANSFER_COUNTS / 2, "TRANSFER");
        run_frames(2);
        range_in = 1'b1;
        range_expected = 1'b1;
        reset_at(RESET_COUNTS + 20, "SAMPLE");
        run_frames(2);
        reset_at(S + HOLD_COUNTS / 2, "HOLD");
        run_frames(2);
        wait_count(FB_OPEN + 5);

        $display("failures = %0d", failures);
        $finish;
    end

    // twice as long as the stimulus takes
    initial begin
        #(30 * FRAME_COUNTS * PERIOD);
        $fatal(1, "time-out after 30 frames, the stimulus did not finish");
    end

endmodule
