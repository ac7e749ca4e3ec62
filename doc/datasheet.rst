lipreg-autotrim
===============

1.2 V low-dropout regulator with power-up offset trim, SKY130
-------------------------------------------------------------

lipreg-autotrim is a 1.2 V low-dropout regulator for the always-on control and
monitor domain of an optical-link transceiver. It runs from 1.62 to 1.98 V at
0 to 85 C and holds a load of 50 uA to 2 mA on 500 pF of cap_mim_m3_1, with
less than 35 uA of quiescent current. At enable a successive-approximation
controller trims the error amplifier's input offset with a 5-bit current DAC,
so the output lies within 10 mV of 1.2 V with mismatch.

The error loop is a three-stage amplifier whose third stage is the PMOS pass
device. It is compensated by single RC-Miller and gain-enhanced feedforward
compensation (SMGFC), after "An improved frequency compensation technique for
low-power low-voltage three-stage operational amplifiers with high capacitive
loads", Sec. 2 and Fig. 1. One Rm-Cm branch runs from VOUT to the first-stage
output n1, and a small voltage amplifier, AC-coupled to an NMOS
transconductor, feeds the error input straight to VOUT.

Features:

- 1.2 V from 1.62 to 1.98 V, 50 uA to 2 mA, 500 pF output capacitor
- offset trimmed at every enable in about 32 us, or a kept code restored in
  12 clock cycles
- power-down with the trim code held, also with the clock stopped
- power-good output, low through calibration, power-down and reset
- error amplifier core, pass device, divider, latch and power-good
  comparator drawn in Magic, each DRC clean and LVS matched: 58,609, 778,
  7,910, 6,189 and 8,165 um2, 81,651 um2 of drawn blocks before assembly
  (``signoff run`` of each block's configuration)
- output current limited to 3.7 to 5.7 mA with the output shorted
- controller in synthesisable SystemVerilog, placed and routed on sky130hd

.. figure:: lipreg_erramp_layout.png
   :width: 60 %

   Layout of the error amplifier core (``make layout-png``).

.. figure:: lipreg_pass_layout.png
   :width: 60 %

   Layout of the pass device: 48 pass fingers with the two replica fingers
   at the centre and a dummy at each end, the gate switches and pull-ups to
   the right, VOUT's strap above and VIN's below (``make layout-png``).

.. figure:: lipreg_divider_layout.png
   :width: 25 %

   Layout of the divider: 13 + 13 res_high_po units of W=1.41 um,
   L=129.23 um, interleaved about the unit between PGTAP and FB, with two
   dummies inside the row and one at each end; FB leaves at the bottom,
   VOUT, PGTAP and VSS at the top (``make layout-png``).

.. figure:: lipreg_latch_layout.png
   :width: 60 %

   Layout of the latch: logic above, the StrongARM latch in mirrored halves
   about its tail, the hold capacitors and the VIN/2 tap's resistor row
   below (``make layout-png``).

.. figure:: lipreg_pg_layout.png
   :width: 60 %

   Layout of the power-good comparator: the pair in one row between dummies
   with the tap's units on the row's centroid, the stacked load mirror in
   two rows, and the second stage, Schmitt trigger and power-down switches
   (``make layout-png``).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - input, analog branches and the controller's cells
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 1.2 V
     - regulated output, 500 pF of cap_mim_m3_1 to VSS
   * - VREF
     - input
     - 0.6 V, up to 200 kOhm source
     - reference, drives gates only
   * - IBIAS
     - input
     - 1 uA into the pin
     - bias current, sunk by an NMOS diode
   * - CLK
     - input
     - VIN logic, 1 MHz
     - controller and latch clock, may stop in power-down
   * - RST_N
     - input
     - VIN logic
     - asynchronous reset, clears the kept code
   * - EN
     - input
     - VIN logic
     - regulator on; low is power-down
   * - KEEP
     - input
     - VIN logic
     - at enable, close the loop at the kept code if it is valid
   * - DONE
     - output
     - VIN logic
     - calibration complete and loop closed
   * - PG
     - output
     - VIN logic
     - power good: VOUT above its rising threshold and DONE high

Operation
---------

When EN rises, the controller turns on the bias and raises CAL. The pass gate
is pulled to VIN and isolated from the second stage, the feedback input is
taken from VREF, and the Rm-Cm node is held at a level that an LVT diode in
the core makes while CAL is high. After eight settling
cycles the controller sets the trim code MSB first. Each bit takes four
cycles, and the latch compares the second-stage output with a VIN/2 tap on the
fourth. A half-step source on the diode side of the mirror, on only while CAL
is high, centres the residual at ±0.5 step. After the LSB, CAL falls, the
loop closes and DONE rises, 32 clock cycles after EN.

The code of a completed search is kept in a register with a valid bit. The bit
falls as a search starts and rises only when it completes, so an abort leaves
no partial code. An enable with KEEP high and a valid code closes the loop at
the kept code after the eight settling cycles, with no search. KEEP high with
no valid code starts a search.

EN low is power-down. The bias and every analog branch are off, the pass gate
is at VIN, and DONE is low. The controller clears its sequencer without a
clock, so the clock may stop with EN. The kept code is held while RST_N stays
high.

.. list-table:: Controller cycles after EN
   :header-rows: 1

   * - Cycles
     - Action
   * - 0 to 2
     - EN synchronised
   * - 3
     - BIAS_EN and CAL rise
   * - 4 to 12
     - bias and amplifier settle
   * - 12 to 32
     - five bit trials of four cycles, MSB first (search only)
   * - 32 (12 with a kept code)
     - CAL falls, DONE rises

Electrical characteristics
--------------------------

Every figure below is from the sign-off run of this revision (``signoff run
signoff/lipreg.toml``), written out by ``make plots`` from its table of
figures. Each column gives the least and greatest figure at that corner over
the loads and mismatch samples of the row. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V,
85 C, low). Rows with mismatch use 10 or 30 fixed-seed samples, and rows
marked "mean and three sigma" are judged on that statistic of 30 samples. In
every transistor bench the error amplifier core, the pass device, the
divider, the latch and the power-good comparator are simulated as extracted
from their layouts, with
wire capacitance, the core and the pass device with their parallel MOS
fingers merged. The kit buffers are the kit's cell netlists, which carry no
junction areas or wire capacitance, and 10 to 20 fF stands for each wire
between the blocks, which are not yet assembled. The whole-circuit benches
(startup, iq, trim and wake), the pg bench and the trim_drift bench drive
VREF through 200 kOhm, and the loop, supply-rejection, load-step and noise
benches, with the short, tail and trim_span benches, drive it through
1 kOhm. The startup and wake benches load VOUT with a resistor that draws
the load current at 1.2 V. The controller runs as its RTL in d_cosim. Rows
marked stretch gate nothing. The flow's rows time the routed controller at
the kit's slow and fast Liberty within one run, and the logic rows run the
RTL in Icarus, so they show under tt only.

.. include:: characteristics.rst

Output current limit
--------------------

The loop limits the output current by itself. With the output shorted, n1
falls, M5 turns off, and the second stage sinks its largest current from the
gate node, about 200 uA, which the replica ratio of 24 scales to the pass
device. With the output shorted to VSS through 1 Ohm the loop holds 3.66 to
5.74 mA over the corners and 30 mismatch samples (short bench of the
sign-off run), so the pass device and the supply see at most 2.9 times the
full load. The limit is not a
protected state: VIN carries the limit for as long as the short lasts.

Power good
----------

PG tells the always-on domain that VOUT is in range. A comparator leaf
(lipreg_pg) compares the divider's tap PGTAP, at 14/26 of VOUT, with VREF,
so PG's rising threshold is 0.6 V x 26/14, 1.114 V, 93 % of 1.2 V. Its
hysteresis is one-sided: a share of the pair's current steers into the
first-stage output only while PGCMP is high, which lowers the falling
threshold and leaves the rising one alone. A kit and2 cell makes PG from
PGCMP and DONE, so PG is low through calibration, in power-down and after
reset, and falls with PGCMP without a clock edge. With BIAS_EN low the
comparator draws no current and holds PGCMP low. The comparator takes its
tail from the bias leaf's NB line, and its pair is sized for about 1.1 mV of
offset at the tap, one sigma.

.. list-table:: Power good (sign-off run)
   :header-rows: 1

   * - Figure
     - Condition
     - Value
   * - Rising threshold
     - VOUT ramped at 0.25 mV/us, three corners
     - 1.1164 to 1.1168 V
   * - Rising threshold with mismatch
     - 30 samples at ss_cold and ff_hot, mean and three sigma
     - 1.1118 to 1.1211 V (1.114 to 1.1195 V per sample)
   * - Hysteresis, rising less falling threshold
     - the same ramp, three corners; the figure includes the comparator's
       delay, so it grows with a faster ramp (29.7 mV at ff_hot on
       0.5 mV/us, doc/failures.rst)
     - 16.9 to 25.3 mV, 13.7 to 20.9 mV of it static (leaf run)
   * - PG low after VOUT drops to 1.05 V
     - step from 1.2 V, three corners
     - 1.6 to 3.7 us
   * - PG low after the output is shorted
     - 30 samples at each corner
     - 1.0 to 2.0 us
   * - Enable to PG high
     - 50 uA and 2 mA, three corners
     - 37.0 to 38.5 us
   * - Comparator supply current
     - PG high and low, three corners
     - 0.37 to 0.38 uA

The step benches count no fall of PG through the load steps of 50 uA to
1 mA in 5 us and 50 uA to 2 mA in 1 us, PG is below 0.1 of VIN in
power-down with the clock stopped, and a wake ends with PG high (rows
pg_step_drops, pg_power_down, pg_wake).

.. figure:: power_good.png
   :width: 70 %

   VOUT, PG and DONE at start-up at tt and 1 mA (startup bench), and VOUT
   and PG as VOUT drops from 1.2 to 1.05 V at tt (pg bench), both of the
   sign-off run.

Load steps
----------

A step detector in the second stage holds VOUT through load steps faster
than the loop. A replica LVT device biased from VOUT sets a level VB that
follows VOUT with an 8 us hold. Two devices of the same size see VOUT
against VB: one trips when VOUT falls 10 mV faster than VB follows and pulls
the pass gate down through a 1:12 mirror, the other trips when VOUT rises
8 mV and takes up to 3 uA from the second stage's internal node, so the gate
sink eases. Both rest off, so the small-signal loop does not include them.
A load step from 50 uA to 2 mA in 1 us dips VOUT by 32.9 to 35.1 mV and the
step back overshoots by 22.6 to 28.6 mV over the corners (step bench), against
50 to 56 mV without the detector.

Typical curves
--------------

.. figure:: startup.png
   :width: 70 %

   Enable, calibration and start-up at tt and 1 mA (startup bench of the
   sign-off run). DONE rises 32 clock cycles after EN, and VOUT reaches 1 %
   of 1.2 V a few microseconds later.

.. figure:: load_step.png
   :width: 70 %

   Load step from 50 uA to 1 mA and back with 5 us edges at each corner
   (step bench of the sign-off run), with the real-number model's step at tt
   from the model bench of the same run.

.. figure:: loop_gain.png
   :width: 70 %

   Return ratio by double injection between n2 and the pass gate at tt,
   50 uA and 2 mA (loop bench of the sign-off run).

.. figure:: psrr.png
   :width: 70 %

   Supply rejection at 1 mA against frequency at each corner (psrr bench of
   the sign-off run).

.. figure:: calibration.png
   :width: 70 %

   VOUT error at 1 mA before trim and after calibration for the 10 mismatch
   samples at each corner (trim bench of the sign-off run).

Real-number model
-----------------

rtl/lipreg_model.sv models the loop, the calibration path and the latch for
Icarus, and every parameter comes from a block run at the corner (the core's
gain, offset and trim step from the extracted core, Rm and Cm from an AC run
of the compensation leaf, the gate node, the pass device and gmf·Av* from
their leaves). The model bench of the sign-off run compares the model's
50 uA to 1 mA step with the transistors' at each corner (row
model_undershoot above, and the lower curve of the load-step figure). The
controller's testbench runs against the same model, and the records that are
too long for CI, the calibration over 1000 offset draws per corner and the
load step up to 2 mA, are in doc/model_records.rst (``make model-records``).

Controller
----------

The controller is placed and routed by the stock OpenROAD flow for sky130hd
and timed at the kit's slow (ss, 100 C, 1.6 V) and fast (ff, -40 C, 1.95 V)
Liberty with a 5 % derate (doc/flow.rst). It holds 32 flip-flops on a die of
68.9 by 68.9 um.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz clock
   * - rst_n
     - input
     - asynchronous reset; clears the kept code and its valid bit
   * - en
     - input
     - synchronised on two edges; low clears the sequencer at once
   * - keep
     - input
     - sampled with en; with a valid code, close the loop without a search
   * - cmp
     - input
     - latch decision, read on the rising edge after each strobe
   * - trim[4:0]
     - output
     - search register during a search, kept code otherwise
   * - cal, bias_en
     - output
     - calibration state and bias enable
   * - strobe_en
     - output
     - enables the strobe gate for the low half of the fourth cycle of a bit
   * - done
     - output
     - loop closed

Comparison with the SMGFC paper
-------------------------------

The loop uses the structure of "An improved frequency compensation technique
for low-power low-voltage three-stage operational amplifiers with high
capacitive loads", Sec. 2 and Fig. 1: one Rm-Cm branch from the output to the
first stage, and a feedforward transconductor driven through a voltage
amplifier. That amplifier gives 74 dB, 52 degrees and 21.9 MHz of
gain-bandwidth into 300 pF from 1.2 V, at 0.24 mW in 180 nm CMOS. Here the
third stage is the pass device, the load is 500 pF with 50 uA to 2 mA
through it, and the whole regulator draws under 30 uA from 1.8 V at no load.
We changed three points of the paper's scheme:

- The gate node is loaded by a replica diode of the pass device, so its
  resistance follows the load and its pole stays above the inner Miller
  loop's crossover (design review finding 1). The paper's high-impedance
  second-stage output would leave a right-half-plane pair at light load.
- The feedforward amplifier is AC-coupled to gmf, because its gain would
  turn its own offset into a large error in the sink current (finding 3).
- The second stage's internal node is held by a 218 kOhm resistor beside
  the mirror's input device, so at light load the inner loop's gain follows
  the resistor and the load rather than the thresholds of a few small
  devices (finding 20).

We also added one path that the paper does not have: a step detector on VOUT
that drives the gate sink while a fast load step outruns the loop (see Load
steps). It rests outside its trip levels, so the small-signal loop and the
figures below do not include it.

The table compares our runs with the paper's amplifier. Our DC gain is the
return ratio of the regulator's loop at the pass gate at 1 Hz, and our power
is the quiescent power at no load, VIN times the quiescent current. The load
current itself is not counted.

.. list-table::
   :header-rows: 1

   * - Figure
     - SMGFC paper
     - lipreg-autotrim, tt
   * - DC loop gain
     - 74 dB
     - 81.5 dB at 50 uA, 66.9 dB at 1 mA, 60.1 dB at 2 mA
   * - Unity-gain frequency
     - 21.9 MHz
     - 3.20 MHz at 50 uA, 7.16 MHz at 1 mA
   * - Phase margin
     - 52 degrees
     - 67.3 degrees at 50 uA, 75.9 at 1 mA
   * - Load capacitance
     - 300 pF
     - 500 pF
   * - Power
     - 0.24 mW
     - 0.049 to 0.054 mW (27.4 to 30.1 uA at 1.8 V)
   * - UGF times load over power
     - about 27,400 MHz·pF/mW
     - 29,600 at 50 uA, 66,300 at 1 mA (MHz·pF/mW), at 0.054 mW

Our figures are from the loop bench of the sign-off run (rows loop_dc_gain,
loop_unity_frequency and phase_margin) and from the iq bench's 10 samples at
tt, all of the clean clone's sign-off run. The
paper's figures are those of its own three-stage amplifier, as quoted above.
At 2 mA the pass device's gain falls, which leaves the loop gain near 60 dB.

Limits of use
-------------

- The minimum load in normal operation is 50 uA, and every row is held from
  there up. Loads below it belong to the retention mode, which is not part
  of this revision. The loop stays stable with only the divider's current as
  load, and the no-load phase margin is reported (row phase_margin_no_load).
- The start-up time holds for a load whose current falls with VOUT, such as
  a resistor. The step detector's rise path slows the climb to full load at
  the fast corner with 1.62 V in at 0 C. There a wake at 2 mA misses 20 us
  with a resistor too, a 2 mA load that keeps its current as VOUT rises also
  misses the 100 us start-up, and a 2 mA resistor can miss 100 us on a part
  with adverse mismatch. On the wake and startup benches there, run until
  VOUT settles, a wake takes 14.9 us at 50 uA, 15.2 us at 1 mA and 86.4 us
  at 2 mA, and the start-up at 2 mA takes 86.4 us with the resistor and
  119.2 us with a current sink (doc/failures.rst).
- VREF may come through up to 200 kOhm. It drives gates only, and the Rm-Cm
  node is held from the core's own level during calibration. Against 1 kOhm
  the error after calibration moves by 0.007 mV at most over 30 samples
  (trim bench at the three corners). The supply-rejection rows are read
  with VREF through 1 kOhm, and a 200 kOhm source lowers the supply
  rejection.
- A wake with a kept code does not search again. The trim step rises about
  13 % from 0 to 85 C, so a part whose offset lies beyond the specified trim
  reach of ±15 mV at the input should enable with keep low after a large
  change of temperature (row trim_step_drift).
- The controller's leakage in power-down is taken from the kit's Liberty,
  because d_cosim draws no current.
- The five analog blocks are drawn and simulated extracted, but not yet
  assembled: the wires between them are estimated at 10 to 20 fF each, and
  the kit buffers are simulated as the kit's cell netlists, which have no
  junction areas or wire capacitance.
- The output noise is an estimate from .noise of the closed loop after
  calibration, because ngspice has no periodic noise analysis. It counts the
  1 kOhm source of VREF but not the reference's own noise.
