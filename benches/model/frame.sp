CDS core frames: dark output in each range, and the ADC sample step at a dark and a lit gain-4 output
.include ../adc_load.spice
.include ../../circuits/cds_core.spice
.include ../column_bias.spice
.include ../../circuits/column_sink.spice

* The phases follow the sequencer's counts from the end of SAMPLE: az falls at
* S, vh 50 ns before it, in_track and cf_reset at S+2, fb rises at S+3, in_track and adc_track rise
* at T = S+200 and adc_track falls at N = T+100. Edges are 1 ns through 1 kOhm,
* as the bench's phase drivers give them, and the time step is the column
* bench's, because the charge that S_az leaves moves by about 25 uV at the
* output between a 2 ns and a 0.5 ns step.
.param s=0.3u edge=1n

vdd vdd 0 {vdd}
vaz az_drive 0 pwl(0 {vdd} {s} {vdd} {s+edge} 0)
vtrack track_drive 0 pwl(0 {vdd} {s+20n} {vdd} {s+20n+edge} 0 {s+2u} 0 {s+2u+edge} {vdd})
vcfr cfr_drive 0 pwl(0 {vdd} {s+20n} {vdd} {s+20n+edge} 0)
vfb fb_drive 0 pwl(0 0 {s+30n} 0 {s+30n+edge} {vdd})
vadc adc_drive 0 pwl(0 0 {s+2u} 0 {s+2u+edge} {vdd} {s+3u} {vdd} {s+3u+edge} 0)
vvh vh_drive 0 pwl(0 {vdd} {s-50n} {vdd} {s-50n+edge} 0)
raz az_drive az 1k
rtrack track_drive in_track 1k
rcfr cfr_drive cf_reset 1k
rfb fb_drive fb 1k
radc adc_drive adc_track 1k
rvh vh_drive vh 1k
vhigh hi 0 {vdd}
vlow lo 0 0

* One core with its bias, sink and ADC load. The column source steps down by
* step in HOLD, through the pixel follower's output resistance and the column's
* capacitance, as in the loop and noise benches.
.subckt frame_column out reference range1 range0 az in_track cf_reset fb adc_track vh vdd vss level=0.55 step=0
iref vdd iref 10u
xbias iref vss vbn vbc vbp vcasn vcasp vabn vabp vdd vss column_bias
vvcm reference vss 0.2
rvcm reference vcm 10k
rvcm_quiet reference vcm_quiet 10k
vcolumn source vss pwl(0 {level} 1.35u {level} 1.37u {level-step})
rsource source col 7k
ccolumn col vss 2p
xsink col vbn vbc vss column_sink
xcore col out out vcm vcm_quiet range1 range0 az in_track cf_reset fb vh vbp vcasp vcasn vabp vabn vdd vss cds_core
xadc out adc_track vdd vss adc_load
cwire_vbn vbn vss 20f
cwire_vbc vbc vss 20f
cwire_vbp vbp vss 20f
cwire_vabp vabp vss 20f
cwire_vabn vabn vss 20f
cwire_out out vss 20f
.ends frame_column

xdark4 o_dark4 m_dark4 hi hi az in_track cf_reset fb adc_track vh vdd 0 frame_column
xlit4 o_lit4 m_lit4 hi hi az in_track cf_reset fb adc_track vh vdd 0 frame_column step=0.3
xdark2 o_dark2 m_dark2 lo hi az in_track cf_reset fb adc_track vh vdd 0 frame_column
xdark1 o_dark1 m_dark1 lo lo az in_track cf_reset fb adc_track vh vdd 0 frame_column

.control
save o_dark4 m_dark4 o_lit4 m_lit4 o_dark2 m_dark2 o_dark1 m_dark1 xdark4.xadc.sample xlit4.xadc.sample
tran 2n 3.4u
* out 2 ns before the ADC switch opens, and the sample 50 ns after
meas tran out_dark4 find v(o_dark4) at=3.298u
meas tran vcm_dark4 find v(m_dark4) at=3.298u
meas tran sample_dark4 find v(xdark4.xadc.sample) at=3.35u
meas tran out_lit4 find v(o_lit4) at=3.298u
meas tran vcm_lit4 find v(m_lit4) at=3.298u
meas tran sample_lit4 find v(xlit4.xadc.sample) at=3.35u
meas tran out_dark2 find v(o_dark2) at=3.298u
meas tran vcm_dark2 find v(m_dark2) at=3.298u
meas tran out_dark1 find v(o_dark1) at=3.298u
meas tran vcm_dark1 find v(m_dark1) at=3.298u
let dark_g4_mv = 1e3*(out_dark4 - vcm_dark4)
let dark_g2_mv = 1e3*(out_dark2 - vcm_dark2)
let dark_g1_mv = 1e3*(out_dark1 - vcm_dark1)
let dark_level_v = out_dark4 - vcm_dark4
let lit_level_v = out_lit4 - vcm_lit4
let dark_sample_mv = 1e3*(sample_dark4 - out_dark4)
let lit_sample_mv = 1e3*(sample_lit4 - out_lit4)
echo "dark_g4_mv = $&dark_g4_mv"
echo "dark_g2_mv = $&dark_g2_mv"
echo "dark_g1_mv = $&dark_g1_mv"
echo "sample_dark_level_v = $&dark_level_v"
echo "sample_lit_level_v = $&lit_level_v"
echo "sample_dark_step_mv = $&dark_sample_mv"
echo "sample_lit_step_mv = $&lit_sample_mv"
.endc
.end
