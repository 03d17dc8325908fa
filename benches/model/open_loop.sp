OTA open-loop gain across the output range and its unity-gain frequency, gain-4 transfer load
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

* A servo sets the output level at the operating point. It reaches sum through
* 1 GH and a 1 F hold, so in AC sum follows vdrive alone. The tanh keeps sum
* within 0.2 V of VCM, because an unbounded servo found false operating points
* with sum several volts below ground.
vtarget target 0 0.8
bservo servo 0 v = v(m) + 0.2*tanh(50*(v(o) - v(target)))
lservo servo hold 1g
chold hold 0 1
vdrive xol.xcore.sum hold dc 0 ac 1

* DC levels carried into the AC results. unit is 0 V with an AC magnitude of 1,
* so the small-signal value of each product is the operating point of the other
* factor. An AC run then needs no operating point of its own, which costs about
* 1 s here, because this loop never converges without gmin stepping.
vunit unit 0 dc 0 ac 1
bdc_out dc_out 0 v = v(o)*v(unit)
bdc_vdiff dc_vdiff 0 v = (v(m) - v(xol.xcore.sum))*v(unit)

.control
* per output level in mV: the output, inp - inn and the gain at 1 Hz
foreach level 150 200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300 1350 1400 1450
  let target_v = $level/1000
  alter vtarget dc = $&target_v
  ac lin 1 1 1
  let out_dc = real(v(dc_out))
  let vdiff_uv = 1e6*real(v(dc_vdiff))
  let a0_db = db(v(o)/(v(xol.xcore.sum) - v(m)))
  echo "out_v_$level = $&out_dc"
  echo "vdiff_uv_$level = $&vdiff_uv"
  echo "a0_db_$level = $&a0_db"
end

* gain and unity-gain frequency at mid-scale
alter vtarget dc = 0.8
ac dec 40 1 1g
let gain = abs(v(o)/(v(xol.xcore.sum) - v(m)))
let a0_mid_db = db(gain[0])
echo "a0_db = $&a0_mid_db"
meas ac ugf when gain=1 fall=1
let gbw_mhz = ugf/1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
