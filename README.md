# lipreg-autotrim

lipreg-autotrim is a 1.2 V low-dropout regulator for SKY130 that trims its own error-amplifier offset at power-up. It feeds the always-on control and monitor domain of an optical-link transceiver from 1.62 to 1.98 V, at 0 to 85 C, with 50 uA to 2 mA of load on 500 pF of cap_mim_m3_1. The system supplies a 0.6 V reference, a 1 uA bias and a 1 MHz clock.

The error loop is a three-stage amplifier whose third stage is the PMOS pass device, compensated by single RC-Miller and gain-enhanced feedforward compensation (SMGFC), after "An improved frequency compensation technique for low-power low-voltage three-stage operational amplifiers with high capacitive loads", Sec. 2 and Fig. 1. One Rm-Cm branch runs from VOUT to the first-stage output n1. A small voltage amplifier, AC-coupled to an NMOS transconductor, feeds the error input straight to VOUT. At enable a successive-approximation controller opens the loop, shorts the first-stage inputs to the reference, and sets a 5-bit trim code MSB first from a latch that compares the second-stage output with mid-rail.

## Block diagram

```
 VIN ─────────┬──────────────────┬──────────────────────┬───────────────┐
              │                  │                      │          ┌────┴─────┐
 VREF ─┬──────┼─► ┌──────────────┴─┐  n1  ┌─────────────┴──┐  n2   │ pass     │
       │  cal ▼   │ stage 1        │──┬──►│ stage 2        │─o/o──►│ W=80 um  ├──┬── VOUT
 FBDIV ┴─o/o─► fb │ LVT pair,      │  │   │ current        │  G    │ replica  │  │  500 pF
              │   │ mirror, 5-bit  │  │   │ subtraction    │       │ diode /25│  │
              │   │ trim DAC       │  │   └────────────────┘       └──────────┘  │
              │   └────────────────┘  └─o/o── Rm ── Cm ───────────────────────────┤
              │     ┌──────┐        ┌───────────────┐                             │
              └────►│ Av*  │──┤├───►│ gmf NMOS sink │─────────────────────────────┤
                    └──────┘        └───────────────┘                             │
 FBDIV ◄──────────────── divider 2 x 600 kOhm (res_high_po) ◄─────────────────────┘
 n2 ──► StrongARM latch ◄── VIN/2 tap (on while CAL) ──► CMP ──► lipreg_ctrl
 lipreg_ctrl (clk, rst_n, en, keep) ──► hd buffers ──► TRIM[4:0], CAL, BIAS_EN, STROBE, DONE
```

Switches drawn `o/o` open or change over with CAL. The second stage sinks from the gate node a current that falls as n1 rises, so it does not invert, and the gate node is loaded by a PMOS diode that is a 1/25 replica of the pass device. Its resistance therefore follows the load, which keeps the gate pole above the crossover of the inner Miller loop.

## Results

The table is signoff's spec/table.md from `signoff run signoff/lipreg.toml` of this revision, with every analog block simulated as its schematic with estimated wire loads (no block is drawn yet). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 85 C, passives low), and rows with samples use 10 fixed-seed mismatch samples. The run ends SIGNOFF OPEN: the phase margin at ff_hot and 50 uA misses its limit, and the rows of the model, the controller's own bench and its flow are not built yet. All of them stand in signoff/pending. The last two rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after enable and calibration, 1 mA, typical corner | at least 1.188, at most 1.212 | 1.2009 | V | tt iload=1m | 1.2009 | 1.2009 | met on the schematic |
| VOUT after enable and calibration, 50 uA and 2 mA | at least 1.188, at most 1.212 | 1.2074 | V | ff_hot iload=50u | 1.1966 | 1.2074 | met on the schematic |
| Enable to VOUT within 1 % with calibration done | at most 100 | 37.132 | us | ss_cold iload=50u | 33.505 | 37.132 | met on the schematic |
| Quiescent current at no load | at most 35 | 23.291 | uA | tt sample 9 | 20.857 | 23.291 | met on the schematic |
| Quiescent current at no load (stretch) | at most 15 | 23.291 | uA | tt sample 9 | 20.857 | 23.291 | missed on the schematic (stretch) |
| Loop phase margin at 50 uA, 1 mA and 2 mA | at least 45 | 40.404 | deg | ff_hot iload=50u | 40.404 | 113.97 | missed on the schematic |
| Loop gain margin at 50 uA, 1 mA and 2 mA | at least 10 | 11.877 | dB | ff_hot iload=50u | 11.877 | 47.422 | met on the schematic |
| Loop phase margin (stretch) | at least 60 | 40.404 | deg | ff_hot iload=50u | 40.404 | 113.97 | missed on the schematic (stretch) |
| VOUT error after calibration at 1 mA, with mismatch | at least -10, at most 10 | -6.945 | mV | ff_hot iload=1m sample 2 | -6.945 | 2.699 | met on the schematic |
| VOUT error before trim at 1 mA, with mismatch (reported) | no limit | 2.288 | mV | tt iload=1m sample 1 | -1.945 | 7 | measured on the schematic (stretch) |
| Trim reach at the first-stage input, each way from mid-scale | at least 15 | 20.993 | mV | ss_cold | 20.993 | 24.064 | met on the schematic |
| Supply rejection at 10 kHz, 1 mA | at least 36 | 46.516 | dB | ff_hot iload=1m | 46.516 | 48.327 | met on the schematic |
| Load step 50 uA to 1 mA in 5 us, undershoot | at most 150 | 12.286 | mV | ss_cold | 9.873 | 12.286 | met on the schematic |
| Load step 1 mA to 50 uA in 5 us, overshoot | at most 150 | 8.497 | mV | ss_cold | 4.308 | 8.497 | met on the schematic |
| Load-step undershoot, real-number model against transistors | at most 20 |  | % |  |  |  | not measured |
| Self-checking controller bench around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routed controller, DRC and routing violations | at most 0 |  |  |  |  |  | not measured |
| Controller setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Controller hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| VOUT error at 85 C with the code found at 0 C, 1 mA, with mismatch | at least -10, at most 10 | 2.4411 | mV | tt sample 8 | -0.72834 | 2.4411 | met on the schematic |
| VOUT error at 0 C with the code found at 85 C, 1 mA, with mismatch | at least -10, at most 10 | -2.0948 | mV | tt sample 8 | -2.0948 | 0.81134 | met on the schematic |

## Set-up

```
make          # xschem netlists of every leaf and the controller's d_cosim image
make test     # the measurement tests, then signoff run on every configuration in signoff/
```

`make sim` runs the whole circuit at the typical corner and 1 mA and prints VOUT and the start-up time. `make checks` runs the block checks of the latch, the divider and the controller in d_cosim at the typical corner, outside sign-off.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, xschem, Python 3 with numpy and pytest, the sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff run signoff/lipreg.toml` simulates every bench at the corners and mismatch samples of the locked limits and judges each row. Only a last line of `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means every failure is on the list in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias, calsw, stage1, trimdac, stage2, ffwd, comp, pass, divider, latch |
| xschem/draw/ | the script that typed out the eight amplifier leaf sheets; the latch sheet was drawn by hand, and the divider's sixteen resistor units were typed out by a shell loop and then edited by hand |
| spice/ | hand-written wiring of the error amplifier core (`lipreg_erramp.spice`) and of the top with the controller (`lipreg.spice`) |
| rtl/ | the SAR controller `lipreg_ctrl` |
| benches/ | plain ngspice decks, one per bench, and block checks |
| scripts/ | measurements that the decks' post steps run |
| tests/ | tests of those measurements, with inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design failure notes |
