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
     - 13.37
     - 173
     - 250
     - 0.41
     - 75.0
     - 37.5
     - 5.54
   * - ss_cold_1v98
     - 0.258
     - 15.95
     - 265
     - 167
     - 0.36
     - 85.3
     - 44.2
     - 6.21
   * - ff_hot_1v62
     - 0.258
     - 9.55
     - 143
     - 209
     - 0.37
     - 53.1
     - 50.3
     - 5.44
   * - ss_lowrc_cold
     - 0.275
     - 12.91
     - 142
     - 310
     - 0.35
     - 64.1
     - 38.0
     - 6.85
   * - ss_lowrc_hot
     - 0.280
     - 9.30
     - 107
     - 194
     - 0.40
     - **45.9**
     - 44.1
     - 5.68
   * - ff_highrc_cold
     - 0.239
     - 16.37
     - 296
     - 198
     - 0.37
     - 98.8
     - 38.7
     - 5.94
   * - ff_highrc_hot
     - 0.220
     - 11.42
     - 243
     - 216
     - 0.40
     - 72.2
     - 54.6
     - 4.28

Figures in bold miss the row that the signed-off corners hold (h2 at least 50 mV). Every crossing
keeps a gain of at least 9.30 at 2.4 GHz, at least 107 mV of margin at M_cs and 167 mV at the
cascode. The pair stays linear (sqrt(2)*Vov0 at least 0.22 V against the 0.2 V LO peak), the bias
settles within 0.42 us, and h4 stays at least 37 dB under h2 everywhere.

The miss at ss_lowrc_hot
------------------------

h2 at ss_lowrc_hot is 45.9 mV with the gain stage at the same gain as at ss_hot. The cause is in
the core. The constant-overdrive branch is fed from the beta multiplier, whose current rises as the
resistors fall, and its weak-inversion device turns that into more gate voltage. Vov0 reaches
0.198 V against 0.171 V at ss_hot, and h2 at src falls by 1.3 dB. The three attempts so far:

1. **A new mix of the two old laws for i_gain** (44 uA of constant gm and 35 uA of tail-branch
   current at tt, in place of 57 and 23 uA). ff_hot_1v62 gave 52.6 mV but ss_lowrc_hot 42.7 mV, and
   the signed-off ss_cold and ss_hot corners fell to 67.5 and 52.8 mV. Not kept.
2. **A supply-tracking part of i_gain**, (vdd - Vsg)/R in the same resistor as R_L, mixed with the
   two old laws (19, 23 and 44 uA at tt). The drop across R_L no longer moves with the resistor
   corner, so the gain stage's headroom and gain hold at every crossing, and ff_hot_1v62 rose from
   40.5 to 53.1 mV and ss_lowrc_hot from 29.3 to 45.9 mV. ss_hot moved from 54.0 to 53.6 mV
   (``signoff run signoff/doubler.toml``). Kept, and the figures above are this design's.
3. **The constant-overdrive branch fed from the supply-tracking reference**, wholly or half. At
   ss_lowrc_hot Vov0 fell to 0.162 and 0.184 V, but at ss_hot it fell to 0.151 and 0.162 V, under the
   0.165 V floor of the overdrive band, because the reference now follows the supply. Not kept.

The row stands in ``signoff/pending`` under the key ``crossings`` with its best figure. A fix needs a
feed for the constant-overdrive branch that follows neither the resistors nor the supply, which
changes the tail law that the five corners are tuned to.
