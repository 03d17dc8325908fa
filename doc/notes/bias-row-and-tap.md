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
| bias_row | lp | low-power speed, halves every group current |
| bias_row | group0 to group15 | sink 5 uA each from a tap |
| bias_tap | group | sources the group current into its bias_row output |
| bias_tap | lp | the row's lp line, for the mode-change pulse |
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

## Low-power speed

With lp set, bias_row opens a series switch in the drain of the second unit
of every group output, so each group carries 2.5 uA. Every branch of the tap
is a copy of the group current, so every line it makes follows at half
current, and so does every current in the columns. The gates of the output
units stay on iref in both modes, which keeps the full-speed ratio untouched.

An edge of lp at the tap starts a pulse of 0.7 to 1.3 us that shorts the vbn,
vbp, vcasp and vcasn filters through the start-up bypass switches. The
sequencer latches lp at the start of RESET, so the pulse ends before the reset
sample 1.5 us later and the first frame in the new mode reads settled lines
(doc/notes/lp-mode-change.md).

| Current (tt) | lp clear | lp set | ratio |
|---|---|---|---|
| OTA tail | 22.18 uA | 11.16 uA | 0.503 |
| class-AB output, quiescent | 34.64 uA | 19.39 uA | 0.560 |
| column sink | 5.002 uA | 2.508 uA | 0.501 |
| tap, group current included | 42.49 uA | 21.30 uA | 0.501 |
| column with its shares of the tap and bias_row | 82.01 uA | 43.17 uA | 0.526 |

Operating points of benches/bias_lp.sp (schematic), with the column in RESET
at gain 4. The class-AB output does not halve exactly, because its loop runs
in moderate inversion.

Over the corners the currents keep their ratios, lp set against clear:

| Corner | tail | class-AB output | sink | tap | column share, lp clear to set (uA) |
|---|---|---|---|---|---|
| tt | 0.503 | 0.560 | 0.501 | 0.501 | 82.0 to 43.2 |
| ss_hot | 0.504 | 0.552 | 0.502 | 0.502 | 78.8 to 41.1 |
| ss_cold | 0.504 | 0.536 | 0.501 | 0.501 | 72.0 to 37.0 |
| ff_cold | 0.503 | 0.572 | 0.502 | 0.501 | 86.5 to 46.1 |

The pulse and what it leaves on vbn, the slowest line, after each change. The
drift runs from the reset sample to the end of an lp frame (1.5 us to 5.5 us
after the change):

| Corner | pulse after set | pulse after clear | vbn left after set | vbn drift in the next frame | vbn left after clear | vbn drift |
|---|---|---|---|---|---|---|
| tt | 0.91 us | 0.97 us | +1.07 mV | -0.63 mV | -0.15 mV | +0.11 mV |
| ss_hot | 1.13 us | 1.29 us | +1.21 mV | -0.73 mV | -0.12 mV | +0.09 mV |
| ss_cold | 1.17 us | 1.13 us | +0.42 mV | -0.25 mV | -0.08 mV | +0.06 mV |
| ff_cold | 0.71 us | 0.73 us | +1.14 mV | -0.65 mV | -0.20 mV | +0.14 mV |

The column share at ff_cold is 46.1 uA with lp set and 86.5 uA without, both
above their rows' limits, which are judged at typical. Figures from
benches/bias_lp.sp (schematic).

## Levels against the per-column bias block

benches/bias_tap_check.sp ran the row and one tap beside the per-column
block, both from 10 uA (schematic). The differences are in mV, tap minus
block. The block has since left the project, and the deck now compares the
tap with the benches' bias part only.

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
