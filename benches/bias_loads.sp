Load of one column on each bias line, from the current that 1 V at 100 kHz draws
.include column_bias.spice
.include ../circuits/cds_column.spice
.include adc_load.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref 0 vbn vbc vbp vcasn vcasp vabn vabp vdd 0 column_bias

* The probes sit between the tap's lines and the column. The tap side holds
* tens of pF, so nearly all of each probe's volt falls across the column.
vprobe_vbn vbn vbn_column dc 0 ac 0
vprobe_vbc vbc vbc_column dc 0 ac 0
vprobe_vbp vbp vbp_column dc 0 ac 0
vprobe_vcasn vcasn vcasn_column dc 0 ac 0
vprobe_vcasp vcasp vcasp_column dc 0 ac 0
vprobe_vabn vabn vabn_column dc 0 ac 0
vprobe_vabp vabp vabp_column dc 0 ac 0
vvcm vcm 0 0.2
vquiet vcm_quiet 0 0.2
vcol col 0 0.5

* RESET state, gain 4
raz vdd az 1k
rvh vdd vh 1k
rtrack vdd in_track 1k
rfb vdd fb 1k
rcfr cf_reset 0 1k
rrange vdd range 1k
xcolumn col out vcm vcm_quiet vbn_column vbc_column vbp_column vcasn_column vcasp_column vabn_column vabp_column
+ range range az in_track cf_reset fb vh vdd 0 cds_column
xadc out vdd vdd 0 adc_load

.control
foreach line vbn vbc vbp vcasn vcasp vabn vabp
  alter vprobe_{$line} ac = 1
  ac lin 1 100k 100k
  let load = abs(imag(i(vprobe_{$line})))/(2*pi*100e3)*1e15
  echo "{$line}_ff = $&load"
  alter vprobe_{$line} ac = 0
end
.endc
.end
