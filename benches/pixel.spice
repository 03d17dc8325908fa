* Bench pixel, 3T with nfet_01v8_lvt devices

.subckt pixel col pd rst sel vdd vss
xreset vdd rst pd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, short L for the higher threshold
xfollower vdd pd source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 20 at 5 uA, Vgs 0.79 V at ss_cold with body effect
xselect col sel source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, 5 mV at 5 uA
xphotodiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=16.6 perim=0 $ 4 x 4 um, 15 fF at 1.2 V

* A 1 us soft reset with the gate at vrst leaves pd near 1.36 V at ss_cold and
* 1.51 V at tt. The short, narrow reset device and follower drop the column to
* about 0.56 V at ss_cold, which keeps it under 0.9 V at ff_cold.

* The photodiode's sidewall is folded into its area. With perim set, ngspice
* stops once a bright frame forward biases pd past 0.1 V.
.ends pixel
