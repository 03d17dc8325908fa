# CDS column readout for SKY130

This is the column readout of a CMOS image sensor on SKY130. One copy sits at the foot of every pixel column. It is a switched-capacitor correlated double sampling (CDS) amplifier with auto-zero, three gain ranges (1, 2 and 4) and a low-power speed for binned video, and it drives the 2 pF sampling capacitor of a column ADC. It runs from 1.62 to 1.98 V over -20 to 85 C. Alternate columns are read at the top and the bottom of the array, so a side of the row holds 512 columns at a 20 um pitch, 10.24 mm in all. The columns share one bias_row, a bias_tap for every group of 32 columns, the VCM line with its quiet reference, the supplies and the phase lines.

```
  iref 10 uA, lp    group0 ... group15, 5 uA each (2.5 uA with lp) on its own line
 ---> bias_row ====================================================+
 (end of a side)      |                    |                       |
                  bias_tap 0           bias_tap 1      ...     bias_tap 15     taps in a strip
                      | vbn vbc vbp vcasp vcasn vabp vabn (local lines)
           +----------+---------+--- ... ---+
        cds_column 0      cds_column 1  ... cds_column 31          32 columns a group
           |                |                |
  vcm, vcm_quiet ===========================================================  0.20 V, fed at both ends
  az in_track cf_reset fb vh range1 range0 =================================  phase lines, buffered in each column
  vdd, vss =================================================================  met5 rails, fed at both ends
```

During RESET the OTA runs as a follower and both capacitors store its offset, with the feedback capacitor's output plate held at VCM. The OTA's non-inverting input is not the shared vcm line itself but its own hold capacitor C_vh, which S_vh joins to the line until five counts before the auto-zero switch opens, so a move of the shared line after that instant reaches no output. At the end of SAMPLE the auto-zero switch opens first, so only its own charge is kept, and the input capacitor holds the pixel's reset level. In TRANSFER the column's signal level arrives on the input capacitor and the charge difference moves to the feedback capacitor, so the output is VCM + G (reset level - signal level). The range code switches feedback units only, so the column always sees 1 pF: Cf is one unit at gain 4, two at gain 2 and four at gain 1.

The low-power speed is meant for binned video, where half the rows are read in a frame and each row may take twice as long. The sequencer's lp_q drives bias_row's lp pin, which halves every group current and so every current of the column, and the sequencer stretches TRANSFER from 1.0 to 2.0 us in the same frame. Both the range code and lp are latched at the start of RESET, so a change takes effect at the next frame.

```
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

## Pins

cds_column:

| Pin | Direction | Function |
|---|---|---|
| col | in | pixel column line, loaded by the column sink |
| out | out | column output to the ADC's track switch, VCM + G (reset level - signal level) |
| vcm | in | 0.20 V line from the array's VCM buffer. S_cfr, the range units' ties and S_vh reach it |
| vcm_quiet | in | 0.20 V reference line beside vcm that carries no current. C_vh returns to it |
| vbn, vbc | in | column sink gate and cascode gate, from the group's tap |
| vbp, vcasp, vcasn, vabp, vabn | in | OTA tail and top sources, cascodes and class-AB lines, from the group's tap |
| range1, range0 | in | range code: 00 gain 1, 01 gain 2, 10 and 11 gain 4. The sequencer latches it at the start of RESET |
| az, in_track, cf_reset, fb, vh | in | switch phases from the sequencer, asserted high, buffered in the column |
| vdd, vss | supply | 1.62 to 1.98 V |

bias_tap, one per 32 columns:

| Pin | Direction | Function |
|---|---|---|
| group | in | the group current (5 uA) that the tap sources into its bias_row output |
| lp | in | the sequencer's lp_q, as at bias_row. Each edge briefly shorts the tap's filters, so the lines follow a change of speed within RESET |
| vbn, vbc, vbp, vcasp, vcasn, vabp, vabn | out | the column bias lines of its 32 columns, made against the local rails |
| vdd, vss | supply | local rails |

bias_row, one per side of the row:

| Pin | Direction | Function |
|---|---|---|
| iref | in | 10 uA reference into the pin. It is held within a diode of vdd when the reference arrives before the supply |
| lp | in | low-power speed from the sequencer's lp_q: high halves every group current |
| group0 to group15 | out | 5 uA sunk from each tap (2.5 uA with lp), one line each |
| vdd, vss | supply | rails at the end of the side |

## Blocks

| Block | File | Content |
|---|---|---|
| bias_row | circuits/bias_row.spice | the 10 uA reference, self-cascoded mirrors with one 5 uA output per group, reference clamp |
| bias_tap | circuits/bias_tap.spice | every column bias line of a group from its current, filtered and decoupled against the local rails, start-up timer |
| column_sink | circuits/column_sink.spice | cascoded nfet_01v8_lvt sink, 5 uA |
| ota | circuits/ota.spice | pfet_01v8 input pair, folded cascode, floating class-AB lvt output, cascoded Miller compensation |
| cds_network | circuits/cds_network.spice | eight 0.25 pF cap_mim_m3_1 units, TG switches, the VCM hold and the phase buffers, static range switches |
| cds_core | circuits/cds_core.spice, layout/cds_core.py | ota and cds_network, drawn |
| cds_column | circuits/cds_column.spice | column_sink and cds_core |
| sequencer | rtl/cds_sequencer.sv | phases from the 100 MHz clock, vh included, range code and lp latched at RESET, TRANSFER of 1.0 us or 2.0 us with lp |

cds_core is the drawn cell. Its OTA output is a pin of its own (ota_out), which cds_column joins to out, so the loop and noise benches can break the loop outside the drawn cell. The nets sum, input_plate, cfb and vcm_hold belong to cds_core and are labelled in the layout, so the benches reach them by the same name in the schematic and in the extraction.

## Results

Every row is judged at the four corners of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C). Every figure below comes from one run, RUN_F: `.ci/run` in a clean clone of commit fda7908 on 2026-12-21, with an empty HOME. cds_core is simulated from its C-only extraction, and bias_row, bias_tap and column_sink from their netlists, so every transistor figure is "extracted core"; the model's figures are marked "model", and its parameters come from block simulations of the same extracted core. The schematic was not run at every corner after the row's changes, so no schematic column is given. In RUN_F, signoff/cds.toml ended SIGNOFF PASS.

| Row | Limit | RUN_F, extracted core, worst |
|---|---|---|
| read_typical, column reading the bench pixel | at most 1 % | 0.096 % |
| read_corners | at most 1 % | 0.117 % (ff_cold) |
| settle_g4, 1.0 us after transfer starts | at most 0.1 % | 0.0046 % (ss_hot) |
| gain_error_g1 | at most 1 % | 0.122 % (ff_cold) |
| gain_error_g4 | at most 1 % | 0.029 % (ss_cold) |
| output_range at 1.62 V | at least 1.2 V | 1.29 V (ss_hot) |
| offset_sigma, 30 samples at 1.62 V | at most 2 mV | 0.100 mV (ff_cold, sigma of 30 samples) |
| phase_margin_g1 | at least 55 deg | 69.8 deg (ss_cold) |
| phase_margin_az | at least 45 deg | 73.1 deg (ss_cold) |
| supply_current, column bench with bias_row and one tap | at most 200 uA | 133 uA |
| noise_g4, estimate | at most 400 uV (stretch 250) | 210 uV |
| start_up (project row), reference on time, 5 us late or before the supply | at most 5 us | 2.83 us (ss_cold) |
| reference_clamp (project row), iref above vdd with the reference before the supply | at most 0.8 V | 0.61 V (ss_cold) |
| gain_error_g4_mismatch (project row), 30 samples at ss_cold | at most 1 % | 0.104 % |
| edge_offset (project row), dark level with 30 ns against 1 ns phase edges | within 0.1 mV | +0.007 mV (ss_cold) |
| crosstalk (project row, row bench) | at most 1.2 mV | 0.124 mV (tt) |
| bias_spread (project row, row bench) | within 5 % | 4.12 % (ss_hot) |
| idd_column (project row, row bench, tt) | at most 85 uA | 83.4 uA |
| row_noise (project row, row noise deck, tt) | at most 25 uV | 21.0 uV |

| Row | Limit | RUN_F |
|---|---|---|
| model_agreement, model against the extracted core, settled gain-4 output | at most 2 mV | 0.40 mV |
| model_inl_g1 (stretch), model | at most 0.05 % of full scale | 0.0002 % |
| row_yield (stretch), 1024 columns of the model at 1.62 V | printed | 100 % |
| gain_centre_g4 (project row), mean gain error at gain 4 of the model's columns, tt | within 0.05 % | +0.030 % |
| logic_bench, failures of the sequencer's self-checking bench | 0 | 0 |
| logic_reset, unknown outputs after reset | 0 | 0 |
| flow_violations, after the stock OpenROAD flow | 0 | 0 |
| flow_setup, worse of the slow and fast Liberty, 5 % derate | at least 0 ns | 1.38 ns |
| flow_hold, likewise | at least 0 ns | 0.26 ns |

The sequencer with the range code and lp was run again on its own (RUN_S, `signoff sim` of the sequencer and flow benches, 2026-12-21): logic_bench 0 failures, logic_reset 0 unknowns, flow_violations 0, flow_setup 1.34 ns and flow_hold 0.24 ns, with 146 cells. Its self-checking bench reads every range code at both speeds, a change of each inside a frame and a reset in each window at both speeds.

The model (model/, doc/notes/column-model.md) computes a column's output from the effective capacitances of each range, the share of the output that wiring couples onto the held VCM input, the OTA's open-loop gain across the output range, its offset, slew rates and GBW, the charge left on sum and the ADC switch's step, each measured by a block simulation of the extracted core at the same corner. It prints the row yield two ways, the share of passing columns and the chance that a whole 1024-column row passes, under the combined models' MIM figure (0.47 %.um) and under the 2.8 %.um of the kit's libs.ref subcircuit. At 1.62 V the whole-row chance is 100 % under the first and 79 % under the second, with a gain-4 mean of +0.004 % and a sigma of 0.27 % (model, RUN_F).

Wiring from cfb and range_bottom onto the held VCM input (803 ppm of the output at gain 4) lifts the closed-loop gain by 0.42 %. Cf is drawn one 5 nm grid step a side larger than a unit (11.035 um), so that the extracted core's gain-4 capacitor ratio sits 0.40 % below 4 (model at tt), and the two cancel: the model's mean gain error at gain 4 is +0.030 % at tt, where it was +0.118 % with Cf at 11.03 um, and the gain bench reads 0.007 % at tt (doc/notes/gain-centre-cf-trim.md).

The drawn core has its own configuration, signoff/cds_core.toml. Its `signoff run` in RUN_F ended SIGNOFF PASS: no DRC error in KLayout's deck or in Magic's full rules, an LVS match, settle_g4_extracted at 0.0046 % (ss_hot) worst on the extracted core, and the planted fault that swaps a gate strap in the input quad failing LVS.

The crossings of process, supply and temperature that once missed a row stay as the project's own rows in signoff/crossed.toml, on the extracted core (output_range_crossed and read_crossed). Their `signoff run` in RUN_F ended SIGNOFF PASS. doc/crossed-corners.md has every bench at every crossing from the column before the row's changes (`make crossed`, outside CI, not rerun).

The mean dark offset of the 30-sample mismatch run at gain 4 and 1.62 V lies between -0.68 and -0.52 mV over the four corners (RUN_F). The extraction couples 0.11 fF from az_bar onto sum, which the S_az dummy (0.535 um, set on the schematic) does not take back. The column bench's vcm_kick_mv reads 25 to 45 mV, because the single-column bench's vcm line has only C_vh on it behind 10 kOhm. With the hold this kick reaches no output, and the row bench shows what the real line does. The column bench scales the bench pixel's photocurrent so that its lit swing is the 0.3 V full scale at each corner (doc/notes/bench-pixel-full-scale.md). The column then sits between 0.58 and 0.89 V after reset and 0.28 to 0.58 V when lit, which leaves the sink at least 127 mV above its 0.15 V compliance (ss_cold).

The row bench runs a sequencer build whose HOLD is 0.6 us instead of 2 us, which shortens its three frames by a third; HOLD only lets the column lines settle, and TRANSFER, where the lit columns' outputs move, keeps its length (doc/notes/row-run-time.md).

Every row of the specification and every project row is met in RUN_F. signoff/pending now holds three rows: ci_time, which no sign-off judges (RUN_F took 3612 s against the 30 minutes aimed at, and RUN_G, the clean-clone run of b28f2dc with the modes, 6844 s), the datasheet's gain-1 incremental-gain curve, and the planted lp TRANSFER fault, which stops its bench's readout instead of failing a row, so in RUN_G signoff/cds.toml ended SIGNOFF FAIL on that fault alone, with every row met. doc/design_review.rst has the review findings with the runs that cover them.

### Gain 2 and the low-power speed

The column bench reads four more frames after its eight at full speed (a calibrating frame, dark and lit frames at gains 1 and 4, and three bright frames): lp is set for a gain-2 dark frame, a gain-2 lit frame and a gain-4 lit frame, and cleared again for a gain-4 lit frame. So the gain-2 frames count for both the reading error of every range (read_typical, read_corners) and the low-power reading (read_lp), and the first frame after each change of speed gives mode_change. The readout takes each frame's speed from the sequencer's lp_q and fails if the frame's TRANSFER does not last as long as that speed gives. These figures come from RUN_C, a `signoff sim` of the column bench on the schematic at the four corners (2026-12-21). The column bench was not run on the extracted core with the modes, so this section has no extracted figures.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| read_typical and read_corners, every range, both speeds | at most 1 % | 0.069 % | 0.095 % | 0.079 % | 0.060 % |
| read_lp (project row), gain 2 dark and lit and gain 4 lit at low power | at most 1 % | 0.069 % | 0.095 % | 0.079 % | 0.048 % |
| mode_change (project row), first frame after lp is set and after it is cleared, judged at tt and ss_cold | at most 1 % | 0.057 % | 0.077 % | 0.075 % | 0.042 % |
| supply current of the column bench, full speed | at most 200 uA at tt | 133.2 uA | 129.8 uA | 122.7 uA | 137.9 uA |
| supply current of the column bench, low power | | 74.9 uA | 72.7 uA | 68.6 uA | 78.0 uA |

The supply current of the column bench includes the 10 uA reference, bias_row and one tap, which is why it falls by less than half with lp. The rows of the low-power speed and gain 2 are in signoff/column_modes.limits.toml.

The model now covers every range and both speeds. Its block decks measure the effective capacitances of gain 2 beside those of gains 1 and 4, and the OTA's open-loop gain, GBW and slew rates with lp set as well as at full speed; the low-power model keeps the capacitors and the charges on sum and takes the OTA's low-power figures and the 2.0 us TRANSFER. Two more transistor runs of the column, at gain 2 and at low power, each at three levels up to full scale, give agree_g2_mv and agree_lp_mv. The row yield is printed in every range at each speed under both MIM figures, with the mean and sigma of each figure. RUN_M is the model bench with the extracted core at tt and 1.8 V (2026-12-21):

| Row | Limit | RUN_M, model against the extracted core |
|---|---|---|
| model_agreement, gain 4 at full speed | at most 2 mV | 0.37 mV |
| model_agreement_g2 (project row), 0.2, 0.4 and 0.6 V above VCM | at most 2 mV | 0.12 mV |
| model_agreement_lp (project row), gain 4 at low power, 0.4, 0.8 and 1.2 V above VCM | at most 2 mV | 0.48 mV |
| row_yield and row_yield_lp (stretch), every range | printed | 100 % and 100 % |
| gain_centre_g4 (project row) | within 0.05 % | +0.070 %, missed; -0.019 % with Cf at 11.04 um in RUN_G, the clean-clone run of b28f2dc, whose spec check met every row |

The OTA's GBW is 16.2 MHz at full speed and 8.9 MHz with lp, and its rising slew rate 12.6 and 6.4 V/us (model, RUN_M). gain_centre_g4 was missed in RUN_M because the core drawn in this work tree couples 973 ppm of the output onto the held VCM input at gain 4, against 803 ppm when Cf was centred, and its gain-4 capacitor ratio sits 0.45 % below 4 (model, RUN_M), so the two no longer cancel. On the schematic at 1.8 V the model misses its agreement rows, for a reason not yet found in the dark level of its block deck (doc/notes/model-schematic-dark-level.md); on the extracted core it meets them.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is written for the designer who places the IP, with its typical curves.

![Column bench at tt](doc/column_tt.png)

The picture shows the column bench at tt (extracted core, drawn by readout/plot_column.py from the column bench's record in RUN_F): a frame under the calibrating light, a dark and a lit frame at gain 1, a dark and a lit frame at gain 4, and frames under continuous light at 10, 4 and 100 times full scale. At tt the 10 and 100 times frames read near dark and the 4 times frame above full scale (see doc/notes/eclipse.md).

## Layout

layout/cds_core.py draws cds_core with gdstk, layer by layer, as a cell of 101.45 x 190.59 um. It is not the 20 um column cell of the row yet, which is drawn after the modes. The eight capacitor units sit on a 5 x 5 grid inside a ring of dummies, and C_vh (1 pF, 10 x 49.1 um) stands beside the array. Cf is at the centre with the four Cin units placed so that their centroid is exactly on it, and the gain-1 feedback group (Cf and the three range units) has its centroid a quarter of a unit pitch from the same centre. The switches are in one row under the array, with the phase buffers in a strip below them. The OTA is below them. Its input pair is an ABBA over BAAB quad with dummies, and the top sources, cascodes and folding mirror are interdigitated with dummies at the ends.

![Layout of cds_core](doc/cds_core_layout.png)

## Use

The project needs the machine's ngspice 45 with XSPICE co-simulation, Icarus Verilog, Magic, Netgen and KLayout, the sky130A PDK under $PDK_ROOT and the sign-off tool `signoff`. signoff judges every row of the specification at every corner, and the drawn core's DRC, LVS and extraction. Only a run that ends SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Run the whole column reading the bench pixel at typical in both ranges, and draw its waveforms into build/column_tt.png:

    make column

Build everything, run the sign-off of the drawn core, of the whole column and of the crossed corners that once missed a row, and the Python tests (this is what CI runs):

    make check

RUN_F took 3612 s on this machine's 8 cores, against the 30 minutes aimed at. With eight simulations at once each one runs about 2.8 times slower than alone, and in RUN_F the row bench took 27 to 31 minutes a corner on the extracted core and the 120 offset samples 6974 s of CPU time, so the run stays near an hour (doc/notes/ci-run-time.md). `make check` runs the drawn core's and the crossed corners' sign-offs and the tests beside the column's sign-off, whose row bench starts first. Both commands first make a venv in build/ with the pinned packages of requirements.txt. `make gmid` rebuilds the gm/ID tables (build/gmid/gmid.csv) from ngspice sweeps of the four core devices at every corner. `make layout` writes build/layout/cds_core.gds. `make crossed` runs the transistor benches at the crossed corners of benches/crossed_corners.toml, and `make schematic` runs them on the schematic at the four corners, both outside CI. `make sequencer` runs the sequencer's self-checking bench and reset test in Icarus, and `make flow` takes it through the stock OpenROAD flow of $FLOW_HOME on sky130hd. `make plots` refreshes the committed pictures in doc/, which are generated (doc/gmid.png by readout/gmid.py, doc/column_tt.png by readout/plot_column.py, doc/cds_core_layout.png by layout/cds_core.py, and doc/figures/ by readout/plot_datasheet.py from the folders of the last `signoff run signoff/cds.toml`).

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | the IP's subcircuits, one block a file |
| benches/ | ngspice decks, one for every figure of the specification, the bench parts (pixel, column line, ADC load, sequencer under co-simulation), the model's block decks (benches/model) and the sequencer's Icarus benches (benches/sequencer) |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the Python model of the column, its block simulations and the row yield |
| flow/ | the sequencer's configuration, SDC and script for the stock OpenROAD flow |
| layout/ | the gdstk script that draws cds_core |
| readout/ | gm/ID tables and the measurement code behind the benches' figures |
| tests/ | pytest cases of the measurement code and the model, and the planted faults (tests/faults) |
| signoff/ | sign-off configurations of the column, of the drawn core and of the crossed corners, the specification's locked limits, the row's own rows (row.limits.toml) and the pending list |
| doc/ | datasheet, design review, design notes and the generated pictures |
