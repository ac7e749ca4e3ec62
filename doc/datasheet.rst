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
- error amplifier core drawn in Magic (42,542 um2), DRC clean and LVS matched
- controller in synthesisable SystemVerilog, placed and routed on sky130hd

.. figure:: lipreg_erramp_layout.png
   :width: 60 %

   Layout of the error amplifier core (``make layout-png``).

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
     - 0.6 V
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

Operation
---------

When EN rises, the controller turns on the bias and raises CAL. The pass gate
is pulled to VIN and isolated from the second stage, the feedback input is
taken from VREF, and the Rm-Cm node is held at VREF. After eight settling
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
85 C, low). Rows with mismatch use 10 fixed-seed samples. In every transistor
bench the error amplifier core is simulated as extracted from its layout, and
the pass device, divider, latch and kit buffers as schematics with junction
areas. The controller runs as its RTL in d_cosim. Rows marked stretch gate
nothing. The flow's rows time the routed controller at the kit's slow and
fast Liberty within one run, and the logic rows run the RTL in Icarus, so they
show under tt only.

.. include:: characteristics.rst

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
