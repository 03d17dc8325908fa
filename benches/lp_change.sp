CDS column dark frames across lp changes
.include frame_drive.spice
.include sequencer.spice
.include column_line.spice
.include adc_load.spice
.include column_bias.spice
.include ../circuits/cds_column.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer.vvp"]

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref lp_q vbn vbc vbp vcasn vcasp vabn vabp vdd 0 column_bias

* VCM and its quiet reference, the array buffer's share
vvcm vcm_source 0 0.2
rvcm vcm_source vcm 10k
rvcm_quiet vcm_source vcm_quiet 10k

* lp rises during frame 1 and falls during frame 3, each latched at the next RESET
vrange1 range1_in 0 {vdd}
vrange0 range0_in 0 0
vlp lp_in 0 pwl(0 0 6u 0 6.001u {vdd} 15u {vdd} 15.001u 0)
xdrive range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q frame_drive

vcolumn source 0 0.55
rsource source pixel_col 6k
xline pixel_col col column_line

xcolumn col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp range1_q range0_q az in_track cf_reset fb vh vdd 0 cds_column
xadc out adc_track vdd 0 adc_load

.control
save col xadc.sample vcm_source az adc_track range1_q range0_q lp_q vbn vbc vbp vcasn vcasp vabn vabp out
tran 2n 30u
let sample = v(xadc.sample)
let vcm = v(vcm_source)
set wr_singlescale
set wr_vecnames
wrdata lp_change.dat col sample vcm az adc_track range1_q range0_q lp_q vbn vbc vbp vcasn vcasp vabn vabp out
.endc
.end
