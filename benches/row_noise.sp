Row noise at gain 4: what the shared bias and VCM lines put into every column's sample
.include row_lines.spice
.include column_line.spice
.include adc_load.spice
.include open_column.spice
.include column_bias.spice
.include ../circuits/bias_row.spice
.include ../circuits/bias_tap.spice
.include ../circuits/column_sink.spice
.include ../circuits/cds_core.spice
.include ../circuits/cds_column.spice

* The same estimate as benches/noise.sp, for the middle column of a side on
* the row's bias and VCM lines: the charge stored on sum when S_az opens,
* referred to the column, and the output at the ADC sample in transfer. Each
* noise run leaves every device's integral in its second plot, which is
* written out, and the post script sums the shared devices' share: bias_row
* with its group line, tap 7 with its lines, and the vcm and vcm_quiet lines.
* The array buffer's feeds and the column source are noiseless, and the
* rails are ideal.

* One side, as in benches/row.sp
* The column sits at the middle of the reference lines, 310 um from tap 7,
* and every other column of the side is a stand-in load.
.subckt row_slice range az in_track cf_reset fb vh adc_track vdd
iref vdd iref 10u
xbias_row iref 0 vdd vdd vdd vdd vdd vdd vdd group_out vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 bias_row
xgroup_line group_out tap_group group_line length=4800
xtap tap_group 0 vbn_tap vbc_tap vbp_tap vcasn_tap vcasp_tap vabn_tap vabp_tap vdd 0 bias_tap

* tap lines to the column, 310 um away, with the 15 columns between as
* stand-ins along them and the 16 beyond the tap at the tap
xtap_vbn_a vbn_tap vbn_a 0 bias_segment length=80
xtap_vbn_b vbn_a vbn_b 0 bias_segment length=80
xtap_vbn_c vbn_b vbn_c 0 bias_segment length=80
xtap_vbn_column vbn_c vbn 0 bias_segment length=70
xtap_vbc_a vbc_tap vbc_a 0 bias_segment length=80
xtap_vbc_b vbc_a vbc_b 0 bias_segment length=80
xtap_vbc_c vbc_b vbc_c 0 bias_segment length=80
xtap_vbc_column vbc_c vbc 0 bias_segment length=70
xtap_vbp_a vbp_tap vbp_a 0 bias_segment length=80
xtap_vbp_b vbp_a vbp_b 0 bias_segment length=80
xtap_vbp_c vbp_b vbp_c 0 bias_segment length=80
xtap_vbp_column vbp_c vbp 0 bias_segment length=70
xtap_vcasn_a vcasn_tap vcasn_a 0 bias_segment length=80
xtap_vcasn_b vcasn_a vcasn_b 0 bias_segment length=80
xtap_vcasn_c vcasn_b vcasn_c 0 bias_segment length=80
xtap_vcasn_column vcasn_c vcasn 0 bias_segment length=70
xtap_vcasp_a vcasp_tap vcasp_a 0 bias_segment length=80
xtap_vcasp_b vcasp_a vcasp_b 0 bias_segment length=80
xtap_vcasp_c vcasp_b vcasp_c 0 bias_segment length=80
xtap_vcasp_column vcasp_c vcasp 0 bias_segment length=70
xtap_vabn_a vabn_tap vabn_a 0 bias_segment length=80
xtap_vabn_b vabn_a vabn_b 0 bias_segment length=80
xtap_vabn_c vabn_b vabn_c 0 bias_segment length=80
xtap_vabn_column vabn_c vabn 0 bias_segment length=70
xtap_vabp_a vabp_tap vabp_a 0 bias_segment length=80
xtap_vabp_b vabp_a vabp_b 0 bias_segment length=80
xtap_vabp_c vabp_b vabp_c 0 bias_segment length=80
xtap_vabp_column vabp_c vabp 0 bias_segment length=70
xstandin_bias_tap vbn_tap vbc_tap vbp_tap vcasn_tap vcasp_tap vabn_tap vabp_tap vdd 0 standin_bias count=16
xstandin_bias_a vbn_a vbc_a vbp_a vcasn_a vcasp_a vabn_a vabp_a vdd 0 standin_bias count=4
xstandin_bias_b vbn_b vbc_b vbp_b vcasn_b vcasp_b vabn_b vabp_b vdd 0 standin_bias count=4
xstandin_bias_c vbn_c vbc_c vbp_c vcasn_c vcasp_c vabn_c vabp_c vdd 0 standin_bias count=4
xstandin_bias_column vbn vbc vbp vcasn vcasp vabn vabp vdd 0 standin_bias count=3

* reference lines, fed at both ends through the array buffer's 20 Ohm
vvcm vcm_source 0 0.2
rvcm_near vcm_source vcm0 20 noisy=0
rvcm_far vcm_source vcm16 20 noisy=0
rquiet_near vcm_source quiet0 20 noisy=0
rquiet_far vcm_source quiet16 20 noisy=0
xvcm_line1 vcm0 vcm1 0 reference_segment
xvcm_line2 vcm1 vcm2 0 reference_segment
xvcm_line3 vcm2 vcm3 0 reference_segment
xvcm_line4 vcm3 vcm4 0 reference_segment
xvcm_line5 vcm4 vcm5 0 reference_segment
xvcm_line6 vcm5 vcm6 0 reference_segment
xvcm_line7 vcm6 vcm7 0 reference_segment
xvcm_line8 vcm7 vcm8 0 reference_segment
xvcm_line9 vcm8 vcm9 0 reference_segment
xvcm_line10 vcm9 vcm10 0 reference_segment
xvcm_line11 vcm10 vcm11 0 reference_segment
xvcm_line12 vcm11 vcm12 0 reference_segment
xvcm_line13 vcm12 vcm13 0 reference_segment
xvcm_line14 vcm13 vcm14 0 reference_segment
xvcm_line15 vcm14 vcm15 0 reference_segment
xvcm_line16 vcm15 vcm16 0 reference_segment
xquiet_line1 quiet0 quiet1 0 reference_segment
xquiet_line2 quiet1 quiet2 0 reference_segment
xquiet_line3 quiet2 quiet3 0 reference_segment
xquiet_line4 quiet3 quiet4 0 reference_segment
xquiet_line5 quiet4 quiet5 0 reference_segment
xquiet_line6 quiet5 quiet6 0 reference_segment
xquiet_line7 quiet6 quiet7 0 reference_segment
xquiet_line8 quiet7 quiet8 0 reference_segment
xquiet_line9 quiet8 quiet9 0 reference_segment
xquiet_line10 quiet9 quiet10 0 reference_segment
xquiet_line11 quiet10 quiet11 0 reference_segment
xquiet_line12 quiet11 quiet12 0 reference_segment
xquiet_line13 quiet12 quiet13 0 reference_segment
xquiet_line14 quiet13 quiet14 0 reference_segment
xquiet_line15 quiet14 quiet15 0 reference_segment
xquiet_line16 quiet15 quiet16 0 reference_segment

* the other columns, 32 at the end of each segment and 31 beside the column
xstandin1 vcm1 quiet1 range cf_reset vh 0 standin_references count=32
xstandin2 vcm2 quiet2 range cf_reset vh 0 standin_references count=32
xstandin3 vcm3 quiet3 range cf_reset vh 0 standin_references count=32
xstandin4 vcm4 quiet4 range cf_reset vh 0 standin_references count=32
xstandin5 vcm5 quiet5 range cf_reset vh 0 standin_references count=32
xstandin6 vcm6 quiet6 range cf_reset vh 0 standin_references count=32
xstandin7 vcm7 quiet7 range cf_reset vh 0 standin_references count=32
xstandin8 vcm8 quiet8 range cf_reset vh 0 standin_references count=31
xstandin9 vcm9 quiet9 range cf_reset vh 0 standin_references count=32
xstandin10 vcm10 quiet10 range cf_reset vh 0 standin_references count=32
xstandin11 vcm11 quiet11 range cf_reset vh 0 standin_references count=32
xstandin12 vcm12 quiet12 range cf_reset vh 0 standin_references count=32
xstandin13 vcm13 quiet13 range cf_reset vh 0 standin_references count=32
xstandin14 vcm14 quiet14 range cf_reset vh 0 standin_references count=32
xstandin15 vcm15 quiet15 range cf_reset vh 0 standin_references count=32
xstandin16 vcm16 quiet16 range cf_reset vh 0 standin_references count=32

* the column, dark, with its ADC
vcolumn source 0 0.55
rsource source pixel 6k noisy=0
xline pixel col column_line
xcolumn col out vcm8 quiet8 vbn vbc vbp vcasn vcasp vabn vabp range range az in_track cf_reset fb vh vdd 0 cds_column
xadc out adc_track vdd 0 adc_load

* The held VCM input has no DC path while S_vh is open
rhold xcolumn.xcore.vcm_hold vcm8 1g noisy=0
.ends row_slice

vdd vdd 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0

* .noise needs an input source with an AC value; the output noise alone is used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0

* Phase levels, end of SAMPLE first: az, in_track and cf_reset high, vh
* already low. The control section then switches to transfer.
erange range 0 vdd 0 1
eaz az 0 vdd 0 1
ein_track in_track 0 vdd 0 1
ecf_reset cf_reset 0 vdd 0 1
efb fb 0 vdd 0 0
evh vh 0 vdd 0 0
eadc adc_track 0 vdd 0 0
xrow range az in_track cf_reset fb vh adc_track vdd row_slice

* sum has no DC path in transfer; 1 GOhm gives it its level and sits beside
* S_az in auto-zero
rsum xrow.out xrow.xcolumn.xcore.sum 1g noisy=0

* Stored charge over Cin, read by noiseless VCVSs in series, as in noise.sp
eq_sum q_sum 0 xrow.xcolumn.xcore.sum 0 1
eq_input q_input q_sum xrow.xcolumn.xcore.input_plate 0 -1
eq_cfb q q_input xrow.xcolumn.xcore.cfb 0 0

* Capacitance at sum, auto-zero state, measured as in noise.sp
xcp o3 o3 m3 hi hi lo hi hi hi lo lo lo vdd 0 open_column
chold_vcm m3 0 1
chold_held xcp.xcore.vcm_hold 0 1
vdrive_sum drive_sum 0 dc 0 ac 1
cdrive_sum drive_sum xcp.xcore.sum 1
vdrive_input drive_input 0 dc 0 ac 1
cdrive_input drive_input xcp.xcore.input_plate 1
vdrive_cfb drive_cfb 0 dc 0 ac 1
cdrive_cfb drive_cfb xcp.xcore.cfb 1
vdrive_out drive_out 0 dc 0 ac 1
cdrive_out drive_out o3 1

* Keep the default sparse solver, because KLU breaks .noise.
.control
op

* A net missing from the core would float near 0 V, far from these levels
let levels = vector(3)
let levels[0] = abs(v(xrow.xcolumn.xcore.sum) - v(xrow.vcm8))
let levels[1] = abs(v(xrow.xcolumn.xcore.cfb) - v(xrow.vcm8))
let levels[2] = abs(v(xrow.xcolumn.xcore.input_plate) - v(xrow.col))
if vecmax(levels) > 0.01
  echo "operating point: sum, cfb or input_plate is not at its auto-zero level"
  print v(xrow.xcolumn.xcore.sum) v(xrow.xcolumn.xcore.cfb) v(xrow.xcolumn.xcore.input_plate) v(xrow.col) v(xrow.vcm8)
  quit 1
end

* capacitances at 1 MHz
ac lin 1 1meg 1meg
let c_parasitic = imag(i(vdrive_sum)) / (2*pi*1e6)
alter vdrive_input acmag=0
ac lin 1 1meg 1meg
let c_with_input = imag(i(vdrive_sum)) / (2*pi*1e6)
alter vdrive_cfb acmag=0
ac lin 1 1meg 1meg
let c_total = imag(i(vdrive_sum)) / (2*pi*1e6)
let cp = abs(ac1.c_parasitic)
let cin = abs(ac2.c_with_input) - cp
let cf = abs(c_total) - abs(ac2.c_with_input)
if cp < 10e-15 or cp > 1e-12 or cin < 0.5e-12 or cin > 2e-12 or cf < 0.1e-12 or cf > 0.5e-12
  echo "capacitance at sum out of range, a driven net is missing"
  quit 1
end
let gain_sum = (cin + cf + cp) / cin
let gain_cfb = -cf / cin
alter eq_sum gain = $&gain_sum
alter eq_cfb gain = $&gain_cfb

* Integrals from 1 kHz, as in noise.sp, to two stops a decade apart so the
* post script can see that the shared part has converged
foreach stop 10g 100g
  noise v(q) vnoise_input dec 20 1k $stop 1
  print all > row_noise_az_$stop
end

* transfer with the ADC tracking
alter eaz gain = 0
alter ecf_reset gain = 0
alter efb gain = 1
alter eadc gain = 1
op
if abs(v(xrow.out) - v(xrow.vcm8)) > 0.01
  echo "operating point: the transfer output is more than 10 mV from VCM"
  print v(xrow.out) v(xrow.vcm8)
  quit 1
end
foreach stop 10g 100g
  noise v(xrow.xadc.sample) vnoise_input dec 20 1k $stop 1
  print all > row_noise_transfer_$stop
end
.endc
.end
