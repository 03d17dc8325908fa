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
25 from the runs at crossed corners. Each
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
