* CDS capacitor network with its switches and drivers

.subckt cds_network col sum input_plate cfb out vcm vcm_hold vcm_quiet range1 range0 az in_track cf_reset fb vh vdd vss

* Phase buffers
* Every switch phase is regenerated here, so the switches see the same edges
* whether the line delivers 1 ns or 30 ns. The range code, which is static,
* goes through plain gates.
xaz_buffer az az_local az_bar vdd vss phase_buffer
xin_buffer in_track in_track_local in_track_bar vdd vss phase_buffer
xcfr_buffer cf_reset cf_reset_local cf_reset_bar vdd vss phase_buffer
xfb_buffer fb fb_local fb_bar vdd vss phase_buffer
xvh_buffer vh vh_local vdd vss hold_buffer

* Range decode
* range1 parks r1 (gain 4). r2 and r3 join only at code 00 (gain 1), so they
* park on range23 = range1 or range0.
* static, minimum size
xrange1_inv_n range1_bar range1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static, minimum size
xrange1_inv_p range1_bar range1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrange_nor_n1 range23_bar range1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_nor_n0 range23_bar range0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_nor_p1 range_nor_mid range1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrange_nor_p0 range23_bar range0 range_nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrange23_inv_n range23 range23_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange23_inv_p range23 range23_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* S_in, column to input plate
* A standard-Vt gate has both halves off near 0.85 V at ss_cold (0.4 MOhm), inside
* the column's 0.2 to 1 V, so S_in uses lvt devices. Its charge is not kept.
* L min, 1.0 kOhm at 0.2 V, ss_cold
xin_n col in_track_local input_plate vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L min lvt, 9.9 kOhm worst (0.82 V) at ss_cold
xin_p col in_track_bar input_plate vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* S_az, sum to out
* L min, 1.27 kOhm at 0.2 V and ss_hot, the loop allows 1.5 kOhm
xaz_n sum az_local out vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* L 0.5: at L 0.15 it leaked 90 pA from out into sum with out at 1.44 V at fs,
* 85 C, which bent the top of the gain-4 range. Never conducts at 0.2 V.
xaz_p sum az_bar out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The dummy takes back the electrons that xaz_n leaves on sum when az falls.
* 0.535 um brings the mean dark offset at gain 4 nearest zero over the four
* corners with the real OTA and the buffered az edges (see the notes on the
* dummy width).
xaz_dummy sum az_bar sum vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.15 nf=1 ad=0.15515 as=0.15515 pd=1.65 ps=1.65

* S_cfr, Cf plate to vcm
* minimum, 3.6 kOhm at 0.2 V and ss_cold resets 1 pF well inside RESET
xcfr_n cfb cf_reset_local vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, off at 0.2 V
xcfr_p cfb cf_reset_bar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_fb, Cf plate to out
* Sized for 4.8 kOhm worst (0.82 V) at ss_cold, well under the 20 kOhm that gain-4
* settling needs. At gain 1 the range units see S_fb and the range switch in
* series, and half this width gave 25 degrees of lag in the feedback factor
* at 10 MHz with out at 0.8 V.
* L min lvt, 0.6 kOhm at 0.2 V, ss_cold
xfb_n cfb fb_local out vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* L min lvt, pmos half carries 0.6 to 1.47 V
xfb_p cfb fb_bar out vdd sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VCM hold
* S_vh joins the OTA's held input to the vcm line until S-5. It only ever
* passes 0.2 V, so an nmos alone serves, 7.6 kOhm at ss_cold. Its gate sits
* 0.2 V below both its ends when open, and L 0.5 keeps its leakage at 85 C far
* below the 40 pA that would move the held node 0.1 mV over the 2.5 us from S
* to the ADC sample. Its own charge and kT/C are stored before S_az opens, so
* they cancel.
xvh_n vcm_hold vh_local vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C_vh, 1 pF (four units' area), top plate on the held node and the bottom
* plate on the quiet line, never on vss. Drawn 10 um wide to stand beside the
* unit array.
xcvh vcm_hold vcm_quiet sky130_fd_pr__cap_mim_m3_1 w=10.0 l=49.11

* Capacitor units, top plate first
* Cin, four units, 0.25 pF each at w = l = 11.03 (kit edge bias 0.15 um)
xcin1 sum input_plate sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sum input_plate sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 sum input_plate sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 sum input_plate sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* Cf, one unit in every range, drawn 10 nm a side larger than a unit: that
* centres the gain-4 ratio of the extracted cell with the output's share on the
* held input. With the two range groups drawn, 11.035 left it near +0.07 %
* (ratio deck, tt), and 11.03 read +0.118 % before (model bench, tt).
xcf sum cfb sky130_fd_pr__cap_mim_m3_1 w=11.04 l=11.04
* range units: r1 joins Cf at gains 2 and 1, r2 and r3 at gain 1
xcr1 r1_top r1_bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr2 r23_top r23_bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr3 r23_top r23_bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Range switches
* A parked group has both plates at vcm. The top switch keeps it off sum, and
* the bottom switch keeps it off cfb, which S_fb ties to out during transfer.
* Holding both plates at vcm also leaves the units discharged for a later frame
* at a lower gain. The bottom switch of r2 and r3 is sized for their share of
* the 0.75 pF that one lvt 1.68 um switch carried before the split, so the
* gain-1 feedback path keeps its time constant. r1's is wider because it also
* carries the gain-2 swing.

* r1: top plate to sum, only ever at 0.2 V, 3.6 kOhm at ss_cold, small junction on sum
xr1_sum r1_top range1_bar sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parking, no signal current, minimum
xr1_top_vcm r1_top range1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1_bottom_vcm r1_bottom range1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bottom plate to cfb, lvt like S_fb. At 0.56 um the pair peaked at 386 kOhm
* near 0.9 V at ss_cold, inside the gain-2 swing, and the lag of r1's charge
* bent the gain-2 output range down to 0.54 V. At 5.04 um it is 2.1 kOhm at
* 0.8 V. The switch is static, so its size costs no charge at any edge.
xr1_cfb_n r1_bottom range1_bar cfb vss sky130_fd_pr__nfet_01v8_lvt w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
* standard Vt, minimum: an lvt pmos here leaked from out into vcm at gain 4
* with out near VDD at fs, 85 C
xr1_cfb_p r1_bottom range1 cfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* r2 and r3, the same switches on range23
xr23_sum r23_top range23_bar sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr23_top_vcm r23_top range23 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr23_bottom_vcm r23_bottom range23 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two thirds of the old width
xr23_cfb_n r23_bottom range23_bar cfb vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xr23_cfb_p r23_bottom range23 cfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cds_network

* Phase buffer with a true and a complement output of matched delay
.subckt phase_buffer phase buffered buffered_bar vdd vss
* First stage, current-limited. The long series devices hold its crossover
* current to a few uA under a 30 ns edge, where a minimum inverter draws about
* 15 uA, and the input devices stay minimum to keep the phase line's load.
* The pmos limiter at L 1.5 balances rise and fall, so a 30 ns line edge eats
* at most 1.6 ns of the 10 ns between cf_reset and fb.
xlimit_n limit_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_n first phase limit_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_p first phase limit_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlimit_p limit_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.5 keeps its crossover short against the first stage's slow edge
xsecond_n second first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsecond_p second first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The complement and the true output branch from split, whose edge no longer
* depends on the line's. A pass gate in the true branch stands in for the
* complement inverter's delay, which keeps the az and az_bar edges at S within
* 25 ps of each other at every corner, for 1 ns and 30 ns line edges alike.
xsplit_n split second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsplit_p split second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* complement output
xcomplement_n complement split vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcomplement_p complement split vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_bar_n buffered_bar complement vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_bar_p buffered_bar complement vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* true output
xpass_n split vdd pass vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_p split vss pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n buffered pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p buffered pass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phase_buffer

* Buffer of the hold phase, the first two stages of the phase buffer
.subckt hold_buffer phase buffered vdd vss
xlimit_n limit_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_n first phase limit_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_p first phase limit_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlimit_p limit_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsecond_n buffered first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsecond_p buffered first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends hold_buffer
