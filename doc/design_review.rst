Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and later by a second reading of the plan. The
first cut was then reviewed again (findings 10 to 19), and the signed-off
regulator once more (findings 20 to 27), the loop at yield level (findings
28 to 31) and the plan for the power-good and retention modes (findings 32
to 39, of which 34, 35 and 39 belong to power good and stand here). The
table keeps each failing case, its fix and the test or run that covers it.
Results of rows 1 to 27 are from the sign-off run of the revision before the
pass device, divider and latch were drawn (``signoff run
signoff/lipreg.toml``, the error amplifier core extracted from its layout,
the pass device, divider and latch as schematics, corners tt, ss_cold and
ff_hot) unless a row names another run. Rows 28 on are from this revision's
``make test``, with the core, pass device, divider, latch and power-good
comparator extracted. The README's table gives every row from that run.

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
     - Phase margin 66.0 to 84.4 degrees, worst at ff_hot and 50 uA. After the
       kick VOUT recovers with no second extreme above 20 uV at every corner.
       A first draft with the gate at 32 kOhm and 0.6 pF rang at 50 uA, and
       the first cut missed 45 degrees at ff_hot (doc/failures.rst).
   * - 2. A return ratio taken at the divider tap can pass a loop that
       oscillates.
     - serious
     - Double injection between n2 and the pass gate. The margin is the worst
       over every unity crossing. Gain margin of at least 10 dB.
     - loop bench, scripts/loopgain.py with its tests; the planted fault
       fault_rm_ten_times, caught by phase_margin_3sigma
     - Gain margin 18.2 dB or more. With the second stage of finding 20, Rm
       ten times too large leaves 40.3 to 51.9 degrees over the 30 samples at
       ss_cold and ff_hot, 38.0 degrees at mean less three sigma at ss_cold,
       which the fault check catches (fault_rm_ten_times of the sign-off
       run). Before that stage, Rm three times too large (L=42) left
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
     - 22.9 to 25.1 uA at no load over 10 samples at tt, 26.2 uA at mean and
       three sigma of 30 samples. Two earlier bias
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
     - Error after calibration -1.2 to +2.2 mV over the three corners with 10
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
     - Kit divider simulated as it is, drawn and extracted, legs of W=1.41 um
       at 2370 um2. A 2 pF MIM across
       the upper leg was tried on the first divider (W=0.69 um) and left
       out, because it lowered the margin at ff_hot from 41 to 34 degrees.
     - loop bench with the extracted divider; benches/divider_check.sp;
       divider_ratio bench (signoff/lipreg_divider.toml)
     - Ratio 0.500000 and pole 1.71 to 1.80 MHz with 50 fF on FB
       (divider_check.sp on the schematic through sky130.lib.spice at tt,
       and at ss 0 C and ff 85 C). With the model files that signoff
       includes, the same 50 fF gives 2.39 to 4.10 MHz extracted
       (divider_ratio bench, ss_cold to ff_hot). The loop bench simulates
       the extracted divider, so its margins include the pole.
   * - 7. A Cm fault does not move the model.
     - moderate
     - Model parameters come from block runs at the corner, Rm and Cm from an
       AC run of the compensation leaf, and the model fault is Rm ten times too
       large, since three times fails no row (finding 2).
     - model bench and row model_undershoot at every corner; the model bench
       on a copy with fault_rm_ten_times
     - Undershoot of the model against the transistors 10.3, 7.1 and 7.4 % at
       tt, ss_cold and ff_hot (model bench of the sign-off run). With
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
       Over 30 samples in the sign-off run the part at the reach moves 3.80
       to 4.19 mV, and 4.21 mV at mean and three sigma, which is printed as an
       aim. Every wake kept its searched code, 8 or 9 codes from mid-scale
       (finding 22), and came back within 0.01 mV of the searched output.
   * - 9. A code found at 0 C drifts past the limit when the die warms to
       85 C with the supply enabled (second reading, a 12 mV offset sample).
     - moderate
     - The pair (W=100 um L=2 um) and mirror keep the offset small, so the
       trim corrects little and its temperature error stays small. Kept as
       the project rows trim_drift_warmed and trim_drift_cooled.
     - trim_drift bench, 10 samples at tt: search at one end of the range,
       error at the other, same netlist and sample
     - -2.2 to +1.9 mV at 85 C with the code found at 0 C, -2.3 to +1.8 mV
       at 0 C with the code found at 85 C, over 30 samples (within 3.5 mV at
       mean and three sigma). Error before trim spans -6.2 to +3.6 mV at the
       output over 30 samples, so the 12 mV case lies beyond
       the samples run. trim_step_drift covers a part at the trim's reach
       (finding 8).
   * - 10. During a search that follows a disable, the floating Rm-Cm node
       (RM) sits below VSS and the open Miller switch draws current from n1
       (ff_hot, code 14 where 15 is right).
     - serious
     - RM held by an NMOS while CAL is high, now at the core's own level
       (finding 21). The same run also showed
       the search oscillating through the calibration pull-up, which kicked
       PB. The pull-up now has its own bias (doc/failures.rst).
     - trim bench: a 1 us disable at 50 uA and a second search in the same
       transient, RM printed; project row cal_error_reenable at every corner
       with 10 samples
     - RM 0.611 to 0.720 V during the second search. The second search ends
       at the code of the first in all 30 samples (row cal_code_repeat,
       finding 26). Error after it -1.2 to +2.2 mV.
   * - 11. The phase margin at ff_hot and 50 uA rises and falls with VIN,
       because the short pass device's DIBL raises the replica ratio.
     - serious
     - Pass device of 48 units W=4 um L=0.2 um and a replica of two of the
       same units (ratio 24), LVT Miller switch, and the second stage of
       finding 20. Seven attempts are recorded in doc/failures.rst.
     - loop bench at every corner and load; loop at ff_hot_lowvin and
       ff_hot_highrc in the crossings run (doc/crossings.rst)
     - 66.0 degrees at ff_hot and 50 uA, 69.6 at ff_hot_lowvin and 64.4
       at ff_hot_highrc, all on the extracted core. The stretch of 60 degrees
       is met at every corner and load without mismatch.
   * - 12. The calibration can leave the output further from 1.2 V than no
       trim.
     - serious
     - The causes found were the leak of finding 10, the search oscillating
       on PB and the pull-up of finding 13. The trim bench prints the final
       code and the code implied by the error before trim over the corner's
       own step (trim_span on the extracted core at the same supply).
     - trim bench at every corner with 10 samples
     - The final code lies -0.39 to +0.72 codes from the implied code in the
       30 samples. Error after calibration -1.2 to +2.2 mV, before trim -6.2
       to +3.6 mV, with VREF through 200 kOhm. The largest, +2.2 mV at ff_hot
       (sample 4), is 0.71 steps of 3.08 mV.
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
     - project row phase_margin_mismatch, 50 uA, now 30 samples at ss_cold
       and ff_hot, and the rows of finding 20
     - 63.9 to 75.0 degrees on the extracted core, worst at ff_hot sample 27.
       Before the second stage of finding 20 it read 45.7 degrees.
   * - 15. An aborted search leaves a partial code that keep reuses.
     - moderate, serious for the power-down state
     - A kept-code register loaded only when a search completes, with a
       valid bit that rst_n clears and that falls at every enable that will
       search. keep with the bit clear starts a search. en low powers down
       without a clock.
     - wake bench: a search, 60 us of power-down with the clock stopped,
       then a wake with keep high, at every corner, 50 uA and 2 mA; the
       controller's own bench and the reset test
     - The searched code (24 or 25, finding 22) before, during and after
       power-down in all six runs. The wake closes the loop 11.3 us after en
       with no search, and VOUT is within 1 % 15.2 to 16.4 us after en. bias_en and done fall 5 to 6 ns after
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
     - No-load phase margin 42.9 degrees at ff_hot and 45.4 to 49.6 degrees
       at the other corners and crossings, on the extracted core
       (doc/crossings.rst). With the first LVT switch it was 30.2 degrees at
       ss_cold_lowrc (11.9 before).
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
       load regulation at ff_hot is 3.7 mV between 50 uA and 2 mA.
     - project row regulation_mismatch, 50 uA and 2 mA at ff_hot with 10
       samples on the start-up bench
     - 1.1971 to 1.2043 V, 7.7 mV from the upper limit.
   * - 19. At 2 mA and ss_cold the pass device works in triode and the loop's
       gain collapses.
     - moderate
     - Pass device of W=192 um at L=0.2 um, saturated at 2 mA and ss_cold
       (VDS 0.416 V against a VDSAT of 0.247 V on the schematic).
     - psrr and start-up at 2 mA and ss_cold in the crossings run
     - Supply rejection at 2 mA and ss_cold 47.6 dB (26.1 before the fix),
       VOUT 1.1984 V (1.1965 before), on the extracted core
       (doc/crossings.rst).
   * - 20. The light-load margin does not survive mismatch: one of 10 samples
       on another draw at ff_hot and 50 uA read 36.5 degrees and 9.5 dB, and
       30 samples spread from 40.1 to 65.7 degrees.
     - serious
     - Node C of the second stage is held by RC, 218 kOhm of res_high_po to
       VSS, so at light load its resistance follows RC and not M9, which
       carries 0.1 uA. The gate-sink mirror is 1:24 from a 12 uA bias, with
       one res_high_po unit under M9 and 24 in parallel under M10. A fit over
       30 samples had put 4 of 7.5 degrees of sigma on M9's threshold
       (doc/failures.rst).
     - project rows phase_margin_mismatch (every sample), phase_margin_3sigma
       and gain_margin_3sigma (mean less three sigma), 30 samples at ss_cold
       and ff_hot at 50 uA, with the no-load point printed from the same runs
     - Every sample 63.9 degrees or more. Mean less three sigma 59.8 degrees
       at ss_cold and 60.8 at ff_hot, gain margin 15.7 and 16.0 dB. The aim
       of 60 degrees is missed by 0.2 degrees at ss_cold. No load 40.3 to
       51.9 degrees. Before the change, 30 samples on the seed-7 draw read 36.5
       to 71.9 degrees (`signoff sim signoff/lipreg.toml loop --corner ff_hot
       --at iload=50u --samples 30 --seed 7`), and 58.4 to 68.0 with RC of
       290 kOhm on the same draw.
   * - 21. While CAL is high RM is held at VREF, so VREF carries the Rm-Cm
       node's charge, and RM sags to 0.41 to 0.46 V with VREF through
       200 kOhm.
     - moderate
     - RM is held from LEVEL, an LVT diode in the comp leaf fed with 3 uA from
       PB through a switch that conducts only while CAL is high, so VREF drives
       gates only and the quiescent current is unchanged. The whole-circuit
       benches drive VREF through 200 kOhm.
     - trim bench at every corner with 10 samples, VREF through 200 kOhm;
       cal_error, cal_error_reenable and cal_code_repeat
     - RM 0.611 to 0.720 V during the search after the re-enable. Error after
       calibration -1.2 to +2.2 mV and after the re-enable the same to
       0.01 mV. With VREF through 1 kOhm the same 30 samples end on the same
       codes, and both errors move by 0.007 mV at most (`signoff sim
       signoff/lipreg.toml trim --at rref_ohm=1k`). With RM held at VREF it
       sagged to 0.41 to 0.59 V (doc/failures.rst).
   * - 22. Every wake run searched code 16, the reset code, so the wake rows
       could not see a lost code.
     - moderate
     - No port of the core moves the search, since both pair inputs sit on
       VREF while CAL is high. The wake bench draws about 0.44 uA from the
       first stage's mirror node ND through a kit resistor, which stands for
       an input offset of about 10 mV.
     - wake bench at every corner, 50 uA and 2 mA; rows wake_code,
       wake_shift and the new wake_code_distance
     - The search ends 8 or 9 codes from mid-scale (24 or 25). The code is
       kept through power-down and the wakes, and VOUT comes back within
       0.01 mV.
   * - 23. The closed-loop benches lacked the top's wire loads on n2 and
       FBDIV, and the README gave the kit buffers junction areas that their
       netlists do not have.
     - moderate
     - benches/closed_loop.spice and the model's core deck carry 10 fF on n2
       and on FBDIV, as the top does. The README and the datasheet say that
       the kit cells carry W and L only.
     - loop, step, psrr and noise benches
     - On the signed-off second stage the loads moved the margin at ff_hot
       and 50 uA from 56.05 to 55.56 degrees (`signoff sim
       signoff/lipreg.toml loop --corner ff_hot --at iload=50u --samples 0`).
       The sign-off run includes them.
   * - 24. The model's n1 capacitance was the 104 fF sum of the extracted
       wiring capacitors.
     - moderate
     - The model bench drives n1 of the extracted core with an AC current,
       holds fb, n2, VOUT and the Rm-Cm node, and takes the capacitance from
       the admittance between 10 kHz and 1 MHz (scripts/model_params.py, with
       tests). The wiring sum is printed beside it.
     - model bench at every corner
     - stage1_cap 403 to 410 fF against a wiring sum of 105 fF. Model
       undershoot 10.3, 7.1 and 7.4 % from the transistors' at tt, ss_cold and
       ff_hot.
   * - 25. A power-down entered while the feedforward reset timer runs left
       its node H without a keeper.
     - moderate
     - An NMOS driven from inverted BIAS_EN pulls H low in every power-down
       state. The leaf takes BIAS_EN as a new port.
     - wake bench: en falls 3 us after the done of a wake, while the timer
       runs, then 42 us of power-down and a last wake, at every corner
     - The power-down current after it is 1.8 nA at tt and 153 nA at ff_hot,
       and the following wake reaches 1 % in 15.2 to 16.4 us at its kept code.
       The old leaf held H at 1.37 V and drew 161 nA at tt in the same case
       (`signoff sim signoff/lipreg.toml wake --corner tt --samples 0` with
       the new case on the signed-off leaf).
   * - 26. Two searches of one part ended one code apart in 3 of 10 samples
       at ff_hot.
     - moderate
     - While CAL is high the second stage is the latch's preamplifier, with a
       gain of about 70 from n1 to n2. In the signed-off layout the pull-up's
       drain P, which follows n2, ran on the track next to n1 (7.7 fF of
       coupling), and the preamplifier oscillated whenever a trial landed near
       the trip point, so the latch sampled a phase that differed between the
       two searches. In this layout P's track lies three tracks from n1, with
       0.05 fF of coupling in the extraction, and the layout script says to
       keep it there. The hold level, VOUT, the half-step source, the settle
       time and the DAC's major carry did not move the decision. The trim
       bench prints both codes, and the row cal_code_repeat holds their
       change at zero.
     - trim bench at every corner with 10 samples
     - The same code in all 30 samples. Error after calibration -1.2 to
       +2.2 mV, within the aim of 2 mV except one sample at ff_hot. On the
       signed-off layout, removing the 7.7 fF alone from the extracted
       netlist stopped the oscillation (ff_hot, sample 6, probe run outside
       the repository).
   * - 27. The output current limits itself at about twice full load,
       unstated and untested.
     - moderate
     - The limit is the second stage's largest sink times the replica ratio.
       The source resistors of finding 20 halve its spread, and the 1:24
       mirror sets it at about 4 mA. The datasheet states it.
     - short bench: the closed loop at 1 mA, then the output shorted through
       1 Ohm, at every corner with 30 samples; rows short_circuit_current and
       short_circuit_current_3sigma (3 to 10 mA)
     - 3.52 to 4.19 mA at ss_cold, 3.97 to 5.14 at tt and 4.36 to 5.57 at
       ff_hot, and 3.49 to 5.92 mA at mean and three sigma.
   * - 28. A script types the trim DAC's and the divider's sheets, so a
       size edited on either is lost at its next run.
     - moderate
     - xschem/draw/ and its make rule are removed, and both sheets are
       edited as sheets with no label that says a script typed them. The
       divider's sheet was edited again for the recut of finding 34.
     - ``make`` from a clean clone, in CI, builds every netlist from the
       sheets alone
     - The clean clone's CI built every leaf's netlist from its sheet, and all six configurations ended SIGNOFF PASS.
   * - 29. A step from 50 uA to 2 mA in 1 us dips VOUT 50 to 56 mV, because
       n1 must move about 90 mV and only Cm and the first stage move it.
     - serious
     - A step detector on VOUT in the second stage, resting off: a replica
       LVT device sets VB, which follows VOUT with an 8 us hold, and two
       devices of its size trip 10 mV below and 8 mV above. The first pulls
       the gate down through a 1:12 mirror, the second takes up to 3 uA from
       node C. The core is redrawn and extracted.
     - step bench, rows fast_undershoot and fast_overshoot (at most 40 mV,
       aim 30) and pg_step_drops, with the margin, current-limit and
       quiescent rows
     - Dip 32.9 to 35.1 mV and overshoot 22.6 to 28.6 mV at the three corners, against 50 to 56 and 47 to 52 before; no fall of PG. Phase margin 66.1 degrees at worst and 58.5 at mean less three sigma, gain margin 13.7 dB at mean less three sigma, current limit 3.66 to 5.74 mA, quiescent current 27.4 to 30.1 uA at tt. The aim of 30 mV is missed by the dip (stretch), and start-up and wake at 2 mA are slower (doc/failures.rst).
   * - 30. Below 50 uA the margin falls to about 40 degrees, and no row
       holds it.
     - moderate
     - The datasheet and README keep 50 uA as the minimum load in normal
       operation and give lighter loads to the retention mode, which this
       revision does not have yet. The no-load margin stays a reported row.
     - loop bench, row phase_margin_no_load (reported, 30 samples at ss_cold
       and ff_hot)
     - 41.2 to 50.5 degrees over the samples; the datasheet's limits of use and the README say 50 uA is the minimum load.
   * - 31. The datasheet says two points of the SMGFC scheme were changed
       and lists three.
     - minor
     - The datasheet says three and lists three, and names the step
       detector apart as an addition.
     - reading doc/datasheet.rst, Comparison with the SMGFC paper
     - The count and the list agree.
   * - 34. The divider's 8 + 8 units have no point at 0.538 of VOUT; the
       nearest puts PG at 1.067 V.
     - serious
     - The divider is recut into 13 + 13 units of the same leg area, with
       PGTAP one unit above FB, at 14/26 (1.114 V), and redrawn with both
       taps about the row's centroid. FB's ratio is unchanged.
     - pg bench, rows pg_rise, pg_rise_mismatch and pg_rise_3sigma; the
       divider's own rows for FB and PGTAP; the loop, regulation and trim
       rows on the recut divider
     - PG rises at 1.1164 to 1.1168 V over the corners and 1.1118 to 1.1211 V at mean and three sigma of 30 samples. FB's ratio error is -0.079 to +0.089 % and PGTAP's -0.080 to +0.084 % at mean and three sigma on the extracted divider. VOUT after calibration reads 1.1945 to 1.1997 V, and every loop, regulation and trim row is met.
   * - 35. A comparator of a few um2 per device cannot hold the threshold
       at three sigma, a symmetric hysteresis moves the rising threshold,
       and the falling threshold sits near the fast step's dip.
     - serious
     - The tap's device is 22 um2 against three times that on VREF at the
       same density, with loads of stacked long pfets, for about 1.1 mV one
       sigma at the tap. The hysteresis is a share of the pair's current
       switched in only while PGCMP is high. The fast step is closed first
       (finding 29).
     - the comparator's own run (rows rising_offset and its three-sigma
       row, 30 samples at three corners); pg bench rows with 30 samples;
       pg_step_drops on the step bench
     - Rising trip at the tap -3.28 to +3.48 mV at mean and three sigma (limit 4.2), 0.11 to 0.27 mV without mismatch; hysteresis 7.4 to 11.2 mV at the tap on the leaf and 16.9 to 25.3 mV at VOUT on the pg bench; no PG fall through the steps, whose dip stays above 1.16 V.
   * - 39. The new whole-circuit rows would push CI past 30 minutes.
     - moderate
     - Threshold statistics run on the pg bench (divider, comparator and
       bias leaf alone, 3.5 s a run), the whole-circuit PG rows ride on the
       start-up, short, step and wake runs that already exist, the
       whole-circuit decks settle to 60 us under a 100 ns step cap, and the
       drawn blocks' runs yield their cores to the regulator's.
     - a clean clone's .ci/run on 8 cores
     - 18.7 minutes on commit 89c1df9, the run of this revision's figures (28.0 minutes on cd29446, which changed documents only, in a later session), with the tests and six configurations side by side and every sample, corner and row of the specification kept.

