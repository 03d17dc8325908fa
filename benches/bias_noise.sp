Noise of the tap's lines, row bias and one tap with 31 columns of load
.include column_bias.spice
.include ../circuits/column_sink.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref 0 vbn vbc vbp vcasn vcasp vabn vabp vdd 0 column_bias

* the column's own sink on its line, column held by a noiseless follower stand-in
vsource source 0 dc 0.55 ac 1
rsource source col 7k noisy=0
ccolumn col 0 2p
xsink col vbn vbc 0 column_sink

* AC current into the node that makes each line, for the filter corners
iprobe_vbn 0 xbias.xtap.vbn_source dc 0 ac 0
iprobe_vbc 0 xbias.xtap.vbc_source dc 0 ac 0
iprobe_vbp 0 xbias.xtap.vbp_source dc 0 ac 0
iprobe_vcasp 0 xbias.xtap.vcasp_source dc 0 ac 0
iprobe_vcasn 0 xbias.xtap.vcasn_source dc 0 ac 0
iprobe_vabp 0 vabp dc 0 ac 0
iprobe_vabn 0 vabn dc 0 ac 0

* Keep the default sparse solver, because KLU breaks .noise.
.control
foreach line vbn vbc vbp vcasp vcasn vabp vabn
  noise v({$line}) vsource dec 20 1k 100meg
  let total = 1e6*onoise_total
  echo "{$line}_uv = $&total"
end
foreach line vbn vbc vbp vcasp vcasn vabp vabn
  alter iprobe_{$line} ac = 1
  ac dec 50 100 1g
  let gain = abs(v({$line}))
  let low = gain[0]/sqrt(2)
  meas ac {$line}_corner_hz when gain=low fall=1
  alter iprobe_{$line} ac = 0
end
.endc
.end
