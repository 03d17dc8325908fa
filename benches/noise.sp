CDS core noise at gain 4, charge stored at the end of auto-zero and the transfer sample
.include open_column.spice
.include ../circuits/cds_core.spice
.include column_bias.spice
.include ../circuits/column_sink.spice
.include adc_load.spice

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate from .noise of each phase's small-signal
* state, with the switches as transistors on or off. Two samples are counted,
* each once, and the post script adds them as independent:
*  - the charge on sum when S_az opens, Q = (Cin + Cf + Cp) v(sum)
*    - Cin v(input_plate) - Cf v(cfb), divided by Cin to refer it to the
*    column. It holds the OTA, S_az, S_cfr, S_in, sink and VCM noise with
*    their correlations.
*  - the noise at the ADC sample in transfer (OTA, column, sink, VCM, S_fb
*    and the ADC switch), which the post script divides by the gain.
* Pixel, column source and bench VCM source are noiseless.

vdd vdd 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0

* lp of every column follows hi, scaled by 0 for full speed and 1 for lp
elp lp 0 hi 0 0

* .noise needs an input source with an AC value; the output noise alone is used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0

* auto-zero at gain 4
xaz o1 o1 m1 hi hi lp hi hi hi lo lo lo vdd 0 open_column

* Stored charge over Cin, read by noiseless VCVSs in series. The first gain
* becomes (Cin + Cf + Cp) / Cin and the last -Cf / Cin once the AC runs below
* have measured them.
eq_sum q_sum 0 xaz.xcore.sum 0 1
eq_input q_input q_sum xaz.xcore.input_plate 0 -1
eq_cfb q q_input xaz.xcore.cfb 0 0

* transfer at gain 4, ADC tracking; 1 GOhm gives sum its DC level
xtr o2 o2 m2 hi hi lp lo hi lo hi hi lo vdd 0 open_column
rdc2 o2 xtr.xcore.sum 1g noisy=0

* Capacitance at sum, auto-zero state. Each of sum, input_plate, cfb and out
* is driven through 1 F from its own AC source. With all four driven alike no
* current flows in Cin, Cf or S_az, so the current into sum is Cp's alone.
* Grounding the input plate adds Cin, grounding cfb as well adds Cf. vcm is
* held, because S_cfr would carry the cfb drive onto the OTA's other input and
* hide its input capacitance. The held VCM input is held for the same reason.
xcp o3 o3 m3 hi hi lp hi hi hi lo lo lo vdd 0 open_column
chold_vcm m3 0 1
chold_held xcp.xcore.vcm_hold 0 1
vdrive_sum drive_sum 0 dc 0 ac 1
cdrive_sum drive_sum xcp.xcore.sum 1
vdrive_input drive_input 0 dc 0 ac 1
cdrive_input drive_input xcp.xcore.input_plate 1
vdrive_cfb drive_cfb 0 dc 0 ac 1
cdrive_cfb drive_cfb xcp.xcore.cfb 1
vdrive_out drive_out 0 dc 0 ac 1
cdrive_out drive_out o3 1

* Keep the default sparse solver, because KLU breaks .noise.
.control
* Full speed first, then lp, with every check and measurement repeated
set wr_singlescale
set wr_vecnames
foreach mode 0 1
  if $mode = 1
    alter elp gain = 1
    set suffix = "_lp"
    set az_file = "noise_az_lp.dat"
    set transfer_file = "noise_transfer_lp.dat"
  else
    set suffix = ""
    set az_file = "noise_az.dat"
    set transfer_file = "noise_transfer.dat"
  end
  op

  * A net missing from the core would float near 0 V, far from these levels
  let levels = vector(4)
  let levels[0] = abs(v(xaz.xcore.sum) - v(m1))
  let levels[1] = abs(v(xaz.xcore.cfb) - v(m1))
  let levels[2] = abs(v(xaz.xcore.input_plate) - v(xaz.col))
  let levels[3] = abs(v(xcp.xcore.sum) - v(m3))
  if vecmax(levels) > 0.01
    echo "operating point $mode: sum, cfb or input_plate is not at its auto-zero level"
    print v(xaz.xcore.sum) v(xaz.xcore.cfb) v(xaz.xcore.input_plate) v(xaz.col) v(m1)
    quit 1
  end
  if abs(v(o2) - v(m2)) > 0.01
    echo "operating point $mode: the transfer output is more than 10 mV from VCM"
    print v(o2) v(m2)
    quit 1
  end

  * capacitances at 1 MHz, where the OTA's gate and junction charge is settled
  alter vdrive_input acmag=1
  alter vdrive_cfb acmag=1
  ac lin 1 1meg 1meg
  let c_value = abs(imag(i(vdrive_sum))) / (2*pi*1e6)
  set c_parasitic = "$&c_value"
  alter vdrive_input acmag=0
  ac lin 1 1meg 1meg
  let c_value = abs(imag(i(vdrive_sum))) / (2*pi*1e6)
  set c_with_input = "$&c_value"
  alter vdrive_cfb acmag=0
  ac lin 1 1meg 1meg
  let c_total = abs(imag(i(vdrive_sum))) / (2*pi*1e6)
  let cp = $c_parasitic
  let cin = $c_with_input - cp
  let cf = c_total - $c_with_input
  let sum_parasitic_ff = 1e15*cp
  let cin_ff = 1e15*cin
  let cf_ff = 1e15*cf
  echo "sum_parasitic_ff$suffix = $&sum_parasitic_ff"
  echo "cin_ff$suffix = $&cin_ff"
  echo "cf_ff$suffix = $&cf_ff"
  if cp < 10e-15 or cp > 1e-12 or cin < 0.5e-12 or cin > 2e-12 or cf < 0.1e-12 or cf > 0.5e-12
    echo "capacitance at sum out of range, a driven net is missing"
    quit 1
  end
  let gain_sum = (cin + cf + cp) / cin
  let gain_cfb = -cf / cin
  alter eq_sum gain = $&gain_sum
  alter eq_cfb gain = $&gain_cfb

  * CDS removes what drifts slower than a frame, so the integrals start at
  * 1 kHz. Each is printed to four stops, so the last decades can be seen.
  * The spectra are written from the density plot, the one before the
  * integrals, and the last stop's overwrite the others.
  foreach stop 100meg 1g 10g 100g
    noise v(q) vnoise_input dec 20 1k $stop
    let az_uv = 1e6*onoise_total
    echo "az_charge_uv_$stop$suffix = $&az_uv"
    setplot previous
    wrdata $az_file onoise_spectrum
    noise v(xtr.xadc.sample) vnoise_input dec 20 1k $stop
    let transfer_uv = 1e6*onoise_total
    echo "transfer_out_uv_$stop$suffix = $&transfer_uv"
    setplot previous
    wrdata $transfer_file onoise_spectrum
  end
end

.endc
.end
