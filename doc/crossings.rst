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
and the control logic. The core, the gain stage, the buffer and the bias are simulated from their
extracted layouts and the control logic from its netlist, at trim code 4 and without mismatch.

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
     - 12.48
     - 238
     - 276
     - 0.81
     - 77.0
     - 31.2
     - 6.23
   * - ss_cold_1v98
     - 0.245
     - 80
     - 15.14
     - 351
     - 206
     - 0.61
     - 91.4
     - 32.1
     - 6.93
   * - ff_hot_1v62
     - 0.240
     - 193
     - 9.22
     - 207
     - 237
     - 0.56
     - 61.3
     - 45.4
     - 5.53
   * - ss_lowrc_cold
     - 0.259
     - 67
     - 12.02
     - 204
     - 339
     - 0.65
     - 67.7
     - 32.7
     - 7.47
   * - ss_lowrc_hot
     - 0.263
     - 142
     - 9.15
     - 173
     - 232
     - 0.63
     - 55.6
     - 52.4
     - 5.76
   * - ff_highrc_cold
     - 0.226
     - 127
     - 15.46
     - 378
     - 225
     - 0.59
     - 103.2
     - 30.2
     - 6.64
   * - ff_highrc_hot
     - 0.215
     - 214
     - 10.90
     - 322
     - 251
     - 0.66
     - 79.4
     - 40.3
     - 4.58

Every crossing holds the row that the signed-off corners hold, h2 at least 50 mV, with 55.6 mV at
ss_lowrc_hot the lowest. The gain stage keeps a gain of at least 9.15 at 2.4 GHz and at least 173 mV
of margin at M_cs and 206 mV at the cascode, the tail keeps at least 67 mV over its Vdsat at trim
code 4, the bias settles within 0.81 us, and h4 stays at least 30.2 dB under h2. These figures come
from ``make crossings`` on this revision, with all four analog blocks simulated from their extracted
layouts, at trim code 4. With only the core and the gain stage drawn, the revision before gave
58.9 mV at ss_lowrc_hot; the drawn buffer and bias take 0.5 dB there, as at ss_hot.

The trim ends at the crossings
------------------------------

``runs/crossings.toml`` now also holds the trim-ends row of the signed-off corners, sqrt(2)*Vov0 at
least 0.21 V at codes 0 and 7 (``signoff sim runs/crossings.toml pair_dc --samples 0 --at
code=0,7``). With all four blocks drawn it misses at one crossing, at code 0 with fast devices and high
resistors, and ff_highrc_cold sits on the bound (0.2102 V):

.. list-table::
   :header-rows: 1

   * - crossing
     - code 0
     - code 7
     - tail margin at code 7 (mV)
   * - ff_highrc_cold
     - 0.210 V
     - 0.237 V
     - 121
   * - ff_highrc_hot
     - **0.201 V**
     - 0.226 V
     - 208
   * - ss_lowrc_cold
     - 0.242 V
     - 0.271 V
     - 61

At ff_highrc_hot with code 0 the pair reaches the edge of its linear range at the LO's 0.2 V peak.
The revisions before gave 0.200 V there, so this is not new with the larger pair. The cause
is the tail law's process term (Vov0 at ff_highrc_hot is 15 mV under tt at code 4, see the design
notes, "Margin, second pass"). Code 0 takes the tail to 32/36 of its value, which a trim after test
would choose for a part with a high output level, not for a fast part with high resistors, whose
output is already low. The row is listed in ``signoff/pending`` with its figure. The tail's lowest
margin at the crossings is 60.6 mV, at ss_lowrc_cold with code 7.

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
