* Column ADC sampling input: lvt track switch and 2 pF

.subckt adc_load out track vdd vss

* Track complement
* minimum inverter, 4 um lvt gate load
xtrack_inv_n track_bar track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for even edges
xtrack_inv_p track_bar track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Track switch
* L min lvt, 1.0 kOhm at 0.2 V, ss_cold
xtrack_n out track sample vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L min lvt, 8.2 kOhm worst (0.81 V) at ss_cold against 10 kOhm
xtrack_p out track_bar sample vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Half-size dummies on the sample side take back the channel charge of each half
* when track falls. Without them the held sample is 2.2 mV high at 1.4 V and
* 0.4 mV low at 0.2 V (tt).
* half of xtrack_n
xtrack_dummy_n sample track_bar sample vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half of xtrack_p
xtrack_dummy_p sample track sample vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sampling capacitor, eight 0.25 pF units, top plate on the sample node
xsample1 sample vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample2 sample vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample3 sample vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample4 sample vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample5 sample vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample6 sample vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample7 sample vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample8 sample vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Wire load
* sample node strap over the array
csample_wire sample vss 15f

.ends adc_load
