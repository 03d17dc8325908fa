CDS column gain from a stepped column source in each range
.include frame_drive.spice
.include sequencer.spice
.include column_line.spice
.include adc_load.spice
.include column_bias.spice
.include ../circuits/cds_column.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer.vvp"]

* Frame k starts at t0 + k*frame. The column steps down by dk in HOLD of frame k.
* Frames 0 to 3 at gain 1, frames 4 and 5 at gain 2, frames 6 to 8 at gain 4; the
* middle gain-4 step ends near 0.9 V.
.param t0=25.5n frame=4.51u step_at=1.55u back_at=4.51u
.param d1=0.1 d2=0.2 d3=0.3 d4=0.1 d5=0.3 d6=0.075 d7=0.175 d8=0.3
.param level=0.55

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref lp_q vbn vbc vbp vcasn vcasp vabn vabp vdd 0 column_bias

* VCM and its quiet reference, the array buffer's share
vvcm vcm_source 0 0.2
rvcm vcm_source vcm 10k
rvcm_quiet vcm_source vcm_quiet 10k

vrange1 range1_in 0 pwl(0 0 {t0+6*frame-0.5u} 0 {t0+6*frame-0.499u} {vdd})
vrange0 range0_in 0 pwl(0 0 {t0+4*frame-0.5u} 0 {t0+4*frame-0.499u} {vdd}
+ {t0+6*frame-0.5u} {vdd} {t0+6*frame-0.499u} 0)
vlp lp_in 0 0
xdrive range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q frame_drive

* pixel follower stand-in with its output resistance
vcolumn source 0 pwl(0 {level}
+ {t0+1*frame+step_at} {level} {t0+1*frame+step_at+20n} {level-d1} {t0+1*frame+back_at} {level-d1} {t0+1*frame+back_at+20n} {level}
+ {t0+2*frame+step_at} {level} {t0+2*frame+step_at+20n} {level-d2} {t0+2*frame+back_at} {level-d2} {t0+2*frame+back_at+20n} {level}
+ {t0+3*frame+step_at} {level} {t0+3*frame+step_at+20n} {level-d3} {t0+3*frame+back_at} {level-d3} {t0+3*frame+back_at+20n} {level}
+ {t0+4*frame+step_at} {level} {t0+4*frame+step_at+20n} {level-d4} {t0+4*frame+back_at} {level-d4} {t0+4*frame+back_at+20n} {level}
+ {t0+5*frame+step_at} {level} {t0+5*frame+step_at+20n} {level-d5} {t0+5*frame+back_at} {level-d5} {t0+5*frame+back_at+20n} {level}
+ {t0+6*frame+step_at} {level} {t0+6*frame+step_at+20n} {level-d6} {t0+6*frame+back_at} {level-d6} {t0+6*frame+back_at+20n} {level}
+ {t0+7*frame+step_at} {level} {t0+7*frame+step_at+20n} {level-d7} {t0+7*frame+back_at} {level-d7} {t0+7*frame+back_at+20n} {level}
+ {t0+8*frame+step_at} {level} {t0+8*frame+step_at+20n} {level-d8} {t0+8*frame+back_at} {level-d8} {t0+8*frame+back_at+20n} {level})
rsource source pixel_col 6k
xline pixel_col col column_line

xcolumn col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp range1_q range0_q az in_track cf_reset fb vh vdd 0 cds_column
xadc out adc_track vdd 0 adc_load

.control
save col xadc.sample vcm_source az adc_track range1_q range0_q
* Steps of at most 2 ns: with 5 ns the sequencer missed a clock edge in 4 of
* 150 mismatch runs (doc/notes/bench-five-ns-steps.md)
tran 2n 40.7u
let sample = v(xadc.sample)
let vcm = v(vcm_source)
set wr_singlescale
set wr_vecnames
wrdata gain.dat col sample vcm az adc_track range1_q range0_q
.endc
.end
