Design review
=============

The plan of the column readout was reviewed before any circuit was drawn.
The reviewers read the specification and the plan only, and worked concrete
cases through it step by step: headroom, range, stability and start-up at the
worst corner with real loads, the sequencer's edge order and the run time of
the longest bench. A second reading of the plan and the specification added
case R1. Once the first cut had landed, its netlists, the waveforms of a whole
sign-off run, operating points at the four corners and a breakdown of the
noise by device were read in the same way, which gave cases 12 to 22. Case
23 came from the first sign-off run on the extracted core, and cases 24 and
25 from the runs at crossed corners. Cases 26 to 36 came from a third
reading, after the specification was built: the built column, its layout,
the waveforms of a clean run, short runs of four columns with slow phase
edges, a supply step and a VCM step, small changes planted in the
measurement code and the model, and one reviewer of the plan for the row,
the modes and bright pixels. Case 35 belongs to the bright-pixel clamp,
which is not built yet, and has no row here. Each
row gives the failing case, how bad it is, what was changed (or why nothing
was), and the bench or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Lit frame at ss_cold and 1.62 V with the pixel's reset gate at vdd. Body
       effect leaves the photodiode near 0.7 V after a 1 us soft reset, so the
       lit column level falls below the sink's compliance.
     - blocker
     - Reset gate driven to vrst = 1.98 V (a corner parameter), a wide follower
       in weak inversion and a sink with at most 0.15 V compliance.
     - column bench prints the reset and lit levels and the sink margin at
       every corner; read_corners
   * - 2
     - Small-signal decks in the transfer state. sum has no DC path, so the
       operating point puts the OTA on a rail and margins and noise are
       computed around a saturated stage.
     - major
     - A noiseless 1 GOhm from out to sum in those decks only, and the deck
       quits unless out is within 10 mV of VCM at the operating point.
     - loop and noise benches; phase_margin_g1, phase_margin_az, noise_g4
   * - 3
     - Settling read with the sequencer's own TRANSFER. in_track falls 10 ns
       after the read, so most of the error is frozen into the value taken
       as final.
     - major
     - The settle bench runs the same RTL with TRANSFER held for 5.1 us and
       compares the output 1.0 us after transfer starts with the output at 5 us.
     - settle bench; settle_g4
   * - 4
     - Auto-zero loop at gain 1 (beta 1, 2.15 pF behind S_az), and the
       follower reading of the gain-1 phase margin. An output stage tuned for
       the gain-1 range loop keeps only about 46 degrees there.
     - major
     - pm_g1_deg is the worse of the gain-1 loop and the follower into 2 pF,
       gm2 is planned at 320 uS and S_az stays under 1.5 kOhm.
     - loop bench at every corner; phase_margin_g1, phase_margin_az
   * - 5
     - Gain 4 at ss_cold and 1.62 V with the output near 0.9 V. Both halves of
       a standard-Vt S_fb are off, and the resulting pole in the feedback path
       stretches settling to about 3 us. The ADC switch fails the same way.
     - blocker
     - S_fb and the ADC's track switch are lvt TGs, sized for 20 kOhm and
       10 kOhm at their worst point.
     - gain bench's middle gain-4 step (0.9 V); loop bench's gain-4 loop at
       mid-scale; gain_error_g4, settle_g4
   * - 6
     - Model against transistors at a 1.2 V output. Plate wiring moves the
       capacitor ratio by up to 0.3 %, and a fixed injection term misses the
       signal-dependent part.
     - major
     - The model is to take the effective ratio from a block simulation and
       split injection into fixed and proportional parts.
     - model bench; model_agreement (0.076 mV at tt, extracted core)
   * - 7
     - Continuous light at 3 to 4 times full scale discharges the pixel
       during SAMPLE, so the reset sample drops and the frame reads dark.
     - major
     - SAMPLE shortened to 0.5 us. The column bench reads a bright frame at 10
       times full scale. An anti-eclipse clamp waits for the specification.
     - column bench's bright_out_v; design note on the eclipse threshold
   * - 8
     - An early signal-path figure tied S_az to the ADC side of S_fb and S_cfr
       to the OTA output. Netlisted as drawn, the OTA output drives its own
       non-inverting input and latches.
     - major
     - Figure redrawn: S_az from sum to out, the Cf plate to out through S_fb
       and to vcm through S_cfr.
     - column bench at typical; read_typical
   * - 9
     - End of TRANSFER. The order of adc_track, fb and the next RESET was
       undefined, so the ADC sampling before S_az closes rested on driver skew.
     - minor
     - adc_track falls at N, and az and the pixel reset rise at N+1, each on a
       register. Case 14 later moved fb and cf_reset.
     - column bench; the sequencer's own bench checks the order at N and
       N+1; logic_bench
   * - 10
     - Range pin changed during HOLD. The range units' plates float and that
       frame reads off by -0.15 to +1.07 V.
     - minor
     - The sequencer latches the range at the start of RESET.
     - a range change in the middle of HOLD in the sequencer's own bench;
       logic_bench
   * - 11
     - Input pair at ss_cold. The pfet_01v8 Vsg is near 1.15 V, which leaves
       about 0.1 V for the tail.
     - minor
     - Checked on the ss_cold gm/ID tables. pfet_01v8_lvt is allowed because
       auto-zero removes its offset.
     - offset and range rows at ss_cold
   * - R1
     - Output range counted below the dark level. The output starts at VCM and
       only rises with light, yet a span measured from about 0 V to VDD can
       pass 1.2 V while the top 60 mV of the signal is compressed.
     - major
     - span_v is measured from VCM upward, as the continuous output range over
       which the incremental gain stays within 0.5 % of 4. The 1.2 V limit
       stands.
     - range bench; tests/test_figures.py (span counted only above the dark
       level); output_range
   * - 12
     - Noise estimate at tt. The deck added the sum, column and VCM integrals
       of auto-zero as if they were independent (432 uV), while the charge
       really stored on sum gives 310 uV, and the v(sum) integral still grew
       above 1 GHz.
     - major
     - The auto-zero term is the charge stored on sum, read through a
       noiseless probe of sum, input_plate and cfb and divided by Cin, with
       Cp taken from the circuit. Every integral runs until it converges and
       each source is counted once.
     - noise bench; noise_g4
   * - 13
     - Noise of the first cut at tt (340 uV on the stored charge). The folding
       mirror, its cascode and the top sources carry as much gm as the input
       pair, so the excess factor is near 3 over a 30 MHz noise bandwidth.
       More Miller capacitance alone costs settling at ss_hot.
     - major
     - Mirror and top sources at low gm/ID, every bias line that gates them
       decoupled, more Miller capacitance with more input-pair gm.
     - noise bench; noise_g4, noise_g4_stretch; settle_g4 and the loop rows at
       every corner
   * - 14
     - End of TRANSFER on a lit gain-4 frame. S_cfr closed onto a Cf that
       still held the output level, so each column put up to 0.37 pC on the
       shared VCM line (+129 to +222 mV on the bench's 2 pF).
     - major
     - az and the pixel reset rise on the count after adc_track falls, with fb
       still on, so the OTA clears Cf. fb falls 250 ns into RESET and cf_reset
       rises one count later.
     - column bench's vcm_kick_mv and cf_residue_mv at every corner; the
       sequencer's own bench checks the order (logic_bench)
   * - 15
     - Clearing Cf in one count at ss_cold. S_az's nmos half cuts off near
       0.8 V and the OTA slews 0.08 to 0.13 V a count, so charge is left when
       fb opens.
     - minor
     - fb stays on for 250 ns of RESET.
     - column bench's cf_residue_mv at ss_cold and ss_hot
   * - 16
     - Loop and noise benches on a drawn core. The loop was broken, and sum,
       input_plate and cfb were reached, inside a second copy of the core in
       the benches, which an extraction would not follow.
     - major
     - The OTA output is a pin of cds_core of its own (ota_out), joined to out
       in cds_column. sum, input_plate and cfb are nets of cds_core, labelled
       in the layout, and the decks reach them by name and stop if one is
       missing.
     - loop and noise benches on the extracted core
   * - 17
     - Unit array. Cin's centroid, Cf alone and Cf with the three range units
       cannot all share one centre with eight units unless dummies sit inside
       the array.
     - major
     - The gain-4 ratio is exactly common-centroid, and the gain-1 group sits
       within a quarter of a unit pitch of the same centre.
     - layout picture; gain_error_g1 and gain_error_g4 on the extracted core
   * - 18
     - Matched devices written with m alone. The kit divides its mismatch by
       mult, and copies made with m share one draw, so each draw came out
       too large by the square root of m.
     - minor
     - Matched devices are separate instances.
     - offset_sigma
   * - 19
     - Dark offset at gain 4 of 1.5 to 2.3 mV, against the 0.6 mV that the
       S_az dummy was sized for with an ideal amplifier.
     - minor
     - Dummy widened to 0.57 um against the real OTA. The nominal run of the
       offset bench prints the systematic offset, and the README gives the
       mean of the mismatch run.
     - offset bench; the note on the dummy width
   * - 20
     - Start-up. The bias start-up run that a note named was not kept.
     - minor
     - Start-up bench with a 10 us supply ramp, the reference on time and
       5 us late, at every corner.
     - start_up
   * - 21
     - Bright frame at ten times full scale reads 17 mV at ss_cold and 0.14
       to 0.30 V elsewhere, near black.
     - major for a product, no row
     - Anti-eclipse clamp once the specification asks for it.
     - column bench's bright_out_v; the note on bright light
   * - 22
     - vbp, vabp and vabn ran the column's height with no wire load, and vbp
       had no decoupling.
     - minor
     - Wire loads as for vbn and vbc, and decoupling where the noise design
       needs it.
     - noise and loop benches
   * - 23
     - Output range on the first extraction of the drawn core, ff_cold at
       1.62 V. Wiring from out to sum (0.83 fF) added to Cf, the incremental
       gain sat at 3.980 across the range, and the span within 0.5 % of 4
       was 0.71 V.
     - major
     - out leaves S_az and S_fb downwards to a track of its own, so no sum
       run crosses it (0.32 fF).
     - output_range and gain_error_g4 on the extracted core
   * - 24
     - Output range at 1.62 V and 85 C with fast pfets (fs, ff, sf): 1.00 V
       at fs_hot on the extracted core. The lvt pmos of the gain-1 range
       switch leaked from out into vcm, the S_az pmos at L 0.15 leaked from
       out into sum, and the OTA's pmos cascode was in triode under an lvt
       output pmos with 0.25 V of Vsg, so its gain fell to 63 to 70 dB.
     - major
     - Standard-Vt pmos in the range switch, S_az pmos at L 0.5, output pmos
       at L 1, wider cascodes and folding mirror, and cascode bias retuned.
     - make crossed (outside CI); the note on the output range at hot skewed
       corners
   * - 25
     - The bench pixel's swing followed the corner with one photocurrent:
       0.36 to 0.38 V at sf (the lit gain-4 frame clipped) and 0.25 V at
       ss_hot and ss_cold (full scale was never read there).
     - major for the bench
     - The column bench lights frame 0, scales the photocurrent to a 0.3 V
       swing at its corner and resumes the run.
     - read_typical and read_corners; the note on the bench pixel's swing
   * - 26
     - A 1024-column sensor with alternate columns read at the top and the
       bottom. cds_core is 79.3 um wide, so 512 columns span 40.6 mm, and
       every column carries a bias generator with its own reference pin,
       25 uA and 3.3 pF of MIM.
     - blocker for a product
     - One bias_row per side of the row and one bias_tap per 32 columns in
       place of the column's own bias. The 20 um cell is drawn after the
       modes.
     - row bench (bias_spread, idd_column); every single-column bench on
       bias_row, one tap and one column
   * - 27
     - tt, extracted core, four columns. A 1 mV step of VCM during HOLD moved
       the gain-4 output by 5.1 mV, because VCM between the two samples
       reaches the output times 1 / beta. The column bench read out against
       the column's own vcm node, which hid 4.3 of the 5.1 mV.
     - major
     - The OTA's non-inverting input is held on C_vh from S-5, and every
       bench reads out against the bench's VCM source.
     - row bench (crosstalk, row_noise); column bench
   * - 28
     - ss_cold, gain 4. A pixel at 4 times full scale read 0.81 V above VCM
       against 1.20 V for full scale, and 3 mV at 10 times. The datasheet said
       only "far above full scale".
     - major for a product
     - The datasheet states the onset. The column bench reads bright frames
       at 4, 10 and 100 times full scale and prints them with no limit until
       the clamp exists.
     - column bench's bright4_out_v, bright_out_v and bright100_out_v
   * - 29
     - tt, extracted core. Phase edges of 25 ns at the column's pins moved the
       dark level by -2.65 mV, because S_az's nmos took az and its dummy
       az_bar from a local inverter.
     - major
     - Every phase is buffered in cds_core, az and az_bar from one chain of
       matched delay, each first stage current-limited.
     - edge_offset bench (project row, every corner)
   * - 30
     - 26 of 35 small changes planted in model/ and readout/ passed every
       test: all Cin units or all columns given one draw, range units applied
       at the wrong gain, a run killed by a signal or stopped on a singular
       matrix taken as passed, the start-up figure from one case, unrouted
       nets left out, the lit frame read at the wrong instant, the model
       compared at the nominal step.
     - major
     - A test with a known answer for each of these, worst-of selections in
       both orders and garbled inputs.
     - tests/test_model.py, test_frames.py, test_startup.py, test_flow.py
   * - 31
     - The row yield printed 100 % whether or not the draws were right,
       because the gain error sat 16 sigma from its limit at 0.47 %.um. The
       kit's libs.ref MIM subcircuit gives 2.8 %.um, where one column in about
       240 misses 1 % at a -0.26 % mean. The model left out S_az's pmos half.
     - major
     - The model prints the share of passing columns, the chance that a whole
       row passes and the mean and sigma of each figure under both MIM
       figures, and draws S_az's pmos half.
     - model bench
   * - 32
     - Plan: S_cfr tied to the held node. Its pmos leaks 90 pA from out at
       1.44 V and 85 C (fs) into C_vh, and its charge at S+2 moves the held
       value after the offset is stored.
     - major
     - Only the OTA's input is held. S_cfr and the range units' ties stay on
       the vcm line.
     - range bench at the hot corners; offset bench
   * - 33
     - Plan: C_vh returned to the local vss. 512 phase buffers switching
       within the line's delay spread lift the middle column's vss by about
       7 mV as S_vh opens.
     - major
     - C_vh returns to vcm_quiet, a line beside vcm that carries no current.
       The buffers' first stages limit their current, and the row bench puts
       each group's crossover current on the rails at its edge.
     - row bench (crosstalk); edge_offset bench
   * - 34
     - Plan: with S_vh open in the transfer and auto-zero states, the held
       node has no DC path in the loop and noise decks, and the decks stop on
       their 10 mV check.
     - major
     - A noiseless 1 GOhm from the held node to vcm in every small-signal
       deck, with the 10 mV check kept.
     - loop and noise benches; the model's open-loop, slew and ratio decks
   * - 36
     - Plan: the row yield under the 2.8 %.um figure left at about 1 % of
       rows, because the gain-4 mean of -0.26 % sits 2.6 sigma from -1 %.
     - major
     - The model counts the share of the output that wiring puts on the
       held VCM input (803 ppm at gain 4, +0.42 % of gain), which the
       capacitor ratio alone missed, and prints the mean gain error of each
       range. Cf drawn one 5 nm grid step a side larger than a unit
       (11.035 um, doc/notes/gain-centre-cf-trim.md) moved the gain-4 mean
       from +0.118 % to +0.030 % at tt (clean-clone .ci/run of commit
       fda7908). With the gain-2 range group drawn the held share rose to
       973 ppm, and Cf is drawn one step larger again (11.04 um): the
       gain-4 mean is -0.019 % at tt. At 1.62 V under the 2.8 %.um figure
       the gain-4 mean is -0.045 % with a sigma of 0.27 %, and the chance
       that a whole row passes in every range is 72.6 % at either speed
       (model bench in the clean-clone .ci/run of commit deb1567,
       2026-12-21).
     - model bench (gain_centre_g4, project row)
