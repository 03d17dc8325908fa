Effective capacitor ratio of each range from the charge into sum, switches in the transfer state
.include ../../circuits/cds_core.spice
.include ../column_bias.spice

vdd vdd 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0

* One core in each range, with its own bias. In transfer S_in joins the input
* plate to col and S_fb joins cfb to out. sum is held at VCM by vsum, out and the
* OTA output by vout, and col by vcol, each at a level inside its range. The
* current in vsum is the charge per volt that each plate brings to sum, through
* the real switches and every wire of the extraction. The held VCM input
* takes the line's level through 1 GOhm, as S_vh is open in transfer.
iref4 vdd iref4 10u
xbias4 iref4 0 vbn4 vbc4 vbp4 vcasn4 vcasp4 vabn4 vabp4 vdd 0 column_bias
vvcm4 vcm_source4 0 0.2
rvcm4 vcm_source4 vcm4 10k
rvcm_quiet4 vcm_source4 vcm_quiet4 10k
xcore4 col4 out4 out4 vcm4 vcm_quiet4 hi hi lo hi lo hi lo vbp4 vcasp4 vcasn4 vabp4 vabn4 vdd 0 cds_core
vcol4 col4 0 dc 0.4 ac 0
vout4 out4 0 dc 0.8 ac 0
esum4 sum_level4 0 vcm4 0 1
vsum4 xcore4.sum sum_level4 dc 0 ac 0
rhold4 xcore4.vcm_hold vcm4 1g

iref2 vdd iref2 10u
xbias2 iref2 0 vbn2 vbc2 vbp2 vcasn2 vcasp2 vabn2 vabp2 vdd 0 column_bias
vvcm2 vcm_source2 0 0.2
rvcm2 vcm_source2 vcm2 10k
rvcm_quiet2 vcm_source2 vcm_quiet2 10k
xcore2 col2 out2 out2 vcm2 vcm_quiet2 lo hi lo hi lo hi lo vbp2 vcasp2 vcasn2 vabp2 vabn2 vdd 0 cds_core
vcol2 col2 0 dc 0.4 ac 0
vout2 out2 0 dc 0.5 ac 0
esum2 sum_level2 0 vcm2 0 1
vsum2 xcore2.sum sum_level2 dc 0 ac 0
rhold2 xcore2.vcm_hold vcm2 1g

iref1 vdd iref1 10u
xbias1 iref1 0 vbn1 vbc1 vbp1 vcasn1 vcasp1 vabn1 vabp1 vdd 0 column_bias
vvcm1 vcm_source1 0 0.2
rvcm1 vcm_source1 vcm1 10k
rvcm_quiet1 vcm_source1 vcm_quiet1 10k
xcore1 col1 out1 out1 vcm1 vcm_quiet1 lo lo lo hi lo hi lo vbp1 vcasp1 vcasn1 vabp1 vabn1 vdd 0 cds_core
vcol1 col1 0 dc 0.4 ac 0
vout1 out1 0 dc 0.35 ac 0
esum1 sum_level1 0 vcm1 0 1
vsum1 xcore1.sum sum_level1 dc 0 ac 0
rhold1 xcore1.vcm_hold vcm1 1g

.control
* 100 kHz: every switch and the VCM link are settled, leakage is in the real part
let omega = 2*pi*1e5

alter vcol4 acmag = 1
alter vcol2 acmag = 1
alter vcol1 acmag = 1
ac lin 1 100k 100k
let cin4 = imag(i(vsum4))/omega
let cin2 = imag(i(vsum2))/omega
let cin1 = imag(i(vsum1))/omega

alter vcol4 acmag = 0
alter vcol2 acmag = 0
alter vcol1 acmag = 0
alter vout4 acmag = 1
alter vout2 acmag = 1
alter vout1 acmag = 1
ac lin 1 100k 100k
let cf4 = imag(i(vsum4))/omega
let cf2 = imag(i(vsum2))/omega
let cf1 = imag(i(vsum1))/omega
* share of the output that wiring couples onto the held VCM input
let hold4 = real(v(xcore4.vcm_hold) - v(vcm4))
let hold2 = real(v(xcore2.vcm_hold) - v(vcm2))
let hold1 = real(v(xcore1.vcm_hold) - v(vcm1))

* total capacitance at sum, with the plates held
alter vout4 acmag = 0
alter vout2 acmag = 0
alter vout1 acmag = 0
alter vsum4 acmag = 1
alter vsum2 acmag = 1
alter vsum1 acmag = 1
ac lin 1 100k 100k
let ctot4 = -imag(i(vsum4))/omega
let ctot2 = -imag(i(vsum2))/omega
let ctot1 = -imag(i(vsum1))/omega

let cin_g4_ff = 1e15*ac1.cin4
let cf_g4_ff = 1e15*ac2.cf4
let ctot_g4_ff = 1e15*ctot4
let cin_g2_ff = 1e15*ac1.cin2
let cf_g2_ff = 1e15*ac2.cf2
let ctot_g2_ff = 1e15*ctot2
let cin_g1_ff = 1e15*ac1.cin1
let cf_g1_ff = 1e15*ac2.cf1
let ctot_g1_ff = 1e15*ctot1
echo "cin_g4_ff = $&cin_g4_ff"
echo "cf_g4_ff = $&cf_g4_ff"
echo "ctot_g4_ff = $&ctot_g4_ff"
echo "cin_g2_ff = $&cin_g2_ff"
echo "cf_g2_ff = $&cf_g2_ff"
echo "ctot_g2_ff = $&ctot_g2_ff"
echo "cin_g1_ff = $&cin_g1_ff"
echo "cf_g1_ff = $&cf_g1_ff"
echo "ctot_g1_ff = $&ctot_g1_ff"
let hold_g4_ppm = 1e6*ac2.hold4
let hold_g2_ppm = 1e6*ac2.hold2
let hold_g1_ppm = 1e6*ac2.hold1
echo "hold_g4_ppm = $&hold_g4_ppm"
echo "hold_g2_ppm = $&hold_g2_ppm"
echo "hold_g1_ppm = $&hold_g1_ppm"
.endc
.end
