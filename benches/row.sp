CDS row, one side: the middle group's tap and eight columns and the edge column on the row's lines
.include frame_drive.spice
.include sequencer.spice
.include column_line.spice
.include adc_load.spice
.include row_lines.spice
.include ../circuits/bias_row.spice
.include ../circuits/bias_tap.spice
.include ../circuits/cds_column.spice
* The sequencer is built with HOLD cut from 200 counts to 60 (frames of
* 3.11 us against 4.51 us), which takes a third off the simulated time. HOLD
* only lets the column lines settle while in_track is open, and a lit line
* settles in about 0.1 us here. The lit columns' outputs move at TRANSFER,
* which is as long as in the product, and a shorter HOLD leaves a kick less
* time to fade before the dark column's sample.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer_hold600ns.vvp"]

* At the default reltol of 1e-3 a column's held output came out up to 1.8 mV
* away from its identical neighbours', more than the crosstalk to be read.
.option reltol=1e-4

* Frame k starts at t0 + k*frame, all at gain 4. Frames 0 and 1 are dark; in
* frame 2 the seven columns around column 252 step down by full scale in HOLD.
.param t0=25.5n frame=3.11u step_at=1.55u back_at=3.11u
.param level=0.55 full_scale=0.3

* Positions along the side
* Column j sits at 20 j + 10 um and group g spans 640 g to 640 g + 640 um.
* Node suffixes name a place: bK the boundary at 640 K um (b0 holds the
* drivers and bias_row), tG the tap of group G at its centre, GqN the centre
* of quarter N of group G, where stand-in columns draw their current, and a
* column number its column. Both ends of the rails are the feeds.

* Supply
vdd vdd 0 {vdd}

* VCM and its quiet reference from the array buffer, 20 Ohm at each end
vvcm vcm_source 0 0.2
rvcm_near vcm_source vcm_b0 20
rvcm_far vcm_source vcm_b16 20
rquiet_near vcm_source quiet_b0 20
rquiet_far vcm_source quiet_b16 20

* Phases
* One sequencer drives every phase line from the b0 end, as the row's drivers
* sit beside bias_row. The far end then sees the slowest edges of the row.
* Both bits of every column's range code hang on one range line, so the row
* reads code 11 (gain 4)
vrange1 range1_in 0 {vdd}
vrange0 range0_in 0 {vdd}
vlp lp_in 0 0
xdrive range1_in range0_in lp_in pixel_reset pixel_select az_b0 in_track_b0 cf_reset_b0 fb_b0 adc_track range_b0 range0_unused vh_b0 lp_sequencer frame_drive

* lp of bias_row and the taps is set through frame 0, which no other figure
* reads, and cleared 2.2 us into the run, in its TRANSFER. The lp currents are
* read in frame 0's HOLD. The change then has 2.4 us to settle before frame
* 1's reset sample. An operating point after the run can't serve, because the
* co-simulated sequencer can't be run a second time and leaves every phase low.
vlp_row lp_row 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)

* Row bias
viref vdd iref_supply 0
iref iref_supply iref 10u
vrow_supply vdd row_vdd 0
xbias_row iref lp_row group_out0 group_out1 group_out2 group_out3 group_out4 group_out5 group_out6 group_out7 group_out8 group_out9 group_out10 group_out11 group_out12 group_out13 group_out14 group_out15 row_vdd 0 bias_row
xgroup_line0 group_out0 tap_group0 group_line length=320
xgroup_line1 group_out1 tap_group1 group_line length=960
xgroup_line2 group_out2 tap_group2 group_line length=1600
xgroup_line3 group_out3 tap_group3 group_line length=2240
xgroup_line4 group_out4 tap_group4 group_line length=2880
xgroup_line5 group_out5 tap_group5 group_line length=3520
xgroup_line6 group_out6 tap_group6 group_line length=4160
xgroup_line7 group_out7 tap_group7 group_line length=4800
xgroup_line8 group_out8 tap_group8 group_line length=5440
xgroup_line9 group_out9 tap_group9 group_line length=6080
xgroup_line10 group_out10 tap_group10 group_line length=6720
xgroup_line11 group_out11 tap_group11 group_line length=7360
xgroup_line12 group_out12 tap_group12 group_line length=8000
xgroup_line13 group_out13 tap_group13 group_line length=8640
xgroup_line14 group_out14 tap_group14 group_line length=9280
xgroup_line15 group_out15 tap_group15 group_line length=9920

* Column sources
* A stepped source behind 6 kOhm stands for the pixel follower
vdark dark 0 {level}
vlit lit 0 pwl(0 {level} {t0+2*frame+step_at} {level} {t0+2*frame+step_at+20n} {level-full_scale}
+ {t0+2*frame+back_at} {level-full_scale} {t0+2*frame+back_at+20n} {level})

* Copies for the stand-in groups
* Each stand-in column draws what the dark middle column draws, averaged over
* 1 us, and each stand-in tap what tap 7 draws besides its group current.
* A copy node's voltage in V is the current in mA.
fsupply 0 supply_raw vsupply252 1000
rsupply_raw supply_raw 0 1
rsupply supply_raw column_supply 1meg
csupply column_supply 0 1p
fsink 0 sink_raw vsink252 1000
rsink_raw sink_raw 0 1
rsink sink_raw column_sink 1meg
csink column_sink 0 1p
ftap 0 tap_raw vtap_return7 1000
rtap_raw tap_raw 0 1
rtap tap_raw tap_supply 1meg
ctap tap_supply 0 1p

* Peak crossover current of a phase buffer's input stage, at mid-rail
vpeak_supply vdd peak_vdd 0
vpeak_phase peak_phase 0 {vdd/2}
xpeak peak_phase peak_vdd 0 phase_input
fpeak 0 crossover_peak vpeak_supply 1000
rpeak crossover_peak 0 1

* group 0
xgroup0
+ vdd 0 vcm_b0 quiet_b0 az_b0 in_track_b0 cf_reset_b0 fb_b0 vh_b0 range_b0
+ vdd_b1 vss_b1 vcm_b1 quiet_b1 az_b1 in_track_b1 cf_reset_b1 fb_b1 vh_b1 range_b1
+ tap_group0 column_supply column_sink tap_supply crossover_peak row_group
* group 1
xgroup1
+ vdd_b1 vss_b1 vcm_b1 quiet_b1 az_b1 in_track_b1 cf_reset_b1 fb_b1 vh_b1 range_b1
+ vdd_b2 vss_b2 vcm_b2 quiet_b2 az_b2 in_track_b2 cf_reset_b2 fb_b2 vh_b2 range_b2
+ tap_group1 column_supply column_sink tap_supply crossover_peak row_group
* group 2
xgroup2
+ vdd_b2 vss_b2 vcm_b2 quiet_b2 az_b2 in_track_b2 cf_reset_b2 fb_b2 vh_b2 range_b2
+ vdd_b3 vss_b3 vcm_b3 quiet_b3 az_b3 in_track_b3 cf_reset_b3 fb_b3 vh_b3 range_b3
+ tap_group2 column_supply column_sink tap_supply crossover_peak row_group
* group 3
xgroup3
+ vdd_b3 vss_b3 vcm_b3 quiet_b3 az_b3 in_track_b3 cf_reset_b3 fb_b3 vh_b3 range_b3
+ vdd_b4 vss_b4 vcm_b4 quiet_b4 az_b4 in_track_b4 cf_reset_b4 fb_b4 vh_b4 range_b4
+ tap_group3 column_supply column_sink tap_supply crossover_peak row_group
* group 4
xgroup4
+ vdd_b4 vss_b4 vcm_b4 quiet_b4 az_b4 in_track_b4 cf_reset_b4 fb_b4 vh_b4 range_b4
+ vdd_b5 vss_b5 vcm_b5 quiet_b5 az_b5 in_track_b5 cf_reset_b5 fb_b5 vh_b5 range_b5
+ tap_group4 column_supply column_sink tap_supply crossover_peak row_group
* group 5
xgroup5
+ vdd_b5 vss_b5 vcm_b5 quiet_b5 az_b5 in_track_b5 cf_reset_b5 fb_b5 vh_b5 range_b5
+ vdd_b6 vss_b6 vcm_b6 quiet_b6 az_b6 in_track_b6 cf_reset_b6 fb_b6 vh_b6 range_b6
+ tap_group5 column_supply column_sink tap_supply crossover_peak row_group
* group 6
xgroup6
+ vdd_b6 vss_b6 vcm_b6 quiet_b6 az_b6 in_track_b6 cf_reset_b6 fb_b6 vh_b6 range_b6
+ vdd_b7 vss_b7 vcm_b7 quiet_b7 az_b7 in_track_b7 cf_reset_b7 fb_b7 vh_b7 range_b7
+ tap_group6 column_supply column_sink tap_supply crossover_peak row_group
* group 8
xgroup8
+ vdd_b8 vss_b8 vcm_b8 quiet_b8 az_b8 in_track_b8 cf_reset_b8 fb_b8 vh_b8 range_b8
+ vdd_b9 vss_b9 vcm_b9 quiet_b9 az_b9 in_track_b9 cf_reset_b9 fb_b9 vh_b9 range_b9
+ tap_group8 column_supply column_sink tap_supply crossover_peak row_group
* group 9
xgroup9
+ vdd_b9 vss_b9 vcm_b9 quiet_b9 az_b9 in_track_b9 cf_reset_b9 fb_b9 vh_b9 range_b9
+ vdd_b10 vss_b10 vcm_b10 quiet_b10 az_b10 in_track_b10 cf_reset_b10 fb_b10 vh_b10 range_b10
+ tap_group9 column_supply column_sink tap_supply crossover_peak row_group
* group 10
xgroup10
+ vdd_b10 vss_b10 vcm_b10 quiet_b10 az_b10 in_track_b10 cf_reset_b10 fb_b10 vh_b10 range_b10
+ vdd_b11 vss_b11 vcm_b11 quiet_b11 az_b11 in_track_b11 cf_reset_b11 fb_b11 vh_b11 range_b11
+ tap_group10 column_supply column_sink tap_supply crossover_peak row_group
* group 11
xgroup11
+ vdd_b11 vss_b11 vcm_b11 quiet_b11 az_b11 in_track_b11 cf_reset_b11 fb_b11 vh_b11 range_b11
+ vdd_b12 vss_b12 vcm_b12 quiet_b12 az_b12 in_track_b12 cf_reset_b12 fb_b12 vh_b12 range_b12
+ tap_group11 column_supply column_sink tap_supply crossover_peak row_group
* group 12
xgroup12
+ vdd_b12 vss_b12 vcm_b12 quiet_b12 az_b12 in_track_b12 cf_reset_b12 fb_b12 vh_b12 range_b12
+ vdd_b13 vss_b13 vcm_b13 quiet_b13 az_b13 in_track_b13 cf_reset_b13 fb_b13 vh_b13 range_b13
+ tap_group12 column_supply column_sink tap_supply crossover_peak row_group
* group 13
xgroup13
+ vdd_b13 vss_b13 vcm_b13 quiet_b13 az_b13 in_track_b13 cf_reset_b13 fb_b13 vh_b13 range_b13
+ vdd_b14 vss_b14 vcm_b14 quiet_b14 az_b14 in_track_b14 cf_reset_b14 fb_b14 vh_b14 range_b14
+ tap_group13 column_supply column_sink tap_supply crossover_peak row_group
* group 14
xgroup14
+ vdd_b14 vss_b14 vcm_b14 quiet_b14 az_b14 in_track_b14 cf_reset_b14 fb_b14 vh_b14 range_b14
+ vdd_b15 vss_b15 vcm_b15 quiet_b15 az_b15 in_track_b15 cf_reset_b15 fb_b15 vh_b15 range_b15
+ tap_group14 column_supply column_sink tap_supply crossover_peak row_group

* Group 7, the middle of the side
* The eight columns end at the middle, farthest from both feeds. The group's
* other 24 columns draw their current in quarters of eight. Their loads on
* the tap's lines sit where they are, and on the other lines at the tap.
xrail_7q1 vdd_b7 vdd_7q1 vss_b7 vss_7q1 rail_segment length=80
xrail_7q2 vdd_7q1 vdd_7q2 vss_7q1 vss_7q2 rail_segment length=160
xrail_t7 vdd_7q2 vdd_t7 vss_7q2 vss_t7 rail_segment length=80
xrail_7q3 vdd_t7 vdd_7q3 vss_t7 vss_7q3 rail_segment length=80
xrail_248 vdd_7q3 vdd_248 vss_7q3 vss_248 rail_segment length=90
xrail_249 vdd_248 vdd_249 vss_248 vss_249 rail_segment length=20
xrail_250 vdd_249 vdd_250 vss_249 vss_250 rail_segment length=20
xrail_251 vdd_250 vdd_251 vss_250 vss_251 rail_segment length=20
xrail_252 vdd_251 vdd_252 vss_251 vss_252 rail_segment length=20
xrail_253 vdd_252 vdd_253 vss_252 vss_253 rail_segment length=20
xrail_254 vdd_253 vdd_254 vss_253 vss_254 rail_segment length=20
xrail_255 vdd_254 vdd_255 vss_254 vss_255 rail_segment length=20
xrail_b8 vdd_255 vdd_b8 vss_255 vss_b8 rail_segment length=10
xvcm_t7 vcm_b7 vcm_t7 vss_t7 reference_segment length=320
xvcm_248 vcm_t7 vcm_248 vss_248 reference_segment length=170
xvcm_249 vcm_248 vcm_249 vss_249 reference_segment length=20
xvcm_250 vcm_249 vcm_250 vss_250 reference_segment length=20
xvcm_251 vcm_250 vcm_251 vss_251 reference_segment length=20
xvcm_252 vcm_251 vcm_252 vss_252 reference_segment length=20
xvcm_253 vcm_252 vcm_253 vss_253 reference_segment length=20
xvcm_254 vcm_253 vcm_254 vss_254 reference_segment length=20
xvcm_255 vcm_254 vcm_255 vss_255 reference_segment length=20
xvcm_b8 vcm_255 vcm_b8 vss_b8 reference_segment length=10
xquiet_t7 quiet_b7 quiet_t7 vss_t7 reference_segment length=320
xquiet_248 quiet_t7 quiet_248 vss_248 reference_segment length=170
xquiet_249 quiet_248 quiet_249 vss_249 reference_segment length=20
xquiet_250 quiet_249 quiet_250 vss_250 reference_segment length=20
xquiet_251 quiet_250 quiet_251 vss_251 reference_segment length=20
xquiet_252 quiet_251 quiet_252 vss_252 reference_segment length=20
xquiet_253 quiet_252 quiet_253 vss_253 reference_segment length=20
xquiet_254 quiet_253 quiet_254 vss_254 reference_segment length=20
xquiet_255 quiet_254 quiet_255 vss_255 reference_segment length=20
xquiet_b8 quiet_255 quiet_b8 vss_b8 reference_segment length=10
xaz_t7 az_b7 az_t7 vss_t7 signal_segment length=320
xaz_248 az_t7 az_248 vss_248 signal_segment length=170
xaz_249 az_248 az_249 vss_249 signal_segment length=20
xaz_250 az_249 az_250 vss_250 signal_segment length=20
xaz_251 az_250 az_251 vss_251 signal_segment length=20
xaz_252 az_251 az_252 vss_252 signal_segment length=20
xaz_253 az_252 az_253 vss_253 signal_segment length=20
xaz_254 az_253 az_254 vss_254 signal_segment length=20
xaz_255 az_254 az_255 vss_255 signal_segment length=20
xaz_b8 az_255 az_b8 vss_b8 signal_segment length=10
xin_track_t7 in_track_b7 in_track_t7 vss_t7 signal_segment length=320
xin_track_248 in_track_t7 in_track_248 vss_248 signal_segment length=170
xin_track_249 in_track_248 in_track_249 vss_249 signal_segment length=20
xin_track_250 in_track_249 in_track_250 vss_250 signal_segment length=20
xin_track_251 in_track_250 in_track_251 vss_251 signal_segment length=20
xin_track_252 in_track_251 in_track_252 vss_252 signal_segment length=20
xin_track_253 in_track_252 in_track_253 vss_253 signal_segment length=20
xin_track_254 in_track_253 in_track_254 vss_254 signal_segment length=20
xin_track_255 in_track_254 in_track_255 vss_255 signal_segment length=20
xin_track_b8 in_track_255 in_track_b8 vss_b8 signal_segment length=10
xcf_reset_t7 cf_reset_b7 cf_reset_t7 vss_t7 signal_segment length=320
xcf_reset_248 cf_reset_t7 cf_reset_248 vss_248 signal_segment length=170
xcf_reset_249 cf_reset_248 cf_reset_249 vss_249 signal_segment length=20
xcf_reset_250 cf_reset_249 cf_reset_250 vss_250 signal_segment length=20
xcf_reset_251 cf_reset_250 cf_reset_251 vss_251 signal_segment length=20
xcf_reset_252 cf_reset_251 cf_reset_252 vss_252 signal_segment length=20
xcf_reset_253 cf_reset_252 cf_reset_253 vss_253 signal_segment length=20
xcf_reset_254 cf_reset_253 cf_reset_254 vss_254 signal_segment length=20
xcf_reset_255 cf_reset_254 cf_reset_255 vss_255 signal_segment length=20
xcf_reset_b8 cf_reset_255 cf_reset_b8 vss_b8 signal_segment length=10
xfb_t7 fb_b7 fb_t7 vss_t7 signal_segment length=320
xfb_248 fb_t7 fb_248 vss_248 signal_segment length=170
xfb_249 fb_248 fb_249 vss_249 signal_segment length=20
xfb_250 fb_249 fb_250 vss_250 signal_segment length=20
xfb_251 fb_250 fb_251 vss_251 signal_segment length=20
xfb_252 fb_251 fb_252 vss_252 signal_segment length=20
xfb_253 fb_252 fb_253 vss_253 signal_segment length=20
xfb_254 fb_253 fb_254 vss_254 signal_segment length=20
xfb_255 fb_254 fb_255 vss_255 signal_segment length=20
xfb_b8 fb_255 fb_b8 vss_b8 signal_segment length=10
xvh_t7 vh_b7 vh_t7 vss_t7 signal_segment length=320
xvh_248 vh_t7 vh_248 vss_248 signal_segment length=170
xvh_249 vh_248 vh_249 vss_249 signal_segment length=20
xvh_250 vh_249 vh_250 vss_250 signal_segment length=20
xvh_251 vh_250 vh_251 vss_251 signal_segment length=20
xvh_252 vh_251 vh_252 vss_252 signal_segment length=20
xvh_253 vh_252 vh_253 vss_253 signal_segment length=20
xvh_254 vh_253 vh_254 vss_254 signal_segment length=20
xvh_255 vh_254 vh_255 vss_255 signal_segment length=20
xvh_b8 vh_255 vh_b8 vss_b8 signal_segment length=10
xrange_t7 range_b7 range_t7 vss_t7 signal_segment length=320
xrange_248 range_t7 range_248 vss_248 signal_segment length=170
xrange_249 range_248 range_249 vss_249 signal_segment length=20
xrange_250 range_249 range_250 vss_250 signal_segment length=20
xrange_251 range_250 range_251 vss_251 signal_segment length=20
xrange_252 range_251 range_252 vss_252 signal_segment length=20
xrange_253 range_252 range_253 vss_253 signal_segment length=20
xrange_254 range_253 range_254 vss_254 signal_segment length=20
xrange_255 range_254 range_255 vss_255 signal_segment length=20
xrange_b8 range_255 range_b8 vss_b8 signal_segment length=10

* tap 7 and its lines
vtap_supply7 vdd_t7 tap_vdd7 0
vtap_return7 tap_vss7 vss_t7 0
xtap7 tap_group7 lp_row vbn_t7 vbc_t7 vbp_t7 vcasn_t7 vcasp_t7 vabn_t7 vabp_t7 tap_vdd7 tap_vss7 bias_tap
xvbn_7q3 vbn_t7 vbn_7q3 vss_7q3 bias_segment length=80
xvbn_248 vbn_7q3 vbn_248 vss_248 bias_segment length=90
xvbn_249 vbn_248 vbn_249 vss_249 bias_segment length=20
xvbn_250 vbn_249 vbn_250 vss_250 bias_segment length=20
xvbn_251 vbn_250 vbn_251 vss_251 bias_segment length=20
xvbn_252 vbn_251 vbn_252 vss_252 bias_segment length=20
xvbn_253 vbn_252 vbn_253 vss_253 bias_segment length=20
xvbn_254 vbn_253 vbn_254 vss_254 bias_segment length=20
xvbn_255 vbn_254 vbn_255 vss_255 bias_segment length=20
xvbc_7q3 vbc_t7 vbc_7q3 vss_7q3 bias_segment length=80
xvbc_248 vbc_7q3 vbc_248 vss_248 bias_segment length=90
xvbc_249 vbc_248 vbc_249 vss_249 bias_segment length=20
xvbc_250 vbc_249 vbc_250 vss_250 bias_segment length=20
xvbc_251 vbc_250 vbc_251 vss_251 bias_segment length=20
xvbc_252 vbc_251 vbc_252 vss_252 bias_segment length=20
xvbc_253 vbc_252 vbc_253 vss_253 bias_segment length=20
xvbc_254 vbc_253 vbc_254 vss_254 bias_segment length=20
xvbc_255 vbc_254 vbc_255 vss_255 bias_segment length=20
xvbp_7q3 vbp_t7 vbp_7q3 vss_7q3 bias_segment length=80
xvbp_248 vbp_7q3 vbp_248 vss_248 bias_segment length=90
xvbp_249 vbp_248 vbp_249 vss_249 bias_segment length=20
xvbp_250 vbp_249 vbp_250 vss_250 bias_segment length=20
xvbp_251 vbp_250 vbp_251 vss_251 bias_segment length=20
xvbp_252 vbp_251 vbp_252 vss_252 bias_segment length=20
xvbp_253 vbp_252 vbp_253 vss_253 bias_segment length=20
xvbp_254 vbp_253 vbp_254 vss_254 bias_segment length=20
xvbp_255 vbp_254 vbp_255 vss_255 bias_segment length=20
xvcasn_7q3 vcasn_t7 vcasn_7q3 vss_7q3 bias_segment length=80
xvcasn_248 vcasn_7q3 vcasn_248 vss_248 bias_segment length=90
xvcasn_249 vcasn_248 vcasn_249 vss_249 bias_segment length=20
xvcasn_250 vcasn_249 vcasn_250 vss_250 bias_segment length=20
xvcasn_251 vcasn_250 vcasn_251 vss_251 bias_segment length=20
xvcasn_252 vcasn_251 vcasn_252 vss_252 bias_segment length=20
xvcasn_253 vcasn_252 vcasn_253 vss_253 bias_segment length=20
xvcasn_254 vcasn_253 vcasn_254 vss_254 bias_segment length=20
xvcasn_255 vcasn_254 vcasn_255 vss_255 bias_segment length=20
xvcasp_7q3 vcasp_t7 vcasp_7q3 vss_7q3 bias_segment length=80
xvcasp_248 vcasp_7q3 vcasp_248 vss_248 bias_segment length=90
xvcasp_249 vcasp_248 vcasp_249 vss_249 bias_segment length=20
xvcasp_250 vcasp_249 vcasp_250 vss_250 bias_segment length=20
xvcasp_251 vcasp_250 vcasp_251 vss_251 bias_segment length=20
xvcasp_252 vcasp_251 vcasp_252 vss_252 bias_segment length=20
xvcasp_253 vcasp_252 vcasp_253 vss_253 bias_segment length=20
xvcasp_254 vcasp_253 vcasp_254 vss_254 bias_segment length=20
xvcasp_255 vcasp_254 vcasp_255 vss_255 bias_segment length=20
xvabn_7q3 vabn_t7 vabn_7q3 vss_7q3 bias_segment length=80
xvabn_248 vabn_7q3 vabn_248 vss_248 bias_segment length=90
xvabn_249 vabn_248 vabn_249 vss_249 bias_segment length=20
xvabn_250 vabn_249 vabn_250 vss_250 bias_segment length=20
xvabn_251 vabn_250 vabn_251 vss_251 bias_segment length=20
xvabn_252 vabn_251 vabn_252 vss_252 bias_segment length=20
xvabn_253 vabn_252 vabn_253 vss_253 bias_segment length=20
xvabn_254 vabn_253 vabn_254 vss_254 bias_segment length=20
xvabn_255 vabn_254 vabn_255 vss_255 bias_segment length=20
xvabp_7q3 vabp_t7 vabp_7q3 vss_7q3 bias_segment length=80
xvabp_248 vabp_7q3 vabp_248 vss_248 bias_segment length=90
xvabp_249 vabp_248 vabp_249 vss_249 bias_segment length=20
xvabp_250 vabp_249 vabp_250 vss_250 bias_segment length=20
xvabp_251 vabp_250 vabp_251 vss_251 bias_segment length=20
xvabp_252 vabp_251 vabp_252 vss_252 bias_segment length=20
xvabp_253 vabp_252 vabp_253 vss_253 bias_segment length=20
xvabp_254 vabp_253 vabp_254 vss_254 bias_segment length=20
xvabp_255 vabp_254 vabp_255 vss_255 bias_segment length=20

* the other 24 columns
gsupply_7q1 vdd_7q1 vss_7q1 column_supply 0 8m
gsink_7q1 0 vss_7q1 column_sink 0 8m
gsupply_7q2 vdd_7q2 vss_7q2 column_supply 0 8m
gsink_7q2 0 vss_7q2 column_sink 0 8m
gsupply_7q3 vdd_7q3 vss_7q3 column_supply 0 8m
gsink_7q3 0 vss_7q3 column_sink 0 8m
xstandin_phases7 az_t7 in_track_t7 cf_reset_t7 fb_t7 vh_t7 vdd_t7 vss_t7 crossover_peak standin_phases count=24
xstandin_references7 vcm_t7 quiet_t7 range_t7 cf_reset_t7 vh_t7 vss_t7 standin_references count=24
xstandin_bias7 vbn_t7 vbc_t7 vbp_t7 vcasn_t7 vcasp_t7 vabn_t7 vabp_t7 vdd_t7 vss_t7 standin_bias count=16
xstandin_bias7q3 vbn_7q3 vbc_7q3 vbp_7q3 vcasn_7q3 vcasp_7q3 vabn_7q3 vabp_7q3 vdd_7q3 vss_7q3 standin_bias count=8

* Each measured column has sense sources on its vdd pin and on its column
* line, and beside it a copy of one OTA tail unit on the column's own vbp and
* vdd, with its drain held 0.6 V below vdd, near the tail's own Vsd at tt.

* column 248, lit in frame 2
vsupply248 vdd_248 supply248 0
xcolumn248 col248 out248 vcm_248 quiet_248 vbn_248 vbc_248 vbp_248 vcasn_248 vcasp_248 vabn_248 vabp_248 range_248 range_248 az_248 in_track_248 cf_reset_248 fb_248 vh_248 supply248 vss_248 cds_column
xadc248 out248 adc_track vdd 0 adc_load
rsource248 lit pixel248 6k
vsink248 pixel248 line248 0
xline248 line248 col248 column_line
xtail248 tail248 vbp_248 vdd_248 vdd_248 sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vtail248 vdd_248 tail248 0.6

* column 249, lit in frame 2
vsupply249 vdd_249 supply249 0
xcolumn249 col249 out249 vcm_249 quiet_249 vbn_249 vbc_249 vbp_249 vcasn_249 vcasp_249 vabn_249 vabp_249 range_249 range_249 az_249 in_track_249 cf_reset_249 fb_249 vh_249 supply249 vss_249 cds_column
xadc249 out249 adc_track vdd 0 adc_load
rsource249 lit pixel249 6k
vsink249 pixel249 line249 0
xline249 line249 col249 column_line
xtail249 tail249 vbp_249 vdd_249 vdd_249 sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vtail249 vdd_249 tail249 0.6

* column 250, lit in frame 2
vsupply250 vdd_250 supply250 0
xcolumn250 col250 out250 vcm_250 quiet_250 vbn_250 vbc_250 vbp_250 vcasn_250 vcasp_250 vabn_250 vabp_250 range_250 range_250 az_250 in_track_250 cf_reset_250 fb_250 vh_250 supply250 vss_250 cds_column
xadc250 out250 adc_track vdd 0 adc_load
rsource250 lit pixel250 6k
vsink250 pixel250 line250 0
xline250 line250 col250 column_line
xtail250 tail250 vbp_250 vdd_250 vdd_250 sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vtail250 vdd_250 tail250 0.6

* column 251, lit in frame 2
vsupply251 vdd_251 supply251 0
xcolumn251 col251 out251 vcm_251 quiet_251 vbn_251 vbc_251 vbp_251 vcasn_251 vcasp_251 vabn_251 vabp_251 range_251 range_251 az_251 in_track_251 cf_reset_251 fb_251 vh_251 supply251 vss_251 cds_column
xadc251 out251 adc_track vdd 0 adc_load
rsource251 lit pixel251 6k
vsink251 pixel251 line251 0
xline251 line251 col251 column_line
xtail251 tail251 vbp_251 vdd_251 vdd_251 sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vtail251 vdd_251 tail251 0.6

* column 252, dark in every frame
vsupply252 vdd_252 supply252 0
xcolumn252 col252 out252 vcm_252 quiet_252 vbn_252 vbc_252 vbp_252 vcasn_252 vcasp_252 vabn_252 vabp_252 range_252 range_252 az_252 in_track_252 cf_reset_252 fb_252 vh_252 supply252 vss_252 cds_column
xadc252 out252 adc_track vdd 0 adc_load
rsource252 dark pixel252 6k
vsink252 pixel252 line252 0
xline252 line252 col252 column_line
xtail252 tail252 vbp_252 vdd_252 vdd_252 sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vtail252 vdd_252 tail252 0.6

* column 253, lit in frame 2
vsupply253 vdd_253 supply253 0
xcolumn253 col253 out253 vcm_253 quiet_253 vbn_253 vbc_253 vbp_253 vcasn_253 vcasp_253 vabn_253 vabp_253 range_253 range_253 az_253 in_track_253 cf_reset_253 fb_253 vh_253 supply253 vss_253 cds_column
xadc253 out253 adc_track vdd 0 adc_load
rsource253 lit pixel253 6k
vsink253 pixel253 line253 0
xline253 line253 col253 column_line
xtail253 tail253 vbp_253 vdd_253 vdd_253 sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vtail253 vdd_253 tail253 0.6

* column 254, lit in frame 2
vsupply254 vdd_254 supply254 0
xcolumn254 col254 out254 vcm_254 quiet_254 vbn_254 vbc_254 vbp_254 vcasn_254 vcasp_254 vabn_254 vabp_254 range_254 range_254 az_254 in_track_254 cf_reset_254 fb_254 vh_254 supply254 vss_254 cds_column
xadc254 out254 adc_track vdd 0 adc_load
rsource254 lit pixel254 6k
vsink254 pixel254 line254 0
xline254 line254 col254 column_line
xtail254 tail254 vbp_254 vdd_254 vdd_254 sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vtail254 vdd_254 tail254 0.6

* column 255, lit in frame 2
vsupply255 vdd_255 supply255 0
xcolumn255 col255 out255 vcm_255 quiet_255 vbn_255 vbc_255 vbp_255 vcasn_255 vcasp_255 vabn_255 vabp_255 range_255 range_255 az_255 in_track_255 cf_reset_255 fb_255 vh_255 supply255 vss_255 cds_column
xadc255 out255 adc_track vdd 0 adc_load
rsource255 lit pixel255 6k
vsink255 pixel255 line255 0
xline255 line255 col255 column_line
xtail255 tail255 vbp_255 vdd_255 vdd_255 sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vtail255 vdd_255 tail255 0.6

* Group 15, the far end
* Column 511 at its outer edge sits beside a feed, where the rails' gradient is
* steepest, and at the far end of every phase line.
xrail_15q1 vdd_b15 vdd_15q1 vss_b15 vss_15q1 rail_segment length=80
xrail_15q2 vdd_15q1 vdd_15q2 vss_15q1 vss_15q2 rail_segment length=160
xrail_t15 vdd_15q2 vdd_t15 vss_15q2 vss_t15 rail_segment length=80
xrail_15q3 vdd_t15 vdd_15q3 vss_t15 vss_15q3 rail_segment length=80
xrail_15q4 vdd_15q3 vdd_15q4 vss_15q3 vss_15q4 rail_segment length=150
xrail_511 vdd_15q4 vdd_511 vss_15q4 vss_511 rail_segment length=80
xrail_b16 vdd_511 vdd vss_511 0 rail_segment length=10
xvcm_t15 vcm_b15 vcm_t15 vss_t15 reference_segment length=320
xvcm_511 vcm_t15 vcm_511 vss_511 reference_segment length=310
xvcm_b16 vcm_511 vcm_b16 0 reference_segment length=10
xquiet_t15 quiet_b15 quiet_t15 vss_t15 reference_segment length=320
xquiet_511 quiet_t15 quiet_511 vss_511 reference_segment length=310
xquiet_b16 quiet_511 quiet_b16 0 reference_segment length=10
xaz_t15 az_b15 az_t15 vss_t15 signal_segment length=320
xaz_511 az_t15 az_511 vss_511 signal_segment length=310
xaz_b16 az_511 az_b16 0 signal_segment length=10
xin_track_t15 in_track_b15 in_track_t15 vss_t15 signal_segment length=320
xin_track_511 in_track_t15 in_track_511 vss_511 signal_segment length=310
xin_track_b16 in_track_511 in_track_b16 0 signal_segment length=10
xcf_reset_t15 cf_reset_b15 cf_reset_t15 vss_t15 signal_segment length=320
xcf_reset_511 cf_reset_t15 cf_reset_511 vss_511 signal_segment length=310
xcf_reset_b16 cf_reset_511 cf_reset_b16 0 signal_segment length=10
xfb_t15 fb_b15 fb_t15 vss_t15 signal_segment length=320
xfb_511 fb_t15 fb_511 vss_511 signal_segment length=310
xfb_b16 fb_511 fb_b16 0 signal_segment length=10
xvh_t15 vh_b15 vh_t15 vss_t15 signal_segment length=320
xvh_511 vh_t15 vh_511 vss_511 signal_segment length=310
xvh_b16 vh_511 vh_b16 0 signal_segment length=10
xrange_t15 range_b15 range_t15 vss_t15 signal_segment length=320
xrange_511 range_t15 range_511 vss_511 signal_segment length=310
xrange_b16 range_511 range_b16 0 signal_segment length=10

* tap 15 and its lines
vtap_supply15 vdd_t15 tap_vdd15 0
vtap_return15 tap_vss15 vss_t15 0
xtap15 tap_group15 lp_row vbn_t15 vbc_t15 vbp_t15 vcasn_t15 vcasp_t15 vabn_t15 vabp_t15 tap_vdd15 tap_vss15 bias_tap
xvbn_15q3 vbn_t15 vbn_15q3 vss_15q3 bias_segment length=80
xvbn_15q4 vbn_15q3 vbn_15q4 vss_15q4 bias_segment length=150
xvbn_511 vbn_15q4 vbn_511 vss_511 bias_segment length=80
xvbc_15q3 vbc_t15 vbc_15q3 vss_15q3 bias_segment length=80
xvbc_15q4 vbc_15q3 vbc_15q4 vss_15q4 bias_segment length=150
xvbc_511 vbc_15q4 vbc_511 vss_511 bias_segment length=80
xvbp_15q3 vbp_t15 vbp_15q3 vss_15q3 bias_segment length=80
xvbp_15q4 vbp_15q3 vbp_15q4 vss_15q4 bias_segment length=150
xvbp_511 vbp_15q4 vbp_511 vss_511 bias_segment length=80
xvcasn_15q3 vcasn_t15 vcasn_15q3 vss_15q3 bias_segment length=80
xvcasn_15q4 vcasn_15q3 vcasn_15q4 vss_15q4 bias_segment length=150
xvcasn_511 vcasn_15q4 vcasn_511 vss_511 bias_segment length=80
xvcasp_15q3 vcasp_t15 vcasp_15q3 vss_15q3 bias_segment length=80
xvcasp_15q4 vcasp_15q3 vcasp_15q4 vss_15q4 bias_segment length=150
xvcasp_511 vcasp_15q4 vcasp_511 vss_511 bias_segment length=80
xvabn_15q3 vabn_t15 vabn_15q3 vss_15q3 bias_segment length=80
xvabn_15q4 vabn_15q3 vabn_15q4 vss_15q4 bias_segment length=150
xvabn_511 vabn_15q4 vabn_511 vss_511 bias_segment length=80
xvabp_15q3 vabp_t15 vabp_15q3 vss_15q3 bias_segment length=80
xvabp_15q4 vabp_15q3 vabp_15q4 vss_15q4 bias_segment length=150
xvabp_511 vabp_15q4 vabp_511 vss_511 bias_segment length=80

* the other 31 columns
gsupply_15q1 vdd_15q1 vss_15q1 column_supply 0 8m
gsink_15q1 0 vss_15q1 column_sink 0 8m
gsupply_15q2 vdd_15q2 vss_15q2 column_supply 0 8m
gsink_15q2 0 vss_15q2 column_sink 0 8m
gsupply_15q3 vdd_15q3 vss_15q3 column_supply 0 8m
gsink_15q3 0 vss_15q3 column_sink 0 8m
gsupply_15q4 vdd_15q4 vss_15q4 column_supply 0 7m
gsink_15q4 0 vss_15q4 column_sink 0 7m
xstandin_phases15 az_t15 in_track_t15 cf_reset_t15 fb_t15 vh_t15 vdd_t15 vss_t15 crossover_peak standin_phases count=31
xstandin_references15 vcm_t15 quiet_t15 range_t15 cf_reset_t15 vh_t15 vss_t15 standin_references count=31
xstandin_bias15 vbn_t15 vbc_t15 vbp_t15 vcasn_t15 vcasp_t15 vabn_t15 vabp_t15 vdd_t15 vss_t15 standin_bias count=16
xstandin_bias15q3 vbn_15q3 vbc_15q3 vbp_15q3 vcasn_15q3 vcasp_15q3 vabn_15q3 vabp_15q3 vdd_15q3 vss_15q3 standin_bias count=8
xstandin_bias15q4 vbn_15q4 vbc_15q4 vbp_15q4 vcasn_15q4 vcasp_15q4 vabn_15q4 vabp_15q4 vdd_15q4 vss_15q4 standin_bias count=7

* column 511, dark in every frame
vsupply511 vdd_511 supply511 0
xcolumn511 col511 out511 vcm_511 quiet_511 vbn_511 vbc_511 vbp_511 vcasn_511 vcasp_511 vabn_511 vabp_511 range_511 range_511 az_511 in_track_511 cf_reset_511 fb_511 vh_511 supply511 vss_511 cds_column
xadc511 out511 adc_track vdd 0 adc_load
rsource511 dark pixel511 6k
vsink511 pixel511 line511 0
xline511 line511 col511 column_line
xtail511 tail511 vbp_511 vdd_511 vdd_511 sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vtail511 vdd_511 tail511 0.6

.control
save az_252 adc_track range_252 vcm_source az_b0 az_b16 vdd vdd_252 vss_252 vdd_511 vss_511 lp_row
save col248 xadc248.sample vsupply248#branch vsink248#branch vtail248#branch
save col249 xadc249.sample vsupply249#branch vsink249#branch vtail249#branch
save col250 xadc250.sample vsupply250#branch vsink250#branch vtail250#branch
save col251 xadc251.sample vsupply251#branch vsink251#branch vtail251#branch
save col252 xadc252.sample vsupply252#branch vsink252#branch vtail252#branch
save col253 xadc253.sample vsupply253#branch vsink253#branch vtail253#branch
save col254 xadc254.sample vsupply254#branch vsink254#branch vtail254#branch
save col255 xadc255.sample vsupply255#branch vsink255#branch vtail255#branch
save col511 xadc511.sample vsupply511#branch vsink511#branch vtail511#branch
save vtap_supply7#branch vtap_supply15#branch vrow_supply#branch viref#branch
* Steps of at most 5 ns, because 2 ns doubles the time and moves a dark
* reading by 0.015 mV
tran 5n 9.4u

* Currents are positive into the column, the tap and bias_row
let az = v(az_252)
let range1_q = v(range_252)
let range0_q = v(range_252)
let vcm = v(vcm_source)
let lp = v(lp_row)
let az_near = v(az_b0)
let az_far = v(az_b16)
let vdd_feed = v(vdd)
let vdd_middle = v(vdd_252)
let vss_middle = v(vss_252)
let vdd_edge = v(vdd_511)
let vss_edge = v(vss_511)
let sample248 = v(xadc248.sample)
let supply248 = i(vsupply248)
let sink248 = i(vsink248)
let tail248 = -i(vtail248)
let sample249 = v(xadc249.sample)
let supply249 = i(vsupply249)
let sink249 = i(vsink249)
let tail249 = -i(vtail249)
let sample250 = v(xadc250.sample)
let supply250 = i(vsupply250)
let sink250 = i(vsink250)
let tail250 = -i(vtail250)
let sample251 = v(xadc251.sample)
let supply251 = i(vsupply251)
let sink251 = i(vsink251)
let tail251 = -i(vtail251)
let sample252 = v(xadc252.sample)
let supply252 = i(vsupply252)
let sink252 = i(vsink252)
let tail252 = -i(vtail252)
let sample253 = v(xadc253.sample)
let supply253 = i(vsupply253)
let sink253 = i(vsink253)
let tail253 = -i(vtail253)
let sample254 = v(xadc254.sample)
let supply254 = i(vsupply254)
let sink254 = i(vsink254)
let tail254 = -i(vtail254)
let sample255 = v(xadc255.sample)
let supply255 = i(vsupply255)
let sink255 = i(vsink255)
let tail255 = -i(vtail255)
let sample511 = v(xadc511.sample)
let supply511 = i(vsupply511)
let sink511 = i(vsink511)
let tail511 = -i(vtail511)
let tap7 = i(vtap_supply7)
let tap15 = i(vtap_supply15)
let row = i(vrow_supply) + i(viref)
set wr_singlescale
set wr_vecnames
wrdata row.dat az adc_track range1_q range0_q vcm lp az_near az_far vdd_feed vdd_middle vss_middle vdd_edge
+ vss_edge col248 sample248 supply248 sink248 tail248 col249 sample249 supply249 sink249 tail249
+ col250 sample250 supply250 sink250 tail250 col251 sample251 supply251 sink251 tail251 col252
+ sample252 supply252 sink252 tail252 col253 sample253 supply253 sink253 tail253 col254 sample254
+ supply254 sink254 tail254 col255 sample255 supply255 sink255 tail255 col511 sample511 supply511
+ sink511 tail511 tap7 tap15 row
.endc
.end
