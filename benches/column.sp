CDS column reading the bench pixel, dark and lit frames in both ranges
.include frame_drive.spice
.include sequencer.spice
.include pixel.spice
.include column_line.spice
.include adc_load.spice
.include ../circuits/cds_column.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer.vvp"]

* Frame k starts at t0 + k*frame: 0 and 1 gain 1 dark, 2 gain 1 lit, 3 gain 4 dark,
* 4 gain 4 lit, 5 gain 4 under continuous light at ten times full scale
.param t0=25.5n frame=4.51u
.param iph=2.59n
.param light_on=1.52u light_off=3.48u

vdd vdd 0 {vdd}
iref vdd iref 10u
vvcm vcm_source 0 0.2
rvcm vcm_source vcm_in 10k

* range latched at the start of frame 3
vrange range_in 0 pwl(0 0 {t0+3*frame-0.5u} 0 {t0+3*frame-0.499u} {vdd})
xdrive range_in pixel_reset pixel_select az in_track cf_reset fb adc_track range_q frame_drive

* pixel and photocurrent
xpixel pixel_col pd pixel_reset pixel_select vdd 0 pixel
iphoto pd 0 pwl(0 0
+ {t0+2*frame+light_on} 0 {t0+2*frame+light_on+1n} {iph} {t0+2*frame+light_off} {iph} {t0+2*frame+light_off+1n} 0
+ {t0+4*frame+light_on} 0 {t0+4*frame+light_on+1n} {iph} {t0+4*frame+light_off} {iph} {t0+4*frame+light_off+1n} 0
+ {t0+5*frame} 0 {t0+5*frame+1n} {10*iph})
xline pixel_col col column_line

xcolumn col out iref vcm_in range_q az in_track cf_reset fb vdd 0 cds_column
xadc out adc_track vdd 0 adc_load

.control
save col out xadc.sample xcolumn.vcm az adc_track range_q fb vdd#branch pixel_col
save xcolumn.xcore.cfb xcolumn.xcore.sum
tran 2n 27.15u
let sample = v(xadc.sample)
let vcm = v(xcolumn.vcm)
let idd = -i(vdd)
let cfb = v(xcolumn.xcore.cfb)
let sum = v(xcolumn.xcore.sum)
set wr_singlescale
set wr_vecnames
wrdata column.dat col sample vcm az adc_track range_q fb cfb sum idd
.endc
.end
