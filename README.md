# CDS column readout for SKY130

This is the column readout of a CMOS image sensor on SKY130. One copy sits at the foot of every pixel column. It is a switched-capacitor correlated double sampling (CDS) amplifier with auto-zero and two gain ranges, 1 and 4, and it drives the 2 pF sampling capacitor of a column ADC. It runs from 1.62 to 1.98 V over -20 to 85 C. Alternate columns are read at the top and the bottom of the array, so a side of the row holds 512 columns at a 20 um pitch, 10.24 mm in all. The columns share one bias_row, a bias_tap for every group of 32 columns, the VCM line with its quiet reference, the supplies and the phase lines.

```
  iref 10 uA        group0 ... group15, 5 uA each on its own line
 ---> bias_row ====================================================+
 (end of a side)      |                    |                       |
                  bias_tap 0           bias_tap 1      ...     bias_tap 15     taps in a strip
                      | vbn vbc vbp vcasp vcasn vabp vabn (local lines)
           +----------+---------+--- ... ---+
        cds_column 0      cds_column 1  ... cds_column 31          32 columns a group
           |                |                |
  vcm, vcm_quiet ===========================================================  0.20 V, fed at both ends
  az in_track cf_reset fb vh range =========================================  phase lines, buffered in each column
  vdd, vss =================================================================  met5 rails, fed at both ends
```

During RESET the OTA runs as a follower and both capacitors store its offset, with the feedback capacitor's output plate held at VCM. The OTA's non-inverting input is not the shared vcm line itself but its own hold capacitor C_vh, which S_vh joins to the line until five counts before the auto-zero switch opens, so a move of the shared line after that instant reaches no output. At the end of SAMPLE the auto-zero switch opens first, so only its own charge is kept, and the input capacitor holds the pixel's reset level. In TRANSFER the column's signal level arrives on the input capacitor and the charge difference moves to the feedback capacitor, so the output is VCM + G (reset level - signal level). The range pin switches feedback units only, so the column always sees 1 pF.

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
                            (4 at gain 1)+--- S_cfr --- vcm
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
| range | in | 1 selects gain 4, 0 gain 1. The sequencer latches it at the start of RESET |
| az, in_track, cf_reset, fb, vh | in | switch phases from the sequencer, asserted high, buffered in the column |
| vdd, vss | supply | 1.62 to 1.98 V |

bias_tap, one per 32 columns:

| Pin | Direction | Function |
|---|---|---|
| group | in | the group current (5 uA) that the tap sources into its bias_row output |
| vbn, vbc, vbp, vcasp, vcasn, vabp, vabn | out | the column bias lines of its 32 columns, made against the local rails |
| vdd, vss | supply | local rails |

bias_row, one per side of the row:

| Pin | Direction | Function |
|---|---|---|
| iref | in | 10 uA reference into the pin. It is held within a diode of vdd when the reference arrives before the supply |
| group0 to group15 | out | 5 uA sunk from each tap, one line each |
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
| sequencer | rtl/cds_sequencer.sv | phases from the 100 MHz clock, vh included, range latched at RESET |

cds_core is the drawn cell. Its OTA output is a pin of its own (ota_out), which cds_column joins to out, so the loop and noise benches can break the loop outside the drawn cell. The nets sum, input_plate, cfb and vcm_hold belong to cds_core and are labelled in the layout, so the benches reach them by the same name in the schematic and in the extraction.

## Results

Every row is judged at the four corners of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C). The schematic column comes from `make schematic` of 2026-12-20 at commit c403936, which runs every bench of signoff/cds.toml through `signoff sim` with cds_core simulated from its netlist. The extracted column comes from `signoff run signoff/cds.toml` of 2026-12-20 at commit 4fc5568, where cds_core is simulated from its C-only extraction and bias and column_sink from their netlists. The circuits and the layout are the same at both commits, and the transistor figures of that run equal those of the run at c403936. It ended SIGNOFF PASS. Its three planted faults each failed their row, as they must: Cf drawn as two units failed gain_error_g4, S_fb drawn as its nmos half alone failed model_agreement (404 mV), and a sequencer that releases az on the same count as in_track failed logic_bench (252 failures).

| Row | Limit | Schematic, worst | Extracted core, worst |
|---|---|---|---|
| read_typical, column reading the bench pixel | at most 1 % | 0.077 % | 0.165 % |
| read_corners | at most 1 % | 0.110 % (ff_cold) | 0.186 % (ss_hot) |
| settle_g4, 1.0 us after transfer starts | at most 0.1 % | 0.0023 % (ff_cold) | 0.0052 % (ss_hot) |
| gain_error_g1 | at most 1 % | 0.010 % (ss_cold) | 0.091 % (ff_cold) |
| gain_error_g4 | at most 1 % | 0.066 % (ff_cold) | 0.25 % (ff_cold) |
| output_range at 1.62 V | at least 1.2 V | 1.29 V (ss_hot) | 1.27 V (ss_hot) |
| offset_sigma, 30 samples at 1.62 V | at most 2 mV | 0.13 mV (ff_cold) | 0.11 mV (ff_cold) |
| phase_margin_g1 | at least 55 deg | 73.8 deg (ff_cold) | 72.5 deg (ff_cold) |
| phase_margin_az | at least 45 deg | 76.1 deg (tt) | 74.6 deg (ss_cold) |
| supply_current | at most 200 uA | 105 uA | 105 uA |
| noise_g4, estimate | at most 400 uV (stretch 250) | 215 uV | 222 uV |
| start_up (project row) | at most 5 us | 1.78 us (ss_hot) | 1.80 us (ss_hot) |
| gain_error_g4_mismatch (project row), 30 samples at ss_cold | at most 1 % | 0.098 % | 0.35 % |

The model and the sequencer are judged at tt alone, in the same run at commit 4fc5568.

| Row | Limit | Figure |
|---|---|---|
| model_agreement, model against the extracted core, settled gain-4 output | at most 2 mV | 0.076 mV |
| model_inl_g1 (stretch) | at most 0.05 % of full scale | 0.0002 % |
| row_yield (stretch), 1024 columns of the model at 1.62 V | printed | 100 % |
| logic_bench, failures of the sequencer's self-checking bench | 0 | 0 |
| logic_reset, unknown outputs after reset | 0 | 0 |
| flow_violations, after the stock OpenROAD flow | 0 | 0 |
| flow_setup, worse of the slow and fast Liberty, 5 % derate | at least 0 ns | 1.39 ns |
| flow_hold, likewise | at least 0 ns | 0.26 ns |

The model (model/, doc/notes/column-model.md) computes a column's output from the effective capacitances of each range, the OTA's open-loop gain across the output range, its offset, slew rates and GBW, the charge left on sum and the ADC switch's step, each measured by a block simulation of the extracted core at the same corner. Its offset sigma under mismatch (0.041 mV at gain 4) is less than half the offset bench's, because it draws only the thresholds of S_az and of the OTA's matched pairs.

The extracted core loses about 0.2 % of gain at gain 4 against the schematic, mostly to wiring from out to sum and on the plates, which adds to Cf (see doc/notes/network-layout-sum-coupling.md).

The drawn core has its own configuration, signoff/cds_core.toml. Its `signoff run` of 2026-12-20 at commit c403936 ended SIGNOFF PASS: no DRC error in KLayout's deck or in Magic's full rules, an LVS match, settle_g4_extracted at 0.0052 % (ss_hot) worst on the extracted core, and the planted fault that swaps a gate strap in the input quad failing LVS.

The crossings of process, supply and temperature that once missed a row stay as the project's own rows in signoff/crossed.toml, on the extracted core: output_range_crossed at 1.62 V and 85 C with sf, fs and ff transistors (at least 1.2 V; 1.23 V at fs_hot worst) and read_crossed at sf, 1.62 V, hot and cold (at most 1 %; 0.23 % at sf_hot worst), from its `signoff run` of 2026-12-20 at commit c403936, which ended SIGNOFF PASS. doc/crossed-corners.md has every bench at every crossing (`make crossed`, outside CI).

The mean dark offset of the 30-sample mismatch run at gain 4 and 1.62 V lies between +0.05 and +0.17 mV over the four corners, and the VCM kick that a lit gain-4 frame leaves at the next RESET is at most 7.4 mV (ff_cold) (column bench, extracted core). The noise estimate counts the charge stored on sum when S_az opens and the ADC sample in transfer once each, as doc/notes/noise-estimate.md explains. The column bench scales the bench pixel's photocurrent so that its lit swing is the 0.3 V full scale at each corner (doc/notes/bench-pixel-full-scale.md). The column then sits between 0.58 and 0.89 V after reset and 0.28 to 0.58 V when lit, which leaves the sink at least 126 mV above its 0.15 V compliance (ss_cold, extracted core).

signoff/pending is empty: every row of the specification is met and every part is built. `signoff run --release` of 2026-12-20 at commit 522de07 ended SIGNOFF PASS on each configuration: signoff/cds.toml (every row and its three faults, 787 s), signoff/cds_core.toml (84 s) and signoff/crossed.toml (75 s). No row stands open and none is out of reach, and the figures equal those of the run at 4fc5568 above. doc/design_review.rst has the review findings with the runs that cover them.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is written for the designer who places the IP, with its typical curves.

![Column bench at tt](doc/column_tt.png)

The picture shows the column bench at tt (extracted core, `make plots` at commit c403936): a frame under the calibrating light, a dark and a lit frame at gain 1, a dark and a lit frame at gain 4, and a frame under light at ten times full scale, which reads dark (see doc/notes/eclipse.md).

## Layout

layout/cds_core.py draws cds_core with gdstk, layer by layer, as a column cell of 79.3 x 180.2 um. The eight capacitor units sit on a 5 x 5 grid inside a ring of dummies. Cf is at the centre with the four Cin units placed so that their centroid is exactly on it, and the gain-1 feedback group (Cf and the three range units) has its centroid a quarter of a unit pitch from the same centre. The switches and their drivers are in one row under the array. The OTA is below them. Its input pair is an ABBA over BAAB quad with dummies, and the top sources, cascodes and folding mirror are interdigitated with dummies at the ends.

![Layout of cds_core](doc/cds_core_layout.png)

## Use

The project needs the machine's ngspice 45 with XSPICE co-simulation, Icarus Verilog, Magic, Netgen and KLayout, the sky130A PDK under $PDK_ROOT and the sign-off tool `signoff`. signoff judges every row of the specification at every corner, and the drawn core's DRC, LVS and extraction. Only a run that ends SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Run the whole column reading the bench pixel at typical in both ranges, and draw its waveforms into build/column_tt.png:

    make column

Build everything, run the sign-off of the drawn core, of the whole column and of the crossed corners that once missed a row, and the Python tests (this is what CI runs):

    make check

Both commands first make a venv in build/ with the pinned packages of requirements.txt. `make gmid` rebuilds the gm/ID tables (build/gmid/gmid.csv) from ngspice sweeps of the four core devices at every corner. `make layout` writes build/layout/cds_core.gds. `make crossed` runs the transistor benches at the crossed corners of benches/crossed_corners.toml, and `make schematic` runs them on the schematic at the four corners, both outside CI. `make sequencer` runs the sequencer's self-checking bench and reset test in Icarus, and `make flow` takes it through the stock OpenROAD flow of $FLOW_HOME on sky130hd. `make plots` refreshes the committed pictures in doc/, which are generated (doc/gmid.png by readout/gmid.py, doc/column_tt.png by readout/plot_column.py, doc/cds_core_layout.png by layout/cds_core.py, and doc/figures/ by readout/plot_datasheet.py from the folders of the last `signoff run signoff/cds.toml`).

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
| signoff/ | sign-off configurations of the column, of the drawn core and of the crossed corners, the specification's locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the generated pictures |
