Bias tap lines against the benches' bias part, and the row's currents
.include ../circuits/bias_row.spice
.include ../circuits/bias_tap.spice
.include column_bias.spice

* row bias and the tap of group 0 on supplies of their own
vrow row_supply 0 {vdd}
vtap tap_supply 0 {vdd}
iref row_supply iref 10u
xrow iref 0 group row_supply row_supply row_supply row_supply row_supply row_supply row_supply row_supply
+ row_supply row_supply row_supply row_supply row_supply row_supply row_supply row_supply 0 bias_row
xtap group 0 vbn vbc vbp vcasn vcasp vabn vabp tap_supply 0 bias_tap

* the single-column benches' bias part, which must give the same lines
vbench bench_supply 0 {vdd}
ibench bench_supply ibench 10u
xbench ibench 0 vbn_bench vbc_bench vbp_bench vcasn_bench vcasp_bench vabn_bench vabp_bench bench_supply 0 column_bias

.control
op
foreach line vbn vbc vbp vcasn vcasp vabn vabp
  let level = v({$line})
  echo "{$line}_v = $&level"
  let bench_difference = 1000*(v({$line}_bench)-v({$line}))
  echo "{$line}_bench_mv = $&bench_difference"
end
let group_current = 1e6*@m.xrow.xoutat0.msky130_fd_pr__nfet_01v8[id] + 1e6*@m.xrow.xoutbt0.msky130_fd_pr__nfet_01v8[id]
let tap_current = -1e6*i(vtap)
let side_current = 10 + 16*tap_current
let column_share = side_current/512
echo "group_ua = $&group_current"
echo "tap_ua = $&tap_current"
echo "side_ua = $&side_current"
echo "column_share_ua = $&column_share"
.endc
.end
