CDS column output range at gain 4 from a slow column ramp in TRANSFER
.include frame_drive.spice
.include sequencer.spice
.include column_line.spice
.include adc_load.spice
.include column_bias.spice
.include ../circuits/cds_column.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer_transfer20us.vvp"]

* TRANSFER starts at t0 + 3.5 us and lasts 20 us. The column starts 20 mV above the
* reset level, so the output starts below the dark level, and falls 0.47 V in 19 us.
.param t0=25.5n transfer=3.5u
.param level=0.55

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref lp_q vbn vbc vbp vcasn vcasp vabn vabp vdd 0 column_bias

* VCM and its quiet reference, the array buffer's share
vvcm vcm_source 0 0.2
rvcm vcm_source vcm 10k
rvcm_quiet vcm_source vcm_quiet 10k

vrange1 range1_in 0 {vdd}
vrange0 range0_in 0 0
vlp lp_in 0 0
xdrive range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q frame_drive

vcolumn source 0 pwl(0 {level} {t0+1.55u} {level} {t0+1.57u} {level+0.02}
+ {t0+transfer+0.3u} {level+0.02} {t0+transfer+19.3u} {level-0.45})
rsource source pixel_col 6k
xline pixel_col col column_line

xcolumn col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp range1_q range0_q az in_track cf_reset fb vh vdd 0 cds_column
xadc out adc_track vdd 0 adc_load

.control
save col out vcm_source adc_track
tran 5n 23.5u
let vcm = v(vcm_source)
set wr_singlescale
set wr_vecnames
wrdata range.dat col out vcm adc_track
.endc
.end
