# Column model

The model in model/ gives one column's ADC sample from a few parameters, and
each parameter comes from a block simulation of the extracted core at the
corner of the run. The model bench (`python3 -m model.bench`) runs those decks,
builds the model, runs the transistor column at the same corner and levels,
and compares the two. It also draws the mismatch of a 1024-column row and
prints its yield.

## Equations

Charge on sum is kept from the moment S_az opens until the ADC samples. With a
column step dV, the settled output is

    out - VCM = (Cin / Cf) dV - q / Cf - (Ctot / Cf) * integral of dv / A0(v) from out_az to out

where Cin, Cf and Ctot are the effective capacitances of the range (Ctot holds
Cin, Cf and everything else on sum), q is the charge that the switches leave on
sum after auto-zero, and out_az = VCM - Vos is the output in auto-zero. A0
depends on the output level, so the last term is what bends the transfer
curve, and it is the only term that gives the model an INL. With a constant A0
it is the usual loss of 1 / (1 + A0 beta), beta = Cf / Ctot.

The OTA's non-inverting input is held on C_vh from S-5, and wiring couples a
share k of the output's move onto it (803 ppm at gain 4 in the extracted
core). The loop carries that to the output as a further (Ctot / Cf) k out, so
the settled output is found with that term added (see the note on the model
against the column with the VCM hold).

In TRANSFER the output moves from its held level to that value. It slews at SR
until it is within SR tau of the end, then settles as exp(-t / tau) with
tau = 1 / (2 pi beta GBW), and is read 1.0 us after transfer starts. The ADC's
track switch then adds its own step to the sample, a fixed part and a part
proportional to out - VCM. Each term is one function of model/terms.py.

## Where the parameters come from

| Parameter | Deck (benches/model/) | How |
|---|---|---|
| Cin, Cf, Ctot of each range | ratio.sp | sum held at VCM by a source, switches in their transfer state, AC of 100 kHz on col, on out and on sum in turn; the current in the source is the charge per volt |
| A0 against output, Vos | open_loop.sp | a servo sets the output every 50 mV from 0.15 to 1.45 V, gain-4 transfer load, A0 from an AC run at 1 Hz |
| GBW | open_loop.sp | unity-gain crossing of the same open loop at 0.8 V |
| SR, rising and falling | slew.sp | 0.25 V steps on sum with the loop open, 0.4 to 1.2 V |
| q of each range | frame.sp | dark frame of the core with the phases of the sequencer's counts as 1 ns edges through 1 kOhm |
| ADC sample step | frame.sp | sample minus out in a dark and a lit gain-4 frame (out 1.2 V above VCM) |
| noise | benches/noise.sp | stored auto-zero charge and transfer sample, as in the noise row |

Every figure here comes from the model bench in `signoff run signoff/cds.toml`
of 2026-12-20 at commit 4fc5568, on the extracted core.

The ratio deck sees every wire of the extraction on the plates. At tt it gives
Cin = 1021.1 fF and Cf = 256.0 fF at gain 4, so the ratio is 3.989 (0.27 %
low), which is most of the gain error of the transistor column. A0 is about
100 dB, so the finite-gain term is under 0.06 mV at full scale.

The open-loop deck is also the project's open-loop run of the OTA. Its
operating points need gmin stepping every time, about 1 s each, so each AC run
carries its DC levels in through products with a 0 V source of AC magnitude 1
and needs no operating point of its own.

## Agreement with the transistors

The transistor column is benches/model/column.sp, the gain bench's column with
the sequencer under co-simulation, in two runs of a dark warm-up frame and two
readings each. The model takes the column step from the transistor record, read
20 ns before az and adc_track fall, away from their kicks. Extracted core, bias
and sink from their netlists, in that run:

| Column step (mV) | tt, 1.8 V: transistors (mV) | model (mV) | tt, 1.62 V: transistors (mV) | model (mV) |
|---|---|---|---|---|
| 0 | 0.133 | 0.183 | 0.064 | 0.077 |
| 100 | 398.858 | 398.909 | 398.772 | 398.791 |
| 200 | 797.512 | 797.588 | 797.408 | 797.455 |
| 300 | 1196.13 | 1196.10 | 1196.06 | 1195.94 |
| worst difference (agree_mv) | | 0.076 | | 0.120 |

At 1.8 V the differences lie between -0.03 and +0.08 mV, and the dark level
alone differs by 0.05 mV. The frame deck drives the phases from sources rather than the
sequencer and has a lumped column, and the charge that S_az leaves moves by
some tens of microvolts at the output with the edges and the time step. At
1.62 V the top level differs most, where A0 falls to 89 dB.

The model is linear in its switches. A switch that stops conducting inside the
range is beyond it, and the planted fault feedback_switch_nmos_only shows that:
with S_fb as its nmos half alone the transistor column reads 1.60 V at the top
gain-4 level, 404 mV above the model, and model_agreement fails.

## Row yield

Each of the 1024 columns draws its own mismatch from one fixed seed:

- every capacitor unit, sigma 0.47 %.um / sqrt(W L), so 0.043 % for a unit,
- the thresholds of S_az's nmos half and its dummy (A_VT 3.4 mV.um), which move
  the charge left on sum by half the switch's channel charge and the dummy's
  whole channel charge (Cox 8.3 fF/um2 from the kit's oxide of 4.148 nm),
- the OTA's matched pairs (input pair, top sources, folding mirror), each
  counted at its whole threshold difference, which only reaches the output
  over A0 beta.

A column passes with a gain error within 1 % and an output offset within 6 mV
in both ranges. The model bench at tt and 1.62 V gives:

| Figure | Gain 4 | Gain 1 |
|---|---|---|
| gain error, mean and sigma | -0.261 %, 0.047 % | -0.075 %, 0.030 % |
| output offset, mean and sigma | 0.080 mV, 0.041 mV | -0.006 mV, 0.010 mV |
| yield of the row | 100 % | |

The model's offset sigma is less than half the offset bench's 0.09 to 0.11 mV
(30 mismatch samples at 1.62 V, offset bench of the same run). The model draws only the thresholds named
above and leaves the ADC switch out, and we have not traced the rest of the
difference. Both are far inside 6 mV. The bench writes model_columns.csv, inl_g1.csv and agreement.csv
into its run folder for the datasheet.
