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

Phase margin at ff_hot and 50 uA (open)
---------------------------------------

The loop bench gives 41.1 degrees at ff_hot and 50 uA against 45. The worst
crossing is the inner loop's, near 5.4 MHz. Attempts, each run with
`signoff sim signoff/lipreg.toml loop` on the schematic at all three corners:

- M10:M9 from 14 to 12: 46.2 degrees at ff_hot, but the gate sink can no longer
  carry 2 mA at ss_cold. With the second-stage bias raised from 10 to 11 uA to
  restore it, ss_cold at 2 mA still failed.
- A weaker M5 (W=1.6 um): 49.7 degrees at ff_hot, 36.1 at ss_cold and 50 uA,
  because n1 rises and the pair's output device loses headroom.
- A 2 pF MIM across the upper divider leg: 33.9 degrees at ff_hot. The tap's
  own pole limits the outer loop at high frequency and helps here.
- Replica ratio 30: 42.3 degrees at ff_hot.

The row stays pending. The sign-off run of the final leaves reads 40.4 degrees
there (41.1 degrees with the hand-written reference netlist, whose multi-finger
devices carried larger drain areas).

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
