CDS column gain-4 settling with lp set, 1 V output step and TRANSFER held for 5 us
.include frame_drive.spice
.include sequencer.spice
.include column_line.spice
.include adc_load.spice
.include column_bias.spice
.include ../circuits/bias_row.spice
.include ../circuits/bias_tap.spice
.include ../circuits/column_sink.spice
.include ../circuits/cds_column.spice
* This build holds TRANSFER for 5.1 us only while lp is latched, and keeps the
* 1.0 us TRANSFER of a full-speed frame
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer_lp_transfer5us.vvp"]

* The bound is 1 mV on 1 V, so the default tolerances are too coarse
.option reltol=1e-5 abstol=1e-13 vntol=1e-7

* Frame 0 runs at full speed and leaves a dark sample on the ADC capacitor.
* lp is latched at the start of frame 1, the first frame after the change,
* which steps the column by 0.25 V in HOLD.
.param t0=25.5n frame=4.51u step_at=1.55u
.param level=0.55 step=0.25

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref lp_q vbn vbc vbp vcasn vcasp vabn vabp vdd 0 column_bias

* VCM and its quiet reference, the array buffer's share
vvcm vcm_source 0 0.2
rvcm vcm_source vcm 10k
rvcm_quiet vcm_source vcm_quiet 10k

vrange1 range1_in 0 {vdd}
vrange0 range0_in 0 0
vlp lp_in 0 pwl(0 0 2u 0 2.001u {vdd})
xdrive range1_in range0_in lp_in pixel_reset pixel_select az in_track cf_reset fb adc_track range1_q range0_q vh lp_q frame_drive

vcolumn source 0 pwl(0 {level} {t0+frame+step_at} {level} {t0+frame+step_at+20n} {level-step})
rsource source pixel_col 6k
xline pixel_col col column_line

xcolumn col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp range1_q range0_q az in_track cf_reset fb vh vdd 0 cds_column
xadc out adc_track vdd 0 adc_load

* readout.settle takes the ADC's sample 2.0 us after transfer starts against the
* column's output at 5 us, so a TRANSFER that ends early is read as its held sample
.control
save col out xadc.sample vcm_source az adc_track range1_q range0_q lp_q
tran 2n 13.2u
let sample = v(xadc.sample)
let vcm = v(vcm_source)
set wr_singlescale
set wr_vecnames
wrdata settle_lp.dat col out sample vcm az adc_track range1_q range0_q lp_q
.endc
.end
