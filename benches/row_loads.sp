Column loads on the row's lines, the small-signal capacitance of every pin
.include column_line.spice
.include adc_load.spice
.include column_bias.spice
.include row_lines.spice
.include ../circuits/cds_column.spice

* One dark column at gain 4 in HOLD (from S to the transfer), in RESET
* (vh still high) and at the end of SAMPLE (from S-5 to S). Every line is held at its level and grounded for AC by 1 F, and
* each pin is reached through its own probe source. The stand-ins of
* benches/row_lines.spice take their capacitance from what this prints.

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref 0 vbn_line vbc_line vbp_line vcasn_line vcasp_line vabn_line vabp_line vdd 0 column_bias
cac_vbn vbn_line 0 1
cac_vbc vbc_line 0 1
cac_vbp vbp_line 0 1
cac_vcasn vcasn_line 0 1
cac_vcasp vcasp_line 0 1
cac_vabn vabn_line 0 1
cac_vabp vabp_line 0 1
vvcm vcm_line 0 0.2
vquiet quiet_line 0 0.2

* phase levels, HOLD first
erange range_line 0 vdd 0 1
eaz az_line 0 vdd 0 0
ein_track in_track_line 0 vdd 0 0
ecf_reset cf_reset_line 0 vdd 0 0
efb fb_line 0 vdd 0 1
evh vh_line 0 vdd 0 0

* probes
vprobe_vbn vbn_line vbn 0 ac 0
vprobe_vbc vbc_line vbc 0 ac 0
vprobe_vbp vbp_line vbp 0 ac 0
vprobe_vcasn vcasn_line vcasn 0 ac 0
vprobe_vcasp vcasp_line vcasp 0 ac 0
vprobe_vabn vabn_line vabn 0 ac 0
vprobe_vabp vabp_line vabp 0 ac 0
vprobe_vcm vcm_line vcm 0 ac 0
vprobe_quiet quiet_line quiet 0 ac 0
vprobe_range range_line range 0 ac 0
vprobe_az az_line az 0 ac 0
vprobe_in_track in_track_line in_track 0 ac 0
vprobe_cf_reset cf_reset_line cf_reset 0 ac 0
vprobe_fb fb_line fb 0 ac 0
vprobe_vh vh_line vh 0 ac 0

* dark column
vcolumn source 0 0.55
rsource source pixel 6k
xline pixel col column_line
xcolumn col out vcm quiet vbn vbc vbp vcasn vcasp vabn vabp range range az in_track cf_reset fb vh vdd 0 cds_column
xadc out adc_low vdd 0 adc_load
vadc adc_low 0 0

* sum and the held node have no DC path in HOLD
rsum out xcolumn.xcore.sum 1g
rhold xcolumn.xcore.vcm_hold vcm 1g

* the stand-ins' input stage, on a phase at mid-rail and at a rail
vstage_supply vdd stage_vdd 0
vstage_phase stage_line 0 0
vprobe_stage stage_line stage_phase 0 ac 0
xstage stage_phase stage_vdd 0 phase_input

.control
let pins = vector(16)
op
let offset = v(out) - v(vcm)
if abs(offset) > 0.01
  echo "operating point: out is $&offset V from VCM in HOLD"
  quit 1
end
foreach pin vbn vbc vbp vcasn vcasp vabn vabp vcm quiet range az in_track cf_reset fb vh stage
  alter vprobe_$pin acmag = 1
  ac lin 1 1meg 1meg
  let femtofarad = 1e15*imag(i(vprobe_$pin))/(2*pi*1e6)
  echo "hold_c_$pin = $&femtofarad"
  alter vprobe_$pin acmag = 0
end

alter eaz gain = 1
alter ein_track gain = 1
alter ecf_reset gain = 1
alter efb gain = 0
alter evh gain = 1
op
foreach pin vcm quiet
  alter vprobe_$pin acmag = 1
  ac lin 1 1meg 1meg
  let femtofarad = 1e15*imag(i(vprobe_$pin))/(2*pi*1e6)
  echo "reset_c_$pin = $&femtofarad"
  alter vprobe_$pin acmag = 0
end

alter evh gain = 0
op
foreach pin vcm quiet
  alter vprobe_$pin acmag = 1
  ac lin 1 1meg 1meg
  let femtofarad = 1e15*imag(i(vprobe_$pin))/(2*pi*1e6)
  echo "sample_c_$pin = $&femtofarad"
  alter vprobe_$pin acmag = 0
end
.endc
.end
