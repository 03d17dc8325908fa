# CDS column readout, SKY130: datasheet

The cds_column IP reads one pixel column of a CMOS image sensor. It is a switched-capacitor correlated double sampling (CDS) amplifier with auto-zero and two gain ranges, 1 and 4, and it drives the 2 pF sampling capacitor of a column ADC through the ADC's own track switch. One copy sits at the foot of every column of a 1024-column row. It runs from 1.62 to 1.98 V over -20 to 85 C, draws 105 uA at 1.8 V and 27 C, and the drawn core is 79.3 um wide and 180.2 um tall.

The amplifier stores the OTA's offset on both capacitors during RESET, with the output plate of the feedback capacitor held at VCM, so the offset cancels at the output instead of appearing there with gain 1. The auto-zero switch opens two counts before the input switch, so only its own charge, which does not depend on the signal, is kept. In TRANSFER the column moves from its reset level to its signal level and the output settles to

    out = VCM + G (reset level - signal level),  G = Cin / Cf = 1 or 4

with VCM = 0.20 V, so dark reads 0.20 V and full scale (0.3 V at the column) reads 0.5 V at gain 1 and 1.4 V at gain 4.

## Block diagram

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

| Block | Content |
|---|---|
| column_sink | cascoded nfet_01v8_lvt current sink of 5 uA, the pixel follower's load |
| bias | mirrors of the 10 uA reference, cascode and class-AB bias lines, VCM link with 2 pF of decoupling |
| ota | pfet_01v8 input pair, folded cascode, floating class-AB control, lvt class-AB output, cascoded Miller compensation |
| cds_network | eight 0.25 pF cap_mim_m3_1 units, transmission-gate switches with local drivers, static range switches |
| cds_core | ota and cds_network, the drawn cell |
| cds_sequencer | SystemVerilog phase sequencer from a 100 MHz clock, shared by the columns it drives |

A unit is one cap_mim_m3_1 of 11.03 x 11.03 um. Cin is four units in both ranges, so the column always sees 1 pF and the sampled kT/C noise does not change with the range. Cf is one unit at gain 4. At gain 1 three range units join it, so Cf = 1 pF.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| col | in | 0.2 to 1.0 V | pixel column line, loaded by the column sink |
| out | out | 0.2 V (dark) to 1.4 V | column output to the ADC's track switch |
| iref | in | 10 uA into the pin | bias reference |
| vcm_in | in | 0.20 V | from the array's VCM buffer, decoupled by 2 pF inside |
| range | in | logic, vdd | 1 selects gain 4, 0 gain 1. Static; the sequencer latches it at the start of RESET |
| az, in_track, cf_reset, fb | in | logic, vdd | switch phases from the sequencer, asserted high |
| vdd, vss | supply | 1.62 to 1.98 V | analog supply and ground; vss taps the substrate |

The drawn cell cds_core has the OTA output as a pin of its own (ota_out) beside out. cds_column joins them with a strap of no length. The sequencer's pins are listed in rtl/cds_sequencer.sv. Besides the four phases and the latched range it drives the pixel's reset and select lines and the ADC's track switch (adc_track).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current into iref | | 10 | | uA |
| vcm_in, source resistance up to 10 kOhm | | 0.20 | | V |
| Sequencer clock | | 100 | | MHz |
| Column line, as characterised | | 2 pF, 1 kOhm | | |
| ADC load, lvt track switch and sampling capacitor | | 2 | | pF |
| Column swing for full scale | | 0.3 | | V |
| Pixel reset gate (bench pixel, row driver's rail) | | 1.98 | | V |

The corners of the characterisation are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C), with the passives following the transistors. Seven crossed corners (skewed process at 1.62 V, fast transistors at 1.62 V and 85 C, and the passives against the transistors) are kept in doc/crossed-corners.md.

## Phases

The sequencer counts a 100 MHz clock, so one count is 10 ns, and decodes every phase from the count. A frame is RESET, SAMPLE, HOLD and TRANSFER. S is the first count after SAMPLE, T the first count of TRANSFER and N = T + 100 the count at which the ADC samples.

| Window | Length | Pixel | az | in_track | cf_reset | fb | adc_track |
|---|---|---|---|---|---|---|---|
| RESET | 1.0 us | reset high | 1 | 1 | 1 from count 26 | 1 until count 25 | 0 |
| SAMPLE | 0.5 us | reset low | 1, falls at S | 1, falls at S+2 | 1, falls at S+2 | 0, rises at S+3 | 0 |
| HOLD | parameter, 2.0 us as characterised | integrating | 0 | 0 | 0 | 1 | 0 |
| TRANSFER | 1.0 us | integrating | 0 | 1 from T | 0 | 1 | 1 from T, falls at N |

The next frame starts at N+1. az and the pixel reset rise while fb is still on, so the OTA clears Cf inside its own loop, and cf_reset ties Cf's plate to VCM only one count after fb falls, 250 ns into RESET. This keeps the signal charge of Cf off the VCM line that every column of the row shares. A change of range takes effect at the next frame.

![Phases and signals of one gain-4 frame at tt](figures/timing.png)

The figure shows one lit gain-4 frame of the column bench at tt: the phases as the core's switches receive them, the column line and the ADC sample (RUN_E, extracted core).

## Sequencer

rtl/cds_sequencer.sv makes the phases from the 100 MHz clock. Its outputs are registered, and the asynchronous reset parks them in the RESET state.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 100 MHz clock |
| rst_n | in | asynchronous reset, active low |
| range_in | in | range request, latched into range_q at the start of RESET |
| pixel_reset, pixel_select | out | pixel row lines |
| az, in_track, cf_reset, fb | out | switch phases of the columns |
| adc_track | out | the ADC's track switch |
| range_q | out | latched range, to the columns' range pins |

The HOLD length is a module parameter (HOLD_COUNTS, 200 counts as characterised). Through the stock OpenROAD flow on sky130hd it takes 86 cells (fill and taps left out), 17 of them registers, in an 80 x 80 um die (flow bench, RUN_E). The SDC leaves the row's phase distribution 6 ns of each count, so every phase edge leaves the block within 4 ns of the clock.

## Electrical characteristics

Every row holds at each of the four corners unless it names fewer. The figures come from these runs:

- RUN_S, schematic: `make schematic` of 2026-12-20 at commit c403936, every bench of signoff/cds.toml with cds_core simulated from its netlist.
- RUN_E, extracted core: `signoff run signoff/cds.toml` of 2026-12-20 at commit 4fc5568, which ended SIGNOFF PASS, with cds_core simulated from its C-only extraction and bias and column_sink from their netlists.
- RUN_M, model: the model bench in RUN_E, whose parameters come from block simulations of the extracted core at the same corner.

"Worst" is the worst of the four corners, named in parentheses.

| Parameter | Conditions | Limit | Schematic (RUN_S) | Extracted core (RUN_E) | Model (RUN_M) |
|---|---|---|---|---|---|
| Reading error of the whole column | bench pixel, both ranges, tt | at most 1 % of full scale | 0.077 % | 0.165 % | |
| Reading error of the whole column | bench pixel, both ranges, worst | at most 1 % of full scale | 0.110 % (ff_cold) | 0.186 % (ss_hot) | |
| Settling error at gain 4 | 1 V step into 2 pF, 1.0 us after transfer starts, worst | at most 0.1 % | 0.0023 % (ff_cold) | 0.0052 % (ss_hot) | under 0.0001 % (tt) |
| Gain error, gain 1 | worst | at most 1 % | 0.010 % (ss_cold) | 0.091 % (ff_cold) | 0.077 % (tt) |
| Gain error, gain 4 | worst | at most 1 % | 0.066 % (ff_cold) | 0.25 % (ff_cold) | 0.26 % (tt) |
| Output range | gain 4, incremental gain within 0.5 %, 1.62 V, worst | at least 1.2 V | 1.29 V (ss_hot) | 1.27 V (ss_hot) | |
| Output offset, sigma | gain 4, 1.62 V, 30 mismatch samples (model: 1024 columns), worst | at most 2 mV | 0.13 mV (ff_cold) | 0.11 mV (ff_cold) | 0.041 mV (tt) |
| Phase margin, gain 1 | worse of the gain-1 range loop and the follower into 2 pF, worst | at least 55 deg | 73.8 deg (ff_cold) | 72.5 deg (ff_cold) | |
| Phase margin, auto-zero loop | both ranges, worst | at least 45 deg | 76.1 deg (tt) | 74.6 deg (ss_cold) | |
| Supply current | tt, 1.8 V, 27 C, with the sink and the reference | at most 200 uA | 105 uA | 105 uA | |
| Input-referred noise, estimate | gain 4, tt | at most 400 uV rms (stretch 250) | 215 uV | 222 uV | 222 uV |
| Start-up | 10 us supply ramp, reference on time or 5 us late, worst | at most 5 us (project row) | 1.78 us (ss_hot) | 1.80 us (ss_hot) | |
| Gain error under mismatch | gain 4, ss_cold, 1.62 V, 30 samples, worst sample | at most 1 % (project row) | 0.098 % | 0.35 % | |
| Settled gain-4 output, model against the extracted core | 0, 0.4, 0.8 and 1.2 V above VCM, tt | at most 2 mV | | | 0.076 mV |
| INL at gain 1 | tt | at most 0.05 % of full scale (stretch) | | | 0.0002 % |
| Row yield | tt, 1.62 V, 1024 columns, gain error within 1 % and offset within 6 mV in both ranges | printed, no limit | | | 100 % |

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds two samples, each counted once from .noise in that phase's small-signal state: the charge stored on sum when S_az opens, referred to the column, and the noise at the ADC sample in transfer divided by the gain (doc/notes/noise-estimate.md).

The model's figures are at tt only, because the model bench runs there (at 1.8 V, and again at 1.62 V for the row yield and the offset). Its settling figure is the linear settling left at 1.0 us, which leaves out the slow part of the transistors' tail, and its offset sigma draws only the thresholds of S_az and of the OTA's matched pairs, so it is less than half of the transistors' (doc/notes/column-model.md).

The sequencer's rows come from its own benches in RUN_E.

| Parameter | Conditions | Limit | RUN_E |
|---|---|---|---|
| Failures of the self-checking bench | HOLD of 40, 200 and 700 counts | 0 | 0 |
| Unknown outputs after reset | reset test in Icarus, every output (range_q is not counted while range_in itself is unknown) | 0 | 0 |
| Violations after routing | router DRC, KLayout DRC, antennas, unrouted nets | 0 | 0 |
| Setup slack, worse corner | slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty, 5 % derate | at least 0 | 1.39 ns (slow) |
| Hold slack, worse corner | as above | at least 0 | 0.26 ns (fast) |
| Failures of the routed netlist | same bench, the kit's functional cell models | | 0 |

The fast Liberty of the kit is at 1.95 V, the nearest it has to the column's 1.98 V.

## Typical curves

![Settling of the 1 V step at gain 4](figures/settling.png)

Settling of the 1 V output step at gain 4 into the ADC's 2 pF, at the four corners (settle bench, RUN_E, extracted core). The error is read against the output 5 us after transfer starts, and the dashed lines mark 0.1 % at 1.0 us.

![Incremental gain across the output range at gain 4](figures/incremental_gain.png)

Incremental gain at gain 4 against the output level, at 1.62 V (range bench, RUN_E, extracted core). The shaded band is the 0.5 % tolerance of the output range, and the dashed line 1.2 V above VCM.

![Loop gain of each loop at tt](figures/loop_gain.png)

Loop gain of each loop into 2 pF at tt, measured with a Tian probe at the OTA's output (loop bench, RUN_E, extracted core). The legend gives each loop's phase margin.

![Noise spectrum at gain 4](figures/noise.png)

Noise density at the column at gain 4, tt, and its integral from 1 kHz (noise bench, RUN_E, extracted core). The transfer part is the ADC sample's noise divided by 4.

![Offset of the mismatch samples and of the model's columns](figures/offset_histogram.png)

Output offset at gain 4 and 1.62 V: left, the 30 mismatch samples of the transistor column at each corner (offset bench, RUN_E, extracted core); right, the 1024 columns of the model at tt and 1.62 V (RUN_M).

![Row yield](figures/row_yield.png)

Gain error against output offset of the model's 1024 columns at tt and 1.62 V, with the pass box of 1 % and 6 mV (RUN_M).

![Layout of cds_core](cds_core_layout.png)

The drawn core, 79.3 x 180.2 um. The unit array sits at the top with Cf at its centre, the four Cin units around it and dummy units at its edges, so the gain-4 ratio is exactly common-centroid and the gain-1 feedback group sits within a quarter of a unit pitch of the same centre. The OTA's input pair is a common-centroid quad with dummies.

## Application notes

**Start-up.** Nothing in the bias is self-biased, so the column needs no start-up circuit. The reference current may arrive after the supply: with a 10 us supply ramp and the reference 5 us late, every bias line is within 10 mV of its operating point and the auto-zeroed output within 10 mV of VCM after at most 1.80 us (start-up bench, RUN_E, extracted core, ss_hot). The start-up bench reads no frame, so we advise discarding the first frame after power-up.

**VCM sharing.** vcm_in comes from the array's VCM buffer, and each column sees it through its share of the line (10 kOhm in the benches) with 2 pF of decoupling inside the column. The sequencer clears Cf inside the OTA's loop before cf_reset ties its plate to VCM, so a lit frame kicks the shared line by at most 7.4 mV at the start of the next RESET (column bench, RUN_E, extracted core, ff_cold).

**Bright pixels.** Under continuous light far above full scale the pixel discharges during SAMPLE, before the reset level is taken, so the CDS difference shrinks and the column reads grey or dark. At ten times full scale the gain-4 output reads 0.003 V (ss_cold) to 0.46 V (ff_cold) above VCM, against 1.2 V for full scale (column bench's bright frame, RUN_E, extracted core; doc/notes/eclipse.md). An anti-eclipse clamp on the column is the usual cure and is not part of this IP.

**Range changes.** The range pin is latched at the start of RESET, so a change in the middle of a frame takes effect at the next one. A frame read with the range changed during HOLD would otherwise come out wrong by up to a volt.

**Bench conditions.** Every figure here was taken with real edges (1 ns), the pixel as three nfet_01v8_lvt devices with a kit diode for the photodiode, the 2 pF, 1 kOhm column line in three sections, the ADC's lvt track switch and 2 pF of MIM units as the load, and the bias lines' estimated wire loads.
