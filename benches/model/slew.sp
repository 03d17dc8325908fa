OTA slew rates, open loop with a large step on sum, gain-4 transfer load
.include ../open_column.spice
.include ../../circuits/cds_core.spice
.include ../column_bias.spice
.include ../../circuits/column_sink.spice
.include ../adc_load.spice

vdd vdd 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0

* Transfer at gain 4 with the ADC tracking, OTA output strapped to out. The
* model bench sets lp_on to 1 for the low-power speed.
vlp lp 0 {lp_on*vdd}
xol o o m hi hi lp lo hi lo hi hi lo vdd 0 open_column

* The servo puts out at mid-scale for the operating point and is held there by
* 1 GH and 1 F during the transient, while sum steps 0.25 V about its level:
* first up (out falls to its lower rail), then down (out rises) and up again.
* 0.25 V steers the whole tail current.
vtarget target 0 0.8
bservo servo 0 v = v(m) + 0.2*tanh(50*(v(o) - v(target)))
lservo servo hold 1g
chold hold 0 1
vstep xol.xcore.sum hold pwl(0 0 50n 0 51n 0.25 1.05u 0.25 1.051u -0.25 2.05u -0.25 2.051u 0.25)

.control
tran 0.5n 3.05u
meas tran rise_low when v(o)=0.4 rise=1 from=1.05u
meas tran rise_high when v(o)=1.2 rise=1 from=1.05u
meas tran fall_high when v(o)=1.2 fall=1 from=2.05u
meas tran fall_low when v(o)=0.4 fall=1 from=2.05u
let slew_rise = 0.8/(rise_high - rise_low)/1e6
let slew_fall = 0.8/(fall_low - fall_high)/1e6
echo "slew_rise_v_per_us = $&slew_rise"
echo "slew_fall_v_per_us = $&slew_fall"
.endc
.end
