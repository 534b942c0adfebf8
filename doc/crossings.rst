Crossings
=========

The signed-off corners pair slow devices with high resistors and low supply, and fast devices with
low resistors and high supply. The specification's ranges allow other combinations, so the shortest
bench of each block was run once more at these crossings:

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_1v62
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_lowrc_cold
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_lowrc_hot
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_highrc_cold
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_highrc_hot
     - ff
     - 1.98 V
     - 85 C
     - high

``make crossings`` runs ``runs/crossings.toml``, which CI does not run: pair_dc for the core,
gain_ac for the gain stage, startup for the bias, and harmonics for the whole circuit with the buffer
and the control logic. The core and the gain stage are simulated from their extracted layouts, the
other blocks from their schematics, at trim code 4 and without mismatch.

Results
-------

.. list-table::
   :header-rows: 1

   * - crossing
     - sqrt(2)*Vov0 (V)
     - gain at 2.4 GHz
     - M_cs margin (mV)
     - cascode margin (mV)
     - settling (us)
     - h2 (mV)
     - h4 rejection (dB)
     - supply (mA)
   * - ss_cold_1v62
     - 0.254
     - 13.33
     - 172
     - 257
     - 0.48
     - 74.9
     - 37.3
     - 5.52
   * - ss_cold_1v98
     - 0.258
     - 14.59
     - 193
     - 551
     - 0.42
     - 81.0
     - 33.9
     - 5.76
   * - ff_hot_1v62
     - 0.258
     - **7.63**
     - 159
     - **1**
     - 0.38
     - **40.5**
     - 29.4
     - 5.72
   * - ss_lowrc_cold
     - 0.275
     - 13.31
     - 160
     - 204
     - 0.38
     - 65.5
     - 44.7
     - 6.99
   * - ss_lowrc_hot
     - 0.280
     - **6.18**
     - 124
     - **-35**
     - 0.41
     - **29.3**
     - 31.7
     - 5.99
   * - ff_highrc_cold
     - 0.239
     - 14.57
     - 227
     - 597
     - 0.41
     - 91.5
     - 33.0
     - 5.47
   * - ff_highrc_hot
     - 0.220
     - 10.12
     - 189
     - 567
     - 0.44
     - 66.2
     - 43.7
     - 3.88

Figures in bold miss the row that the signed-off corners hold (gain at least 8, cascode margin at
least 50 mV, h2 at least 50 mV). The pair stays linear (sqrt(2)*Vov0 at least 0.22 V against the
0.2 V LO peak), the bias settles within 0.48 us, and h4 stays at least 29 dB under h2 everywhere.

Misses
------

- **The gain stage runs out of headroom at 1.62 V when hot with low resistors.** At ff_hot_1v62 and
  ss_lowrc_hot the stage draws 105 and 110 uA of reference, against 80 uA at tt. The constant-gm
  part of i_gain grows as the resistors fall, and R_L falls only in proportion, so the drop across
  R_L rises to 1.16 to 1.19 V at the low supply. drn then sits at 0.43 to 0.46 V, the cascode leaves
  saturation and the gain falls to 6.2 to 7.6.
- **One mix of the two bias laws that mends these cases was tried.** With 44 uA of constant-gm and
  35 uA of tail-branch current at tt, in place of 57 and 23 uA, ff_hot_1v62 gave 52.6 mV, but ss_lowrc_hot still gave
  42.7 mV, and the signed-off ss_cold and ss_hot corners fell from 74.9 and 54.0 mV to 67.5 and
  52.8 mV, which leaves ss_hot too little room over mismatch. The present mix was kept.
- These three rows stand in ``signoff/pending`` under the key ``crossings``. The next step is a
  gain-stage current that tracks R_L and the supply, so that the drop across R_L holds at every
  corner and crossing.
