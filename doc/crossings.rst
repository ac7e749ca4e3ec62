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
     - 551.7
     - 21.35
     - 66.19
     - 18.25
     - 75.79
     - 81.99
     - 47.53
     - 60.46
     - 5.851
     - 6.804
     - 1.201
     - 1.199
     - 35.83
   * - ss, 1.62 V, 0 C, passives high
     - 243.9
     - 20.35
     - 67.88
     - 19.22
     - 77.3
     - 84.44
     - 49.6
     - 58.33
     - 6.397
     - 6.967
     - 1.201
     - 1.198
     - 36.45
   * - ff, 1.98 V, 85 C, passives low
     - 909.5
     - 23.48
     - 65.97
     - 18.16
     - 74.13
     - 80.45
     - 42.87
     - 65.27
     - 6.874
     - 7.551
     - 1.204
     - 1.2
     - 35.97
   * - ff, 1.62 V, 85 C, passives low
     - 552.7
     - 23.44
     - 69.55
     - 19.77
     - 78.12
     - 85.68
     - 45.78
     - 60.21
     - 8.226
     - 8.654
     - 1.204
     - 1.199
     - 36.25
   * - ss, 1.62 V, 0 C, passives low
     - 244.1
     - 20.34
     - 69.5
     - 19.79
     - 78.3
     - 87.13
     - 47.69
     - 57.52
     - 6.135
     - 6.811
     - 1.2
     - 1.198
     - 35.57
   * - ff, 1.98 V, 85 C, passives high
     - 909.2
     - 23.48
     - 64.39
     - 17.59
     - 73.95
     - 79.54
     - 45.43
     - 65.3
     - 7.478
     - 7.695
     - 1.201
     - 1.198
     - 37.13

- PSRR at 2 mA, ss_cold (dB): 47.58
- Rows missed, stretch rows included: none
