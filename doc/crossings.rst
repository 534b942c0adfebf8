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
     - 0.244
     - 12.74
     - 243
     - 256
     - 0.56
     - 76.4
     - 35.8
     - 5.51
   * - ss_cold_1v98
     - 0.246
     - 15.26
     - 356
     - 185
     - 0.50
     - 88.8
     - 40.1
     - 6.20
   * - ff_hot_1v62
     - 0.239
     - 9.27
     - 210
     - 221
     - 0.36
     - 55.9
     - 57.9
     - 5.46
   * - ss_lowrc_cold
     - 0.261
     - 12.31
     - 209
     - 316
     - 0.44
     - 67.2
     - 35.9
     - 6.78
   * - ss_lowrc_hot
     - 0.264
     - 9.18
     - 177
     - 211
     - 0.41
     - **48.9**
     - 50.2
     - 5.72
   * - ff_highrc_cold
     - 0.225
     - 15.59
     - 381
     - 208
     - 0.48
     - 102.5
     - 35.9
     - 5.90
   * - ff_highrc_hot
     - 0.215
     - 10.96
     - 324
     - 241
     - 0.56
     - 72.0
     - 48.9
     - 4.42

Figures in bold miss the row that the signed-off corners hold (h2 at least 50 mV). Every crossing
keeps a gain of at least 9.18 at 2.4 GHz, at least 177 mV of margin at M_cs and 185 mV at the
cascode. The pair stays linear (sqrt(2)*Vov0 at least 0.215 V against the 0.2 V LO peak), the bias
settles within 0.56 us, and h4 stays at least 35.8 dB under h2 everywhere. These figures come from
``make crossings`` on this revision, with the quarter-size replica of the gain stage, R_g of
0.57 kOhm and the tail law with xpinj.

The miss at ss_lowrc_hot
------------------------

h2 at ss_lowrc_hot is 48.9 mV (45.9 mV in the previous revision), with the gain stage at about the
same gain as at ss_hot. The cause is mostly in the core. The constant-overdrive branch is fed from the beta multiplier, whose current rises as the
resistors fall, and its weak-inversion device turns that into more gate voltage. Vov0 reached
0.198 V against 0.171 V at ss_hot, and h2 at src fell by 1.3 dB. The attempts so far:

1. **A new mix of the two old laws for i_gain** (44 uA of constant gm and 35 uA of tail-branch
   current at tt, in place of 57 and 23 uA). ff_hot_1v62 gave 52.6 mV but ss_lowrc_hot 42.7 mV, and
   the signed-off ss_cold and ss_hot corners fell to 67.5 and 52.8 mV. Not kept.
2. **A supply-tracking part of i_gain**, (vdd - Vsg)/R in the same resistor as R_L, mixed with the
   two old laws (19, 23 and 44 uA at tt). The drop across R_L no longer moves with the resistor
   corner, so the gain stage's headroom and gain hold at every crossing, and ff_hot_1v62 rose from
   40.5 to 53.1 mV and ss_lowrc_hot from 29.3 to 45.9 mV. ss_hot moved from 54.0 to 53.6 mV
   (``signoff run signoff/doubler.toml``). Kept.
3. **The constant-overdrive branch fed from the supply-tracking reference**, wholly or half. At
   ss_lowrc_hot Vov0 fell to 0.162 and 0.184 V, but at ss_hot it fell to 0.151 and 0.162 V, under the
   0.165 V floor of the overdrive band, because the reference now follows the supply. Not kept.
4. **Part of the resistor term cancelled in the tail law** (xpinj, a constant-gm current into the
   divider's tap, with xmx at 80/2.4 um), together with the gain stage of a quarter-size replica.
   Vov0 at ss_lowrc_hot fell from 0.198 to 0.187 V and h2 rose from 45.9 to 48.9 mV, while the
   five corners stayed between 0.168 and 0.173 V. A smaller xmr (5.45 um) gave 49.9 mV with tt
   2 mV above the 0.165 V floor, and was not taken. Kept at 5.5 um, and the figures above are this
   design's.

A split at ss_lowrc_hot (harmonics and gain_ac from copies of the tree, with the earlier gain stage)
gave +0.36 dB for the new tail law alone and -0.28 dB for the buffer's 4.1 kOhm R_b alone, which
loads drn through C_b.

The row stands in ``signoff/pending`` under the key ``crossings`` with its best figure. Every
sizing of the tail law tried so far (about 40, see the design notes) leaves ss_lowrc_hot at least
18 mV above ff_hot, so with ff_hot near the 0.165 V floor the crossing keeps Vov0 at 0.183 V or
more. A fix needs a feed for the constant-overdrive branch that follows neither the resistors nor
the supply nor the process.
