CDS column, a warm-up frame and two or three frames at the column steps d1, d2 and d3
.include ../frame_drive.spice
.include ../sequencer.spice
.include ../column_line.spice
.include ../adc_load.spice
.include ../column_bias.spice
.include ../../circuits/cds_column.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer.vvp"]

* The model bench sets the steps, the range code (code1, code0), the speed
* (lp_on) and the number of stepped frames, so each run can take a few of its
* levels. Frame k starts at t0 + k*frame, and the column steps down in its HOLD
* as in the gain bench and back when the frame ends.
.param t0=25.5n frame={4.51u+lp_on*1u} step_at=1.55u back_at={frame}
.param level=0.55
.csparam stop={t0+(frames+1)*frame+0.105u}

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref lp_q vbn vbc vbp vcasn vcasp vabn vabp vdd 0 column_bias

* VCM and its quiet reference, the array buffer's share
vvcm vcm_source 0 0.2
rvcm vcm_source vcm 10k
rvcm_quiet vcm_source vcm_quiet 10k

vrange1 range1_in 0 {code1*vdd}
vrange0 range0_in 0 {code0*vdd}
vlp lp_in 0 {lp_on*vdd}
xdrive range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q frame_drive

* pixel follower stand-in with its output resistance
vcolumn source 0 pwl(0 {level}
+ {t0+1*frame+step_at} {level} {t0+1*frame+step_at+20n} {level-d1} {t0+1*frame+back_at} {level-d1} {t0+1*frame+back_at+20n} {level}
+ {t0+2*frame+step_at} {level} {t0+2*frame+step_at+20n} {level-d2} {t0+2*frame+back_at} {level-d2} {t0+2*frame+back_at+20n} {level}
+ {t0+3*frame+step_at} {level} {t0+3*frame+step_at+20n} {level-d3} {t0+3*frame+back_at} {level-d3} {t0+3*frame+back_at+20n} {level})
rsource source pixel_col 6k
xline pixel_col col column_line

xcolumn col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp range1_q range0_q az in_track cf_reset fb vh vdd 0 cds_column
xadc out adc_track vdd 0 adc_load

.control
save col xadc.sample vcm_source az adc_track range1_q range0_q lp_q
tran 2n $&stop
let sample = v(xadc.sample)
let vcm = v(vcm_source)
set wr_singlescale
set wr_vecnames
wrdata column.dat col sample vcm az adc_track range1_q range0_q lp_q
.endc
.end
