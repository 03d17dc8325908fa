# cds_sequencer at 100 MHz

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs
# rst_n is released and the range code and lp change from registers of the
# sensor's control block on the same clock.
set inputs [get_ports {rst_n range1_in range0_in lp_in}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock clk -max 3.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# Phase outputs
# Each phase runs along the row through row buffers to the columns' local
# switch drivers. We leave that distribution 6 ns of the 10 ns count, so phase
# edges leave the block within 4 ns of the clock edge and two edges one count
# apart are at least 6 ns apart at its pins.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
