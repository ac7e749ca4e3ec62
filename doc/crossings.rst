Corner crossings
================

Written by sim/crossings_table.py from the logs of `make crossings`, which
runs each block's shortest bench once with `signoff sim sim/crossings.toml
BENCH --corner NAME --samples 0`, outside CI. The error amplifier core is
extracted from its layout, the other blocks are schematics, and no mismatch
is drawn.

.. list-table::
   :header-rows: 1

   * - corner
     - tail margin (mV)
     - trim reach (mV)
     - PM 50 uA (deg)
     - GM 50 uA (dB)
     - PM 1 mA (deg)
     - PM 2 mA (deg)
     - PM no load (deg)
     - PSRR 1 mA (dB)
     - undershoot (mV)
     - overshoot (mV)
     - VOUT 50 uA (V)
     - VOUT 2 mA (V)
     - start-up 2 mA (us)
   * - tt, 1.8 V, 27 C
     - 551.2
     - 21.38
     - 63.39
     - 16.67
     - 85.81
     - 90.55
     - 33.66
     - 55.82
     - 8.558
     - 6.479
     - 1.202
     - 1.199
     - 35.87
   * - ss, 1.62 V, 0 C, passives high
     - 243.4
     - 20.37
     - 69.22
     - 19.04
     - 86.61
     - 92.75
     - 35.39
     - 53.06
     - 9.774
     - 7.484
     - 1.202
     - 1.198
     - 36.49
   * - ff, 1.98 V, 85 C, passives low
     - 908.1
     - 23.41
     - 56.05
     - 14.54
     - 84.76
     - 89.39
     - 41.68
     - 56.61
     - 11.69
     - 5.581
     - 1.206
     - 1.198
     - 36.12
   * - ff, 1.62 V, 85 C, passives low
     - 551.6
     - 23.39
     - 64.96
     - 17.46
     - 87.16
     - 94.43
     - 44.63
     - 51.95
     - 14.11
     - 7.235
     - 1.206
     - 1.197
     - 36.69
   * - ss, 1.62 V, 0 C, passives low
     - 243.4
     - 20.37
     - 65.56
     - 17.56
     - 86.07
     - 92.73
     - 30.19
     - 54.32
     - 8.174
     - 6.036
     - 1.202
     - 1.198
     - 35.52
   * - ff, 1.98 V, 85 C, passives high
     - 908.1
     - 23.41
     - 60.92
     - 16
     - 85.51
     - 89.67
     - 47.01
     - 56.55
     - 13.26
     - 6.924
     - 1.206
     - 1.198
     - 37.22

- PSRR at 2 mA, ss_cold (dB): 39.52
- Rows missed, stretch rows included: 
  - row phase_margin_stretch, missed on the schematic: 56.0521 deg (at least 60) at ff_hot iload=50u; 3 values from 56.052 to 89.391, 1 outside
