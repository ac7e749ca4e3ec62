Real-number model
=================

rtl/lipreg_model.sv models the regulator's loop, its calibration path and
the latch in real numbers for Icarus Verilog 13 (``iverilog -g2012``). It
steps every 5 ns and follows the loop's equations: the first stage with its
offset and trim current, n1, the stage-2 current subtraction into the gate
node, the replica-loaded gate, the pass device, the Rm-Cm branch from VOUT to
n1, the AC-coupled feedforward sink, the divider and the 500 pF load. Each
parameter comes from a block run at the corner, and the model bench compares
the model's 50 uA to 1 mA load step with the transistors'.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - bias_en
     - input logic
     - bias and amplifier on; low is power-down, with the gate at VIN
   * - cal
     - input logic
     - calibration: gate at VIN and isolated, fb from VREF, Miller branch
       open at n1 with its Rm-Cm node held, n2 pull-up on
   * - strobe
     - input logic
     - latch clock, decision on its rising edge
   * - trim[4:0]
     - input logic
     - trim code, 16 is mid-scale
   * - offset_v
     - input real
     - first-stage input offset in V; it adds to VREF at the pair, so a
       positive offset raises VOUT by about twice its value
   * - iload
     - input real
     - load current in A
   * - vout
     - output real
     - VOUT in V
   * - cmp
     - output logic
     - latch decision, high when n2 is above VIN/2
   * - pgcmp
     - output logic
     - power-good comparator: high once VOUT passes 1.1164 V, low below
       1.0950 V or in power-down

The power-good thresholds are constants in the model, the rising and
falling thresholds of the pg bench at tt without mismatch in the sign-off
run. The top's and2 cell makes PG from pgcmp and DONE, and the controller's
testbench (benches/lipreg_ctrl_tb.sv) does the same and checks that PG is
low whenever DONE is, and high once VOUT has settled.

A higher code pulls n1 and n2 down, as in the trim bench, so the search
settles on a lower code for a positive offset. With the tt parameters an
offset of +3 mV ends at code 14 and -3 mV at code 18
(tests/test_lipreg_model.py).

Parameters
----------

The file named by ``+params=FILE`` holds one ``name value`` per line in SI
units. A missing, repeated, unknown or garbled entry stops the model with
$fatal. The model bench (scripts/model_bench.py) writes it from these runs:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Run
   * - vin, vref
     - the corner's supply, and VREF from the core's run
   * - stage1_gain, stage1_gm, stage1_level, trim_step_current
     - extracted core in the closed loop at 1 mA (benches/model_core.sp):
       n1 against fb from 1 Hz, with VOUT and n2 held for AC, and the
       operating points at codes 16 and 15
   * - stage1_cap
     - the same run: an AC current into n1 with fb, n2, VOUT and the Rm-Cm
       node held, the capacitance from the admittance between 10 kHz and
       1 MHz. The sum of the extracted wiring capacitors on n1 is printed
       beside it as stage1_wiring_cap (about 105 fF against 403 to 410 fF).
   * - gate_cap, divider_pole
     - the same run: the gate node's admittance, and the tap against VOUT
       with the core's input on it
   * - sink tables, cal_pullup, sink_output_conductance, tail_current,
       stage1_low
     - stage-2, stage-1 and bias leaves (benches/model_stage.sp): the gate
       sink against n1 at the gate levels of 50 uA, 1 mA and VIN/2, the
       pull-up with CAL high, the tail steered whole
   * - pass and replica tables, pass_slope, load_cap, divider_ratio,
       divider_res
     - pass-device, divider and load leaves (benches/model_gate.sp)
   * - miller_res, miller_cap
     - AC run of the compensation leaf with its switch closed
       (benches/model_comp.sp)
   * - ffwd_gain, ffwd_low_corner, ffwd_high_corner, ffwd_current,
       ffwd_hold
     - feedforward leaf (benches/model_ffwd.sp): the sink current against fb,
       fitted as one high-pass and one low-pass pole, and the gate reset
       after CAL falls

Limits
------

- n1 is clipped between the level where the sink saturates and VIN, which
  changes nothing downstream but the recovery time from a rail.
- During CAL, n2 is the pull-up against the sink through the sink's output
  conductance, so the decision is exact and the preamplifier's delay is not
  modelled.
- During CAL the model holds the Rm-Cm node at VREF. The core holds it at
  its own level LEVEL, an LVT diode's voltage, which the trim bench reads at
  0.61 to 0.72 V during a search over the three corners.
- The feedforward sink is linear in its input and cannot source current.
- The Av* pair has no offset, and the divider and load have no mismatch.

Records that are too long for CI are in doc/model_records.rst
(``make model-records``).
