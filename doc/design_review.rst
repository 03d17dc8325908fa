Design review
=============

The plan of the column readout was reviewed before any circuit was drawn, by
working concrete cases through it by hand: headroom, range, stability and
start-up at the worst corner with real loads, the sequencer's edge order and
the run time of the longest bench. A second reading of the plan and the
specification added case R1. Each row gives the failing case, how bad it is,
what was changed (or why nothing was), and the bench or test that now covers
it. Later findings of our own go at the end, numbered D1 onwards.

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
     - model bench (not built yet, listed in signoff/pending); model_agreement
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
     - adc_track falls at N, fb at N+1, az, cf_reset and the pixel reset rise
       at N+2, each on a register.
     - sequencer bench (not built yet, listed); column bench
   * - 10
     - Range pin changed during HOLD. The range units' plates float and that
       frame reads off by -0.15 to +1.07 V.
     - minor
     - The sequencer latches the range at the start of RESET.
     - sequencer bench case with a mid-frame change (not built yet, listed)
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
