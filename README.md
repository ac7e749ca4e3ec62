# lipreg-autotrim

lipreg-autotrim is a 1.2 V low-dropout regulator for SKY130 that trims its own error-amplifier offset at power-up. It feeds the always-on control and monitor domain of an optical-link transceiver from 1.62 to 1.98 V, at 0 to 85 C, with 50 uA to 2 mA of load on 500 pF of cap_mim_m3_1. The system supplies a 0.6 V reference, a 1 uA bias and a 1 MHz clock.

The error loop is a three-stage amplifier whose third stage is the PMOS pass device, compensated by single RC-Miller and gain-enhanced feedforward compensation (SMGFC), after "An improved frequency compensation technique for low-power low-voltage three-stage operational amplifiers with high capacitive loads", Sec. 2 and Fig. 1. One Rm-Cm branch runs from VOUT to the first-stage output n1. A small voltage amplifier, AC-coupled to an NMOS transconductor, feeds the error input straight to VOUT. At enable a successive-approximation controller opens the loop, shorts the first-stage inputs to the reference, and sets a 5-bit trim code MSB first from a latch that compares the second-stage output with mid-rail.

## Block diagram

```
 VIN ─────────┬──────────────────┬──────────────────────┬───────────────┐
              │                  │                      │          ┌────┴─────┐
 VREF ─┬──────┼─► ┌──────────────┴─┐  n1  ┌─────────────┴──┐  n2   │ pass     │
       │  cal ▼   │ stage 1        │──┬──►│ stage 2        │─o/o──►│ 48 x W=4 ├──┬── VOUT
 FBDIV ┴─o/o─► fb │ LVT pair,      │  │   │ current        │  G    │ replica  │  │  500 pF
              │   │ mirror, 5-bit  │  │   │ subtraction    │       │ diode /24│  │
              │   │ trim DAC       │  │   └────────────────┘       └──────────┘  │
              │   └────────────────┘  └─o/o── Rm ── Cm ───────────────────────────┤
              │     ┌──────┐        ┌───────────────┐                             │
              └────►│ Av*  │──┤├───►│ gmf NMOS sink │─────────────────────────────┤
                    └──────┘        └───────────────┘                             │
 FBDIV, PGTAP ◄──────── divider 13 + 13 units (res_high_po), 1.5 uA ◄──────────────┘
 VOUT ──► step detector ──► gate sink (dip) or node C (rise), in stage 2
 n2 ──► StrongARM latch ◄── VIN/2 tap (on while CAL) ──► CMP ──► lipreg_ctrl
 PGTAP (14/26 of VOUT) ──► PG comparator vs VREF ──► PGCMP ──┐
 lipreg_ctrl (clk, rst_n, en, keep) ──► hd buffers ──► DONE ──┴─► and2 ──► PG
                                                  └──► TRIM[4:0], CAL, BIAS_EN, STROBE
```

Switches drawn `o/o` open or change over with CAL. The second stage sinks from the gate node a current that falls as n1 rises, so it does not invert, and the gate node is loaded by a PMOS diode of two units of the pass device's own unit (W=4 um, L=0.2 um, 48 units in the pass device). Its resistance therefore follows the load, which keeps the gate pole above the crossover of the inner Miller loop. The stage subtracts M5's current on n1 from a 12 uA bias and mirrors the rest 1:24 into the gate node. At light load the mirror's input carries about 0.1 uA, and a 218 kOhm res_high_po resistor (RC) from its input node to VSS sets that node's resistance there, so the inner loop's gain follows RC and the load rather than the threshold of one small device. Each mirror device has a source resistor of one res_high_po unit (24 in parallel under the output), which drops under 2 mV at light load and halves the mirror's spread at the largest sink, where it sets the output current limit. While CAL is high the Rm-Cm node is held at a level made in the core by an LVT diode that draws current only then, so VREF drives gates only, and a 48 uA pull-up with its own bias turns the second stage into the latch's preamplifier.

The specification's load range starts at 50 uA, and 50 uA is the minimum load in normal operation. Lighter loads belong to a retention mode that this revision does not yet have. The loop stays stable with only the divider's 1.5 uA as load, and the no-load margin is a reported row.

## Power-down and wake

The controller keeps the trim code of the last completed search in its own register, with a valid bit. The register is cleared only by rst_n, and a search that is cut short leaves no code behind, because the valid bit falls at every enable that will search and rises only as the search ends.

| Input | Function |
|---|---|
| rst_n | low clears the kept code and its valid bit |
| en | high starts the sequence; low powers the regulator down at once, with no clock needed |
| keep | sampled at enable: high with a valid code closes the loop at the kept code after the settle cycles, otherwise the enable searches |

In power-down BIAS_EN is low, which turns the bias off, pulls the pass gate to VIN and holds the feedforward leaf's reset-timer node low, also when en falls while that timer still runs, and the trim lines hold the kept code. The clock may stop, and the code is kept while rst_n stays high. The system's 1 uA bias input still flows into its diode until the system turns it off. A wake (en with keep high and a valid code) takes 12 clock cycles to done, and VOUT is within 1 % 15.2 to 19.7 us after en at the three corners, at 50 uA and 2 mA (wake bench of the sign-off run below). The wake bench's search ends 8 or 9 codes from mid-scale, the code after reset, through a resistor that the bench puts on the first stage's mirror node, so a lost code would show. A wake does not search again, so the kept code carries its temperature error, because the trim step rises about 13 % from 0 to 85 C. The rows trim_drift_warmed and trim_drift_cooled hold the error at the other end of the range for the mismatch samples, whose codes lie near mid-scale, and trim_step_drift holds the drift of a part at the trim's specified reach of 15 mV at the input (about 11 codes from mid-scale) to the 4.2 mV that the error budget leaves. A code at the end of the range (16 steps) would move 5.6 to 5.8 mV (end_code_drift_mv, printed by the trim_drift bench of the same run), so where the die may have changed temperature by much and the offset may lie beyond the specified reach, an enable with keep low searches again.

## Controller, model and flow

The controller `lipreg_ctrl` (rtl/lipreg_ctrl.sv) runs in d_cosim under Icarus in every whole-circuit bench. Its own testbench (benches/lipreg_ctrl_tb.sv) drives it against the real-number model of the regulator (rtl/lipreg_model.sv), whose parameters the model bench takes from block runs at the typical corner. It checks every code from 0 to 31 with offsets 0.3 step to either side of each trial level, an abort in the settle cycles and at every bit, keep with and without a valid code, en across a clock edge, and the clock stopped in power-down, and counts each failed check. The reset test (benches/lipreg_ctrl_reset_tb.sv) fails on any unknown output after reset with the inputs unknown and then driven. flow/run.sh takes the controller through the stock OpenROAD flow for sky130hd (doc/flow.rst).

The model follows the loop's equations, and every parameter comes from a block run at the corner (doc/model.rst). The model bench compares its 50 uA to 1 mA load step with the transistors' at each corner. Records too long for CI, the calibration over 1000 offset draws and the load step up to 2 mA, are in doc/model_records.rst. The datasheet is doc/datasheet.rst.

## Results

The tables are signoff's spec/table.md from `signoff run signoff/lipreg.toml`, `signoff run signoff/lipreg_erramp.toml` and the runs of the pass device, the divider, the latch and the power-good comparator (`signoff/lipreg_pass.toml`, `signoff/lipreg_divider.toml`, `signoff/lipreg_latch.toml`, `signoff/lipreg_pg.toml`), all from the clean clone's `.ci/run` of this revision (commit 89c1df9). Every bench of the regulator simulates the error amplifier core (`lipreg_erramp`, with its trim DAC and Rm-Cm), the pass device, the divider, the latch and the power-good comparator as extracted from their layouts, with wire capacitance. The core and the pass device come from Magic's netlists with their parallel MOS fingers merged into one device each (`make pex`, scripts/merge_parallel.py), which carries the kit's mismatch for the merged area, gave the same start-up at tt and 1 mA to the last digit and takes about a third off each run. The kit buffers are the kit's own cell netlists, which give W and L only, with no junction areas and no wire or pin capacitance, and signoff labels the rows whose benches hold them "on the schematic". The five blocks are not yet assembled, so the top and the closed-loop benches add 10 to 20 fF of wire load on each control line, on n2, FBDIV, PGTAP, NB and PGCMP. The controller runs as its RTL in d_cosim, the model row compares the real-number model with the transistors, the logic rows run the RTL in Icarus, and the flow rows come from the routed controller. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 85 C, passives low). VREF comes through 200 kOhm on the whole-circuit benches and through 1 kOhm on the loop, supply-rejection, load-step and noise benches; the datasheet's Electrical characteristics list each bench's source. Rows with samples use 10 or 30 fixed-seed mismatch samples, and the rows marked "mean and three sigma" or "mean less three sigma" are judged on the statistic of their 30 samples. All six runs end SIGNOFF PASS, with every planted fault caught, and signoff/pending is empty. The rows after the flow's hold slack are the project's own, as are the rows of the drawn blocks' runs. Each drawn block's run has zero DRC errors and an LVS match: the core is 58,609 um2, the pass device 778 um2, the divider 7,910 um2, the latch 6,189 um2 and the power-good comparator 8,165 um2.

The light-load margin holds at yield level: at 50 uA the phase margin of 30 samples is at least 60.6 degrees, mean less three sigma is 58.5 degrees at worst, and the gain margin at mean less three sigma is 13.7 dB or more. With the output shorted through 1 Ohm the loop holds 3.66 to 5.74 mA. The step detector holds a load step of 50 uA to 2 mA in 1 us to a dip of 32.9 to 35.1 mV and the step back to 22.6 to 28.6 mV over the corners, and PG does not fall through either step. Its rise path slows the climb to full load after calibration: start-up and wake at ss_cold and 2 mA take 39.7 and 19.7 us, against 36.0 and 16.5 us before, and the wake's limit is 20 us (doc/failures.rst). These are with a resistor drawing 2 mA at 1.2 V. At the fast corner with 1.62 V in at 0 C a 2 mA wake misses 20 us with that resistor as well, and a load that keeps drawing 2 mA as VOUT rises misses the 100 us start-up too (datasheet, Limits of use). PG rises at 1.1164 to 1.1168 V over the corners and 1.1118 to 1.1211 V at mean and three sigma of 30 samples, with 16.9 to 25.3 mV of hysteresis on the bench's 0.25 mV/us ramp (datasheet, Power good). Stretch rows gate nothing:

- Quiescent current misses 15 uA (27.4 to 30.1 uA over 10 samples at tt). Three attempts are recorded in doc/failures.rst. The first stage, the feedforward amplifier, the references and the divider take about 10 uA, the second stage needs about 12 uA to sink the gate current of 2 mA at ss_cold with a current limit above 3 mA, and the step detector and the power-good comparator take about 3.5 uA.
- The 60-degree margin is met at every corner and load without mismatch (66.1 degrees at worst, ff_hot and 50 uA). The aim of 60 degrees at mean less three sigma is missed at 58.5 degrees (ss_cold). It read 59.97 degrees before the power-good comparator loaded the divider's tap and the step detector was added.
- The fast step's aim of 30 mV is missed by its dip (32.9 to 35.1 mV over the corners), and its step back meets it.

The calibration rows (cal_error, cal_error_reenable, cal_code_repeat, regulation_mismatch) run 10 samples, because the trim bench takes about a minute a sample and 30 samples at three corners would nearly double the regulator's run. The calibration over 1000 offset draws per corner is the model's record (doc/model_records.rst). A clean clone's .ci/run took 18.7 minutes on 8 cores on commit 89c1df9, the run of these figures, and 28.0 minutes (199 CPU-minutes) on commit cd29446, which changed documents only, in a later session. The regulator's run is the longest, about 5,000 CPU-seconds without contention: the trim bench takes 2,100, iq 700 and start-up 650. The whole-circuit decks settle to 60 us under a 100 ns step cap, which gave the same figures to 0.1 mV, and the drawn blocks' runs are niced under it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after enable and calibration, 1 mA, typical corner | at least 1.188, at most 1.212 | 1.1984 | V | tt iload=1m | 1.1984 | 1.1984 | met on the schematic |
| VOUT after enable and calibration, 50 uA and 2 mA | at least 1.188, at most 1.212 | 1.1945 | V | ff_hot iload=2m | 1.1945 | 1.1997 | met on the schematic |
| Enable to VOUT within 1 % with calibration done | at most 100 | 39.718 | us | ss_cold iload=2m | 35.422 | 39.718 | met on the schematic |
| Quiescent current at no load | at most 35 | 30.142 | uA | tt sample 10 | 27.377 | 30.142 | met on the schematic |
| Quiescent current at no load (stretch) | at most 15 | 30.142 | uA | tt sample 10 | 27.377 | 30.142 | missed on the schematic (stretch) |
| Loop phase margin at 50 uA, 1 mA and 2 mA | at least 45 | 66.071 | deg | ff_hot iload=50u | 66.071 | 88.507 | met |
| Loop gain margin at 50 uA, 1 mA and 2 mA | at least 10 | 16.354 | dB | ff_hot iload=50u | 16.354 | 27.245 | met |
| Loop phase margin (stretch) | at least 60 | 66.071 | deg | ff_hot iload=50u | 66.071 | 88.507 | met (stretch) |
| VOUT error after calibration at 1 mA, with mismatch | at least -10, at most 10 | -2.572 | mV | ff_hot iload=1m sample 5 | -2.572 | -0.001 | met on the schematic |
| VOUT error before trim at 1 mA, with mismatch (reported) | no limit | -0.579 | mV | tt iload=1m sample 1 | -6.785 | 4.962 | measured on the schematic (stretch) |
| Trim reach at the first-stage input, each way from mid-scale | at least 15 | 20.353 | mV | ss_cold | 20.353 | 23.479 | met |
| Supply rejection at 10 kHz, 1 mA | at least 36 | 56.011 | dB | ss_cold iload=1m | 56.011 | 65.248 | met |
| Load step 50 uA to 1 mA in 5 us, undershoot | at most 150 | 6.814 | mV | ff_hot | 5.865 | 6.814 | met |
| Load step 1 mA to 50 uA in 5 us, overshoot | at most 150 | 7.403 | mV | ff_hot | 6.794 | 7.403 | met |
| Load-step undershoot, real-number model against transistors | at most 20 | 9.8943 | % | tt | 6.6506 | 9.8943 | met on the schematic |
| Self-checking controller bench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Routed controller, DRC and routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup slack, slow and fast corners, 5 % derate | at least 0 | 296.05 | ns | tt | 296.05 | 296.05 | met |
| Controller hold slack, slow and fast corners, 5 % derate | at least 0 | 0.2305 | ns | tt | 0.2305 | 0.2305 | met |
| VOUT error at 85 C with the code found at 0 C, 1 mA, with mismatch | at least -10, at most 10 | 1.757 | mV | tt sample 10 | -1.4895 | 1.757 | met |
| VOUT error at 0 C with the code found at 85 C, 1 mA, with mismatch | at least -10, at most 10 | -2.1637 | mV | tt sample 3 | -2.1637 | 1.549 | met |
| VOUT change from 0 to 85 C with a kept code that cancels 15 mV at the input | at least -4.2, at most 4.2 | 4.189 | mV | tt sample 16 | 3.7248 | 4.189 | met |
| VOUT error at 85 C with the code found at 0 C, 1 mA, mean and three sigma of 30 samples | at least -10, at most 10 | 3.0573 | mV | tt, 3sigma of 30 samples | -3.0392 | 3.0573 | met |
| VOUT error at 0 C with the code found at 85 C, 1 mA, mean and three sigma of 30 samples | at least -10, at most 10 | -3.2161 | mV | tt, 3sigma of 30 samples | -3.2161 | 2.372 | met |
| VOUT change from 0 to 85 C with a kept code that cancels 15 mV at the input, mean and three sigma of 30 samples | at least -4.2, at most 4.2 | 4.252 | mV | tt, 3sigma of 30 samples | 3.6632 | 4.252 | missed (stretch) |
| Quiescent current at no load, typical corner, mean and three sigma of 30 samples | at most 35 | 30.653 | uA | tt, 3sigma of 30 samples | 25.727 | 30.653 | met on the schematic |
| First-stage tail, drain-source voltage beyond saturation, 0.6 V input common mode | at least 0 | 243.9 | mV | ss_cold | 243.9 | 243.9 | met |
| Loop phase margin at 50 uA with mismatch, slow and fast corners | at least 45 | 60.558 | deg | ff_hot iload=50u sample 5 | 60.558 | 76.753 | met |
| Loop phase margin at 50 uA, mean less three sigma of 30 samples, slow and fast corners | at least 45 | 58.504 | deg | ss_cold iload=50u, 3sigma of 30 samples | 58.504 | 80.481 | met |
| Loop gain margin at 50 uA, mean less three sigma of 30 samples, slow and fast corners | at least 10 | 13.714 | dB | ss_cold iload=50u, 3sigma of 30 samples | 13.714 | 21.579 | met |
| Loop phase margin at 50 uA, mean less three sigma of 30 samples, aim of 60 degrees | at least 60 | 58.504 | deg | ss_cold iload=50u, 3sigma of 30 samples | 58.504 | 80.481 | missed (stretch) |
| Loop phase margin with the divider's 1.5 uA as the only load, with mismatch (reported) | no limit | 46.633 | deg | ss_cold iload=50u sample 1 | 41.24 | 50.482 | measured (stretch) |
| Loop gain at 1 Hz, 50 uA, 1 mA and 2 mA (reported) | no limit | 81.509 | dB | tt iload=50u | 57.449 | 82.513 | measured (stretch) |
| Loop unity-gain frequency, 50 uA, 1 mA and 2 mA (reported) | no limit | 3199.4 | kHz | tt iload=50u | 2961 | 7979.1 | measured (stretch) |
| VOUT error at 1 mA after a 1 us disable at 50 uA and a new search, with mismatch | at least -10, at most 10 | -2.571 | mV | ff_hot iload=1m sample 5 | -2.571 | 0.001 | met on the schematic |
| Trim code of the search after a 1 us disable at 50 uA, change against the first search, with mismatch | at least 0, at most 0 | 0 |  | tt iload=1m sample 1 | 0 | 0 | met on the schematic |
| VOUT after enable and calibration, 50 uA and 2 mA, fast corner with mismatch | at least 1.188, at most 1.212 | 1.1948 | V | ff_hot iload=2m sample 5 | 1.1948 | 1.2011 | met on the schematic |
| Supply current in power-down, clock stopped, code kept, 50 uA load | at most 10 | 2.651 | nA | tt iload=50u | 2.651 | 2.651 | met on the schematic |
| Supply current in power-down, analog blocks and buffers, fast hot corner, 50 uA load | at most 400 | 154.26 | nA | ff_hot iload=50u | 154.26 | 154.26 | met on the schematic |
| Controller leakage in power-down, routed netlist, fast hot Liberty | at most 1.6 | 1.1231 | uA | tt | 1.1231 | 1.1231 | met |
| Wake with keep high and a kept code to VOUT within 1 %, 50 uA and 2 mA | at most 20 | 19.686 | us | ss_cold iload=2m | 15.216 | 19.686 | met on the schematic |
| Trim code found by the wake bench's search, distance from mid-scale | at least 4 | 8 |  | ss_cold iload=50u | 8 | 9 | met on the schematic |
| Trim code in power-down and after a wake, changes against the searched code | at most 0 | 0 |  | tt iload=50u | 0 | 0 | met on the schematic |
| VOUT after a wake against VOUT after the search, same load | at least -0.5, at most 0.5 | 0.13 | mV | ss_cold iload=2m | -0.008 | 0.13 | met on the schematic |
| Output current limit, output shorted through 1 Ohm | at least 3, at most 10 | 3.6567 | mA | ss_cold sample 29 | 3.6567 | 5.7352 | met |
| Output current limit, output shorted through 1 Ohm, mean and three sigma of 30 samples | at least 3, at most 10 | 3.5517 | mA | ss_cold, 3sigma of 30 samples | 3.5517 | 5.9295 | met |
| Output noise, 10 Hz to 100 kHz, 1 mA, from .noise of the closed loop (reported) | no limit | 55.132 | uV | tt iload=1m | 54.764 | 58.598 | measured (stretch) |
| Load step 50 uA to 2 mA in 1 us, undershoot | at most 40 | 35.068 | mV | ss_cold | 32.949 | 35.068 | met |
| Load step 2 mA to 50 uA in 1 us, overshoot | at most 40 | 28.649 | mV | ss_cold | 22.578 | 28.649 | met |
| Load step 50 uA to 2 mA in 1 us, undershoot (stretch) | at most 30 | 35.068 | mV | ss_cold | 32.949 | 35.068 | missed (stretch) |
| Load step 2 mA to 50 uA in 1 us, overshoot (stretch) | at most 30 | 28.649 | mV | ss_cold | 22.578 | 28.649 | met (stretch) |
| VOUT at which PG rises, 93 % of 1.2 V within 1.5 % | at least 1.098, at most 1.134 | 1.1168 | V | ff_hot | 1.1164 | 1.1168 | met on the schematic |
| VOUT at which PG rises, with mismatch | at least 1.098, at most 1.134 | 1.1195 | V | ff_hot sample 19 | 1.114 | 1.1195 | met on the schematic |
| VOUT at which PG rises, mean and three sigma of 30 samples | at least 1.098, at most 1.134 | 1.1211 | V | ff_hot, 3sigma of 30 samples | 1.1118 | 1.1211 | met on the schematic |
| PG's rising threshold less its falling threshold | at least 6, at most 30 | 25.261 | mV | ff_hot | 16.942 | 25.261 | met on the schematic |
| PG low after VOUT drops from 1.2 to 1.05 V | at most 5 | 3.6978 | us | ff_hot | 1.6199 | 3.6978 | met on the schematic |
| Power-good comparator's supply current, PG high and low | at most 0.5 | 0.37747 | uA | ss_cold | 0.36922 | 0.37747 | met on the schematic |
| Enable to PG high, 50 uA and 2 mA | at most 100 | 38.479 | us | ss_cold iload=2m | 36.997 | 38.479 | met on the schematic |
| PG high while VOUT is under 1.098 V during start-up, time points | at most 0 | 0 |  | tt iload=50u | 0 | 0 | met on the schematic |
| PG low after VOUT is shorted | at most 5 | 2.0194 | us | ff_hot sample 6 | 1.0354 | 2.0194 | met |
| PG high, as a fraction of VIN, before the load steps | at least 0.9 | 1 |  | tt | 1 | 1 | met |
| Falls of PG through the load steps, slow and fast | at most 0 | 0 |  | tt | 0 | 0 | met |
| PG in power-down with the clock stopped, as a fraction of VIN | at most 0.1 | 1.4439e-05 |  | ss_cold iload=50u | 1.6048e-06 | 1.4439e-05 | met on the schematic |
| PG at the end of a wake, as a fraction of VIN | at least 0.9 | 1 |  | tt iload=50u | 1 | 1 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim reach at the error amplifier's input, each way from mid-scale, extracted core alone | at least 15 | 20.354 | mV | ss_cold | 20.354 | 23.479 | met |

The drawn blocks' own rows, each on the extracted block alone, with 30 mismatch samples at each corner (the power-good comparator's at ss_cold and ff_hot):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pass current over replica current at 1 mA and 2 mA, with mismatch | at least 16, at most 28 | 17.55 |  | ss_cold iload=1m sample 2 | 17.55 | 25.404 | met |
| Pass current over replica current at 1 mA and 2 mA, mean and three sigma of 30 samples | at least 15, at most 28 | 26.114 |  | ff_hot iload=1m, 3sigma of 30 samples | 16.9 | 26.114 | met |
| FB/VOUT error against one half, with mismatch, extracted divider alone | at least -0.125, at most 0.125 | 0.063475 | % | tt sample 17 | -0.050524 | 0.063475 | met |
| FB/VOUT error against one half, mean and three sigma of 30 samples, extracted divider alone | at least -0.125, at most 0.125 | 0.088897 | % | tt, 3sigma of 30 samples | -0.079389 | 0.088897 | met |
| PGTAP/VOUT error against 14/26, with mismatch, extracted divider alone | at least -0.2, at most 0.2 | 0.057204 | % | tt sample 17 | -0.054792 | 0.057204 | met |
| PGTAP/VOUT error against 14/26, mean and three sigma of 30 samples, extracted divider alone | at least -0.2, at most 0.2 | 0.084362 | % | tt, 3sigma of 30 samples | -0.080024 | 0.084362 | met |
| Latch offset, INP's trip level less VIN/2, with mismatch | at least -25, at most 25 | -8.5 | mV | ss_cold sample 2 | -8.5 | 5.5 | met |
| Latch offset, INP's trip level less VIN/2, mean and three sigma of 30 samples | at least -25, at most 25 | -12.318 | mV | ss_cold, 3sigma of 30 samples | -12.318 | 8.5047 | met |
| Rising trip, PGTAP less VREF, with mismatch | at least -4.2, at most 4.2 | 2.0586 | mV | ff_hot sample 30 | -1.9704 | 2.0586 | met |
| Rising trip, PGTAP less VREF, no mismatch | at least -1, at most 1 | 0.2743 | mV | ff_hot | 0.1058 | 0.2743 | met |
| Rising trip, PGTAP less VREF, mean and three sigma of 30 samples | at least -4.2, at most 4.2 | 3.4803 | mV | ff_hot, 3sigma of 30 samples | -3.2788 | 3.4803 | met |
| Rising trip less falling trip at PGTAP | at least 3.2, at most 16 | 7.3846 | mV | ss_cold | 7.3846 | 11.242 | met |
| Supply current from VIN with PGCMP high, BIAS_EN high | at most 0.5 | 0.37746 | uA | ss_cold | 0.36929 | 0.37746 | met |
| PGCMP fall after the tap's source steps from 0.646 to 0.565 V | at most 5 | 3.6201 | us | ff_hot | 1.4905 | 3.6201 | met |

![Layout of the error amplifier core](doc/lipreg_erramp_layout.png)

![Layout of the pass device](doc/lipreg_pass_layout.png)

![Layout of the latch](doc/lipreg_latch_layout.png)

<img src="doc/lipreg_divider_layout.png" alt="Layout of the divider" height="300">

![Layout of the power-good comparator](doc/lipreg_pg_layout.png)

## Set-up

```
make          # xschem netlists of every leaf, the five drawn blocks' GDS, the merged netlists and the controller's d_cosim image
make test     # the measurement tests, then signoff run on every configuration in signoff/
```

`make sim` runs the whole circuit at the typical corner and 1 mA and prints VOUT and the start-up time. `make checks` runs the block checks of the latch, the divider, the controller in d_cosim and the leaf currents after a long power-down at the typical corner, outside sign-off. `make crossings` runs the shortest bench of each block at the crossings of the ranges (`sim/crossings.toml`), and doc/crossings.rst keeps what it printed, last for the revision before the power-good output and the step detector. `make layout-png` redraws the layout pictures from the GDS. `make flow` places and routes the controller with the stock OpenROAD flow into build/flow and prints its violations and worst slacks (doc/flow.rst). `make model-records` takes the model's parameters at the three corners and writes its calibration over 1000 offset draws and its load steps up to 2 mA into doc/model_records.rst. It reads the offset spread from the last `signoff run` (build/signoff/lipreg/spec/values.csv). The model is described in doc/model.rst. `make plots` draws the datasheet's curves and writes its table of characteristics (doc/characteristics.rst) from the last `signoff run` of the regulator.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, xschem, Magic 8.3, netgen and KLayout (for the layouts, DRC and LVS), the OpenROAD flow scripts under `FLOW_HOME` with openroad and yosys (for the controller), Python 3 with numpy, pytest and matplotlib (for `make plots`), the sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff run signoff/lipreg.toml` simulates every bench at the corners and mismatch samples of the locked limits and judges each row. Only a last line of `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means every failure is on the list in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias, calsw, stage1, trimdac, stage2, ffwd, comp, pass, divider, latch, pg; every sheet is edited as a sheet |
| spice/ | hand-written wiring of the error amplifier core (`lipreg_erramp.spice`) and of the top (`lipreg.spice`), which wraps the controller, its kit buffers and the analog blocks as three subcircuits, so that a testbench can place cells between them |
| layout/ | one Magic Tcl script for each drawn block (the error amplifier core, the pass device, the divider, the latch and the power-good comparator), which draws it from the kit's device generators, their shared drawing primitives (`draw.tcl`, `bands.tcl`), and the script of the pictures |
| rtl/ | the SAR controller `lipreg_ctrl` and the real-number model `lipreg_model` |
| flow/ | the script, configuration and constraints that take the controller through the OpenROAD flow |
| benches/ | plain ngspice decks, one per bench, the model bench's block decks, the Icarus testbenches, and block checks |
| scripts/ | measurements that the decks' post steps and the flow script run, the merge of parallel fingers in the extracted netlists, the model bench, the model records, the controller's bench runner and the datasheet's figures |
| tests/ | tests of those measurements, with inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations of the regulator and of the five drawn blocks, the locked limits and the pending list |
| sim/ | the crossings configuration, run outside CI |
| doc/ | datasheet, design review table, design failure notes, crossings table, the model and its records, the controller's flow note, and the plots |
