CDS core loop gains with Tian probes at the OTA output
.include open_column.spice
.include ../circuits/cds_core.spice
.include column_bias.spice
.include ../circuits/column_sink.spice
.include adc_load.spice

vdd vdd 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0

* Each loop is broken between the OTA output (a) and the rest (b). Transfer states
* close sum to out through 1 GOhm, which gives sum a DC level and a pole near 110 Hz.

* gain-1 transfer, ADC tracking
xg1 a1 b1 m1 lo lo lo lo hi lo hi hi lo vdd 0 open_column
vinj1 b1 a1 dc 0 ac 0
iinj1 0 b1 dc 0 ac 0
rdc1 b1 xg1.xcore.sum 1g noisy=0

* auto-zero at gain 4 and at gain 1
xaz4 a2 b2 m2 hi hi lo hi hi hi lo lo lo vdd 0 open_column
vinj2 b2 a2 dc 0 ac 0
iinj2 0 b2 dc 0 ac 0
xaz1 a3 b3 m3 lo lo lo hi hi hi lo lo lo vdd 0 open_column
vinj3 b3 a3 dc 0 ac 0
iinj3 0 b3 dc 0 ac 0

* gain-4 transfer with the output held near mid-scale by 0.6 nA out of sum
xg4 a4 b4 m4 hi hi lo lo hi lo hi hi lo vdd 0 open_column
vinj4 b4 a4 dc 0 ac 0
iinj4 0 b4 dc 0 ac 0
rdc4 b4 xg4.xcore.sum 1g noisy=0
imid4 xg4.xcore.sum 0 0.6n

* OTA as a follower into the ADC's 2 pF: auto-zero at gain 1 with the ADC tracking
xfollower a5 b5 m5 lo lo lo hi hi hi lo hi lo vdd 0 open_column
vinj5 b5 a5 dc 0 ac 0
iinj5 0 b5 dc 0 ac 0

* gain-2 transfer, ADC tracking
xg2 a6 b6 m6 lo hi lo lo hi lo hi hi lo vdd 0 open_column
vinj6 b6 a6 dc 0 ac 0
iinj6 0 b6 dc 0 ac 0
rdc6 b6 xg2.xcore.sum 1g noisy=0

* low power: gain-1 transfer, auto-zero at gains 4 and 1, follower
xg1_lp a7 b7 m7 lo lo hi lo hi lo hi hi lo vdd 0 open_column
vinj7 b7 a7 dc 0 ac 0
iinj7 0 b7 dc 0 ac 0
rdc7 b7 xg1_lp.xcore.sum 1g noisy=0
xaz4_lp a8 b8 m8 hi hi hi hi hi hi lo lo lo vdd 0 open_column
vinj8 b8 a8 dc 0 ac 0
iinj8 0 b8 dc 0 ac 0
xaz1_lp a9 b9 m9 lo lo hi hi hi hi lo lo lo vdd 0 open_column
vinj9 b9 a9 dc 0 ac 0
iinj9 0 b9 dc 0 ac 0
xfollower_lp a10 b10 m10 lo lo hi hi hi hi lo hi lo vdd 0 open_column
vinj10 b10 a10 dc 0 ac 0
iinj10 0 b10 dc 0 ac 0

* KLU solves the ten copies' operating points in about half the time of the
* default solver. No .noise runs here, which KLU would break.
.option klu

.control
op
let offsets = vector(9)
let offsets[0] = abs(v(b1) - v(m1))
let offsets[1] = abs(v(b2) - v(m2))
let offsets[2] = abs(v(b3) - v(m3))
let offsets[3] = abs(v(b5) - v(m5))
let offsets[4] = abs(v(b6) - v(m6))
let offsets[5] = abs(v(b7) - v(m7))
let offsets[6] = abs(v(b8) - v(m8))
let offsets[7] = abs(v(b9) - v(m9))
let offsets[8] = abs(v(b10) - v(m10))
echo "g4_mid_out_v = $&v(b4)"
* sum is reached by name, so a core without that net leaves the resistor and the
* current source on a node of their own and the held output at a rail
let sum_levels = vector(4)
let sum_levels[0] = v(xg1.xcore.sum)
let sum_levels[1] = v(xg4.xcore.sum)
let sum_levels[2] = v(xg2.xcore.sum)
let sum_levels[3] = v(xg1_lp.xcore.sum)
if v(b4) < 0.4 or v(b4) > 1.4 or vecmax(abs(sum_levels - v(m1))) > 0.01
  echo "operating point: the gain-4 loop is not held near mid-scale, or sum was not reached"
  print v(b4) sum_levels
  quit 1
end
if vecmax(offsets) > 0.01
  echo "operating point: an output is more than 10 mV from VCM, so a loop is not linear"
  print v(b1) v(m1) v(b2) v(m2) v(b3) v(m3) v(b5) v(m5) v(b6) v(m6)
  print v(b7) v(m7) v(b8) v(m8) v(b9) v(m9) v(b10) v(m10)
  quit 1
end

foreach k 1 2 3 4 5 6 7 8 9 10
  alter vinj$k acmag=1
end
ac dec 20 1 1g
foreach k 1 2 3 4 5 6 7 8 9 10
  let tv_$k = -v(a$k)/v(b$k)
end

foreach k 1 2 3 4 5 6 7 8 9 10
  alter vinj$k acmag=0
  alter iinj$k acmag=1
end
ac dec 20 1 1g

* one file a loop, numbered as the copies above
set wr_singlescale
set wr_vecnames
foreach k 1 2 3 4 5 6 7 8 9 10
  let ti = i(vinj$k)/(1 - i(vinj$k))
  let tv = ac1.tv_$k
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_$k tv_re tv_im ti_re ti_im
end
.endc
.end
