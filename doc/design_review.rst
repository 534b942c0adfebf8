Design review
=============

The plan was reviewed twice by reading it against the specification, with square-law arithmetic and
the kit's model files, before any circuit was drawn. Each fault below was shown with a failing case.
The table keeps the fix that went into the design and the test or run that now covers it. Rows and
benches are those of ``signoff/doubler.toml``; the figures quoted in the README come from its run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At L = 0.15 um the common-source device has gm*ro of 10 to 30, so R_L alone overstates the
       gain and the typical h2 falls to 31 to 52 mV.
     - blocks function_tt and h2_output
     - Gain taken as gm*(R_L || r_out) from the gm/ID tables, with a cascode over M_cs. The cascode
       gate got its own decoupling capacitor after the first simulation showed it floating.
     - bench ``gain_ac`` (gm, r_out, gain at 1.6, 2.4 and 2.5 GHz) and row ``gain_stage_2g4``;
       row ``function_tt``
   * - R2
     - A constant-gm tail makes Vov0 follow 1/(K*R): 0.25 V at ff_hot, and the hot corners land
       at 45 to 51 mV.
     - blocks h2_output
     - The tail reference is a threshold-referenced replica (weak-inversion Vgs scaled by a resistor
       ratio), not a constant-gm current.
     - row ``h2_output`` at all five corners; bench ``pair_dc``, row ``pair_overdrive``
   * - R3
     - Vov0 = 0.12 V at ss_cold, so each pair device is off for a third of the cycle and h4/h2
       reaches -26 to -28 dB.
     - erodes the h4 margin; breaks the technique
     - The same tail law holds Vov0 between 0.165 and 0.21 V.
     - rows ``pair_overdrive`` and ``pair_linear_range`` at every corner; ``h4_rejection`` at
       ss_cold and ff_cold
   * - R4
     - The kit's width and length factors make sigma(dVt) larger than planned, and ss_hot gives
       1.2 GHz more gain than 2.4 GHz, so the worst of 30 samples reaches 22.1 dB.
     - erodes the h1 margin
     - Pair of 100 um by 0.5 um a side, 50 um2. L = 0.6 um would give 60 um2 but put the source pole
       at 2.9 GHz, which cost 2.3 dB of h2.
     - row ``fundamental_rejection`` over 30 samples at every corner; row ``pair_offset_sigma``
       (sigma of the pair's threshold difference over 30 samples)
   * - R5
     - A bias that is inside the band before the ramp ends gives a negative settling time, or a
       measure that finds no crossing.
     - blocks bias_settling
     - ``settle_us`` is the last exit from the band less the end of the ramp, and 0 when it settled
       earlier, taken by ``lodoubler.settling``.
     - ``tests/test_settling.py`` (0 before the ramp ends, 0.3 us for an exit at 1.3 us); row
       ``bias_settling`` at every corner
   * - R6
     - The first term of the h2 series is 0.7 dB low at typical and 1.7 dB low at ss_cold.
     - blocks model_agreement
     - The model is to solve the pair's current sum exactly, with Vov0 and the body factor fitted
       per corner.
     - not built yet; listed in ``signoff/pending`` (``model``)
   * - R7
     - With the stage and its load dominant, the noise floor misses -135 dBc/Hz at the hot corners.
     - stretch only
     - None. The figure is a linear ``.noise`` estimate that misses noise folded by the squaring,
       and is printed as such.
     - stretch row ``phase_noise_floor`` printed at every corner

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A start-up that lets the loop hang at a flat 5% of nominal passes, because the band is
       centred on the value at 10 us.
     - blocks bias_settling
     - The band is centred on each output at the live operating point (an ``op`` with the live
       state as its guess), and a trace outside the band at the end of its window is not settled.
       The bench then prints the window's length.
     - ``tests/test_settling.py`` (a flat trace at 5% fails); row ``bias_live_core``; the planted
       fault ``startup_pullup_polarity``, which stops the start-up and must fail ``bias_settling``
   * - S2
     - Nothing enters or leaves power-down, so a start-up that fires only on the supply edge ships,
       and the zero-current claim is never measured.
     - blocks a restart after pd
     - The start-up fires whenever bias_en rises. The startup bench asserts pd from 10 to 12 us,
       measures the supply current in power-down and takes the worse of the two settling times.
     - bench ``startup`` (second window); row ``power_down_current`` (at most 10 uA)

Changes after the reviews
-------------------------

The first cut departs from the plan in three places. These changes have not had a review of their
own yet.

- The tail trim switches sit in the gate lines of the switched units, not in series with their
  drains. The source node sits only 0.19 to 0.28 V above ground, and a series switch would take
  20 to 30 mV of it.
- The pair is 0.5 um long (50 um2 a side), see R4.
- The gain stage runs at 1.5 mA with R_L = 700 Ohm and a cascode of 50 um, and C_c is 2.5 pF.
  The follower is an nfet_01v8 in an isolated p-well with C_b of 0.97 pF.
