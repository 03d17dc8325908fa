CDS column output range at gains 4, 2 and 1 from slow column ramps in TRANSFER
.include frame_drive.spice
.include sequencer.spice
.include column_line.spice
.include adc_load.spice
.include column_bias.spice
.include ../circuits/cds_column.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer_transfer20us.vvp"]

* Frame 0 at gain 4, frame 1 at gain 2, frame 2 at gain 1. TRANSFER starts 3.5 us
* into a frame and lasts 20 us. The column starts 20 mV above the reset level, so
* the output starts below the dark level, and falls 0.47 V in 19 us at gain 4. At
* gain 2 it falls the same in 8 us and at gain 1 in 4 us, which moves the output at
* about the gain-4 rate, and the run ends 4.5 us into the gain-1 transfer. At gain 1
* the ramp reaches 0.45 V above VCM, beyond the 0.3 V full scale, and bounds the
* span read there.
.param t0=25.5n frame=23.51u transfer=3.5u
.param level=0.55

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref lp_q vbn vbc vbp vcasn vcasp vabn vabp vdd 0 column_bias

* VCM and its quiet reference, the array buffer's share
vvcm vcm_source 0 0.2
rvcm vcm_source vcm 10k
rvcm_quiet vcm_source vcm_quiet 10k

vrange1 range1_in 0 pwl(0 {vdd} {t0+frame-0.5u} {vdd} {t0+frame-0.499u} 0)
vrange0 range0_in 0 pwl(0 0 {t0+frame-0.5u} 0 {t0+frame-0.499u} {vdd} {t0+2*frame-0.5u} {vdd} {t0+2*frame-0.499u} 0)
vlp lp_in 0 0
xdrive range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q frame_drive

vcolumn source 0 pwl(0 {level} {t0+1.55u} {level} {t0+1.57u} {level+0.02}
+ {t0+transfer+0.3u} {level+0.02} {t0+transfer+19.3u} {level-0.45}
+ {t0+frame} {level-0.45} {t0+frame+0.3u} {level} {t0+frame+1.55u} {level} {t0+frame+1.57u} {level+0.02}
+ {t0+frame+transfer+0.3u} {level+0.02} {t0+frame+transfer+8.3u} {level-0.45}
+ {t0+2*frame} {level-0.45} {t0+2*frame+0.3u} {level} {t0+2*frame+1.55u} {level} {t0+2*frame+1.57u} {level+0.02}
+ {t0+2*frame+transfer+0.3u} {level+0.02} {t0+2*frame+transfer+4.3u} {level-0.45})
rsource source pixel_col 6k
xline pixel_col col column_line

xcolumn col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp range1_q range0_q az in_track cf_reset fb vh vdd 0 cds_column
xadc out adc_track vdd 0 adc_load

.control
save col out vcm_source adc_track range1_q range0_q
tran 5n 55.1u
let vcm = v(vcm_source)
set wr_singlescale
set wr_vecnames
wrdata range.dat col out vcm adc_track range1_q range0_q
.endc
.end
