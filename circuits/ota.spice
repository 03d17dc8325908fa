* Two-stage folded-cascode OTA with floating class-AB output

.subckt ota inp inn out vbp vcasp vcasn vabp vabn vdd vss

* Currents, gm/ID and Vds below are from operating points of the OTA with its
* bias as a follower at 0.8 V (schematic, an open-loop sweep not kept in the
* project), at tt unless a corner is named. The hot skewed corners set the
* cascode sizes: at fs, 85 C the lvt output pmos needs only 0.34 V of Vsg, and
* the top source and the pmos cascode must both stay saturated under it.

* input pair and tail
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 22 uA, nine bias units at gm/ID 12, Vsd 0.32 V at ss_cold
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtail5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtail6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtail7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtail8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtail9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xinn1 foldl inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three 10 um fingers a side, about 175 uS at gm/ID 16 against the folding devices' noise
xinn2 foldl inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn3 foldl inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp1 foldr inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xinn
xinp2 foldr inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp3 foldr inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top current sources and cascodes
xtopl1 cascl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 10 uA, four bias units, gm/ID 12 as set by vbp for the tail
xtopl2 cascl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtopl3 cascl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtopl4 cascl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtopr1 cascr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ matched to xtopl
xtopr2 cascr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtopr3 cascr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xtopr4 cascr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xcasl1 mirror vcasp cascl vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 16, wide for a Vdsat of 0.10 V at fs, 85 C, where it has 0.13 V under gatep
xcasl2 mirror vcasp cascl vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcasl3 mirror vcasp cascl vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcasl4 mirror vcasp cascl vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcasr1 gatep vcasp cascr vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to xcasl
xcasr2 gatep vcasp cascr vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcasr3 gatep vcasp cascr vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcasr4 gatep vcasp cascr vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* folding mirror and cascodes
xbotl1 foldl mirror vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20.5 uA at gm/ID 6 for low noise gm, L 4 for flicker noise, Vdsat 0.27 V, 0.32 V at fs, 85 C
xbotr1 foldr mirror vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to xbotl
xncasl1 mirror vcasn foldl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA at gm/ID 19, lvt and 2 um for a Vdsat of 0.10 V, which keeps 0.15 V under gaten at sf, 85 C
xncasl2 mirror vcasn foldl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasl3 mirror vcasn foldl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasl4 mirror vcasn foldl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasr1 gaten vcasn foldr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xncasl
xncasr2 gaten vcasn foldr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasr3 gaten vcasn foldr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasr4 gaten vcasn foldr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floating class-AB control
xabp1 gaten vabp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA at gm/ID 14, own n-well on its source to drop body effect
xabp2 gaten vabp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xabn1 gatep vabn gaten vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3 to 5 uA at gm/ID 20, keeps vabn below VDD - 0.2 V at ss_cold
xabn2 gatep vabn gaten vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage
xoutp1 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 12 bias units, 34 uA at gm/ID 12; L 1 raises the lvt threshold by about 75 mV, so Vsg is 0.34 V at fs, 85 C
xoutp2 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp3 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp4 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp5 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp6 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp7 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp8 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp9 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp10 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp11 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutp12 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xoutn1 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 bias units at gm/ID 15, Vgs 0.67 V at ss_cold leaves room for the floating pair
xoutn2 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn3 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn4 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn5 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn6 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn7 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn8 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn9 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn10 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn11 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn12 out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascoded Miller compensation
xccp cascr out sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1 $ 0.81 pF, half of Cc, 1.5 times the first cut with the input gm raised to match
xccn foldr out sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1 $ 0.81 pF, half of Cc, 1.5 times the first cut with the input gm raised to match

.ends ota
