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

Every row is judged at the four corners of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C). Every figure in this section comes from one run, RUN_H: `.ci/run` in a clean clone of commit deb1567 on 2026-12-21, with an empty HOME, which took 5579 s. cds_core is simulated from its C-only extraction, and bias_row, bias_tap and column_sink from their netlists, so every transistor figure is "extracted core"; the model's figures are marked "model", and its parameters come from block simulations of the same extracted core at the same corner. The schematic was not run at every corner with the modes, so no schematic column is given here (the datasheet names the schematic runs it has). In RUN_H signoff/cds.toml ended SIGNOFF PASS, signoff/cds_core.toml SIGNOFF PASS and signoff/crossed.toml SIGNOFF PASS.

The specification's rows:

| Row | Limit | RUN_H, extracted core, worst |
|---|---|---|
| read_typical, column reading the bench pixel, every range and both speeds, tt | at most 1 % | 0.280 % |
| read_corners | at most 1 % | 0.306 % (ff_cold) |
| settle_g4, the ADC's sample 1.0 us after transfer starts | at most 0.1 % | 0.0062 % (ss_hot) |
| gain_error_g1 | at most 1 % | 0.113 % (ff_cold) |
| gain_error_g4 | at most 1 % | 0.077 % (ss_cold) |
| output_range at 1.62 V | at least 1.2 V | 1.27 V (ss_hot) |
| offset_sigma, 30 samples at 1.62 V | at most 2 mV | 0.131 mV (ff_cold, sigma of 30 samples) |
| phase_margin_g1 | at least 55 deg | 69.4 deg (ss_cold) |
| phase_margin_az | at least 45 deg | 72.8 deg (ss_cold) |
| supply_current, column bench with bias_row and one tap, tt | at most 200 uA | 133.3 uA |
| noise_g4, estimate, tt | at most 400 uV (stretch 250) | 213 uV |
| model_agreement, model against the extracted core, settled gain-4 output, tt | at most 2 mV | 0.37 mV (model) |
| model_inl_g1 (stretch), tt | at most 0.05 % of full scale | 0.0002 % (model) |
| row_yield (stretch), 1024 columns at 1.62 V | printed | 100 % (model) |
| logic_bench, failures of the sequencer's self-checking bench | 0 | 0 |
| logic_reset, unknown outputs after reset | 0 | 0 |
| flow_violations, after the stock OpenROAD flow | 0 | 0 |
| flow_setup, worse of the slow and fast Liberty, 5 % derate | at least 0 ns | 1.34 ns |
| flow_hold, likewise | at least 0 ns | 0.24 ns |

The project's own rows, held like the specification's:

| Row | Limit | RUN_H, extracted core, worst |
|---|---|---|
| start_up, reference on time, 5 us late or before the supply | at most 5 us | 2.83 us (ss_cold) |
| reference_clamp, iref above vdd with the reference before the supply | at most 0.8 V | 0.61 V (ss_cold) |
| gain_error_g4_mismatch, 30 samples at ss_cold | at most 1 % | 0.176 % (ss_cold, sample 4) |
| edge_offset, dark level with 30 ns against 1 ns phase edges | within 0.1 mV | +0.008 mV (ff_cold) |
| crosstalk, row bench | at most 1.2 mV | 0.149 mV (ss_cold) |
| bias_spread, row bench | within 5 % | 4.05 % (ss_hot) |
| idd_column, row bench, tt | at most 85 uA | 83.4 uA |
| row_noise, row noise deck, tt | at most 25 uV | 21.1 uV |
| gain_centre_g4, mean gain error at gain 4 of the model's 1024 columns, tt | within 0.05 % | -0.019 % (model) |

### Gain 2 and the low-power speed

The column bench reads four more frames after its eight at full speed (a calibrating frame, dark and lit frames at gains 1 and 4, and three bright frames): lp is set for a gain-2 dark frame, a gain-2 lit frame and a gain-4 lit frame, and cleared again for a gain-4 lit frame. So the gain-2 frames count for both the reading error of every range (read_typical, read_corners) and the low-power reading (read_lp), and the first frame after each change of speed gives mode_change. The readout takes each frame's speed from the sequencer's lp_q and fails if the frame's TRANSFER does not last as long as that speed gives. The rows of the two modes are in signoff/range.limits.toml, signoff/lowpower.limits.toml and signoff/column_modes.limits.toml.

| Row | Limit | RUN_H, extracted core, worst |
|---|---|---|
| gain_error_g2 | at most 1 % | 0.197 % (ff_cold) |
| phase_margin_g2, the gain-2 loop into 2 pF | at least 55 deg | 91.4 deg (ff_cold) |
| output_range_g2 at 1.62 V | at least 0.6 V | 0.697 V (ss_cold) |
| read_lp, gain 2 dark and lit and gain 4 lit at low power | at most 1 % | 0.306 % (ff_cold) |
| mode_change, first frame after lp is set and after it is cleared, tt and ss_cold | at most 1 % | 0.139 % (ss_cold) |
| settle_g4_lp, the ADC's sample 2.0 us after transfer starts | at most 0.1 % | 0.026 % (ss_hot) |
| phase_margin_g1_lp | at least 55 deg | 74.2 deg (ss_cold) |
| phase_margin_az_lp | at least 45 deg | 77.3 deg (ss_cold) |
| idd_lp_column, row bench with lp set, tt | at most 45 uA | 43.6 uA |
| noise_g4_lp, estimate, tt | at most 400 uV | 244 uV |
| offset_sigma_lp, 30 samples at 1.62 V, ss_cold and ss_hot | at most 2 mV | 0.099 mV (ss_hot, sigma of 30 samples) |
| model_agreement_g2, 0.2, 0.4 and 0.6 V above VCM, tt | at most 2 mV | 0.12 mV (model) |
| model_agreement_lp, gain 4 at low power, 0.4, 0.8 and 1.2 V above VCM, tt | at most 2 mV | 0.48 mV (model) |
| row_yield_lp (stretch), every range at low power, 1.62 V | printed | 100 % (model) |

The column bench at each corner (RUN_H, extracted core):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| reading error, every range, both speeds | at most 1 % | 0.280 % | 0.268 % | 0.240 % | 0.306 % |
| reading error at low power | at most 1 % | 0.280 % | 0.268 % | 0.240 % | 0.306 % |
| first frame after a change of speed | at most 1 % at tt and ss_cold | 0.130 % | 0.141 % | 0.139 % | 0.128 % |
| supply current, full speed | at most 200 uA at tt | 133.3 uA | 129.8 uA | 122.8 uA | 138.0 uA |
| supply current, low power | | 74.9 uA | 72.7 uA | 68.6 uA | 78.1 uA |

The supply current of the column bench includes the 10 uA reference, bias_row and one tap, which is why it falls by less than half with lp.

The model (model/, doc/notes/column-model.md) computes a column's output from the effective capacitances of each range, the share of the output that wiring couples onto the held VCM input, the OTA's open-loop gain across the output range, its offset, slew rates and GBW at each speed, the charge left on sum and the ADC switch's step, each measured by a block simulation of the extracted core at the same corner. The low-power model keeps the capacitors and the charges on sum and takes the OTA's low-power figures and the 2.0 us TRANSFER. It prints the row yield in every range at each speed two ways, the share of passing columns and the chance that a whole 1024-column row passes, under the combined models' MIM figure (0.47 %.um) and under the 2.8 %.um of the kit's libs.ref subcircuit, with the mean and sigma of each figure. At 1.62 V the whole-row chance is 100 % under the first and 72.6 % under the second, with a gain-4 mean of -0.045 % and a sigma of 0.27 % under the second (model, RUN_H). The OTA's GBW is 16.2 MHz at full speed and 8.9 MHz with lp, and its rising slew rate 12.6 and 6.4 V/us (model, RUN_H, tt).

Wiring from cfb and range_bottom onto the held VCM input (973 ppm of the output at gain 4 with both range groups drawn) lifts the closed-loop gain, and Cf is drawn two 5 nm grid steps a side larger than a unit (11.04 um) so that the extracted core's gain-4 capacitor ratio sits below 4 by about as much (-0.54 %, model at tt): the model's mean gain error at gain 4 is -0.019 % at tt (RUN_H), and the gain bench reads 0.052 % at tt (doc/notes/gain-centre-cf-trim.md).

The drawn core has its own configuration, signoff/cds_core.toml. Its `signoff run` in RUN_H ended SIGNOFF PASS: no DRC error in KLayout's deck or in Magic's full rules, an LVS match of 178 devices and 19 ports, settle_g4_extracted at 0.0062 % (ss_hot) worst on the extracted core, and the planted fault that swaps a gate strap in the input quad failing LVS.

The crossings of process, supply and temperature that once missed a row stay as the project's own rows in signoff/crossed.toml, on the extracted core: output_range_crossed at 1.25 V (fs_hot) and read_crossed at 0.293 % (sf_hot), every range and both speeds. Their `signoff run` in RUN_H ended SIGNOFF PASS. doc/crossed-corners.md has every bench at every crossing from the column before the row's changes (`make crossed`, outside CI, not rerun).

The mean dark offset of the 30-sample mismatch run at gain 4 and 1.62 V lies between -0.67 and -0.52 mV over the four corners (RUN_H). The extraction couples 0.11 fF from az_bar onto sum, which the S_az dummy (0.535 um, set on the schematic) does not take back. The column bench's vcm_kick_mv reads 24 to 41 mV, because the single-column bench's vcm line has only C_vh on it behind 10 kOhm. With the hold this kick reaches no output, and the row bench shows what the real line does. The column bench scales the bench pixel's photocurrent so that its lit swing is the 0.3 V full scale at each corner (doc/notes/bench-pixel-full-scale.md). The column then sits between 0.61 and 0.92 V after reset and 0.31 to 0.62 V when lit, which leaves the sink at least 111 mV above its 0.15 V compliance (ss_cold).

The row bench runs a sequencer build whose HOLD is 0.6 us instead of 2 us, which shortens its three frames by a third; HOLD only lets the column lines settle, and TRANSFER, where the lit columns' outputs move, keeps its length (doc/notes/row-run-time.md).

Five faults are planted in copies of the project by `signoff run signoff/cds.toml`, each a patch in tests/faults whose first lines say that it is a deliberate test bug. In RUN_H every one of the five was caught: Cf drawn as two units fails gain_error_g4 (50.0 %, ss_hot), the feedback switch S_fb as its nmos half alone fails model_agreement (403 mV), the gain-2 group switched by the wrong bit of the range code fails gain_error_g2 (99.9 %, ff_cold), a sequencer that releases az on the same count as in_track fails logic_bench (414 failures), and a sequencer that keeps the 1.0 us TRANSFER with lp set fails logic_bench (2601 failures). That last one is caught by the sequencer's self-checking bench and not by an analog row, because with it the ADC still holds the lp output within 0.031 % of its settled value at every corner (settle_lp on the patched copy, doc/notes/lp-transfer-fault.md).

Every row of the specification and every project row is met in RUN_H. signoff/pending holds one row, ci_time, which no sign-off judges: RUN_H took 5579 s against the 30 minutes aimed at (doc/notes/ci-run-time.md). doc/design_review.rst has the review findings with the runs that cover them.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is written for the designer who places the IP, with its typical curves.

![Column bench at tt](doc/column_tt.png)

The picture shows the column bench at tt (extracted core, drawn by readout/plot_column.py from the column bench's record in RUN_H): a frame under the calibrating light, a dark and a lit frame at gain 1, a dark and a lit frame at gain 4, frames under continuous light at 10, 4 and 100 times full scale, then with lp set a dark and a lit frame at gain 2 and a lit frame at gain 4, and a last lit gain-4 frame with lp cleared. At tt the 10 and 100 times frames read near dark and the 4 times frame above full scale (see doc/notes/eclipse.md). The picture's title is cut at its right edge.

## Layout

layout/cds_core.py draws cds_core with gdstk, layer by layer, as a cell of 101.45 x 190.59 um. It is not the 20 um column cell of the row yet, which is drawn after the modes. The eight capacitor units sit on a 5 x 5 grid inside a ring of dummies, and C_vh (1 pF, 10 x 49.1 um) stands beside the array. Cf is at the centre with the four Cin units placed so that their centroid is exactly on it, and the gain-1 feedback group (Cf and the three range units) has its centroid a quarter of a unit pitch from the same centre. The switches are in one row under the array, with the phase buffers in a strip below them. The OTA is below them. Its input pair is an ABBA over BAAB quad with dummies, and the top sources, cascodes and folding mirror are interdigitated with dummies at the ends.

![Layout of cds_core](doc/cds_core_layout.png)

## Use

The project needs the machine's ngspice 45 with XSPICE co-simulation, Icarus Verilog, Magic, Netgen and KLayout, the sky130A PDK under $PDK_ROOT and the sign-off tool `signoff`. signoff judges every row of the specification at every corner, and the drawn core's DRC, LVS and extraction. Only a run that ends SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Run the whole column reading the bench pixel at typical in both ranges, and draw its waveforms into build/column_tt.png:

    make column

Build everything, run the sign-off of the drawn core, of the whole column and of the crossed corners that once missed a row, and the Python tests (this is what CI runs):

    make check

RUN_H took 5579 s on this machine's 8 cores, against the 30 minutes aimed at: 4556 s for the spec check of signoff/cds.toml, whose row bench took 33 to 40 minutes a corner on the extracted core, and 991 s for its planted faults, which the sign-off starts only after the spec check (doc/notes/ci-run-time.md). `make check` runs the drawn core's and the crossed corners' sign-offs and the tests beside the column's sign-off, whose row bench starts first. Both commands first make a venv in build/ with the pinned packages of requirements.txt. `make gmid` rebuilds the gm/ID tables (build/gmid/gmid.csv) from ngspice sweeps of the four core devices at every corner. `make layout` writes build/layout/cds_core.gds. `make crossed` runs the transistor benches at the crossed corners of benches/crossed_corners.toml, and `make schematic` runs them on the schematic at the four corners, both outside CI. `make sequencer` runs the sequencer's self-checking bench and reset test in Icarus, and `make flow` takes it through the stock OpenROAD flow of $FLOW_HOME on sky130hd. `make plots` refreshes the committed pictures in doc/, which are generated (doc/gmid.png by readout/gmid.py, doc/column_tt.png by readout/plot_column.py, doc/cds_core_layout.png by layout/cds_core.py, and doc/figures/ by readout/plot_datasheet.py from the folders of the last `signoff run signoff/cds.toml`).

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
