// Self-checking testbench of the sequencer against the phase model

`timescale 1ns / 1ps

module sequencer_tb #(
    parameter int HOLD_COUNTS = 200
);

    localparam int RESET_COUNTS = 100;
    localparam int SAMPLE_COUNTS = 50;
    localparam int TRANSFER_COUNTS = 100;
    localparam int LP_TRANSFER_COUNTS = 200;
    localparam int S = RESET_COUNTS + SAMPLE_COUNTS;
    localparam int T = S + HOLD_COUNTS;
    localparam int N = T + TRANSFER_COUNTS;
    localparam int LP_N = T + LP_TRANSFER_COUNTS;
    localparam int FB_OPEN = 25;
    localparam int VH_OPEN = S - 5;
    localparam int OUTPUTS = 11;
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
    logic range1_in = 1'b0;
    logic range0_in = 1'b0;
    logic lp_in = 1'b0;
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
    localparam int RANGE1_Q = 7;
    localparam int VH = 8;
    localparam int RANGE0_Q = 9;
    localparam int LP_Q = 10;

    // pixel_reset, az, in_track, fb and vh on, the rest off
    localparam logic [OUTPUTS-1:0] PARKED = 11'b001_0010_1101;

    function automatic string phase_name(int index);
        case (index)
            PIXEL_RESET:  return "pixel_reset";
            PIXEL_SELECT: return "pixel_select";
            AZ:           return "az";
            IN_TRACK:     return "in_track";
            CF_RESET:     return "cf_reset";
            FB:           return "fb";
            ADC_TRACK:    return "adc_track";
            RANGE1_Q:     return "range1_q";
            VH:           return "vh";
            RANGE0_Q:     return "range0_q";
            default:      return "lp_q";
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
        .range1_in   (range1_in),
        .range0_in   (range0_in),
        .lp_in       (lp_in),
        .pixel_reset (dut_phases[PIXEL_RESET]),
        .pixel_select(dut_phases[PIXEL_SELECT]),
        .az          (dut_phases[AZ]),
        .in_track    (dut_phases[IN_TRACK]),
        .cf_reset    (dut_phases[CF_RESET]),
        .fb          (dut_phases[FB]),
        .adc_track   (dut_phases[ADC_TRACK]),
        .range1_q    (dut_phases[RANGE1_Q]),
        .range0_q    (dut_phases[RANGE0_Q]),
        .vh          (dut_phases[VH]),
        .lp_q        (dut_phases[LP_Q])
    );

    phase_model #(
        .HOLD_COUNTS(HOLD_COUNTS)
    ) model (
        .clk         (clk),
        .rst_n       (rst_n),
        .range1_in   (range1_in),
        .range0_in   (range0_in),
        .lp_in       (lp_in),
        .pixel_reset (model_phases[PIXEL_RESET]),
        .pixel_select(model_phases[PIXEL_SELECT]),
        .az          (model_phases[AZ]),
        .in_track    (model_phases[IN_TRACK]),
        .cf_reset    (model_phases[CF_RESET]),
        .fb          (model_phases[FB]),
        .adc_track   (model_phases[ADC_TRACK]),
        .range1_q    (model_phases[RANGE1_Q]),
        .range0_q    (model_phases[RANGE0_Q]),
        .vh          (model_phases[VH]),
        .lp_q        (model_phases[LP_Q]),
        .count       (count)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(string what);
        failures++;
        $display("FAIL %0t, count %0d: %s", $realtime, count, what);
    endtask

    function automatic int frame_end(logic lp);
        return lp === 1'b1 ? LP_N : N;
    endfunction

    // Strobe
    // Every output is compared 1 ns before the next rising edge, so a
    // gate-level netlist with unit delays has settled by then. The inputs seen
    // at a strobe are the ones that the next edge takes.
    logic [OUTPUTS-1:0] current;
    logic [OUTPUTS-1:0] previous;
    logic [2:0] inputs_before;
    int previous_count = -2;
    bit whole_frame = 1'b0;
    int frames_seen [8];

    function automatic bit rose(int index);
        return previous[index] === 1'b0 && current[index] === 1'b1;
    endfunction

    function automatic bit fell(int index);
        return previous[index] === 1'b1 && current[index] === 1'b0;
    endfunction

    task automatic check_edges();
        bit in_frame;
        bit restart;
        int last;
        last = frame_end(previous[LP_Q]);
        in_frame = previous_count >= 0 && count == (previous_count == last ? 0 : previous_count + 1);
        restart = previous_count < 0 && count == 0;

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

        // Code and speed latched from the inputs at a frame start, and held
        if (restart || (in_frame && count == 0)) begin
            if ({current[RANGE1_Q], current[RANGE0_Q], current[LP_Q]} !== inputs_before)
                fail($sformatf("range1_q, range0_q, lp_q %b%b%b at the frame start, the inputs were %b",
                               current[RANGE1_Q], current[RANGE0_Q], current[LP_Q], inputs_before));
            whole_frame = 1'b1;
        end
        if (in_frame && count != 0 && (current[RANGE1_Q] !== previous[RANGE1_Q] ||
                current[RANGE0_Q] !== previous[RANGE0_Q] || current[LP_Q] !== previous[LP_Q]))
            fail("range1_q, range0_q or lp_q changed inside a frame");
        if (!in_frame) return;

        // End of TRANSFER at the frame's own speed, and the start of the next frame
        if (current[LP_Q] === 1'b1 && count == N && current[ADC_TRACK] !== 1'b1)
            fail("adc_track off at N in a low-power frame");
        if (count == frame_end(current[LP_Q])) begin
            if (!fell(ADC_TRACK))
                fail($sformatf("adc_track did not fall at the frame end %0d (%b to %b)",
                               count, previous[ADC_TRACK], current[ADC_TRACK]));
            if (whole_frame && (^{current[RANGE1_Q], current[RANGE0_Q], current[LP_Q]}) !== 1'bx)
                frames_seen[{current[RANGE1_Q], current[RANGE0_Q], current[LP_Q]}]++;
        end
        if (count == 0) begin
            if (!rose(AZ)) fail("az did not rise at the frame end + 1");
            if (!rose(PIXEL_RESET)) fail("pixel_reset did not rise at the frame end + 1");
            if (current[FB] !== 1'b1) fail("fb not on when az rose at the frame end + 1");
            if (current[IN_TRACK] !== 1'b1) fail("in_track not on at the frame end + 1");
            if (!rose(VH)) fail("vh did not rise at the frame end + 1");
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
    endtask

    initial forever begin
        @(posedge clk);
        #(PERIOD - 1.0);
        current = dut_phases;
        for (int i = 0; i < OUTPUTS; i++)
            if (current[i] !== model_phases[i])
                fail($sformatf("%s is %b, the model gives %b", phase_name(i), current[i], model_phases[i]));
        if (rst_n === 1'b1) check_edges();
        else whole_frame = 1'b0;
        previous = current;
        previous_count = rst_n === 1'b1 ? count : -2;
        inputs_before = {range1_in, range0_in, lp_in};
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

    task automatic next_frame();
        wait_count(0);
    endtask

    // New code and speed inside a frame, taken at the next frame start
    task automatic set_inputs(int at, logic [1:0] code, logic lp);
        wait_count(at);
        {range1_in, range0_in} = code;
        lp_in = lp;
        next_frame();
    endtask

    // Reset asserted inside a window and released on a falling edge
    task automatic reset_at(int target, string window);
        logic [OUTPUTS-1:0] restart;
        wait_count(target);
        rst_n = 1'b0;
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
        restart[RANGE1_Q] = range1_in;
        restart[RANGE0_Q] = range0_in;
        restart[LP_Q] = lp_in;
        @(posedge clk);
        #(PERIOD - 1.0);
        if (count != 0)
            fail($sformatf("the first count after reset is %0d", count));
        if (dut_phases !== restart)
            fail($sformatf("first count after reset: outputs %b, expected %b", dut_phases, restart));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("sequencer bench, HOLD_COUNTS %0d", HOLD_COUNTS);
        #1.0 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Every code at full speed, changed in HOLD
        next_frame();
        set_inputs(S + HOLD_COUNTS / 2, 2'b01, 1'b0);
        set_inputs(S + HOLD_COUNTS / 2, 2'b10, 1'b0);
        set_inputs(S + HOLD_COUNTS / 2, 2'b11, 1'b0);

        // lp set in TRANSFER, then every code at low power, changed in SAMPLE,
        // HOLD and in the part of TRANSFER that only a low-power frame has
        set_inputs(T + TRANSFER_COUNTS / 2, 2'b00, 1'b1);
        set_inputs(RESET_COUNTS + 20, 2'b01, 1'b1);
        set_inputs(S + HOLD_COUNTS / 2, 2'b10, 1'b1);
        set_inputs(N + 50, 2'b11, 1'b1);

        // lp cleared with the code in the same frame
        set_inputs(N + 50, 2'b00, 1'b0);

        // Pulses on the inputs that are gone before the frame starts
        wait_count(S);
        {range1_in, range0_in, lp_in} = 3'b111;
        wait_count(T);
        {range1_in, range0_in, lp_in} = 3'b000;
        next_frame();
        next_frame();

        // Reset in each window at full speed
        reset_at(T + TRANSFER_COUNTS / 2, "TRANSFER");
        next_frame();
        {range1_in, range0_in} = 2'b10;
        reset_at(RESET_COUNTS + 20, "SAMPLE");
        next_frame();
        reset_at(S + HOLD_COUNTS / 2, "HOLD");
        next_frame();

        // Reset in each window at low power
        set_inputs(S + HOLD_COUNTS / 2, 2'b01, 1'b1);
        reset_at(N + 50, "low-power TRANSFER");
        next_frame();
        reset_at(RESET_COUNTS + 20, "low-power SAMPLE");
        next_frame();
        reset_at(S + HOLD_COUNTS / 2, "low-power HOLD");
        next_frame();
        lp_in = 1'b0;
        next_frame();
        next_frame();
        wait_count(FB_OPEN + 5);

        for (int code = 0; code < 4; code++)
            for (int lp = 0; lp < 2; lp++)
                if (frames_seen[2 * code + lp] == 0)
                    fail($sformatf("no whole frame checked at code %b with lp %0d", 2'(code), lp));

        $display("failures = %0d", failures);
        $finish;
    end

    // about twice as long as the stimulus takes
    initial begin
        #(60 * (LP_N + 1) * PERIOD);
        $fatal(1, "time-out after 60 frames, the stimulus did not finish");
    end

endmodule
