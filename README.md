# CDS column readout for SKY130

This is the column readout of a CMOS image sensor on SKY130. One copy sits at the foot of every pixel column. It is a switched-capacitor correlated double sampling (CDS) amplifier with auto-zero and two gain ranges, 1 and 4, and it drives the 2 pF sampling capacitor of a column ADC. It runs from 1.62 to 1.98 V over -20 to 85 C.

During RESET the OTA runs as a follower and both capacitors store its offset, with the feedback capacitor's output plate held at VCM (0.20 V). At the end of SAMPLE the auto-zero switch opens first, so only its own charge is kept, and the input capacitor holds the pixel's reset level. In TRANSFER the column's signal level arrives on the input capacitor and the charge difference moves to the feedback capacitor, so the output is VCM + G (reset level - signal level). The range pin switches feedback units only, so the column always sees 1 pF.

```
 pixel column          Cin, 4 units           OTA
 col ---+--- S_in ---||-----+---- sum -----(-)\
        |                   |                   >---+------------ out ---> ADC TG and 2 pF
   column_sink              |      vcm -----(+)/    |
                            +---- S_az -------------+
                            |                       |
                            +---||---- cfb --- S_fb +
                            Cf, 1 unit   |
                            (4 at gain 1)+--- S_cfr --- vcm

 iref (10 uA) and vcm_in (0.20 V through 10 kOhm) --> bias --> vcm, sink and OTA bias lines
```

| Block | File | Content |
|---|---|---|
| column_sink | circuits/column_sink.spice | cascoded nfet_01v8_lvt sink, 5 uA |
| bias | circuits/bias.spice | mirrors of the 10 uA reference, cascode and class-AB bias, VCM link and 2 pF decoupling |
| ota | circuits/ota.spice | pfet_01v8 input pair, folded cascode, floating class-AB lvt output, cascoded Miller compensation |
| cds_network | circuits/cds_network.spice | eight 0.25 pF cap_mim_m3_1 units, TG switches with local drivers, static range switches |
| cds_core | circuits/cds_core.spice | ota and cds_network |
| cds_column | circuits/cds_column.spice | bias, column_sink and cds_core |
| sequencer | rtl/cds_sequencer.sv | phases from the 100 MHz clock, range latched at RESET |

## Results

The table comes from `signoff run signoff/cds.toml` of 2026-12-19, on the schematic netlists (no layout is drawn yet) at the four corners of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C). That run ended SIGNOFF OPEN.

| Row | Limit | Worst, schematic | Where |
|---|---|---|---|
| read_typical, column reading the bench pixel | at most 1 % | 0.173 % | tt |
| read_corners | at most 1 % | 0.293 % | ff_cold |
| settle_g4, 1.0 us after transfer starts | at most 0.1 % | 0.0028 % | ff_cold |
| gain_error_g1 | at most 1 % | 0.0078 % | ss_cold |
| gain_error_g4 | at most 1 % | 0.061 % | ff_cold |
| output_range at 1.62 V | at least 1.2 V | 1.31 V | ss_hot |
| offset_sigma, 30 samples at 1.62 V | at most 2 mV | 0.14 mV | ff_cold |
| phase_margin_g1 | at least 55 deg | 84.9 deg | ff_cold |
| phase_margin_az | at least 45 deg | 79.0 deg | tt |
| supply_current | at most 200 uA | 105 uA | tt |
| noise_g4, estimate | at most 400 uV | 464 uV, missed | tt |

The noise row is open, and so are the rows of the model, the sequencer's bench and its flow, which are not built yet. signoff/pending lists each open item with its reason. The bench pixel's column sits between 0.59 and 0.90 V after reset and 0.33 to 0.53 V when lit, which leaves the sink at least 167 mV above its 0.15 V compliance (ss_cold).

![Column bench at tt](doc/column_tt.png)

The picture shows the column bench at tt (schematic): two dark frames and a lit one at gain 1, a dark and a lit frame at gain 4, and a frame under light at ten times full scale, which reads dark (see doc/notes/eclipse.md).

## Use

The project needs the machine's ngspice 45 with XSPICE co-simulation, Icarus Verilog, the sky130A PDK under $PDK_ROOT and the sign-off tool `signoff`. signoff judges every row of the specification at every corner. Only a run that ends SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

Run the whole column reading the bench pixel at typical in both ranges, and draw its waveforms into build/column_tt.png:

    make column

Build everything, run the sign-off and the Python tests (this is what CI runs):

    make check

Both commands first make a venv in build/ with the pinned packages of requirements.txt. `make gmid` rebuilds the gm/ID tables (build/gmid/gmid.csv) from ngspice sweeps of the four core devices at every corner. `make plots` refreshes the committed pictures in doc/, which are generated (doc/gmid.png by readout/gmid.py, doc/column_tt.png by readout/plot_column.py).

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | the IP's subcircuits, one block a file |
| benches/ | ngspice decks, one for every figure of the specification, and the bench parts (pixel, column line, ADC load, sequencer under co-simulation) |
| rtl/ | the sequencer and its co-simulation wrapper |
| readout/ | gm/ID tables and the measurement code behind the benches' figures |
| tests/ | pytest cases of the measurement code |
| signoff/ | sign-off configuration, the specification's locked limits and the pending list |
| doc/ | design review, design notes and the generated pictures |
