CDS column dark level at gain 4 with 30 ns phase edges against 1 ns
.include frame_drive.spice
.include sequencer.spice
.include column_line.spice
.include adc_load.spice
.include column_bias.spice
.include edge_line.spice
.include ../circuits/cds_column.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer.vvp"]

* The bound is 0.1 mV, and at the default tolerances the simulator's steps
* across the switch edges alone moved the difference by 0.6 mV
.option reltol=1e-5 abstol=1e-13 vntol=1e-7

* Two columns of one sequencer, each with its own bias, VCM resistors, column
* line and ADC, so that the phase edges at their pins are all that differs

vdd vdd 0 {vdd}
vvcm vcm_source 0 0.2

vrange1 range1_in 0 {vdd}
vrange0 range0_in 0 0
vlp lp_in 0 0
xdrive range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q frame_drive

* slow column's phase lines
xaz_line az az_slow edge_line
xin_line in_track in_track_slow edge_line
xcfr_line cf_reset cf_reset_slow edge_line
xfb_line fb fb_slow edge_line
xvh_line vh vh_slow edge_line

vcolumn source 0 0.55

* fast column
ifast_ref vdd iref_fast 10u
xfast_bias iref_fast lp_q vbn_fast vbc_fast vbp_fast vcasn_fast vcasp_fast vabn_fast vabp_fast vdd 0 column_bias
rfast_vcm vcm_source vcm_fast 10k
rfast_quiet vcm_source vcm_quiet_fast 10k
rfast_source source pixel_fast 6k
xfast_line pixel_fast col_fast column_line
xfast col_fast out_fast vcm_fast vcm_quiet_fast vbn_fast vbc_fast vbp_fast vcasn_fast vcasp_fast vabn_fast vabp_fast
+ range1_q range0_q az in_track cf_reset fb vh vdd 0 cds_column
xfast_adc out_fast adc_track vdd 0 adc_load

* slow column
islow_ref vdd iref_slow 10u
xslow_bias iref_slow lp_q vbn_slow vbc_slow vbp_slow vcasn_slow vcasp_slow vabn_slow vabp_slow vdd 0 column_bias
rslow_vcm vcm_source vcm_slow 10k
rslow_quiet vcm_source vcm_quiet_slow 10k
rslow_source source pixel_slow 6k
xslow_line pixel_slow col_slow column_line
xslow col_slow out_slow vcm_slow vcm_quiet_slow vbn_slow vbc_slow vbp_slow vcasn_slow vcasp_slow vabn_slow vabp_slow
+ range1_q range0_q az_slow in_track_slow cf_reset_slow fb_slow vh_slow vdd 0 cds_column
xslow_adc out_slow adc_track vdd 0 adc_load

.control
save az az_slow adc_track range1_q range0_q col_fast col_slow xfast_adc.sample xslow_adc.sample vcm_source
* Steps of at most 2 ns: with 5 ns the sequencer missed a clock edge in 4 of
* 150 mismatch runs (doc/notes/bench-five-ns-steps.md)
tran 2n 9.08u
let sample_fast = v(xfast_adc.sample)
let sample_slow = v(xslow_adc.sample)
let vcm = v(vcm_source)
set wr_singlescale
set wr_vecnames
wrdata edge_offset.dat az az_slow adc_track range1_q range0_q col_fast col_slow sample_fast sample_slow vcm
.endc
.end
