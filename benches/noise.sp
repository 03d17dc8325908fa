CDS core noise at gain 4 in the auto-zero and transfer states
.include open_column.spice
.include ../circuits/cds_core.spice
.include ../circuits/bias.spice
.include ../circuits/column_sink.spice
.include adc_load.spice

vdd vdd 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0

* .noise needs an input source with an AC value; the output noise alone is used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0

* auto-zero at gain 4
xaz o1 o1 m1 hi hi hi hi lo lo vdd 0 open_column

* transfer at gain 4, ADC tracking; 1 GOhm gives sum its DC level
xtr o2 o2 m2 hi lo hi lo hi hi vdd 0 open_column
rdc2 o2 xtr.xcore.sum 1g noisy=0

.control
op
if abs(v(o2) - v(m2)) > 0.01
  echo "operating point: the transfer output is more than 10 mV from VCM"
  print v(o2) v(m2)
  quit 1
end

* CDS removes what drifts slower than a frame, so the integrals start at 1 kHz.
* The switches' kT/C noise is part of each integral. The transfer integral also
* holds the VCM and sink noise, which the post script counts again, so the
* estimate errs high.
noise v(xaz.xcore.sum, m1) vnoise_input dec 20 1k 1g
let az_sum_uv = 1e6*onoise_total
echo "az_sum_uv = $&az_sum_uv"
noise v(xaz.col) vnoise_input dec 20 1k 1g
let az_col_uv = 1e6*onoise_total
echo "az_col_uv = $&az_col_uv"
noise v(m1) vnoise_input dec 20 1k 1g
let az_vcm_uv = 1e6*onoise_total
echo "az_vcm_uv = $&az_vcm_uv"
noise v(xtr.xadc.sample) vnoise_input dec 20 1k 1g
let transfer_out_uv = 1e6*onoise_total
echo "transfer_out_uv = $&transfer_out_uv"
.endc
.end
