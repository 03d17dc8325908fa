# Row bias and group taps

A side of the row has one bias_row and one bias_tap per group of 32 columns.
bias_row takes the 10 uA reference and sinks 5 uA from each of the 16 taps,
each over its own line. A tap turns its group current back into every column
bias line (vbn, vbc, vbp, vcasp, vcasn, vabp, vabn), made and decoupled against
its own local rails, so the supply drop along the row does not move the
columns' currents. Nothing in either block is self-biased.

## Ports

| Block | Pin | Function |
|---|---|---|
| bias_row | iref | 10 uA reference, flowing in from a source at vdd |
| bias_row | group0 to group15 | sink 5 uA each from a tap |
| bias_tap | group | sources the group current into its bias_row output |
| bias_tap | vbn, vbc | column sink gate and cascode gate |
| bias_tap | vbp, vcasp, vcasn, vabp, vabn | OTA tail and top sources, cascodes and class-AB lines |
| both | vdd, vss | local rails |

## bias_row

The reference is four self-cascoded nfet_01v8 units (W 4 um, L 8 um under
W 8 um, L 2 um), and each group output is two more of them. The upper device
has eight times the lower one's W/L, so the lower one sits near 0.1 V and the
output holds its current down to about 0.3 V. From 0.3 to 1.6 V on the group
pin the output moves 2.4 % (4.95 to 5.06 uA at tt), so 20 mV of supply drop at
a tap moves its group current by 0.04 %. The group pin sits at 0.39 V at
ss_cold and 0.77 V at ff_cold (DC sweeps of bias_row with one tap, schematic, a
design run not kept).

A pfet_01v8_lvt from iref to vdd, with gate, drain and n-well on vdd, gives
the reference a path when it is present before the supply
(doc/notes/bias-reference-before-supply.md).

## bias_tap

The group current enters a pair of pfet diodes, and pfet copies of it
(2.5 uA each) feed the nfet-made lines: two sink cells for vbn (10 uA), a diode
for vbc, the vcasn stack, the vabn stack and a half sink cell, sink_gate, that
the branch sinks copy. Those sinks pull 10 uA through four tail units for vbp,
5 uA through two pmos cascode stacks for vcasp and 2.5 uA through the vabp
stack. Every line device is the same unit as in the per-column bias block,
so the levels match it.

| Line | Made by | Filter | Decoupling | Load of 32 columns | Corner | Noise |
|---|---|---|---|---|---|---|
| vbn | two cascoded sink cells, 10 uA | 100 kOhm res_high_po | 20 pF to vss | 8.7 pF | 52 kHz | 14 uV |
| vbc | lvt diode, 2.5 uA | 21 kOhm | 1 pF to vss | 1.4 pF | 1.4 MHz | 63 uV |
| vbp | four tail units, 10 uA | 51 kOhm | 2 pF to vdd | 11.4 pF | 205 kHz | 37 uV |
| vcasp | two cascode stacks, 5 uA | 51 kOhm | 1 pF to vdd | 1.4 pF | 673 kHz | 98 uV |
| vcasn | cascode stack, 2.5 uA | 51 kOhm | 1 pF to vss | 0.45 pF | 531 kHz | 131 uV |
| vabp | class-AB stack, 2.5 uA | none | 0.2 pF to vdd | 0.94 pF | 2.4 MHz | 192 uV |
| vabn | class-AB stack, 2.5 uA | none | 0.2 pF to vss | 0.83 pF | 3.1 MHz | 138 uV |

The loads are one cds_column at 100 kHz in the RESET state times 32
(benches/bias_loads.sp, 264 to 373 fF on vbp and vbn over the four corners,
schematic). Corners and noise (1 kHz to 100 MHz) come from
benches/bias_noise.sp at tt on the schematic, with the other 31 columns as
capacitors and one column sink on the lines. The per-column bias block gave
28 MHz and 62 uV on vbn, 815 kHz and 61 uV on vbp and 1.1 to 1.4 MHz on the
cascode lines in the same bench (a design run, not kept), so every line is at
least as well filtered as before.

vbn matters most, because the sink's current moves the column one for one
through the pixel follower and every column of the group sees the same line.
Below the filter corner the resistor's own noise remains, kT/C of the line, so
the 20 pF is what sets the figure. Through a column sink and a 7 kOhm follower
stand-in the bias parts give 9.6 uV at the column at tt: 7.6 uV from the vbn
resistor and the rest mostly flicker noise of the group diodes and the row's
outputs (a design run with the same loads, not kept).

A timer shortens start-up. It is a small copy of the group current charging
0.34 pF, so it only runs once the reference arrives. Below its first threshold
one group diode is switched out and every branch runs at twice its current,
and below its second threshold the filter resistors are shorted, vbn's by an
nfet and those of vbp, vcasp and vcasn by transmission gates. Once it has passed both, no current flows
in it (doc/notes/bias-line-start-up.md). Note that the columns follow their
lines during the boost, so we expect a side to draw about twice its current
for those 1.3 us. No bench ramps a whole row from zero, so this has not been
run.

## Currents

| Item | tt | Over the four corners |
|---|---|---|
| group current | 4.99 uA | 4.96 to 5.00 uA |
| tap, group current included | 42.5 uA | 42.0 to 42.7 uA |
| side, 10 uA reference and 16 taps | 690 uA | 681 to 693 uA |
| share of a column | 1.35 uA | 1.33 to 1.35 uA |

Figures from benches/bias_tap_check.sp (schematic).

## Levels against the per-column bias block

benches/bias_tap_check.sp runs the row and one tap beside the per-column
block, both from 10 uA (schematic). The differences are in mV, tap minus
block.

| Line | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vbn | 0.0 | -0.3 | -0.6 | +0.3 |
| vbc | -0.3 | +2.3 | +2.1 | -2.9 |
| vbp | -0.1 | -3.4 | -2.5 | +3.1 |
| vcasp | -1.0 | -1.4 | -0.5 | -0.8 |
| vcasn | +0.1 | +11.4 | +9.5 | -9.5 |
| vabp | -1.1 | -1.4 | -0.5 | -0.9 |
| vabn | +0.8 | +6.9 | +6.6 | -4.9 |

The larger differences at the skewed corners are the old block's: its vbp
sink had no cascode, so its 2.5 uA branches ran at 2.35 to 2.63 uA over the
corners, where the tap's run at 2.46 to 2.52 uA (operating points of the same
bench, read from the devices).
