* Bench clock, sequencer and phase lines with a driver's source resistance
.subckt frame_drive range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q
* The clock peaks at 5.5 ns and every 10 ns after, where the sequencer takes
* its rising edge (see the sequencer's clock bridge)
vclock clk 0 pulse(0 {vdd} 0.5n 5n 5n 0 10n)
vreset rst_n 0 pwl(0 0 20n 0 21n {vdd})
xsequencer clk rst_n range1_in range0_in lp_in ph_rst ph_sel ph_az ph_trk ph_cfr ph_fb ph_adc ph_rng1 ph_rng0 ph_vh ph_lp sequencer

* row driver at the pixel rail
erow row 0 ph_rst 0 {vrst/vdd}
rrow row pixel_reset 1k
crow pixel_reset 0 50f

* phase line drivers
rsel ph_sel pixel_select 1k
csel pixel_select 0 50f
raz ph_az az 1k
rtrk ph_trk in_track 1k
rcfr ph_cfr cf_reset 1k
rfb ph_fb fb 1k
radc ph_adc adc_track 1k
rrng1 ph_rng1 range1_q 1k
rrng0 ph_rng0 range0_q 1k
rvh ph_vh vh 1k
rlp ph_lp lp_q 1k
.ends frame_drive
