* Sequencer under co-simulation with bridges at the corner's supply
.subckt sequencer clk rst_n range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q

* Equal thresholds: an unknown band would give Icarus two posedges per clock edge
aadc [range1_in range0_in lp_in rst_n] [d_range1 d_range0 d_lp d_rst] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* The bench clock is a triangle that reaches no analog node but this bridge.
* Its threshold sits at the peak, where the source puts a time point, so the
* rising edge falls on it; the falling edge comes at the next time point, and
* the sequencer uses rising edges only. A 1 ns square clock put time points on
* all four corners of every cycle: one offset run took 18453 time points with
* it and 5008 with the triangle, and its phase edges came up to 1.3 ns later
* with the triangle, where the simulator's steps are longer.
aclock [clk] [d_clk] clock_in
.model clock_in adc_bridge in_low={0.999*vdd} in_high={0.999*vdd} rise_delay=10p fall_delay=10p

* d_cosim maps vectors most significant bit first. The deck gives the model
* sequencer_rtl, which names the compiled RTL of its frame timing.
acosim [d_lp d_range0 d_range1 d_rst d_clk] [d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] sequencer_rtl

adac [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10] [pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q vh range0_q lp_q] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends sequencer
