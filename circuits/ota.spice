* Two-stage folded-cascode OTA with floating class-AB output

.subckt ota inp inn out vbp vcasp vcasn vabp vabn vdd vss

* input pair and tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=6 $ 15 uA, six bias units at gm/ID 12, Vsd 0.31 V at ss_cold
xinn foldl inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 16 at 7.5 uA, L 0.5 keeps Cgg near 45 fF on sum
xinp foldr inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xinn

* top current sources and cascodes
xtopl cascl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=4 $ 10 uA, four bias units
xtopr cascr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=4 $ 10 uA, four bias units
xcasl mirror vcasp cascl vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4 $ gm/ID 14, vdsat 0.11 V fits under the output Vsg
xcasr gatep vcasp cascr vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4 $ gm/ID 14, vdsat 0.11 V fits under the output Vsg

* folding mirror and cascodes
xbotl foldl mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 17 uA at gm/ID 9, L 2 for low noise and matching
xbotr foldr mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 17 uA at gm/ID 9, L 2 for low noise and matching
xncasl mirror vcasn foldl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 10 uA at gm/ID 16, lvt for headroom under the output Vgs
xncasr gaten vcasn foldr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 10 uA at gm/ID 16, lvt for headroom under the output Vgs

* floating class-AB control
xabp gaten vabp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 $ 5 uA at gm/ID 14, own n-well on its source to drop body effect
xabn gatep vabn gaten vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ 3 to 5 uA at gm/ID 20, keeps vabn below VDD - 0.2 V at ss_cold

* output stage
xoutp out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=12 $ 12 bias units, 33 to 41 uA over the output range at gm/ID 11
xoutn out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 $ 12 bias units at gm/ID 15, Vgs 0.67 V at ss_cold leaves room for the floating pair

* cascoded Miller compensation
xccp cascr out sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4 $ 0.54 pF, half of Cc for GBW = gm1 / Cc near 16 MHz
xccn foldr out sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4 $ 0.54 pF, half of Cc for GBW = gm1 / Cc near 16 MHz

* wire loads
cwgp gatep vss 5f $ wire
cwgn gaten vss 5f $ wire
cwout out vss 10f $ wire

.ends ota
