Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and later by a second reading of the plan. The
first cut was then reviewed again (findings 10 to 19). The table keeps each
failing case, its fix and the test or run that covers it. Results are from
the sign-off run of this revision (``signoff run signoff/lipreg.toml``, the
error amplifier core extracted from its layout, the pass device, divider and
latch as schematics, corners tt, ss_cold and ff_hot) unless a row names
another run.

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
     - Phase margin 56.1 to 92.7 degrees, worst at ff_hot and 50 uA. After the
       kick VOUT recovers with no second extreme above 20 uV at every corner.
       A first draft with the gate at 32 kOhm and 0.6 pF rang at 50 uA, and
       the first cut missed 45 degrees at ff_hot (doc/failures.rst).
   * - 2. A return ratio taken at the divider tap can pass a loop that
       oscillates.
     - serious
     - Double injection between n2 and the pass gate. The margin is the worst
       over every unity crossing. Gain margin of at least 10 dB.
     - loop bench, scripts/loopgain.py with its tests; the planted fault
       fault_rm_ten_times, caught by phase_margin
     - Gain margin 14.5 dB or more. Rm three times too large (L=42) leaves
       51.8 degrees and 12.5 dB at ff_hot and 50 uA on the extracted core and
       fails no row of the specification, so the planted fault is Rm ten times
       too large (L=140, on the sheet and in the layout). It gives 38.0
       degrees and 9.4 dB at ff_hot and 43.2 degrees at tt, both at 50 uA
       (`signoff sim signoff/lipreg.toml loop` on a copy with its patch).
   * - 3. The feedforward current is set by the untrimmed offset of the Av*
       pair.
     - serious
     - Av* AC-coupled to the gmf gate, biased from a 1 uA diode through a
       triode NMOS pair. The gate is reset while CAL is high and for about
       9 us after.
     - iq with 10 samples; the trim bench's supply current
     - 25.9 to 28.5 uA at no load over 10 samples at tt. Two earlier bias
       networks read up to 320 uA and 34 uA (doc/failures.rst).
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
     - Error after calibration -3.0 to +2.3 mV over the three corners with 10
       samples each. See findings 12 and 13 for the code against the implied
       code. The controller's bench drives the real-number model with
       offsets 0.3 step to either side of every trial level, with n1's
       capacitance and gm1 from the extracted core at tt, and all 64
       searches end at the expected code (`signoff sim signoff/lipreg.toml
       logic`).
   * - 5. The error before trim cannot come from the same mismatch sample.
     - moderate
     - With the kept code's valid bit (finding 15), keep high no longer
       skips the first search, so the trim bench places kit multiplexers
       (sky130_fd_sc_hd__mux2_1) between the controller and the trim
       buffers and holds code 16 for its last enable, a wake with keep high
       after the two searches. The product has no test mode.
     - trim bench, both figures from one run and one sample; the bench
       stops with an error when the trim lines miss code 16 or the
       controller's code
     - Error before trim -4.3 to +5.1 mV at 1 mA, printed for every sample.
       With the multiplexers, samples 1 to 3 at tt repeated the figures of
       the keep-high bench (`signoff sim signoff/lipreg.toml trim --corner
       tt --samples 3`). The timer keeper of doc/failures.rst then
       renumbered the extracted core's devices, so the samples draw anew
       (-4.0 to +4.8 mV before trim, -1.4 to +0.5 mV after, same run). The
       reset test (benches/lipreg_ctrl_reset_tb.sv) finds no unknown output
       in 135 checks, in reset with every input unknown, then driven, then
       through a search and a wake (`signoff sim signoff/lipreg.toml logic`).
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
     - Model parameters come from block runs at the corner, Rm and Cm from an
       AC run of the compensation leaf, and the model fault is Rm ten times too
       large, since three times fails no row (finding 2).
     - model bench and row model_undershoot at every corner; the model bench
       on a copy with fault_rm_ten_times
     - Undershoot of the model against the transistors 9.7, 6.4 and 4.7 % at
       tt, ss_cold and ff_hot (`signoff sim signoff/lipreg.toml model`). With
       the fault the model's Rm reads 32.7 kOhm against 3.86 kOhm and Cm 9.58
       against 10.07 pF at tt, and gm1 and the trim step move with them.
   * - 8. A kept trim code is wrong at another temperature.
     - moderate, for the power-down state
     - A wake keeps the code and does not search again. The trim step rises
       13 % from 0 to 85 C (2.73 to 3.08 mV at VOUT, tt), so the error of a
       kept code grows with its distance from mid-scale, and the pair is
       sized so that codes stay near mid-scale (finding 9).
     - trim_drift bench: search at one end of the range and error at the
       other, 10 samples at tt (trim_drift_warmed, trim_drift_cooled), and
       the step at both ends for a code that cancels the specified trim
       reach of 15 mV at the input (trim_step_drift); wake bench at every corner, 50 uA and 2 mA: code
       kept through power-down and VOUT after the wake against VOUT after
       the search (wake_code, wake_shift)
     - A part at the trim's reach (about 11 codes from mid-scale) moves 3.84
       to 3.94 mV between 0 and 85 C over 3 samples at tt, against the
       4.2 mV that the error budget leaves. The last code each way (16 steps)
       would move 5.6 to 5.7 mV, so a part whose offset lies beyond the
       specified reach should not use keep across the temperature range.
       The samples end at codes 14 to 17, and their error at the other end
       of the range stays within 2.3 mV (`signoff sim signoff/lipreg.toml
       trim_drift --corner tt --samples 3`).
       Every wake kept code 16 and came back within 0.01 mV of the searched
       output.
   * - 9. A code found at 0 C drifts past the limit when the die warms to
       85 C with the supply enabled (second reading, a 12 mV offset sample).
     - moderate
     - The pair (W=100 um L=2 um) and mirror keep the offset small, so the
       trim corrects little and its temperature error stays small. Kept as
       the project rows trim_drift_warmed and trim_drift_cooled.
     - trim_drift bench, 10 samples at tt: search at one end of the range,
       error at the other, same netlist and sample
     - -1.3 to +2.3 mV at 85 C with the code found at 0 C, -1.8 to +0.4 mV
       at 0 C with the code found at 85 C. Error before trim spans -4.3 to
       +5.1 mV at the output over 30 samples, so the 12 mV case lies beyond
       the samples run. trim_step_drift covers a part at the trim's reach
       (finding 8).
   * - 10. During a search that follows a disable, the floating Rm-Cm node
       (RM) sits below VSS and the open Miller switch draws current from n1
       (ff_hot, code 14 where 15 is right).
     - serious
     - RM held at VREF by an NMOS while CAL is high. The same run also showed
       the search oscillating through the calibration pull-up, which kicked
       PB. The pull-up now has its own bias (doc/failures.rst).
     - trim bench: a 1 us disable at 50 uA and a second search in the same
       transient, RM printed; project row cal_error_reenable at every corner
       with 10 samples
     - RM 0.589 to 0.603 V during the second search. The second search ends
       at the code of the first in 27 of 30 samples, and one code away in
       three samples at ff_hot whose code lies near a trial level. Error after
       it -3.0 to +2.9 mV.
   * - 11. The phase margin at ff_hot and 50 uA rises and falls with VIN,
       because the short pass device's DIBL raises the replica ratio.
     - serious
     - Pass device of 48 units W=4 um L=0.2 um and a replica of two of the
       same units (ratio 24), stage-2 bias 15 uA, M9 and M10 at W=0.5 um with
       a ratio of 10, LVT Miller switch. Seven attempts are recorded in
       doc/failures.rst.
     - loop bench at every corner and load; loop at ff_hot_lowvin and
       ff_hot_highrc in the crossings run (doc/crossings.rst)
     - 56.1 degrees at ff_hot and 50 uA, 65.0 at ff_hot_lowvin and 60.9 at
       ff_hot_highrc, all on the extracted core. The stretch of 60 degrees is
       missed at ff_hot.
   * - 12. The calibration can leave the output further from 1.2 V than no
       trim.
     - serious
     - The causes found were the leak of finding 10, the search oscillating
       on PB and the pull-up of finding 13. The trim bench prints the final
       code and the code implied by the error before trim over the corner's
       own step (trim_span on the extracted core at the same supply).
     - trim bench at every corner with 10 samples
     - The final code lies -0.79 to +0.83 codes from the implied code in the
       30 samples. Error after calibration -3.0 to +2.3 mV, before trim -4.3
       to +5.1 mV. The largest, -3.0 mV at ss_cold (sample 8), is 1.13 steps
       of 2.66 mV, so the aim of one step is missed there by 0.35 mV, well
       inside the 10 mV limit.
   * - 13. The fixed calibration pull-up matches the gate sink at 1 mA only at
       tt.
     - moderate
     - The sink at 1 mA follows the pass device's VDS, which a copy of the
       bias cannot follow without a 1.2 V reference, so the term is budgeted.
       The pull-up is 12 units of 4 uA (48 uA), between the sinks of 44, 49
       and 52 uA at ff_hot, tt and ss_cold. The residual is under 0.6 mV at
       VOUT at each corner (operating-point scan, no mismatch).
     - trim bench, code against implied code at every corner
     - Without mismatch every corner ends at code 16 with implied codes of
       15.4 to 15.7. With mismatch see finding 12.
   * - 14. The loop rows see no mismatch, and the light-load margin spreads
       with it.
     - serious
     - Replica written as two instances of the pass device's unit. The
       feedforward amplifier's NMOS load M4 is a diode at DC through a
       triode NMOS and a 39 um MIM, so FO sits at M4's Vgs whatever the pair's
       offset (a 20 mV offset moves FO by 8 to 11 mV).
     - project row phase_margin_mismatch, 50 uA, 10 samples at ss_cold and
       ff_hot
     - 45.7 to 77.7 degrees on the extracted core, worst at ff_hot sample 2,
       0.7 degrees above the limit.
   * - 15. An aborted search leaves a partial code that keep reuses.
     - moderate, serious for the power-down state
     - A kept-code register loaded only when a search completes, with a
       valid bit that rst_n clears and that falls at every enable that will
       search. keep with the bit clear starts a search. en low powers down
       without a clock.
     - wake bench: a search, 60 us of power-down with the clock stopped,
       then a wake with keep high, at every corner, 50 uA and 2 mA; the
       controller's own bench and the reset test
     - Code 16 before, during and after power-down in all six runs. The wake
       closes the loop 11.3 us after en with no search, and VOUT is within
       1 % 14.9 to 16.3 us after en. bias_en and done fall 5 to 6 ns after
       en with the clock stopped. The controller's bench against the model
       aborts in the settle cycles and at each of the five bits, and every
       following enable with keep high searched again and ended at the new
       code (382 checks, no failure, `signoff sim signoff/lipreg.toml logic`).
       With the planted fault fault_bit_on_wrong_level the same bench
       counts 89 failures (patched copy, Icarus, model parameters of tt).
   * - 16. The no-load loop is close to ringing at slow transistors with low
       resistors.
     - moderate
     - The Miller switch's NMOS did not conduct at n1 of 0.76 V (55 kOhm in
       series with Rm). It is now an LVT NMOS of W=4 um. The README states the
       50 uA minimum load.
     - no-load point of the loop bench at every corner and crossing
     - No-load phase margin 30.2 degrees at ss_cold_lowrc (was 11.9) and 33.7
       to 47.0 degrees elsewhere, on the extracted core (doc/crossings.rst).
   * - 17. The tail's saturation at ss_cold is shown by no run.
     - moderate
     - None needed in the circuit. The pair's well stays on its common
       source. Tying it to VIN raised the first stage's gain at ff_hot but
       cost 15 dB of supply rejection (doc/failures.rst).
     - tail bench and project row tail_saturation at ss_cold: the tail's VSD
       against the saturation voltage that the kit model gives a copy of the
       tail's unit at the same bias
     - VSD 452 mV against 208 mV, 243 mV beyond saturation at ss_cold.
   * - 18. The output at 50 uA and ff_hot has 4.6 mV left to the 1 % limit
       before mismatch.
     - moderate
     - The residual after calibration is now within one step, and the
       load regulation at ff_hot is 8.5 mV between 50 uA and 2 mA.
     - project row regulation_mismatch, 50 uA and 2 mA at ff_hot with 10
       samples on the start-up bench
     - 1.1950 to 1.2067 V, 5.3 mV from the upper limit.
   * - 19. At 2 mA and ss_cold the pass device works in triode and the loop's
       gain collapses.
     - moderate
     - Pass device of W=192 um at L=0.2 um, saturated at 2 mA and ss_cold
       (VDS 0.416 V against a VDSAT of 0.247 V on the schematic).
     - psrr and start-up at 2 mA and ss_cold in the crossings run
     - Supply rejection at 2 mA and ss_cold 39.5 dB (was 26.1), VOUT 1.1984 V
       (was 1.1965), on the extracted core (doc/crossings.rst).
