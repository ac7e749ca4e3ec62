Design failures
===============

Each note gives what was seen, the cause and the fix. Figures come from the
runs named in each note, at the typical corner unless a corner is named.

Light-load oscillation of the Miller loop
-----------------------------------------

The first closed loop (pass device W=200 um, gate replica ratio 50, second
stage with M10:M9 of 16 and M5 W=2 L=1) rang at about 800 kHz with 8 mV peak
to peak at 50 uA and never settled (a 50 uA to 1 mA load step of the draft
netlist in plain ngspice at tt, outside the repository). The return ratio at
the n2 break gave 10.6 degrees at 50 uA. The gate pole sat below the inner
loop's crossover, which is design review finding 1 in practice. We cut the
pass device to W=80 um, halved the replica ratio to 25 and lowered the second
stage's transconductance, which gave 69 degrees at 50 uA (`signoff sim
signoff/lipreg.toml loop`, tt) and 67.8 degrees in the sign-off run of the
final leaves.

Wrong sign of the current-injection ratio
-----------------------------------------

Our first double-injection deck (plain ngspice, draft netlist) took Ti as
+i(vbreak)/(1+i(vbreak)), and the combined return ratio looked unstable at
every load. A toy loop of known return ratio (a transconductor into two
resistors) showed the sign, and the loop bench now uses Ti =
-i(vbreak)/(1+i(vbreak)) with the current injected on the pass device's side.

Tail current 26 % low
---------------------

The first-stage tail, one W=8 um device mirrored from a W=2 um diode, gave
2.95 uA instead of 4 uA in a closed-loop operating point of the draft netlist
at tt (plain ngspice), because the threshold of sky130's narrow devices moves
with width. Every mirror now repeats a W=2 um L=4 um unit.

First-stage gain of 36 dB
-------------------------

With a standard-threshold M5, n1 sat at 0.78 to 0.87 V and left 0.25 V across
the pair's output device, whose output resistance then fell to 1.9 MOhm. Load
regulation was 6 mV from 50 uA to 2 mA (closed-loop operating points of the
draft netlist at tt, plain ngspice). An nfet_01v8_lvt for M5 moved n1 to 0.56
to 0.74 V, and the pair went to L=2 um.

Feedforward sink of up to 320 uA at no load
-------------------------------------------

In 4 to 5 of 10 mismatch samples the iq bench read 150 to 320 uA (`signoff sim
signoff/lipreg.toml iq --corner tt`). The gmf gate (GF) was biased only
through back-to-back diode-connected PMOS devices, whose resistance exceeds
that of the junction leakage on GF. In the op point GF sat at 0.21 V with the
sink off, and after start-up it sat near 1.06 V, because the drain junctions
on GF had clipped the coupled swing of the feedforward output. GF is now reset
to its bias while CAL is high, and biased through two triode NMOS devices
(W=0.5 um L=20 um) whose gate sits one diode drop above the bias, about 5 MOhm
at tt, ss and ff. The iq bench then read 21.1 to 34.0 uA over 10 samples. The
triode pair conducts far more when GF is below BF than above it, so the start-
up swing of the feedforward output still pumped GF up by 0.6 V, and it drained
at only about 10 nA. A timer in the feedforward leaf now holds the reset for
about 9 us after CAL falls (a 1 pF MIM charged while CAL is high and drained
by 0.1 uA), which covers the rise of VOUT. The sign-off run then read 20.9 to
23.3 uA.

Trim MSB out by up to 3 steps
-----------------------------

With each trim bit written as one device with m=2^i, the step from code 16 to
15 ranged from 4.4 to 8 mV against a 2.8 mV step (trim bench, 10 samples),
because copies made with m= share one mismatch draw. The 32 unit sources are
now written out one by one, W=1 um L=8 um.

Calibration about one step low
------------------------------

The calibrated output sat 1.8 to 4.8 mV low (`signoff sim signoff/lipreg.toml
trim --corner tt`, 10 samples). In calibration the second stage trips where
the gate sink equals the calibration pull-up, which was 5 uA, while the sink
is 56 uA at 1 mA. The two states differ in n1 by about 70 mV, which over a
first-stage gain near 75 is one trim step at the output. The pull-up is now 56
uA, drawn only while CAL is high.

No drive for 2 mA at ss_cold
----------------------------

With the pass device at W=40 um, VOUT fell to 1.157 V at 2 mA, ss, 0 C, 1.62 V
(`signoff sim signoff/lipreg.toml startup`), with the gate at 0.20 V and n2 at
the second stage's floor. W=80 um holds the output.

Phase margin at ff_hot and 50 uA
--------------------------------

The first cut gave 40.4 degrees at ff_hot and 50 uA against 45, on the
schematic with estimated wire loads, and 37.1 degrees once the core was drawn
and extracted (`signoff sim signoff/lipreg.toml loop --corner ff_hot --at
iload=50u`). The worst crossing is the inner loop's, near 5.4 MHz. The first
four attempts, each run with `signoff sim signoff/lipreg.toml loop` on the
schematic at all three corners:

- M10:M9 from 14 to 12: 46.2 degrees at ff_hot, but the gate sink can no longer
  carry 2 mA at ss_cold. With the second-stage bias raised from 10 to 11 uA to
  restore it, ss_cold at 2 mA still failed.
- A weaker M5 (W=1.6 um): 49.7 degrees at ff_hot, 36.1 at ss_cold and 50 uA,
  because n1 rises and the pair's output device loses headroom.
- A 2 pF MIM across the upper divider leg: 33.9 degrees at ff_hot. The tap's
  own pole limits the outer loop at high frequency and helps here.
- Replica ratio 30: 42.3 degrees at ff_hot.

The cause was the replica's current ratio. A single W=3.2 um L=0.15 um replica
against W=4 um fingers ran at a ratio of 47 at ff_hot, 1.98 V and 50 uA and
18.6 at 1.62 V, from the drain-induced barrier lowering of the short pass
device, so M9 carried only 68 nA and the pole at C sat near the 5.4 MHz
crossing. Further attempts, in plain ngspice decks with the kit's corner files
outside the repository, worst figure at 50 uA:

- replica of one W=4 um L=0.15 um unit (ratio 20): 45.0 degrees at ff_hot,
  and ss_cold lost regulation at 2 mA with the sink at its limit;
- pass device of 40 units W=5 um L=0.25 um with a two-unit replica: 56.9 at
  ff_hot, 47.6 at ss_cold and 40.2 at ss_cold_lowrc (the Miller switch note
  below);
- the same with the LVT Miller switch: 57.3 at ff_hot, 69.3 at ss_cold, but
  only 28.9 dB of supply rejection at ss_cold and 2 mA;
- 66 units W=4 um L=0.2 um with a three-unit replica: 49.3 at ff_hot, and
  56.6 with M9 and M10 at W=0.5 um;
- Rm from half to six times and Cm from 8 to 15 pF each moved the 50 uA
  margin by 2 degrees or less.

The fix is a pass device of 48 units W=4 um L=0.2 um with a replica of two of
the same units (ratio 24, between about 15 and 24 over the supply range), a
stage-2 bias of 15 uA with M5 at W=3 um, M9 and M10 at W=0.5 um and a ratio of
10, and the LVT Miller switch. The schematic then gives 61.9 degrees and the
extracted core 54.7 degrees at ff_hot and 50 uA.

Phase margin lost to stage-2 wiring
-----------------------------------

The first extraction of the drawn core gave 31.2 degrees at ff_hot and 50 uA,
against 43.2 with the wiring capacitance removed (first-cut leaves). About
19 fF sat from C to ground, 6.9 fF coupled the parallel C and N2 tracks and
N2 ran a long track to the spine. C is the sensitive node, because at 50 uA
M9 carries little current and C's pole lies near the crossover (about 2.5
degrees for every 10 fF). C and N2 now take the inner stripes of XIB and XM10,
C has the lowest track with an empty track beside it and VSS between C and
N2. Result 37.1 degrees with the first-cut leaves (`signoff sim
signoff/lipreg.toml loop --corner ff_hot --at iload=50u`).

Miller switch off at the slow corner
------------------------------------

At ss, 0 C, 1.62 V and 50 uA n1 sits at 0.76 V, and the NMOS of the Miller
switch conducted only 18 uS, so 55 kOhm stood in series with the 3.5 kOhm Rm
and the loop lost 30 degrees of phase between 1 and 5 MHz. This caused the
11.9 degrees of the no-load point at ss_cold_lowrc and explains the weaker-M5
attempt above, where n1 rose. The switch's NMOS is now an nfet_01v8_lvt of
W=4 um. The no-load point at ss_cold_lowrc rose to 35.8 degrees
(`signoff sim sim/crossings.toml loop --corner ss_cold_lowrc --at
iload=50u`, schematic).

Stage-2 bias raised without widening M5
---------------------------------------

With Ib at 15 uA and M5 kept at W=2 um, n1 climbed to 0.79 to 0.83 V at 50 uA
and the first stage's output device left saturation. The loop bench still
read 63 degrees, but VOUT sat at 1.2346 V and `startup --corner ff_hot --at
iload=50u` failed at 1.2291 V. M5 is now W=3 um. The loop bench alone does not
see a lost operating point, so every loop change is checked on the start-up
bench too.

Calibration search oscillating on the bias line
-----------------------------------------------

With RM held at VREF, the trim bench at ff_hot still ended at code 14 (-4.03
mV) where 15 or 16 is right. RM stayed at 0.6000 to 0.6003 V, so the leak was
gone, but during the trials of codes 16 and 15 n2 swung rail to rail with a
period of about 1.5 us and PB moved between 0.80 and 0.89 V. The 56 pull-up
units on PB kicked the 1 uA PB diode through their gate-drain charge, which
moved the tail and the stage-2 bias. The pull-up is now mirrored from its own
diode PR, fed by a 4 uA copy of PB that is on only while CAL is high. The
search then ends at code 16 with +1.69 mV (`signoff sim signoff/lipreg.toml
trim --corner ff_hot --samples 0`, schematic).

Calibration pull-up in triode at ss_cold
----------------------------------------

Units of W=2 um L=4 um at 4 uA each need a VSG of 1.5 V and went into triode
at ss, 0 C, 1.62 V, and the W=1 um switch PS dropped about 0.4 V, so the
pull-up gave 39.7 uA instead of 56 uA at the trip point (operating-point scan
of the draft, outside the repository). Units of W=4 um L=2 um and PS at W=6 um
give 52.0, 54.4 and 56.1 uA at ss_cold, tt and ff_hot.

Pair well on VIN costs supply rejection
---------------------------------------

At ff_hot the pair's common source sits at 0.84 V with the well on S, so M2
keeps only 0.12 to 0.17 V and the first stage's gain falls to 12.5 at 50 uA.
Tying the well to VIN lifts S by 0.2 V and narrowed the load regulation at
ff_hot from 9.0 to 3.3 mV, but the supply rejection at 10 kHz fell to 39.2,
37.8 and 40.2 dB at tt, ss_cold and ff_hot against 55.1, 52.5 and 56.4 dB with
the well on S (`signoff sim signoff/lipreg.toml psrr`, schematic with the
final stage 2). That leaves under 2 dB to the 36 dB limit before extraction
and mismatch, so the well stays on S and the regulation at ff_hot is held by
the row regulation_mismatch instead.

Trim drift bench load below VSS
-------------------------------

The trim_drift bench's current-source load pulled VOUT below VSS in the
operating points with CAL high, which the whole circuit never does. The load
is now a resistor, and the figures moved by about 0.05 mV.

res_high_po and nfet_01v8 corners
---------------------------------

An nfet_01v8 of W=0.42 um and L=20 um has no model bin at the ss corner, and
the operating point turned to NaN (`signoff sim signoff/lipreg.toml psrr` at
ss_cold, and a one-device deck at ss). The bias resistor devices use W=0.5 um.

Controller never reset in d_cosim
---------------------------------

A reset held low from time zero gave the controller no falling edge, so the
trim register stayed unknown, shown by the bridge as 0. The benches start
RST_N high, pull it low across a clock edge and release it.

Measurement faults found by the script tests
--------------------------------------------

- Resampling a record with linearize moved an enable edge by 45 ns. The scripts
  read ngspice's own time points.
- A growing oscillation read as well damped when its final value was taken as
  the mean of the last tenth. The decay is now taken from swings between
  turning points where the tail has not settled.
- The small offset between the levels before and after the kick could be read
  as the first lobe. Lobes are counted from VOUT's first move after the kick.

Latch decisions pulled by kickback
----------------------------------

The first StrongARM took INP directly through 100 kOhm. When the tail turned
on, the pair's channel charge pulled INP down 290 mV and the capacitor-loaded
tap only 38 mV, so every decision at plus and minus 2 mV read low
(benches/latch_check.sp, tt). The pair now evaluates on two equal switched
0.2 pF holds, so the kick is common mode.

Latch hysteresis from the SR stage
----------------------------------

With the NAND inputs directly on the latch outputs, their Miller load
followed the last decision and the latch repeated it at 2 mV of input. Each
output now drives two inverters ahead of the SR latch, and the hysteresis is
0.16 mV or less at every corner.

Latch decision depends on the time step
---------------------------------------

With a fast tail and a 0.5 to 1 ns maximum step, the latch regenerated the
wrong way at +18 mV. A weaker tail (W=0.5 um L=1 um) makes the decision
insensitive to the step, and the latch check limits the step to 0.1 ns.

Latch and tap leakage at ff_hot
-------------------------------

At L=0.15 um the off devices of the latch logic and the tap switch leaked
0.57 uA at ff, 1.98 V, 85 C with CAL low. L=0.25 um throughout gives 0.14 nA.

Divider tap pole
----------------

Legs of 600 kOhm at W=1.41 um put the FB pole at 0.77 MHz (divider_check.sp,
tt). Legs of W=0.69 um at the 1000 um2 minimum give 1.38 MOhm in all and a pole
at 2.1 MHz.

Drain resistance of the drawn leaves
------------------------------------

With the kit symbols' default nrd and nrs of 0.29/W, n2 sat 12.5 mV away
from the hand-written reference netlist at 1 mA and the unity-gain frequency
moved by 0.6 % (closed-loop operating point at tt, plain ngspice). The
reference took the models' own default, 0.14/W. The drawing script writes
0.14/W, and the two netlists then agree to four digits.

Comparator stand-in of the controller check
-------------------------------------------

In benches/cosim_ctrl.sp, a stand-in comparator that is high below code 9
ended the search at 8, because the search keeps the largest code for which
CMP is still high. The stand-in's threshold is now half a step past the
target (9.5), and the search ends at 9 (`make checks`).

Overlapping labels in the typed divider sheet
---------------------------------------------

The first divider sheet from the typing script placed the labels of two
joined unit ends on one point, which xschem reports as overlapped instances
and exits with code 10, while still writing the netlist. The Makefile then
kept the file. The script now joins the units by a wire with one label, and
the Makefile deletes a target whose recipe fails.

Layout of the core
------------------

Each was seen in `signoff extract signoff/lipreg_erramp.toml` or `signoff run
signoff/lipreg_erramp.toml` while the script was written.

- The pair's n-well ring was tied to the leaf's own net S instead of the
  core's stage1 S and floated in LVS. The ring now takes its net through the
  port map.
- The feedforward pair was drawn at W=20 um, because the generator's w is the
  width of one finger. The device table gives the finger width.
- KLayout's capm.2b_a (1.2 um from a MIM's bottom plate to other metal 3) and
  Magic's capm.11 (1.34 um) fired on channel tracks beside the capacitors.
  Each MIM keeps 0.9 um more margin.
- Very short metal-2 straps between via1 and via2 pads left a notch under
  0.14 um. Short straps are drawn as wide as the vias.
- A script procedure named snap hid Magic's own snap command, which the MIM
  generator calls. It was renamed.
- Magic 8.3.629 crashes (exit 139) when HOME is unset, so the Makefile gives
  it build/layout as HOME.
- With XCH last in the capacitor band, the H track ran the full width beside
  FO (19.7 fF) and RM beside GF (19.5 fF). XCH now sits next to the spine and
  the band's tracks have an explicit order, which leaves under 1 fF on both.

Trim bench probes missing in the extracted core
-----------------------------------------------

Once the drawn core matched its schematic again, the trim bench failed on
the extracted core with "no such vector as v(xdut.xcore.xcm.rm)", and its
measures of the pair's gm and the trim units' currents found no devices
(`signoff sim signoff/lipreg.toml trim --corner tt --samples 0`). The
extracted core is flat, so the leaf net rm of xcm is xcm_rm, and its devices
are renumbered. The bench now reads v(xdut.xcore.xcm_rm) and takes the
corner's step from the trim_span bench on the extracted core (2.81, 2.66 and
3.08 mV at tt, ss_cold and ff_hot, chosen by the supply), so the implied code
at a crossing corner uses the step of the corner with its supply.

Controller flow
---------------

Each was seen in `flow/run.sh` (`make flow`) while the flow was set up.

- The final report stopped with STA-0564 on `report_units > FILE`, because
  that command takes no redirection. The corner report writes its time unit
  from `sta::unit_scale_abbreviation` instead.
- After that failure, `make finish` of ORFS passed without running the final
  report again, because the step's log from the failed run was taken as its
  target, and the corner report was missing. The script now empties its work
  folder before every run.
- Detailed placement stopped with DPL-0039 when the tie cell's padding named
  it by `get_lib_cells`. `set_placement_padding -masters` takes the master's
  name.
- Magic's full DRC of the flattened 6_final.gds found 26 licon.8a errors, two
  in each of the 13 clkdlybuf4s15_1 cells that hold repair had placed. The
  GDS of the ORFS platform differs from the kit's here. It breaks licon.8a in
  clkdlybuf4s15_1, clkdlybuf4s18_1, buf_16 and a2111oi_0, while the kit's own
  GDS of those cells does not. The four cells are left out of the flow
  (DONT_USE_CELLS), and the script now runs Magic's DRC and counts its errors
  in the violations.

Trim bench samples moved by the test multiplexers
-------------------------------------------------

The trim bench holds the trim lines at mid-scale through kit multiplexers
for one of its enables. With those cells placed ahead of the
regulator in the deck, three samples at tt gave errors before trim of -3.39
to +3.78 mV, where the last sign-off run had -0.59 to +3.17 mV for the same
samples (`signoff sim signoff/lipreg.toml trim --corner tt --samples 3`).
ngspice draws each device's mismatch in netlist order, so the multiplexers'
transistors took the draws of the regulator's devices. The multiplexers now
follow the regulator and the load, and samples 1 to 3 repeated the sign-off
run's three figures to the last printed digit. Any device added to the drawn
core renumbers its extracted devices in the same way, and the keeper of the
next note did so.

Reset timer floating in power-down
----------------------------------

The wake bench read 1.0 nA from VIN in power-down at tt and 79 nA at ff_hot,
48 to 58 us after en fell (`signoff sim signoff/lipreg.toml wake`). That run is
too short for a node that drifts on leakage. An operating point of the leaves in
the power-down state (benches/powerdown_check.sp, tt models) gave 11.5 uA at
0 C and 7.8 uA at 27 C in the feedforward leaf. The timer capacitor's node H
is drained only by XHS, whose gate BF falls to VSS with the bias, so H floated
to 0.81 to 0.86 V and the first inverter of the timer conducted. The leakage
balance at tt is near the simulator's gmin, so the level itself is not
reliable, but nothing held H. A keeper HK (W=0.42 um L=8 um, gate HN) now
holds H low while it is below the inverter's threshold. XHC overpowers it
while CAL is high, and the hold still ends where H falls through the
threshold. The same check then gives 0.24, 0.66 and 10.2 nA at 0, 27 and
85 C, and the drawn core passes DRC and LVS (`signoff run
signoff/lipreg_erramp.toml`).

Model bench sweep of the extracted core
---------------------------------------

The first parameter deck swept fb across five copies of the extracted core
with n1 free, to read the gate sink against n1. ngspice fell back to gmin
stepping at every point and had not finished after 11 CPU minutes (plain
ngspice at tt, outside signoff). n1 has a gain of 75 from fb and nothing else
holds it. The sink table and the calibration pull-up now come from DC sweeps
of the stage-2 leaf with n1 driven (4 s), and the extracted core is run only
in the closed loop.

First-stage gm traded against the n1 capacitance
------------------------------------------------

The first fit of n1 against fb in the extracted core took the branch
admittance from the compensation leaf (3.86 kOhm, 10.07 pF) and gave
gm1 = 62 uS with 9.7 pF at n1, where the devices and wires on n1 carry about
0.1 pF (the model bench at tt). Below Rm's zero n1 and Cm move together, so
only gm1/(Cm + C1) is well measured, and the core's own branch (4.10 kOhm
with its switch, read from xcm_rm and xcm_rc) differs enough to move the
split. The bench now takes Cm's current from the core's Rm-Cm node xcm_rc,
and C1 from the extracted capacitors on n1, which gives gm1 = 32.4 uS and a
gain of 75.1 at tt. The stage-1 leaf's short-circuit gm at the same bias is
35 uS (DC sweep, outside the bench).

Rm three times too large passes the loop rows
---------------------------------------------

With Rm at L=42 on the sheet and in the layout, the loop bench on the
extracted core gave 51.8 degrees and 12.5 dB at ff_hot and 50 uA, and 58.8
degrees or more elsewhere (`signoff sim signoff/lipreg.toml loop --samples 0`
on a patched copy). Only the project row phase_margin_mismatch missed, at
40.6 degrees in sample 8. The planted Rm fault is therefore Rm at L=140, ten
times too large, which gives 38.0 degrees and 9.4 dB there.

Valid bit kept through an abort in the settle cycles
----------------------------------------------------

The first kept-code register cleared its valid bit as the search itself
started, after the nine settle cycles. The controller's bench against the
model (benches/lipreg_ctrl_tb.sv, Icarus, tt parameters of the model bench)
dropped en during the settle cycles of an enable with keep low and then
enabled with keep high: the controller closed the loop at the old code with
no search, where an abort must leave no code for keep. The bit now falls at
the enable itself whenever keep and a valid code do not both hold, and the
same bench passed every check. The bench's cycle count also read one cycle
late, because it tested done before the edge's update, and now waits 1 ns
after each edge.

Controller leakage above its first estimate
-------------------------------------------

The power-down budget first gave the controller 0.56 uA at the hot corner,
taken as 31 flip-flops at about 18 nA each from the kit's ff, 100 C, 1.95 V
Liberty. OpenSTA's report_power on the routed netlist with that Liberty gave
1.12 uA (flow bench of the sign-off run), with the logic gates leaking as
much as the flip-flops. The budget is now 2 uA for the regulator in
power-down at the hot corner, 0.4 uA for the analog blocks and buffers and
1.6 uA for the logic, and the flow bench prints the logic's leakage as the
row power_down_logic_hot.

Light-load margin riding on M9's threshold
------------------------------------------

The signed-off second stage mirrored the rest of a 15 uA bias 1:10 from M9,
a single W=0.5 um, L=0.5 um device that carries 0.2 uA at 50 uA of load. On
30 mismatch samples at ff_hot and 50 uA the phase margin spread from 36.5 to
71.9 degrees, sigma 7.5 (`signoff sim signoff/lipreg.toml loop --corner
ff_hot --at iload=50u --samples 30 --seed 7`, extracted core). A fit of the
margin against each device's threshold over 30 schematic samples gave
-0.37 degrees per mV on M9 (sigma 10.6 mV), 4 degrees of the spread, with the
two replica units next at about 1.5 degrees each. In weak inversion the
inner loop's gain is gm5 times the mirror ratio times the replica ratio, and
both ratios take the threshold difference of a few small devices.

We put a resistor RC from node C to VSS, so that C's resistance at light
load is set by RC and not by M9's 1/gm. The mirror went to 1:20 and the bias
to 12 uA, so that RC's current leaves the largest sink where it was. With
RC at 290 kOhm the same draw spread 58.4 to 68.0 degrees (sigma 2.3) at
ff_hot, but ss_cold spread 56.2 to 73.3 degrees (sigma 4.1), because the
extracted M9 showed 14.7 mV of threshold sigma there and carried more
conductance than RC. RC of 218 kOhm and the source resistors below brought
ss_cold to sigma 2.3 and mean less three sigma 61.6 degrees (`signoff sim
signoff/lipreg.toml loop --corner ss_cold --at iload=50u --samples 30`).

Output current limit spread by the mirror
-----------------------------------------

With the output shorted, the largest gate sink is the mirror ratio times
M9's largest current, and M9's threshold sigma moved the limit by 11 %
(one sigma) at ss_cold: 3.22 to 4.58 mA over 10 samples, so that mean less
three sigma fell under 3 mA (`signoff sim signoff/lipreg.toml short --corner
ss_cold`). Each mirror device now has a source resistor of the same
res_high_po unit, one under M9 and 24 in parallel under M10. They drop under
2 mV at light load and about 0.15 V at the largest sink, where they halve
the ratio's spread. The ratio went to 1:24 to lift the limit. Over 30 samples
the limit reads 3.70 to 4.19 mA at ss_cold and at most 5.46 mA at ff_hot.

Source resistors in parallel written with m=
--------------------------------------------

The 24 source resistors under M10 were first one instance with m=24 on the
sheet. The kit's res_high_po subcircuit takes mult only into its mismatch
term, and ngspice put no copies in parallel, so the schematic leaf had one
18 kOhm resistor under M10. The extracted core was right, since Magic draws
24 devices, but the model bench simulates the leaf: its largest sink fell to
14 uA and the model's output collapsed (undershoot 1200 mV against 5.9 mV on
the transistors, `signoff sim signoff/lipreg.toml model --corner tt`). The
sheet now has an array of 24 instances, which also gives each its own
mismatch draw.

Resistor layout from the kit's generator
----------------------------------------

The first RC snake took its ring tap at the upper left corner, where the
generator leaves the ring's local interconnect open, and Magic and KLayout
flagged a local interconnect area below 0.0561 um2. The tap now sits on the
ring's left side. The first parallel bank put contacts on pads that the
generator had already contacted, and its lower end and ring tap, both VSS,
rose on two straps 0.34 um apart whose vias clashed. The bank now reaches
the generator's metal 1 through a jog, and the ring tap joins the lower end
in metal 1 (`signoff run signoff/lipreg_erramp.toml`, DRC 0, LVS match).

Quiescent current stretch
-------------------------

The specification's stretch of 15 uA at tt was tried three times with the
second stage, the largest term. The stage must sink about 105 uA from the
gate at 2 mA and ss_cold, and more for the current limit, so the mirror ratio
times M9's largest current is fixed, and each added mirror unit loads node
C.

- Bias 12 uA, mirror 1:24, RC to VSS (the design kept): 24.0 uA at tt,
  nominal (`signoff sim signoff/lipreg.toml iq --corner tt --samples 0`).
- Bias 8 uA, mirror 1:30, RC to a diode level near C's light-load voltage,
  so RC draws nothing at light load: 21.1 uA, but the schematic margin at
  ff_hot and 50 uA fell to 56.8 to 65.4 degrees over 30 samples (draft leaf
  in `signoff sim --schematic`, outside the repository).
- Bias 7 uA, mirror 1:40 of W=0.42 um, L=0.35 um units, which keeps C's
  gate area: 19.1 uA, with 61.5 degrees at worst over 30 schematic samples
  at ss_cold against 67.0 for the design kept, and a sigma of 4.0 against 2.8
  (same kind of run).

Beside the second stage, the first stage's 4 uA tail, the feedforward
amplifier's 3 uA, the bias and trim references' 2 uA and the divider's
0.9 uA leave about 10 uA, so 15 uA needs a second stage of under 5 uA. We
kept the margin at yield level and left the stretch missed.

Rm ten times too large passes the locked margin row
---------------------------------------------------

With RC on node C the planted fault of Rm at L=140 left 46.7 degrees at tt
and 50 uA, and 47.2 and 49.0 degrees at ss_cold and ff_hot, so the locked row
phase_margin no longer failed and the fault check of the regulator's run
failed (fault_rm_ten_times of `signoff run signoff/lipreg.toml`, before this
note). The slip still takes about 19 degrees from the light-load margin,
which puts mean less three sigma of 30 samples near 40 degrees. The fault now
targets the project row phase_margin_3sigma.

Wake search that a port cannot move
-----------------------------------

To make the wake bench's search end away from mid-scale we first put a
current into the core's N2 port. Up to 9.9 uA left code 16 at every corner
(operating points of the extracted core at the search's trial codes, outside
the repository), because both pair inputs sit on VREF while CAL is high and
N2 is read after two stages of gain. The bench now draws about 0.44 uA from
the first stage's mirror node ND through a 1.6 MOhm kit resistor, reached by
its hierarchical name, which ends the search 8 or 9 codes from mid-scale
(wake bench of the sign-off run).

Timer node floating after an early power-down
---------------------------------------------

A wake-bench case whose enable falls 3 us after done, while the feedforward
reset timer still runs, held the timer node H at 1.37 V through the
following power-down on the signed-off leaf, and the supply drew 161 nA at
tt and 50 uA against the 10 nA of power_down_current (wake bench at tt with
the new case, before the fix). The floating H half-turned on its inverter.
An NMOS from H to VSS, driven from inverted BIAS_EN, now holds H low in every
power-down state. The three devices first went into the feedforward band,
the widest of the core, which grew the core by 7 %, so they now have a band
of their own. The case also made the wake deck 10 to 18 % slower, and the
transient's step is now capped at 100 ns, which the clock edges override
while the clock runs. No figure of the deck moved by more than 2 uV or 2 pA.

Model's n1 capacitance by subtraction
-------------------------------------

The first AC measurement of n1's capacitance subtracted the current that
VOUT's 1 F hold took from the current into n1. The result wandered from 160
to 510 fF between 1 kHz and 1 MHz (model bench at tt), because the extracted
Cm is 5 % above the leaf's and some current reached VOUT by a path that we
did not find. Holding the far end of Rm as well leaves a resistive branch at
n1, and the capacitance is then flat within 0.4 % over the band.

Calibration preamplifier oscillating on its own layout
------------------------------------------------------

At ff_hot two searches of one part ended one code apart in 3 of 10 samples
(trim bench of the signed-off revision). While CAL is high the second stage
is the latch's preamplifier, with a gain of about 70 from n1 to n2, and the
pull-up's drain P, which follows n2, ran on the metal-3 track next to n1
with 7.7 fF of coupling. That positive feedback made n2 swing from 0.2 to
1.84 V with a period of about 1.25 us whenever a trial landed near the trip
point, and the latch took whatever phase the strobe met. Removing that one
capacitor from the extracted netlist stopped it (probe of sample 6, outside
the repository). In the redrawn stage-2 band P's track lies three tracks
from n1 (0.05 fF), and the two searches agree in every sample of the sign-off
run. The row cal_code_repeat guards it.

VREF through 200 kOhm with RM held at VREF
------------------------------------------

With RM held at VREF and VREF through 200 kOhm, RM sat at 0.41 to 0.59 V
during the search after a re-enable, and at ff_hot sample 2 the second
search moved one code, from -1.5 to +1.6 mV of error (trim bench on the
signed-off revision with rref at 200 kOhm, two samples). RM is now held at
LEVEL, made in the comp leaf while CAL is high.

Trim drift at the reach against its budget at three sigma
---------------------------------------------------------

With 30 samples the drift of a kept code at the trim's specified reach read
3.80 to 4.19 mV against the 4.2 mV that the error budget leaves, and mean
and three sigma reached 4.21 mV (trim_drift bench of the sign-off run). The
figure is 30 mV at VOUT times the trim step's rise from 0 to 85 C, about
13 %, because the DAC's unit current follows the bias while the pair's gm/I
falls with temperature. Mismatch moves it by about 0.1 mV. No change of the
step's temperature coefficient was tried in this revision, so the per-sample
row gates and the three-sigma row is printed as an aim.

Divider ratio at three sigma with legs of 1000 um2
--------------------------------------------------

The first drawn divider kept the schematic's units (8 + 8 res_high_po units
of about 1000 um2 a leg) and missed its own ratio row of +-0.125 % at mean
and three sigma: 0.134 to 0.143 % on the schematic and 0.17 % extracted
(`signoff run signoff/lipreg_divider.toml` on that draw, 30 samples a
corner). The ratio's spread goes as one over the square root of a leg's
area, so a leg needs about 2370 um2 for 0.1 % at three sigma. The units are
now W=1.41 um, L=210 um, 0.78 MOhm in all. The tap's pole goes as 1/L^2 at a
fixed resistance per unit, and it stays near 3.1 MHz at tt (3.08 MHz
extracted, `divider_ratio` bench), far above the loop's crossover. The
extracted ratio is -0.081 to +0.079 % at mean and three sigma.

Divider interleave off its centre
---------------------------------

The first interleave repeated ULLU four times along the row. Its centroids
are equal for a linear gradient only about a point off the row's middle,
and the tap came out beside a unit, not at the centre, so the tap's route
was not symmetric. The row is now ULLUULLU and its mirror image (with a
dummy at each end), which puts FB's joint at the exact centre and cancels a
linear gradient about it.

Pass device's VIN sheet and the wide-metal rule
-----------------------------------------------

The first pass array joined its VIN stripes under one metal-2 sheet with
holes for the VOUT stripes. Magic's full rules flagged the sheet's edges at
the holes, because a wide metal needs more space to the next shape than a
minimum one (DRC of `signoff run signoff/lipreg_pass.toml` on that draw; LVS
matched). Each stripe now carries its own metal-1 and metal-2 stack to a
strap outside the array, VIN leaving downward and VOUT upward, so no wide
sheet lies over the fingers.

Latch outputs loaded unequally by a neighbouring track
------------------------------------------------------

The first drawn latch met its offset row, but its offset without mismatch
moved from -4.10 mV on the schematic to +4.88 mV extracted
(`signoff sim signoff/lipreg_latch.toml latch_offset --corner tt --samples
0`, and the same bench on the schematic). In the latch's channel out_in's
metal-3 track lay beside VSS's and out_ref's beside an empty one, so out_in
carried 21.5 fF against out_ref's 18.9 fF in Magic's extraction, and the
drain pair differed by 0.8 fF the same way. Each pair now has an empty track
on either side: out_in and out_ref carry 20.8 and 20.2 fF, and the offset
without mismatch is -0.59 mV (same bench).

Whole-circuit runs slowed by the drawn pass device
--------------------------------------------------

With the pass device, divider and latch extracted, a clean clone's CI took
22.6 minutes on 8 cores, over its 20-minute budget. Magic's netlist gives
each finger its own transistor, so the pass device's one 48-finger device
became 52 and the core carried 262 (trim bench at tt, 20 % more time than
with the three blocks as schematics). The regulator's benches now take the
core and the pass device with their parallel fingers merged, with mult
carrying the kit's mismatch for the merged area. The start-up deck at tt
and 1 mA gives the same figures to the last digit in 38 % less time, and
the regulator's sign-off run fell from 24 to 12 minutes.

A boost from VOUT that fed the second stage's node C
----------------------------------------------------

The first step detector drove a PMOS from VOUT straight into node C, so that
a dip put current into the gate-sink mirror. At ss_cold the closed loop's
operating point then sat at VOUT = -0.14 V: with VOUT low the device ran
backwards from C, node C (0.51 V) stayed under M9's threshold, and the 12 uA
of Ib flowed into VOUT instead of the gate sink (step bench in plain ngspice
on the schematic leaves, outside the repository). The boost now enters a
diode of its own (BD) and reaches N2 through a 1:12 mirror (BM), which no
current can drive backwards.

VOUT latched high at no load and the fast, hot corner
-----------------------------------------------------

With the boost device BU as an LVT PMOS in a well on VOUT, its leakage at
ff_hot, with DU 60 mV under VOUT, times BM's 12 held the pass gate down
against the replica diode, the gate's only pull-up at no load. The loop
bench's no-load run found a second operating point with VOUT near the
supply, and its return ratio started at 180 degrees (`signoff sim
signoff/lipreg.toml loop --corner ff_hot --at iload=50u`). BU now sits in
the VIN well, which raises its threshold, and one bias unit (BB) bleeds
0.27 uA from BD, more than BU's leakage and far less than its current in a
dip. The no-load margin at ff_hot is 43.4 degrees in the same bench.

Step detector slowed by its wiring
----------------------------------

On the schematic the detector held the 1 us full-load step to 28 to 32 mV,
and on the extracted core to 37 to 45 mV (step bench at the three corners).
DU, DO and BD carried 29, 54 and 45 fF of wire, and the first sinks of
0.13 uA took most of a microsecond to swing them. The sinks now carry twice
that, and BM sits beside its diode, so N2, a strong node, takes the long
wire instead of BD. The extracted step reads 37 to 39 mV. Four times the
current gained nothing more, because the trip level, not the swing, then
sets the dip.

Core widened by the detector's first placement
----------------------------------------------

The first drawing of the detector grew the core from 50,523 to 82,016 um2.
Its sinks of L=16 filled a band 227 um wide, and VB's 4 pF hold capacitor
widened a Miller band to 191 um, against 167 um before. The sinks are now
units of L=4 in a band of their own, and VB's hold is 4 MOhm of xhigh_po and
2 pF, placed in RC's band, with the same 8 us. The core is 58,609 um2.

A step detector in the VIN well fired on a line step
----------------------------------------------------

Moving the wells of REP, CGU and CGO from VOUT to VIN made the detector
trip about 30 % sooner in VOUT, since a dip then also raises the devices'
thresholds, and the full-load step fell by 7 mV on the schematic leaves
with estimated wiring. But VB then followed VIN through the gates'
capacitance, and a VIN step of 150 mV in 1 us at 1 mA moved VOUT by 55 to
157 mV, against 2 to 4 mV with the wells on VOUT (plain ngspice at the three
corners, outside the repository). The wells stay on VOUT. The detector
gained the same 7 mV from devices of twice the area, whose smaller offset
let the undershoot trip move from 14 to 10 mV at the same five sigma.

Divider recut with no unit at the centroid
------------------------------------------

The power-good tap needs one unit between PGTAP and FB, and both ratios
cancel a linear gradient only if that unit sits at the centroid of all 26.
A plain row of 26 stripes has no stripe there, and one added dummy does not
move it there either. Two dummies inside the row (slots 4 and 12) put the
centroid on slot 15, where the single unit sits. With that unit fixed, both
ratios cannot also cancel a quadratic gradient: the order cancels it for FB
exactly, and PGTAP keeps 0.0024 % for a quadratic gradient of 0.1 % at the
row's ends (a calculation from the slot positions). Orders built only from
joints between neighbouring stripes gave no exact linear cancellation, so
the bottom joints use metal-2 tracks on two levels.

A failed measure hid the divider's other figure
-----------------------------------------------

In ngspice, ``print a b`` prints nothing at all if one of the vectors is
undefined, for example after a failed measure (checked with a small deck).
A PGTAP measure that failed would have hidden FB's figure as well. Each
figure of the divider bench now has its own print, and a test checks that a
missing figure stays missing, never zero.

Power-good pair: tail out of saturation and tap capacitance
-----------------------------------------------------------

A first nfet pair of W=4 L=4 at 0.6 V common mode left its tail 20 to 40 mV
above VSS, in triode. Short, wide units (L=0.5) fixed that. In regulation the
first-stage output then collapsed and the tap's device went into triode,
which put 70 to 90 fF on PGTAP. A switched LVT clamp now holds that output
above the tail, and PGTAP carries 86 to 90 fF with the final pair of 22 um2,
which the offset needs (`signoff run signoff/lipreg_pg.toml`).

Power-good offset larger than estimated
---------------------------------------

The kit scales nfet mismatch by its length and width factors (1.11 at
L=0.5), and a pair of 16 um2 on PGTAP reached 4.6 mV at mean and three sigma
against the 4.2 mV row. Seeds 1 to 30 also gave 1.2 to 1.3 times the sigma
of 100 samples. The tap's device is now 22 um2 against three times that on
VREF, at the same density, and the row reads -3.28 to +3.48 mV at mean and
three sigma at ss_cold and ff_hot (the clean clone's run of this revision).

Power-good chatter
------------------

With the hysteresis switch in M4's source, its floating node charged to
0.45 V and dumped onto the tail when the switch closed. That kicked PGTAP by
7 mV through the divider's 200 kOhm and PGCMP chattered. The switch now sits
on M4's drain side. A plain inverter on the slow second-stage output also
chattered through its own Miller charge, and a Schmitt trigger replaced it.
Since switching kicks PGTAP by 1 to 7 mV, the leaf's bench reads the tap's
source, not the tap, at each crossing.

Power-good loads at the kit's model limit
-----------------------------------------

The kit's pfet fails its parameter check (negative Pclm) at W=0.42 to 0.45
and L=20 at the ss corner. The loads are W=0.62, and the second-stage device
is W=0.42 L=17.

Power-good fall delay extracted
-------------------------------

The extracted leaf took 5.8 us to fall at ff_hot against 3.6 us on the
schematic, from wiring on the first- and second-stage outputs. Metal-4
columns pinned over the mirror's output device, the pair's drains on the
middle stripe, a smaller second-stage device and a tail of 0.25 uA brought it
to 3.6 us (same run). A second-stage current ratio also left -0.1 to -0.2 mV
of systematic offset, which that device's W and L now cancel.

Start-up and wake slowed at full load by the step detector
----------------------------------------------------------

With the detector, enable to VOUT within 1 % at ss_cold and 2 mA takes
39.7 us against 36.0 us before, and a wake 19.7 us against 16.5 us, under a
20 us limit (this revision's sign-off run). VOUT's rise after CAL falls runs
far ahead of VB's 8 us hold, so the rise detector takes its 3 uA from node C
through the rise, and the gate sink that 2 mA needs comes late. A rise
detector of 1 or 2 uA gave 16.4 to 16.7 us but let the fast step's
overshoot reach 39 to 45 mV (wake, startup and step benches at ss_cold and
2 mA). A switch that shorted VB's hold resistor while the feedforward's
HOLD runs gave 18.3 us, but the clean clone's run then read 26 to 34 uA of
quiescent current over 30 samples at tt (37.1 uA at mean and three sigma,
against 35) and 37.7 degrees of margin on one sample at ff_hot, so it was
taken out. The wake row is met at the three corners with 0.3 us to spare,
and the start-up's pace at full load stays open (datasheet, Limits of use).

Wake and start-up at the fast corner with 1.62 V in at 0 C
----------------------------------------------------------

At ff with passives low, 1.62 V in, 0 C and a 2 mA resistor, a wake at the
kept code reaches 1.2 V within 1 % 86.4 us after en, against 20 us, and the
start-up takes 86.4 us, or 119.2 us with a 2 mA current sink, against
100 us. done rises 11.3 us after en, so the rest is VOUT's climb after
calibration, the slow climb of the note above. It shows at 2 mA only: the
wake takes 14.9 us at 50 uA and 15.2 us at 1 mA there, and the pass device
has least headroom at 2 mA with 1.62 V in. The cause was not traced further.
The wake and startup benches run at the three sign-off corners and end at
133 and 60 us, so they never met this case. The figures come from
``signoff sim sim/crossings.toml wake --corner ff_cold_lowvin --samples 0``
at each load, and the same for startup, with the 2 mA decks' transient
lengthened to 200 and 160 us and, for the second start-up figure, the load
resistor replaced by a current sink. No fix in this revision; the
datasheet's Limits of use states the case.

Power-good hysteresis read through the comparator's delay
---------------------------------------------------------

The first pg bench ramped VOUT at 0.5 mV/us, and the comparator's delay at
small overdrive lifted the rising threshold and lowered the falling one by
about 5 mV each: the hysteresis read 29.7 mV at ff_hot against its 30 mV
limit, while the leaf's own bench gave 20 mV at VOUT (pg bench at the three
corners, and the regulator's run before the change). The bench now crosses
each threshold's window at 0.25 mV/us and reads 16.9 to 25.3 mV (the clean
clone's run of this revision).
