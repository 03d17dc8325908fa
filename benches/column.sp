CDS column reading the bench pixel, dark and lit frames in every range and at both speeds
.include frame_drive.spice
.include sequencer.spice
.include pixel.spice
.include column_line.spice
.include adc_load.spice
.include column_bias.spice
.include ../circuits/cds_column.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer.vvp"]

* Frames 0 to 7 run at full speed and start at t0 + k*frame: 0 gain 1 under the
* calibrating light (not judged), 1 gain 1 dark, 2 gain 1 lit, 3 gain 4 dark,
* 4 gain 4 lit, then gain 4 under continuous light at 10 (frame 5), 4 (frame 6)
* and 100 (frame 7) times full scale. lp is set for frames 8 (gain 2 dark),
* 9 (gain 2 lit) and 10 (gain 4 lit), and frame 11 (gain 4 lit) is back at full
* speed, so frames 8 and 11 are the first after each change of speed.
.param t0=25.5n frame=4.51u lp_frame=5.51u
.param t8={t0+8*frame} t9={t8+lp_frame} t10={t9+lp_frame} t11={t10+lp_frame}
.param iph=2.59n $ first guess, the first pass below sets the photocurrent
.param light_on=1.52u light_off=3.48u

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref lp_q vbn vbc vbp vcasn vcasp vabn vabp vdd 0 column_bias

* VCM and its quiet reference, the array buffer's share
vvcm vcm_source 0 0.2
rvcm vcm_source vcm 10k
rvcm_quiet vcm_source vcm_quiet 10k

* code and speed, each latched at the start of the next frame
vrange1 range1_in 0 pwl(0 0 {t0+3*frame-0.5u} 0 {t0+3*frame-0.499u} {vdd}
+ {t8-0.5u} {vdd} {t8-0.499u} 0 {t10-0.5u} 0 {t10-0.499u} {vdd})
vrange0 range0_in 0 pwl(0 0 {t8-0.5u} 0 {t8-0.499u} {vdd} {t10-0.5u} {vdd} {t10-0.499u} 0)
vlp lp_in 0 pwl(0 0 {t8-0.5u} 0 {t8-0.499u} {vdd} {t11-0.5u} {vdd} {t11-0.499u} 0)
xdrive range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q frame_drive

* pixel and photocurrent
* The photocurrent is a light pulse of unit height times a transconductance, so
* that the control section can scale it. The bench pixel's swing for a given
* charge follows the corner (the photodiode's junction and the follower's gain),
* so a first pass lights frame 0 alone and scales the photocurrent until the lit
* column swing is the 0.3 V full scale at this corner. The second pass runs
* every frame with that photocurrent and the calibrating light off.
xpixel pixel_col pd pixel_reset pixel_select vdd 0 pixel
vlight light 0 pwl(0 0
+ {t0+2*frame+light_on} 0 {t0+2*frame+light_on+1n} 1 {t0+2*frame+light_off} 1 {t0+2*frame+light_off+1n} 0
+ {t0+4*frame+light_on} 0 {t0+4*frame+light_on+1n} 1 {t0+4*frame+light_off} 1 {t0+4*frame+light_off+1n} 0
+ {t0+5*frame} 0 {t0+5*frame+1n} 10 {t0+6*frame} 10 {t0+6*frame+1n} 4
+ {t0+7*frame} 4 {t0+7*frame+1n} 100 {t8} 100 {t8+1n} 0
+ {t9+light_on} 0 {t9+light_on+1n} 1 {t9+light_off} 1 {t9+light_off+1n} 0
+ {t10+light_on} 0 {t10+light_on+1n} 1 {t10+light_off} 1 {t10+light_off+1n} 0
+ {t11+light_on} 0 {t11+light_on+1n} 1 {t11+light_off} 1 {t11+light_off+1n} 0)
vcalibrate calibrate 0 pwl(0 0 {t0+light_on} 0 {t0+light_on+1n} 1 {t0+light_off} 1 {t0+light_off+1n} 0)
gphoto pd 0 light 0 {iph}
gcalibrate pd 0 calibrate 0 {iph}
xline pixel_col col column_line

xcolumn col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp range1_q range0_q az in_track cf_reset fb vh vdd 0 cds_column
xadc out adc_track vdd 0 adc_load

.control
* The run stops after frame 0, lit by the calibrating light alone, and reads its
* column at the reset sample (az falls) and the ADC sample (adc_track falls) as
* the readout does. It sets the photocurrent of the later frames from that swing
* and resumes the same run: the co-simulated sequencer cannot start twice.
save col out xadc.sample vcm_source vcm vh az adc_track range1_q range0_q lp_q fb vdd vdd#branch pixel_col in_track cf_reset pixel_reset
save xcolumn.xcore.cfb xcolumn.xcore.sum
stop when time > 4.6u
* Steps of at most 2 ns: with 5 ns the sequencer missed a clock edge in 4 of
* 150 mismatch runs (doc/notes/bench-five-ns-steps.md)
* The run ends 1 us after frame 11's ADC sample, which the VCM kick reads.
tran 2n 58.21u
* swing stays 0, and the run stops, if a measurement below fails
let swing = 0
let half = 0.5*v(vdd)[0]
meas tran cal_reset_at when v(az)=$&half fall=1
meas tran cal_sample_at when v(adc_track)=$&half fall=1
meas tran cal_col_reset_v find v(col) at=$&cal_reset_at
meas tran cal_col_lit_v find v(col) at=$&cal_sample_at
let swing = cal_col_reset_v - cal_col_lit_v
if swing < 0.1
  echo "calibration: frame 0 swings $&swing V, the pixel does not integrate"
  quit 1
end
let iph_full_scale = @gphoto[gain] * 0.3 / swing
let iph_na = 1e9*iph_full_scale
echo "calibration: frame 0 swings $&swing V, photocurrent set to $&iph_na nA"
alter @gphoto[gain] = iph_full_scale
alter @gcalibrate[gain] = 0
delete all
resume

let sample = v(xadc.sample)
let vcm_line = v(vcm)
let vcm = v(vcm_source)
let idd = -i(vdd)
let cfb = v(xcolumn.xcore.cfb)
let sum = v(xcolumn.xcore.sum)
set wr_singlescale
set wr_vecnames
wrdata column.dat col sample vcm vcm_line az adc_track range1_q range0_q lp_q fb cfb sum idd in_track cf_reset pixel_reset vh
.endc
.end
