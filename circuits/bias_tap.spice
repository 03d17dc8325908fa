* Group bias tap: every column bias line of 32 columns from the group current

.subckt bias_tap group lp vbn vbc vbp vcasn vcasp vabn vabp vdd vss

* group current
xgroup1 group group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 5 uA from bias_row in two devices, four times a tail unit's gate area for less flicker noise on every line
xgroup2 group_boost group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xgroupswitch group_boost boost_b group vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens during the boost, so xgroup1 takes the whole group current

* branch sources, 2.5 uA each
xsn1 vbn_source group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ copies of the group diodes, 2.5 uA each, four of them feed the two sink cells
xsn2 vbn_source group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsn3 vbn_source group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsn4 vbn_source group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsbc vbc_source group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xscn vcasn_source group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsabn vabn group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xssg sink_gate group vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* sink reference, a cascoded copy of two sink cells
xref1 refmid vbn_source vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two sink bottom devices at 5 uA each, so vbn sets the column sink to 5 uA
xref2 refmid vbn_source vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrefc1 vbn_source vbc_source refmid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two sink cascodes, hold refmid near the sink's 0.11 V
xrefc2 vbn_source vbc_source refmid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* sink cascode bias
xbc vbc_source vbc_source vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2.5 uA diode, puts the sink's mid node near 0.11 V

* branch sink gate, half a sink cell
* The branch sinks copy this light node rather than vbn, whose line and
* filter capacitance would hold them off for a microsecond at start-up.
xsg sgmid sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA in half a sink cell, the sink reference's current density
xsgc sink_gate vbc_source sgmid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* branch sinks, half a sink cell each
xsbp1 sbpmid1 sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA each, four pull 10 uA through the vbp diodes
xsbpc1 vbp_source vbc_source sbpmid1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsbp2 sbpmid2 sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsbpc2 vbp_source vbc_source sbpmid2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsbp3 sbpmid3 sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsbpc3 vbp_source vbc_source sbpmid3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsbp4 sbpmid4 sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsbpc4 vbp_source vbc_source sbpmid4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xscp1 scpmid1 sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two pull 5 uA through the two cascode stacks
xscpc1 vcasp_source vbc_source scpmid1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xscp2 scpmid2 sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xscpc2 vcasp_source vbc_source scpmid2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsabp1 sabpmid1 sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA through the class-AB P stack
xsabpc1 vabp vbc_source sabpmid1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail and top-source bias, four units of the OTA tail
xbp1 vbp_source vbp_source vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ unit of the OTA tail at gm/ID 12, four share 10 uA so vbp slews fast at start-up
xbp2 vbp_source vbp_source vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xbp3 vbp_source vbp_source vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xbp4 vbp_source vbp_source vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* OTA cascode bias
xcpt1 cpmid1 vcasp_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, about 0.18 V across the top sources
xcpc1 vcasp_source vcasp_source cpmid1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ unit of the OTA PMOS cascode
xcpt2 cpmid2 vcasp_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpc2 vcasp_source vcasp_source cpmid2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcnb cnmid vcasn_source vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, about 0.36 V across the folding mirror
xcnc vcasn_source vcasn_source cnmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the OTA NMOS cascode

* class-AB P stack
xopr abpmid abpmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ unit of the output PMOS
xabpr vabp vabp abpmid abpmid sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ unit of the floating PMOS

* class-AB N stack
xonr abnmid abnmid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the output NMOS
xabnr vabn vabn abnmid vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit of the floating NMOS

* start-up timer
* The line filters take microseconds to settle, longer than start-up allows.
* A timer, a small copy of the group current charging a capacitor from the
* moment that current flows, first doubles every branch current (boost) and
* then keeps the filter resistors shorted a while longer (bypass), so each line
* returns to its diode at its own current before the filters take over.
xtimer timer group vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.1 uA, which takes the timer through both thresholds within about 2.5 us
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.34 pF
xboostp boost timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, switches low on the ramp
xboostn boost timer vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostbp boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
xboostbn boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbypassp bypass timer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, switches high on the ramp
xbypassn bypass timer bypassmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbypassmodep bypass change_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the mode pulse also holds the shorts on
xbypassmoden bypassmid change_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbypassbp bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbypassbn bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* mode change pulse
* Every line moves when lp toggles, and vbn's filter alone would take about
* 13 us to settle. An edge of lp shorts the filters again for 0.7 to 1.3 us
* over the corners, within the RESET in which the sequencer latches lp, so the
* first frame in the new mode samples settled lines.
xlpn lp_b lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpp lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdelay lp_b lp_slow vss sky130_fd_pr__res_high_po w=0.35 l=650 $ 650 kOhm with 2 pF, 0.9 us to an inverter's threshold
xcdelay lp_slow vss sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7
xslown lp_late lp_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the crossover current while its input ramps slowly
xslowp lp_late lp_slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ threshold near mid-supply, so both edges give the same pulse
xlaten lp_late_b lp_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatep lp_late_b lp_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* lp XOR its late copy
xxorsetn lp_late_b lp change vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxorsetp lp_late_b lp_b change vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxorclearn lp_late lp_b change vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxorclearp lp_late lp change vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchangen change_b change vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchangep change_b change vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* filter shorts
xshortvbn vbn_source bypass vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm when on, below the sink cells' 1/gm
xshortvbpn vbp_source bypass vbp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both halves, because vbp, vcasp and vcasn start at a rail
xshortvbpp vbp_source bypass_b vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshortvcaspn vcasp_source bypass vcasp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshortvcaspp vcasp_source bypass_b vcasp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshortvcasnn vcasn_source bypass vcasn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshortvcasnp vcasn_source bypass_b vcasn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line filters
xrvbn vbn_source vbn vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, 52 kHz with the line
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, with the 32 columns about 29 pF, so 12 uV of kT/C
xrvbc vbc_source vbc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm, 1.4 MHz with the line
xcvbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrvbp vbp_source vbp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm, 205 kHz with the line
xcvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7 $ 2 pF, referred to vdd like the tails it gates
xrvcasp vcasp_source vcasp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm, 670 kHz with the line
xcvcasp vcasp vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrvcasn vcasn_source vcasn vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm, 530 kHz with the line
xcvcasn vcasn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcvabp vabp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, class-AB lines are diode-driven and only decoupled
xcvabn vabn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias_tap
