Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and later by a second reading of the plan. The
table keeps each failing case, its fix and the test or run that covers it.
Results are from the sign-off run of this revision
(``signoff run signoff/lipreg.toml``, every analog block as its schematic,
corners tt, ss_cold and ff_hot) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 25 20 25

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - What the run showed
   * - 1. The Miller loop around the pass gate holds two integrating nodes.
       With a high-impedance gate the closed loop has a right-half-plane pair
       at 50 uA.
     - serious
     - Gate node loaded by a 1/25 replica diode of the pass device, so its
       resistance follows the load. Second stage is a current subtraction of
       low transconductance. Pass device short (L=0.15 um, W=80 um). Cm bottom
       plate on VOUT.
     - loop bench at 50 uA, 1 mA and 2 mA at every corner, no-load point
       printed; step bench with a 10 uA kick of 100 ns edges
     - Phase margin 40.4 to 114 degrees, worst at ff_hot and 50 uA, which is
       pending. No-load points 20 to 47 degrees. After the kick VOUT recovers
       with no second extreme above 20 uV (kick_decay 0) at every corner. A first draft with the
       gate at 32 kOhm and 0.6 pF rang at 50 uA (doc/failures.rst).
   * - 2. A return ratio taken at the divider tap can pass a loop that
       oscillates.
     - serious
     - Double injection between n2 and the pass gate. The margin is the worst
       over every unity crossing. Gain margin of at least 10 dB.
     - loop bench, scripts/loopgain.py with its tests; the planted Rm fault
     - Gain margin 11.9 dB or more. The planted fault with Rm three times too
       large is not built yet and stands in signoff/pending.
   * - 3. The feedforward current is set by the untrimmed offset of the Av*
       pair.
     - serious
     - Av* AC-coupled to the gmf gate, biased from a 1 uA diode through a
       triode NMOS pair. The gate is reset while CAL is high and for about
       9 us after.
     - iq with 10 samples; the trim bench's supply current
     - 20.9 to 23.3 uA at no load. Two earlier bias networks read up to
       320 uA and 34 uA (doc/failures.rst).
   * - 4. One clock cycle per decision is too short for n1, and a plain SAR
       leaves a residual of zero to one step.
     - serious
     - Miller branch opened at its n1 end, four cycles per bit, one extra trim
       unit on the diode side while CAL is high to centre the residual.
       Calibration pull-up equal to the gate sink at 1 mA, so the trip is at
       the operating point.
     - trim bench at tt printing the final code beside the code that the
       error before trim implies (16 less the error over the 2.78 mV step of
       trim_span at tt); cal_error at every corner
     - At tt the final code is the rounded implied code in 8 of 10 samples.
       Samples 2 and 10 read 16 for 16.58 and 15 for 15.87, within one step
       (the implied code takes the nominal step, not the sample's own). Error after calibration -2.4 to
       +1.3 mV at tt and -6.9 to +2.7 mV over the corners. At ff_hot the codes
       sit about half a step low, and sample 2 lost its MSB (14 for 16.1).
   * - 5. The error before trim cannot come from the same mismatch sample.
     - moderate
     - keep input. An enable with keep high closes the loop at the held code
       10000b. The trim register is reset by rst_n alone.
     - trim bench, both figures from one run and one sample
     - Error before trim -1.9 to +7.0 mV at 1 mA, printed for every sample.
       The reset test of the controller is not built yet.
   * - 6. The divider tap adds a pole to both paths.
     - moderate
     - Kit divider simulated as it is, legs of W=0.69 um at 1000 um2, pole
       near 2 MHz. A 2 pF MIM across the upper leg was tried and left out,
       because it lowered the margin at ff_hot from 41 to 34 degrees.
     - loop bench with the kit divider; benches/divider_check.sp
     - Ratio 0.500000 at tt, ss and ff, pole 1.6 to 2.8 MHz with 50 fF on FB
       (divider_check.sp).
   * - 7. A Cm fault does not move the model.
     - moderate
     - Model parameters come from block runs, Rm and Cm from an AC run of the
       compensation leaf, and the model fault is Rm three times too large.
     - model bench and its fault
     - Not built yet; in signoff/pending.
   * - 8. A kept trim code is wrong at another temperature.
     - moderate, for the power-down state
     - The power-down state must re-run the search at each wake or keep the
       trim step tracking gm1.
     - two trim runs with the same seed at 0 and 85 C
     - Not built yet; in signoff/pending as power_down.
   * - 9. A code found at 0 C drifts past the limit when the die warms to
       85 C with the supply enabled (second reading, a 12 mV offset sample).
     - moderate
     - The pair (W=100 um L=2 um) and mirror keep the offset small, so the
       trim corrects little and its temperature error stays small. Kept as
       the project rows trim_drift_warmed and trim_drift_cooled.
     - trim_drift bench, 10 samples at tt: search at one end of the range,
       error at the other, same netlist and sample
     - 2.4 mV at 85 C with the code found at 0 C, -2.1 mV at 0 C with the
       code found at 85 C. Error before trim spans -1.9 to +7.0 mV at the
       output (about 3.5 mV at the input) over 30 samples, so the 12 mV case
       lies beyond the samples run.
