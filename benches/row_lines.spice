* Lines of one side of the row and the stand-ins for its other columns

* Resistance comes from the kit's metal resistor models, so it follows the
* corner's res setting and the temperature. Capacitance per um is the nominal
* area, fringe and sidewall figure of the kit's Magic extraction rules for the
* width drawn, with the neighbours of a bundled line counted as ground.

* Supply rails
* vdd and vss on met5 over the cells, 3.5 and 2.8 Ohm end to end at tt and
* 27 C. vss is the wider because the sinks' gm/ID of 22 turns its rise from
* a tap to the edge of the end group into 2 % of sink current per mV. The
* segment's own capacitance sits at its right end.
.param vdd_rail_width=80 vss_rail_width=100
.subckt rail_segment vdd_left vdd_right vss_left vss_right length=640
rvdd vdd_left vdd_right sky130_fd_pr__res_generic_m5 w={vdd_rail_width} l={length}
rvss vss_left vss_right sky130_fd_pr__res_generic_m5 w={vss_rail_width} l={length}
crails vdd_right vss_right {length*(6.32*vdd_rail_width + 77.7)*1e-18}
.ends rail_segment

* Phase and group lines
* met2, 0.3 um wide at 0.3 um spacing, 4.9 kOhm and 1.85 pF over 10.24 mm
.subckt signal_segment left right ground length=640
rline left right sky130_fd_pr__res_generic_m2 w=0.3 l={length}
cline right ground {length*0.18f}
.ends signal_segment

* A tap's bias lines
* met2, 2 um wide, 0.07 Ohm/um, along the 32 columns of a group
.subckt bias_segment left right ground length=640
rline left right sky130_fd_pr__res_generic_m2 w=2 l={length}
cline right ground {length*0.21f}
.ends bias_segment

* VCM and its quiet reference
* met4, 5 um wide, 95 Ohm and 1.2 pF over 10.24 mm
.subckt reference_segment left right ground length=640
rline left right sky130_fd_pr__res_generic_m4 w=5 l={length}
cline right ground {length*0.115f}
.ends reference_segment

* Group current line
* One line from bias_row to each tap. It only carries the group's DC current
* into the tap's diode, so four sections over its length serve.
.subckt group_line near far length=640
xsection1 near node1 0 signal_segment length={length/4}
xsection2 node1 node2 0 signal_segment length={length/4}
xsection3 node2 node3 0 signal_segment length={length/4}
xsection4 node3 far 0 signal_segment length={length/4}
.ends group_line

* Stand-in columns
* The loads below are per column, from benches/row_loads.sp at tt on the
* schematic, and count is the number of columns a stand-in holds.

* Input stage of the phase buffers
* A copy of the current-limited first stage of phase_buffer and hold_buffer
* in cds_network.spice, which must follow any change of that stage. The deck
* holds one at mid-rail, where its crossover current peaks.
.subckt phase_input phase vdd vss
xlimit_n limit_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_n first phase limit_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_p first phase limit_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlimit_p limit_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_input

* Loads on the phase lines
* Each column's five phase buffers load their lines with 1.5 fF and draw a
* crossover current from the rails while their input is between the rails.
* That current follows the peak of the copy above (the voltage of node peak,
* 1 V for 1 mA) times a bell of 0.23 V around mid-rail, which holds the area
* of the stage's DC sweep at tt (2.48 uA at 0.9 V, half that at 0.74 and
* 1.12 V). Transistor copies for every group cost 15 % of the bench's time.
.subckt standin_phases az in_track cf_reset fb vh vdd vss peak count=1
caz az vss {count*1.5f}
cin_track in_track vss {count*1.5f}
ccf_reset cf_reset vss {count*1.5f}
cfb fb vss {count*1.5f}
cvh vh vss {count*1.5f}
baz vdd vss i={count*1m}*v(peak)*exp(-pow((v(az)-v(vss)-(v(vdd)-v(vss))/2)/0.23, 2))
bin_track vdd vss i={count*1m}*v(peak)*exp(-pow((v(in_track)-v(vss)-(v(vdd)-v(vss))/2)/0.23, 2))
bcf_reset vdd vss i={count*1m}*v(peak)*exp(-pow((v(cf_reset)-v(vss)-(v(vdd)-v(vss))/2)/0.23, 2))
bfb vdd vss i={count*1m}*v(peak)*exp(-pow((v(fb)-v(vss)-(v(vdd)-v(vss))/2)/0.23, 2))
bvh vdd vss i={count*1m}*v(peak)*exp(-pow((v(vh)-v(vss)-(v(vdd)-v(vss))/2)/0.23, 2))
.ends standin_phases

* Loads on the range and reference lines
* In HOLD a column's vcm and vcm_quiet pins carry 5.4 and 3.2 fF. While vh is
* high, vcm also sees C_vh (1.011 pF) to vcm_quiet through S_vh. From S-5 to
* S+2, with vh low and cf_reset high, it sees Cf (0.256 pF) through S_cfr and
* the OTA's input, which then no longer follows vcm. The switches put these in.
.subckt standin_references vcm quiet range cf_reset vh vss count=1
crange range vss {count*2.7f}
cvcm vcm vss {count*5.4f}
cquiet quiet vss {count*3.2f}
shold vcm held vh vss standin_closed
chold held quiet {count*1.011p}
scf_reset vcm reset_path cf_reset vss standin_closed
sfeedback reset_path feedback vss vh standin_open
cfeedback feedback vss {count*0.256p}
.model standin_closed sw vt={vdd/2} vh=0.1 ron={10k/count} roff=1e12
.model standin_open sw vt={-vdd/2} vh=0.1 ron={10k/count} roff=1e12
.ends standin_references

* Loads on a tap's lines, HOLD
.subckt standin_bias vbn vbc vbp vcasn vcasp vabn vabp vdd vss count=1
cvbn vbn vss {count*276f}
cvbc vbc vss {count*44f}
cvbp vbp vdd {count*358f}
cvcasn vcasn vss {count*34f}
cvcasp vcasp vdd {count*64f}
cvabn vabn vss {count*26f}
cvabp vabp vdd {count*29f}
.ends standin_bias

* Group of 32 stand-in columns
* Ports are the lines at the group's left and right boundaries, the end of its
* group current line, and copy nodes whose voltage in V is a current in mA:
* the supply current of one column, its sink current, the current that a
* tap draws besides its group current, and a phase buffer's peak crossover
* current. The rails are cut in quarters of
* eight columns, each drawing its share at its centre. The other lines have
* one section on each side of the group's centre, where the loads sit.
.subckt row_group
+ vdd_left vss_left vcm_left quiet_left az_left in_track_left cf_reset_left fb_left vh_left range_left
+ vdd_right vss_right vcm_right quiet_right az_right in_track_right cf_reset_right fb_right vh_right range_right
+ group column_supply column_sink tap_supply crossover_peak

* rails
xrail1 vdd_left vdd_q1 vss_left vss_q1 rail_segment length=80
xrail2 vdd_q1 vdd_b2 vss_q1 vss_b2 rail_segment length=80
xrail3 vdd_b2 vdd_q2 vss_b2 vss_q2 rail_segment length=80
xrail4 vdd_q2 vdd_centre vss_q2 vss_centre rail_segment length=80
xrail5 vdd_centre vdd_q3 vss_centre vss_q3 rail_segment length=80
xrail6 vdd_q3 vdd_b4 vss_q3 vss_b4 rail_segment length=80
xrail7 vdd_b4 vdd_q4 vss_b4 vss_q4 rail_segment length=80
xrail8 vdd_q4 vdd_right vss_q4 vss_right rail_segment length=80

* column currents
* The sink current comes from the pixel supply, not from the row's vdd
gsupply1 vdd_q1 vss_q1 column_supply 0 8m
gsupply2 vdd_q2 vss_q2 column_supply 0 8m
gsupply3 vdd_q3 vss_q3 column_supply 0 8m
gsupply4 vdd_q4 vss_q4 column_supply 0 8m
gsink1 0 vss_q1 column_sink 0 8m
gsink2 0 vss_q2 column_sink 0 8m
gsink3 0 vss_q3 column_sink 0 8m
gsink4 0 vss_q4 column_sink 0 8m

* tap
* The group current flows from the local vdd into the line, as into a tap
vtap vdd_centre group 0
gtap vdd_centre vss_centre tap_supply 0 1m

* lines
xvcm1 vcm_left vcm_centre vss_centre reference_segment length=320
xvcm2 vcm_centre vcm_right vss_right reference_segment length=320
xquiet1 quiet_left quiet_centre vss_centre reference_segment length=320
xquiet2 quiet_centre quiet_right vss_right reference_segment length=320
xaz1 az_left az_centre vss_centre signal_segment length=320
xaz2 az_centre az_right vss_right signal_segment length=320
xin_track1 in_track_left in_track_centre vss_centre signal_segment length=320
xin_track2 in_track_centre in_track_right vss_right signal_segment length=320
xcf_reset1 cf_reset_left cf_reset_centre vss_centre signal_segment length=320
xcf_reset2 cf_reset_centre cf_reset_right vss_right signal_segment length=320
xfb1 fb_left fb_centre vss_centre signal_segment length=320
xfb2 fb_centre fb_right vss_right signal_segment length=320
xvh1 vh_left vh_centre vss_centre signal_segment length=320
xvh2 vh_centre vh_right vss_right signal_segment length=320
xrange1 range_left range_centre vss_centre signal_segment length=320
xrange2 range_centre range_right vss_right signal_segment length=320

* loads
xphases az_centre in_track_centre cf_reset_centre fb_centre vh_centre vdd_centre vss_centre crossover_peak
+ standin_phases count=32
xreferences vcm_centre quiet_centre range_centre cf_reset_centre vh_centre vss_centre standin_references count=32
.ends row_group
