# CDS column readout, SKY130: datasheet

The cds_column IP reads one pixel column of a CMOS image sensor. It is a switched-capacitor correlated double sampling (CDS) amplifier with auto-zero, three gain ranges (1, 2 and 4) and a low-power speed for binned video, and it drives the 2 pF sampling capacitor of a column ADC through the ADC's own track switch. Alternate columns are read at the top and the bottom of the array, so each side of a 1024-column row holds 512 columns at a 20 um pitch. The columns of a side share one bias_row, one bias_tap for every 32 columns, the VCM line and its quiet reference, the supplies and the phase lines. The IP runs from 1.62 to 1.98 V over -20 to 85 C and a column draws 83.4 uA at 1.8 V and 27 C with its share of the bias, and 43.6 uA with lp set (row bench, RUN_H, extracted core). The drawn core is 101.45 um wide and 190.59 um tall. The 20 um column cell is not drawn yet.

The amplifier stores the OTA's offset on both capacitors during RESET, with the output plate of the feedback capacitor held at VCM, so the offset cancels at the output instead of appearing there with gain 1. The OTA's non-inverting input sits on its own hold capacitor C_vh, which S_vh joins to the shared vcm line until 50 ns before auto-zero ends. The auto-zero switch opens two counts before the input switch, so only its own charge, which does not depend on the signal, is kept. In TRANSFER the column moves from its reset level to its signal level and the output settles to

    out = VCM + G (reset level - signal level),  G = Cin / Cf = 1, 2 or 4

with VCM = 0.20 V, so dark reads 0.20 V and full scale (0.3 V at the column) reads 0.5 V at gain 1, 0.8 V at gain 2 and 1.4 V at gain 4. The ADC reads out against its own copy of VCM, and every figure here is read that way, against the bench's VCM source.

## Block diagram

```
  iref 10 uA, lp    group0 ... group15, 5 uA each (2.5 uA with lp) on its own line
 ---> bias_row ====================================================+
 (end of a side)      |                    |                       |
                  bias_tap 0           bias_tap 1      ...     bias_tap 15     taps in a strip
                      | vbn vbc vbp vcasp vcasn vabp vabn (local lines)
           +----------+---------+--- ... ---+
        cds_column 0      cds_column 1  ... cds_column 31          32 columns a group
  vcm, vcm_quiet ===========================================================  0.20 V, fed at both ends
  az in_track cf_reset fb vh range1 range0 =================================  phase lines
  vdd, vss =================================================================  rails, fed at both ends

 pixel column          Cin, 4 units           OTA
 col ---+--- S_in ---||-----+---- sum -----(-)\
        |                   |                   >---+------------ out ---> ADC TG and 2 pF
   column_sink              |  vcm_hold ----(+)/    |
                            |     |                 |
                            |   C_vh, 1 pF to vcm_quiet; S_vh to vcm until S-5
                            +---- S_az -------------+
                            |                       |
                            +---||---- cfb --- S_fb +
                            Cf, 1 unit   |
               (2 at gain 2, 4 at gain 1)+--- S_cfr --- vcm
```

| Block | Content |
|---|---|
| bias_row | the 10 uA reference and 16 self-cascoded outputs of 5 uA, one per group, with a clamp that holds iref within a diode of vdd. lp halves every output |
| bias_tap | every column bias line of 32 columns from the group current, made against the local rails, filtered and decoupled, with a start-up timer |
| column_sink | cascoded nfet_01v8_lvt current sink of 5 uA, the pixel follower's load |
| ota | pfet_01v8 input pair, folded cascode, floating class-AB control, lvt class-AB output, cascoded Miller compensation |
| cds_network | eight 0.25 pF cap_mim_m3_1 units, transmission-gate switches, the VCM hold (S_vh and C_vh), a buffer for every phase, static range switches for two groups of range units |
| cds_core | ota and cds_network, the drawn cell |
| cds_sequencer | SystemVerilog phase sequencer from a 100 MHz clock, shared by the columns it drives. It latches the range code and lp for each frame |

A unit is one cap_mim_m3_1 of 11.03 x 11.03 um. Cin is four units in both ranges, so the column always sees 1 pF and the sampled kT/C noise does not change with the range. Cf is one unit at gain 4, drawn 5 nm a side larger (11.035 um), which centres the gain-4 ratio of the extracted cell with the share of the output that wiring puts on the held VCM input (doc/notes/gain-centre-cf-trim.md). At gain 2 one range unit (r1) joins it, so Cf = 0.5 pF, and at gain 1 all three do (r1, r2 and r3), so Cf = 1 pF.

## Pins

cds_column, one per column:

| Pin | Direction | Level | Function |
|---|---|---|---|
| col | in | 0.2 to 1.0 V | pixel column line, loaded by the column sink |
| out | out | 0.2 V (dark) to 1.4 V | column output to the ADC's track switch |
| vcm | in | 0.20 V | the array's VCM line. S_vh, S_cfr and the range units' ties reach it |
| vcm_quiet | in | 0.20 V | reference line beside vcm from the same buffer, carrying no current. C_vh returns to it |
| vbn, vbc | in | from the tap | column sink gate and cascode gate |
| vbp, vcasp, vcasn, vabp, vabn | in | from the tap | OTA tail and top sources, cascodes and class-AB lines |
| range1, range0 | in | logic, vdd | range code: 00 gain 1, 01 gain 2, 10 and 11 gain 4. Static, from the sequencer's range1_q and range0_q, which it latches at the start of RESET |
| az, in_track, cf_reset, fb, vh | in | logic, vdd | switch phases from the sequencer, asserted high, buffered inside the column |
| vdd, vss | supply | 1.62 to 1.98 V | analog supply and ground. vss taps the substrate |

bias_tap, one per 32 columns:

| Pin | Direction | Function |
|---|---|---|
| group | in | the group current, 5 uA, which the tap sources into its bias_row output |
| lp | in | the sequencer's lp_q, as at bias_row. Each edge briefly shorts the tap's filters, so the lines follow a change of speed within RESET |
| vbn, vbc, vbp, vcasp, vcasn, vabp, vabn | out | the bias lines of its 32 columns |
| vdd, vss | supply | the rails under the tap |

bias_row, one per side:

| Pin | Direction | Function |
|---|---|---|
| iref | in | 10 uA into the pin |
| lp | in | low-power speed, from the sequencer's lp_q. High halves every group current, so every current of the column halves, its sink's included |
| group0 to group15 | out | 5 uA sunk from each tap, one line each, 2.5 uA with lp |
| vdd, vss | supply | the rails at the end of the side |

The drawn cell cds_core has the OTA output as a pin of its own (ota_out) beside out. cds_column joins them with a strap of no length. The sequencer's pins are listed below. Besides the five column phases, the latched range code and lp it drives the pixel's reset and select lines and the ADC's track switch (adc_track).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current into bias_row's iref | | 10 | | uA |
| vcm and vcm_quiet | | 0.20 | | V |
| Phase edges at a column's pins | | | 30 | ns |
| Sequencer clock | | 100 | | MHz |
| Column line, as characterised | | 2 pF, 1 kOhm | | |
| ADC load, lvt track switch and sampling capacitor | | 2 | | pF |
| Column swing for full scale | | 0.3 | | V |
| Pixel reset gate (bench pixel, row driver's rail) | | 1.98 | | V |

The corners of the characterisation are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C), with the passives following the transistors. Seven crossed corners (skewed process at 1.62 V, fast transistors at 1.62 V and 85 C, and the passives against the transistors) are kept in doc/crossed-corners.md, from the column before the row's changes.

## Phases

The sequencer counts a 100 MHz clock, so one count is 10 ns, and decodes every phase from the count. A frame is RESET, SAMPLE, HOLD and TRANSFER. S is the first count after SAMPLE, T the first count of TRANSFER and N the count at which the ADC samples: T + 100 at full speed and T + 200 with lp, because at half the current the OTA needs twice the time to settle.

| Window | Full speed | Low power (lp) | Pixel | vh | az | in_track | cf_reset | fb | adc_track |
|---|---|---|---|---|---|---|---|---|---|
| RESET | 1.0 us | 1.0 us | reset high | 1 | 1 | 1 | 1 from count 26 | 1 until count 25 | 0 |
| SAMPLE | 0.5 us | 0.5 us | reset low | 1, falls at S-5 | 1, falls at S | 1, falls at S+2 | 1, falls at S+2 | 0, rises at S+3 | 0 |
| HOLD | parameter, 2.0 us as characterised | the same | integrating | 0 | 0 | 0 | 0 | 1 | 0 |
| TRANSFER | 1.0 us (100 counts) | 2.0 us (200 counts) | integrating | 0 | 0 | 1 from T | 0 | 1 | 1 from T, falls at N |
| frame, with a 2.0 us HOLD | 4.51 us (451 counts) | 5.51 us (551 counts) | | | | | | | |

The next frame starts at N+1. az, vh and the pixel reset rise while fb is still on, so the OTA clears Cf inside its own loop, and cf_reset ties Cf's plate to VCM only one count after fb falls, 250 ns into RESET. This keeps the signal charge of Cf off the VCM line that every column of the row shares. S_vh opens 50 ns before S_az, so the follower has settled on the held level, with S_vh's own charge, when the offset is stored. From then on the held node only has to stay still until the ADC samples, and S_vh's charge and its kT/C cancel. The range code and lp are latched at the start of RESET, so a change of either takes effect at the next frame, and lp sets the length of the frame that it was latched for.

![Phases and signals of one gain-4 frame at tt](figures/timing.png)

The figure shows one lit gain-4 frame of the column bench at tt: the phases as the core's pins receive them, the column line and the ADC sample (RUN_H, extracted core).

## Sequencer

rtl/cds_sequencer.sv makes the phases from the 100 MHz clock. Its outputs are registered, and the asynchronous reset parks them in the RESET state.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 100 MHz clock |
| rst_n | in | asynchronous reset, active low |
| range1_in, range0_in | in | range code request, latched into range1_q and range0_q at the start of RESET |
| lp_in | in | low-power request, latched into lp_q at the start of RESET. It must be driven by the first frame start after reset, because it sets the frame's length |
| pixel_reset, pixel_select | out | pixel row lines |
| vh, az, in_track, cf_reset, fb | out | switch phases of the columns |
| adc_track | out | the ADC's track switch |
| range1_q, range0_q | out | latched range code, to the columns' range1 and range0 pins |
| lp_q | out | latched speed, to bias_row's lp pin |

The HOLD and TRANSFER lengths are module parameters (HOLD_COUNTS 200, TRANSFER_COUNTS 100 and LP_TRANSFER_COUNTS 200 as characterised). Through the stock OpenROAD flow on sky130hd it takes 146 cells (fill and taps left out) in an 80 x 80 um die (flow bench, RUN_S: `signoff sim` of the sequencer and flow benches on the work tree with the range code and lp, 2026-12-21). The SDC leaves the row's phase distribution 6 ns of each count, so every phase edge leaves the block within 4 ns of the clock.

## Electrical characteristics

Every row holds at each of the four corners unless it names fewer. Every figure in this section comes from RUN_H unless it names another run. RUN_H is `.ci/run` in a clean clone of commit deb1567 on 2026-12-21, in which `signoff run signoff/cds.toml` ended SIGNOFF PASS. cds_core is simulated from its C-only extraction and bias_row, bias_tap and column_sink from their netlists. The model's parameters come from block simulations of the same extracted core at the same corner. The schematic alone was not run at every corner in RUN_H; the schematic column of the mode tables below comes from RUN_C, a `signoff sim` of the column bench on the schematic at the four corners on the work tree with the modes (2026-12-21), and reads "not run" where no schematic run was made.

"Worst" is the worst of the four corners, named in parentheses.

| Parameter | Conditions | Limit | Extracted core (RUN_H) | Model (RUN_H) |
|---|---|---|---|---|
| Reading error of the whole column | bench pixel, gains 1, 2 and 4, both speeds, tt | at most 1 % of full scale | 0.280 % | |
| Reading error of the whole column | bench pixel, gains 1, 2 and 4, both speeds, worst | at most 1 % of full scale | 0.306 % (ff_cold) | |
| Settling error at gain 4 | 1 V step into 2 pF, the ADC's sample 1.0 us after transfer starts, worst | at most 0.1 % | 0.0062 % (ss_hot) | under 0.0001 % (tt) |
| Gain error, gain 1 | worst | at most 1 % | 0.113 % (ff_cold) | -0.079 % (tt) |
| Gain error, gain 4 | worst | at most 1 % | 0.077 % (ss_cold) | -0.019 % (tt) |
| Output range | gain 4, incremental gain within 0.5 %, 1.62 V, worst | at least 1.2 V | 1.27 V (ss_hot) | |
| Output offset, sigma | gain 4, 1.62 V, 30 mismatch samples (model: 1024 columns), worst | at most 2 mV | 0.131 mV (ff_cold, sigma of 30 samples) | 0.058 mV (tt) |
| Output offset, mean | gain 4, 1.62 V, 30 mismatch samples | | -0.67 to -0.52 mV | -0.64 mV (tt) |
| Phase margin, gain 1 | worse of the gain-1 range loop and the follower into 2 pF, worst | at least 55 deg | 69.4 deg (ss_cold) | |
| Phase margin, auto-zero loop | both ranges, worst | at least 45 deg | 72.8 deg (ss_cold) | |
| Supply current of the column bench | tt, 1.8 V, 27 C, with the sink, bias_row, one tap and the reference | at most 200 uA | 133.3 uA | |
| Input-referred noise, estimate | gain 4, tt | at most 400 uV rms (stretch 250) | 213 uV | 213 uV |
| Start-up | 10 us supply ramp, reference on time, 5 us late or before the supply, worst | at most 5 us (project row) | 2.83 us (ss_cold) | |
| Reference input above vdd | reference present from t = 0 while the supply ramps, worst | at most 0.8 V (project row) | 0.61 V (ss_cold) | |
| Gain error under mismatch | gain 4, ss_cold, 1.62 V, 30 samples, worst sample | at most 1 % (project row) | 0.176 % | |
| Dark level, 30 ns against 1 ns phase edges | gain 4, worst | within 0.1 mV (project row) | +0.008 mV (ff_cold) | |
| Settled gain-4 output, model against the extracted core | 0, 0.4, 0.8 and 1.2 V above VCM, tt | at most 2 mV | | 0.37 mV |
| INL at gain 1 | tt | at most 0.05 % of full scale (stretch) | | 0.0002 % |
| Mean gain error at gain 4 | 1024 columns, tt | within 0.05 % (project row) | | -0.019 % |
| Row yield | 1.62 V, 1024 columns, gain error within 1 % and offset within 6 mV in every range | printed, no limit | | 100 % of columns |
| Whole-row chance | every column of a 1024-column row passing, 1.62 V, combined models' MIM figure (0.47 %.um) and libs.ref's (2.8 %.um) | printed, no limit | | 100 % and 72.6 % |

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds two samples, each counted once from .noise in that phase's small-signal state: the charge stored on sum when S_az opens, referred to the column, and the noise at the ADC sample in transfer divided by the gain (doc/notes/noise-estimate.md). The small-signal decks give the held node a noiseless 1 GOhm to vcm. C_vh's own sample stays on the held node from S-5 until the ADC samples, so it cancels and is not added.

The model's figures are at tt only, because the model bench runs there (at 1.8 V, and again at 1.62 V for the row yield and the offset). Its settling figure is the linear settling left at 1.0 us, which leaves out the slow part of the transistors' tail (doc/notes/column-model.md).

The row's own figures come from the row bench and its noise deck in RUN_H. They are the project's rows, held like the specification's. The row bench runs the sequencer with a HOLD of 0.6 us instead of 2 us.

| Parameter | Conditions | Limit | RUN_H, extracted core |
|---|---|---|---|
| Crosstalk | gain 4, the dark column with seven lit neighbours against all dark, worst | at most 1.2 mV | 0.149 mV (ss_cold) |
| Bias spread | tail, class-AB output and sink currents, middle column against the edge of the end group, worst | within 5 % | 4.05 % (ss_hot) |
| Column supply current | a column's own current with its sink and its share of bias_row and the tap, tt | at most 85 uA | 83.4 uA |
| Column supply current with lp | as above, lp set, tt | at most 45 uA | 43.6 uA |
| Row noise, estimate | bias_row, the tap, the vcm line and its hold, in every column alike, referred to the column at gain 4, tt | at most 25 uV rms | 21.1 uV |
| Supply drop at the middle of a side | vdd (80 um) and vss (100 um) rails of met5, fed at both ends, tt | | 16.8 and 14.2 mV |
| az edge at the far end of a side | 10 to 90 %, driven from one end, tt | | 16.8 ns |

### Gain 2

Range code 01 joins the unit r1 to Cf, so the feedback is two units and the full scale at the output is 0.6 V.

| Parameter | Conditions | Limit | Schematic (RUN_C) | Extracted core (RUN_H) | Model (RUN_H) |
|---|---|---|---|---|---|
| Gain error, gain 2 | worst | at most 1 % (project row) | not run | 0.197 % (ff_cold) | -0.154 % (tt) |
| Phase margin, gain 2 | the gain-2 transfer loop into 2 pF, worst | at least 55 deg (project row) | not run | 91.4 deg (ff_cold) | |
| Output range, gain 2 | incremental gain within 0.5 %, 1.62 V, worst | at least 0.6 V (project row) | not run | 0.697 V (ss_cold) | |
| Reading error, gain 2 | bench pixel, dark and lit frames (read with lp set), worst | at most 1 % of full scale | 0.095 % (ss_hot), the worst of the three lp frames | 0.306 % (ff_cold) | |
| Settled output, model against the column | 0.2, 0.4 and 0.6 V above VCM, tt | at most 2 mV (project row) | | | 0.12 mV |
| Feedback capacitance Cf and parasitic Cp on sum | tt | | | | Cf 513.6 fF, Cp 91.0 fF |
| Closed-loop time constant | tt, full speed and low power | | | | 31.1 and 56.6 ns |
| Output offset of the model's columns | 1024 columns, 1.8 V, tt | | | | mean -0.37 mV, sigma 0.029 mV |

Gain 2 has the largest error of the three ranges: its capacitor ratio sits 0.54 % below 2, and the share of the output that wiring puts on the held VCM input (1187 ppm at gain 2) lifts the gain by less than that (model, RUN_H, tt). Cf is centred for gain 4, where the two cancel. The gain bench reads 0.191 % at gain 2 at tt (RUN_H, extracted core).

### Low power

lp halves every group current of bias_row, and so every current of the column, and the sequencer stretches TRANSFER to 2.0 us.

| Parameter | Conditions | Limit | Schematic (RUN_C) | Extracted core (RUN_H) | Model (RUN_H) |
|---|---|---|---|---|---|
| Reading error at low power | gain 2 dark and lit, gain 4 lit, worst | at most 1 % (project row) | 0.095 % (ss_hot) | 0.306 % (ff_cold) | |
| First frame after a change of speed | lp set (gain 2 dark) and cleared (gain 4 lit), tt and ss_cold | at most 1 % (project row) | 0.075 % (ss_cold) | 0.139 % (ss_cold) | |
| Settling error at gain 4 | 1 V step into 2 pF, the ADC's sample 2.0 us after transfer starts, first frame after lp is latched, worst | at most 0.1 % (project row) | not run | 0.026 % (ss_hot) | under 0.0001 % (tt) |
| Phase margin, gain 1 | worse of the gain-1 range loop and the follower into 2 pF, worst | at least 55 deg (project row) | not run | 74.2 deg (ss_cold) | |
| Phase margin, auto-zero loop | both ranges, worst | at least 45 deg (project row) | not run | 77.3 deg (ss_cold) | |
| Input-referred noise, estimate | gain 4, tt | at most 400 uV rms (project row) | not run | 244 uV | |
| Output offset, sigma | gain 4, 1.62 V, 30 mismatch samples, first frame after lp is latched, ss_cold and ss_hot | at most 2 mV (project row) | not run | 0.099 mV (ss_hot) | 0.058 mV (tt) |
| Column supply current, row bench | a column's own current with its share of bias_row and the tap, tt | at most 45 uA (project row) | not run | 43.6 uA | |
| Supply current of the column bench | tt, with the sink, bias_row, one tap and the reference | | 74.9 uA | 74.9 uA | |
| Gain error at low power | gains 1, 2 and 4, tt | at most 1 % | not run | | -0.079, -0.154 and -0.019 % |
| Settled output, model against the column | gain 4: 0.4, 0.8 and 1.2 V above VCM, tt | at most 2 mV (project row) | | | 0.48 mV |
| OTA open-loop gain at mid-scale | full speed and low power, gain-4 transfer load, tt | | | | 100.8 and 100.5 dB |
| OTA unity-gain frequency | as above | | | | 16.2 and 8.9 MHz |
| OTA slew rate, rising and falling | as above | | | | 12.6 and 13.6 V/us, with lp 6.4 and 5.7 V/us |
| Closed-loop time constant at gain 4 | full speed and low power, tt | | | | 51.9 and 94.3 ns |
| Row yield | 1024 columns, every range, 1.62 V | printed, no limit (stretch) | | | 100 % of columns |
| Whole-row chance | every column of a 1024-column row passing, 1.62 V, 0.47 and 2.8 %.um MIM figures | printed, no limit | | | 100 and 72.6 % |

The supply current of the column bench includes the 10 uA reference, bias_row and one tap, which is why it falls by less than half with lp. The mean dark offset of the 30 samples in the first lp frame lies between -1.48 and -0.94 mV over ss_cold and ss_hot (RUN_H), against -0.58 and -0.52 mV at full speed. The 2.0 us TRANSFER carries margin: the lp loop settles within 0.1 % about 1.0 us after transfer starts at every corner (figures/settling_lp.png, doc/notes/lp-transfer-fault.md).

The model's figures at full speed and at low power differ only through the OTA (its open-loop gain, offset, GBW and slew rates at each speed) and the TRANSFER time, because the capacitors, the charges left on sum and the ADC switch's step do not depend on the bias. The mean and sigma of each figure over the model's 1024 columns (RUN_H, tt, 1.8 V) are:

| Figure | Mean | Sigma, 0.47 %.um | Sigma, 2.8 %.um |
|---|---|---|---|
| Gain error, gain 1 | -0.079 % | 0.029 % | 0.173 % |
| Gain error, gain 2 | -0.155 % | 0.036 % | 0.213 % |
| Gain error, gain 4 | -0.019 % | 0.045 % | 0.271 % |
| Output offset, gain 1 | -0.26 mV | 0.014 mV | 0.014 mV |
| Output offset, gain 2 | -0.37 mV | 0.029 mV | 0.029 mV |
| Output offset, gain 4 | -0.70 mV | 0.058 mV | 0.058 mV |

At low power every mean moves by less than 0.001 % or 0.001 mV and every sigma is the same to the digits shown. On the schematic at 1.8 V the model's dark level sits 1.9 mV above the transistor column's, because the model's block deck gives a different dark output there than the column bench does, so a model bench on the schematic misses the agreement rows at 1.8 V (2.31 mV at gain 4, RUN_MS, `signoff sim` of the model bench on the schematic at tt, 2026-12-21) while it meets them at 1.62 V (doc/notes/model-schematic-dark-level.md). On the extracted core, as in RUN_H, it meets them.

The sequencer's rows come from its own benches in RUN_H.

| Parameter | Conditions | Limit | RUN_H |
|---|---|---|---|
| Failures of the self-checking bench | HOLD of 40, 200 and 700 counts, every range code at both speeds, changes inside a frame, reset in each window at both speeds | 0 | 0 |
| Unknown outputs after reset | reset test in Icarus, every output (range1_q and range0_q are not counted while the code itself is unknown) | 0 | 0 |
| Violations after routing | router DRC, KLayout DRC, antennas, unrouted nets | 0 | 0 |
| Setup slack, worse corner | slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty, 5 % derate | at least 0 | 1.34 ns (slow) |
| Hold slack, worse corner | as above | at least 0 | 0.24 ns (fast) |
| Failures of the routed netlist | same bench, the kit's functional cell models | | 0 |

The fast Liberty of the kit is at 1.95 V, the nearest it has to the column's 1.98 V.

## Typical curves

![Settling of the 1 V step at gain 4](figures/settling.png)

Settling of the 1 V output step at gain 4 into the ADC's 2 pF, at the four corners (settle bench, RUN_H, extracted core). The error is the ADC's sample against the column's output 5 us after transfer starts, and the dashed lines mark 0.1 % at 1.0 us.

![Settling of the 1 V step at gain 4 with lp set](figures/settling_lp.png)

Settling of the same step with lp set, in the first frame after lp is latched, at the four corners (settle_lp bench, RUN_H, extracted core). The early read is the ADC's sample, the late one the column's output 5 us after transfer starts, and the dashed lines mark 0.1 % at 2.0 us, the end of the low-power TRANSFER.

![Transfer of a lit gain-4 frame at both speeds](figures/transfer_speeds.png)

The ADC sample through TRANSFER of a lit gain-4 frame at full speed and at low power, in the column bench at tt (RUN_H, extracted core, drawn by readout/plot_datasheet.py). The right panel gives its distance from the value 20 ns before adc_track falls, in % of the step. This is the whole column reading the bench pixel, so the curve holds everything that still moves in TRANSFER, not the amplifier's step alone.

![Incremental gain across the output range at gain 4](figures/incremental_gain.png)

Incremental gain at gain 4 against the output level, at 1.62 V (range bench, RUN_H, extracted core). The shaded band is the 0.5 % tolerance of the output range, and the dashed line 1.2 V above VCM.

![Incremental gain across the output range at gain 2](figures/incremental_gain_g2.png)

Incremental gain at gain 2 against the output level, at 1.62 V (range bench, RUN_H, extracted core). The dashed line marks the 0.6 V full scale.

![Incremental gain across the output range at gain 1](figures/incremental_gain_g1.png)

Incremental gain at gain 1 against the output level, at 1.62 V (range bench, RUN_H, extracted core). The dashed line marks the 0.3 V full scale. The bench's gain-1 ramp ends about 0.43 V above VCM, so the curve stops there, and the rise above 0.35 V comes where the bench's column has fallen below 0.2 V.

![Loop gain of each loop at tt](figures/loop_gain.png)

Loop gain of each loop into 2 pF at tt, measured with a Tian probe at the OTA's output (loop bench, RUN_H, extracted core). The legend gives each loop's phase margin.

![Noise spectrum at gain 4](figures/noise.png)

Noise density at the column at gain 4, tt, and its integral from 1 kHz (noise bench, RUN_H, extracted core). The transfer part is the ADC sample's noise divided by 4.

![Offset of the mismatch samples and of the model's columns](figures/offset_histogram.png)

Output offset at gain 4 and 1.62 V: left, the 30 mismatch samples of the transistor column at each corner (offset bench, RUN_H, extracted core); right, the 1024 columns of the model at tt and 1.62 V (RUN_H).

![Row yield](figures/row_yield.png)

Gain error against output offset of the model's 1024 columns at tt and 1.62 V, with the pass box of 1 % and 6 mV (RUN_H).

![Layout of cds_core](cds_core_layout.png)

The drawn core, 101.45 x 190.59 um, as layout/cds_core.py writes it. The unit array sits at the top, with C_vh beside it with Cf at its centre, the four Cin units around it and dummy units at its edges, so the gain-4 ratio is exactly common-centroid and the gain-1 feedback group sits within a quarter of a unit pitch of the same centre. The phase buffers sit in a strip under the switch row. The OTA's input pair is a common-centroid quad with dummies.

## Application notes

**Placing a row.** A side of the row is 512 columns at a 20 um pitch, 10.24 mm in all, in 16 groups of 32. bias_row sits at the end of the side beside the phase drivers and takes the 10 uA reference. It sends 5 uA to each group over a line of its own, and the output holds its current within 0.04 % for 20 mV of drop at the tap, so the line's length does not matter. One bias_tap per group sits in a strip below its 32 columns and makes every column bias line from that current against the rails under it, so a drop along the rails moves a column's currents only by the drop within its group. The tap draws 42.5 uA with its group current, and the whole side 690 uA with the reference, 1.35 uA a column (tap check bench, schematic). Run a tap's seven lines along its group in 2 um of met2 or wider: narrower lines add their own thermal noise after the tap's filters (doc/notes/row-tap-line-noise.md).

**VCM and its quiet reference.** The array's VCM buffer feeds the vcm line at both ends of a side, through 20 Ohm at each end as characterised, and a second line, vcm_quiet, from the same output beside it. vcm_quiet must carry no current and connect to nothing but the columns' C_vh, so its level is VCM without the kicks of the columns. Each column stores the line's value when S_az opens on C_vh and on its feedback capacitor, so the dark level of a row moves with the line's value at that instant, alike in every column, and any move of the line after it reaches no output. The buffer must settle the line within the first 1.45 us of RESET. At its start every column's S_cfr dumps the charge left on Cf (cleared in the OTA's loop first) and every C_vh is switched back onto the line.

**Phase lines.** A phase line of a side runs 10.24 mm and carries 512 columns' buffers, 1.5 fF each. Driven from one end in 0.3 um of met2, its far end sees edges of about 16.8 ns (row bench, tt, RUN_H). Every phase is buffered inside the column, az and az_bar from one chain of matched delay, so the column's switches see the same edges whatever the line delivers: the dark level with 30 ns edges at the pins is within 0.009 mV of the one with 1 ns edges at every corner (edge_offset bench, RUN_H). Because every line of the row has the same RC, the skew between two phases at one column stays well under the tightest non-overlap, 10 ns between cf_reset (S+2) and fb (S+3). The first stage of each buffer is current-limited, so a group of columns crossing together draws a few mA at most from the rails.

**Supplies.** Run vdd over the cells in 80 um of met5 and vss in 100 um, both fed at both ends of the side. That is 3.5 and 2.8 Ohm end to end at tt, and the middle of a side drops 16.8 mV on vdd and rises 14.2 mV on vss (row bench, tt, RUN_H). The taps keep the tail, class-AB and sink currents of the middle columns within 4.05 % (ss_hot) of the column at the edge of the end group (row bench, RUN_H). The sink sets that figure: vss rises between the edge column and its tap 310 um away, and the sink's gm/ID near 22 turns each mV into about 2 % of current, which is why vss is the wider rail (doc/notes/row-sink-spread.md).

**Start-up.** bias_tap has a timer that doubles its branch currents and then shorts its filter resistors for about 2 us once the group current arrives, and no current flows in it afterwards. With a 10 us supply ramp, every bias line is within 10 mV of its operating point and the auto-zeroed output within 10 mV of VCM after at most 2.83 us, whether the reference is on time, 5 us late or present before the supply (start-up bench, RUN_H). A reference that is present before the supply is held within a diode of vdd by a clamp in bias_row (at most 0.61 V above vdd), where it once lifted the input to tens or hundreds of volts. The start-up bench reads no frame, so discard the first frame after power-up.

**Bright pixels.** Under continuous light far above full scale the pixel discharges during SAMPLE, before the reset level is taken, so the CDS difference shrinks. The output reads grey from about 4 times full scale (0.81 V above VCM at ss_cold against 1.20 V for full scale, design review run on the extracted core) and dark from about 10 times. The column bench reads frames at 4, 10 and 100 times full scale and prints them with no limit (RUN_H, extracted core):

| Light | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 4 times full scale | 1.600 V | 1.376 V | 0.811 V | 1.780 V |
| 10 times | 0.236 V | 0.117 V | 0.002 V | 0.459 V |
| 100 times | 0.002 V | 0.001 V | -0.001 V | 0.004 V |

An anti-eclipse clamp on the column is the usual cure and is not part of this IP yet.

**Range and speed changes.** The range code and lp are latched at the start of RESET, so a change in the middle of a frame takes effect at the next one. A frame read with the range changed during HOLD would otherwise come out wrong by up to a volt. A change of speed moves every bias current of the row at the start of RESET, and the bias settles before az falls 1.5 us later: the first frame after lp is set or cleared reads within 0.15 % of full scale at every corner (column bench, RUN_H, extracted core; 0.08 % on the schematic in RUN_C). Drive lp_in from the sensor's control block on the clock, like the range code, and keep it driven from the first frame after reset on.

**Bench conditions.** Every figure here was taken with real edges (1 ns, 30 ns in the edge_offset bench), the pixel as three nfet_01v8_lvt devices with a kit diode for the photodiode, the 2 pF, 1 kOhm column line in three sections, the ADC's lvt track switch and 2 pF of MIM units as the load, bias_row and one tap with the group's other 31 columns as capacitance on the tap's lines, VCM through 10 kOhm, and the bias lines' estimated wire loads. The row bench puts the tap and eight columns of the middle group and the edge column of the end group on RC models of the rails, the group lines, VCM and the phase lines over the whole side, with the other 503 columns as their current, their load on each line and their buffers' crossover current.
