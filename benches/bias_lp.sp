Column, tap and row currents with lp clear and set, and the tap's lines across lp changes
.include ../circuits/bias_row.spice
.include ../circuits/bias_tap.spice
.include ../circuits/cds_column.spice
.include adc_load.spice

* bias_row, the tap of group 0 and one column, each on its own supply
vrow row_supply 0 {vdd}
vtap tap_supply 0 {vdd}
vcolumn_supply column_supply 0 {vdd}
iref row_supply iref 10u
* lp is the supply times the sum of a static mode (0 or 1, for the operating
* points) and a step that sets lp at 2 us and clears it at 16 us
vlp_level lp_level 0 {vdd}
vlp_mode lp_mode 0 0
vlp_step lp_step 0 pwl(0 0 2u 0 2.001u 1 16u 1 16.001u 0)
blp lp 0 v = v(lp_level) * (v(lp_mode) + v(lp_step))
* The other 15 outputs go to vss and carry nothing, as their taps are not here
xrow iref lp group 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 row_supply 0 bias_row
xtap group lp vbn vbc vbp vcasn vcasp vabn vabp tap_supply 0 bias_tap

* other 31 columns of the group
cothers_vbn vbn 0 {31*280f}
cothers_vbc vbc 0 {31*45f}
cothers_vbp vbp tap_supply {31*360f}
cothers_vcasp vcasp tap_supply {31*65f}
cothers_vcasn vcasn 0 {31*35f}
cothers_vabp vabp tap_supply {31*30f}
cothers_vabn vabn 0 {31*26f}

* column in RESET at gain 4, sink current through vsink
vvcm vcm 0 0.2
vquiet vcm_quiet 0 0.2
vsource source 0 0.55
rsource source pixel_col 7k
vsink pixel_col col 0
vhigh high 0 {vdd}
xcolumn col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp high high high high 0 0 high column_supply 0 cds_column
xadc out 0 column_supply 0 adc_load

.control
foreach mode 0 1
  alter vlp_mode dc = $mode
  op
  let tail_ua = 0
  foreach unit 1 2 3 4 5 6 7 8 9
    let tail_ua = tail_ua + 1e6*@m.xcolumn.xcore.xota.xtail{$unit}.msky130_fd_pr__pfet_01v8[id]
  end
  let output_ua = 0
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12
    let output_ua = output_ua + 1e6*@m.xcolumn.xcore.xota.xoutn{$unit}.msky130_fd_pr__nfet_01v8_lvt[id]
  end
  let sink_ua = 1e6*i(vsink)
  let column_ua = -1e6*i(vcolumn_supply) + sink_ua
  let tap_ua = -1e6*i(vtap)
  let row_ua = -1e6*i(vrow)
  let share_ua = column_ua + tap_ua/32 + row_ua/512
  echo "lp{$mode}_tail_ua = $&tail_ua"
  echo "lp{$mode}_output_ua = $&output_ua"
  echo "lp{$mode}_sink_ua = $&sink_ua"
  echo "lp{$mode}_column_ua = $&column_ua"
  echo "lp{$mode}_tap_ua = $&tap_ua"
  echo "lp{$mode}_row_ua = $&row_ua"
  echo "lp{$mode}_share_ua = $&share_ua"
end

* Mode changes: the tap's pulse and the vbn it leaves. The drift is vbn's
* move from the reset sample to the end of an lp frame (1.5 us to 5.5 us
* after the change) and the error its distance from the settled level.
alter vlp_mode dc = 0
tran 5n 30u
let half = v(tap_supply)[0] / 2
foreach edge 0 1
  if $edge = 0
    set name = "set"
    let change = 2e-6
    let settled = 15e-6
  else
    set name = "clear"
    let change = 16e-6
    let settled = 29.9e-6
  end
  let sample_at = change + 1.5e-6
  let frame_end = change + 5.5e-6
  unlet pulse_end vbn_end vbn_settled vbn_sample vbn_frame_end
  meas tran pulse_end when v(xtap.bypass)=$&half fall=1 from=$&change
  meas tran vbn_end find v(vbn) at=$&pulse_end
  meas tran vbn_settled find v(vbn) at=$&settled
  meas tran vbn_sample find v(vbn) at=$&sample_at
  meas tran vbn_frame_end find v(vbn) at=$&frame_end
  let pulse_us = 1e6*(pulse_end - change)
  let error_mv = 1e3*(vbn_end - vbn_settled)
  let drift_mv = 1e3*(vbn_frame_end - vbn_sample)
  echo "{$name}_pulse_us = $&pulse_us"
  echo "{$name}_vbn_error_mv = $&error_mv"
  echo "{$name}_vbn_drift_mv = $&drift_mv"
end
.endc
.end
