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
     - tail margin (mV)
     - gain at 2.4 GHz
     - M_cs margin (mV)
     - cascode margin (mV)
     - settling (us)
     - h2 (mV)
     - h4 rejection (dB)
     - supply (mA)
   * - ss_cold_1v62
     - 0.243
     - 81
     - 13.21
     - 243
     - 256
     - 0.56
     - 81.6
     - 31.9
     - 6.30
   * - ss_cold_1v98
     - 0.245
     - 79
     - 15.86
     - 356
     - 185
     - 0.49
     - 95.3
     - 32.9
     - 7.00
   * - ff_hot_1v62
     - 0.239
     - 194
     - 9.69
     - 210
     - 221
     - 0.38
     - 67.2
     - 49.4
     - 5.56
   * - ss_lowrc_cold
     - 0.259
     - 67
     - 12.69
     - 209
     - 316
     - 0.45
     - 72.1
     - 33.0
     - 7.57
   * - ss_lowrc_hot
     - 0.263
     - 142
     - 9.57
     - 177
     - 211
     - 0.42
     - 58.9
     - 54.8
     - 5.86
   * - ff_highrc_cold
     - 0.225
     - 127
     - 16.31
     - 381
     - 208
     - 0.48
     - 110.1
     - 30.2
     - 6.65
   * - ff_highrc_hot
     - 0.215
     - 214
     - 11.53
     - 324
     - 241
     - 0.57
     - 86.7
     - 38.6
     - 4.59

Every crossing now holds the row that the signed-off corners hold, h2 at least 50 mV, with 58.9 mV at
ss_lowrc_hot the lowest. The gain stage keeps a gain of at least 9.57 at 2.4 GHz and at least 177 mV
of margin at M_cs and 185 mV at the cascode, the tail keeps at least 67 mV over its Vdsat at trim
code 4, the bias settles within 0.57 us, and h4 stays at least 30.2 dB under h2. These figures come
from ``make crossings`` on this revision (pair of 120/0.46 um a side, the tail 31% up, the sink at
0.75 mA, the redrawn core and gain stage), at trim code 4.

The trim ends at the crossings
------------------------------

``runs/crossings.toml`` now also holds the trim-ends row of the signed-off corners, sqrt(2)*Vov0 at
least 0.21 V at codes 0 and 7 (``signoff sim runs/crossings.toml pair_dc --samples 0 --at
code=0,7``). It misses at two crossings, both at code 0 with fast devices and high resistors:

.. list-table::
   :header-rows: 1

   * - crossing
     - code 0
     - code 7
     - tail margin at code 7 (mV)
   * - ff_highrc_cold
     - **0.210 V**
     - 0.236 V
     - 121
   * - ff_highrc_hot
     - **0.200 V**
     - 0.225 V
     - 208
   * - ss_lowrc_cold
     - 0.243 V
     - 0.271 V
     - 61

At ff_highrc_hot with code 0 the pair reaches the edge of its linear range at the LO's 0.2 V peak.
The landed revision gave the same 0.200 V there, so this is not new with the larger pair. The cause
is the tail law's process term (Vov0 at ff_highrc_hot is 15 mV under tt at code 4, see the design
notes, "Margin, second pass"). Code 0 takes the tail to 32/36 of its value, which a trim after test
would choose for a part with a high output level, not for a fast part with high resistors, whose
output is already low. The row is listed in ``signoff/pending`` with its figure. The tail's lowest
margin at the crossings is 60.5 mV, at ss_lowrc_cold with code 7.

The miss at ss_lowrc_hot, closed
--------------------------------

h2 at ss_lowrc_hot was 48.9 mV on the revision before, and 45.9 mV on the one before that, with the
gain stage at about the same gain as at ss_hot. The cause is mostly in the core. The
constant-overdrive branch is fed from the beta multiplier, whose current rises as the resistors
fall, and its weak-inversion device turns that into more gate voltage, so Vov0 there stays about
17 mV above ss_hot's (0.186 V against 0.169 V on this revision). The attempts:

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
   2 mV above the 0.165 V floor, and was not taken. Kept at 5.5 um.

5. **Margin alone.** About 20 further sizings of the law and an ideal feed for the constant-overdrive
   branch (design notes, "Margin, second pass") left ss_hot at least 7 mV over ff_hot, so no new
   feed was taken. The margin of the second pass (the pair of 120/0.46 um with 31% more tail, the
   redrawn gain stage and core) took ss_lowrc_hot from 48.9 to 58.9 mV. Kept, and the figures above
   are this design's.

A split at ss_lowrc_hot (harmonics and gain_ac from copies of the tree, with the earlier gain stage)
gave +0.36 dB for the new tail law alone and -0.28 dB for the buffer's 4.1 kOhm R_b alone, which
loads drn through C_b.

The row is met at every crossing and has left ``signoff/pending``.
