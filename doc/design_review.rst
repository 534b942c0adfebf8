Design review
=============

The plan was reviewed twice by reading it against the specification, with square-law arithmetic and
the kit's model files, before any circuit was drawn, and the first cut was reviewed once more from
its own sign-off run. Each fault below was shown with a failing case.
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
     - Pair of 100 um by 0.5 um a side, 50 um2, in the first cut; L = 0.6 um would have put the
       source pole at 2.9 GHz, which cost 2.3 dB of h2. Now 120 um by 0.46 um, 55 um2 (E3, E9).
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
     - The model solves the pair's current sum exactly on both branches, with Vov0 and the body
       factor fitted per corner to the core's DC sweeps, and solves src's node over its own
       impedance.
     - bench ``model`` and row ``model_agreement`` at all five corners, ss_cold included (0.04 to
       0.12 dB); ``tests/test_model.py`` (series against the exact solution at large and small Vov0,
       the branch with one device off)
   * - R7
     - With the stage and its load dominant, the noise floor misses -135 dBc/Hz at the hot corners.
     - stretch only
     - None. The figure is a linear ``.noise`` estimate that misses noise folded by the squaring,
       and is printed as such.
     - stretch row ``phase_noise_floor`` printed at every corner by the bench ``noise``; the model's
       phase-noise law ``doubled_phase_noise_dbc`` (6.02 dB, floor added as power) in
       ``tests/test_model.py``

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

Findings of the review of the first cut
---------------------------------------

The first cut was reviewed from its own sign-off run on a clean clone and one extra startup run
over 30 mismatch samples. Rows and benches below are those of ``signoff/doubler.toml`` unless
another configuration is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The beta multiplier's 0.15 um devices moved every bias output by 6 to 10% (sigma) over
       30 samples at tt, so h2 fell below 50 mV on some sample at every corner.
     - h2 over mismatch; supply margin
     - The multiplier at L = 4 um with 0.16 V across its resistor, every pbias device built of one
       40/4 um unit, the tail branch's replica at 5.4/4 um, and the gain stage's replicas built of
       M_cs's and M_casc's own fingers.
     - rows ``bias_match_core``, ``bias_match_gain`` and ``bias_match_buf`` (sigma/mean over 30
       samples at tt, at most 2.5%); row ``h2_output_mismatch`` (worst of 30 samples at every
       corner, at least 50 mV); row ``supply_current_mismatch``
   * - C2
     - M_cs's drain sat at its knee at ss_cold, and the lift of the cascode gate followed i_gain.
     - gain stage under 8 at ff_hot
     - Gain stage at L = 0.18 um, a larger lift resistor, and i_gain partly from the tail branch
       and partly (vdd - Vsg)/R in the same resistor as R_L, so the drop across R_L no longer closes
       the cascode's headroom at the hot corners or at the crossings of the ranges
       (``make crossings``, ``doc/crossings.rst``).
     - rows ``common_source_headroom`` and ``cascode_headroom`` (each at least 50 mV) and
       ``gain_stage_2g4`` at every corner; row ``gain_stage_2g4`` of ``signoff/gain.toml`` on the
       extracted stage alone
   * - C3
     - The schematic kept 0.5 to 1 dB of h2 margin and missed ff_hot, with nothing left for the
       extraction or for C_c's met3 plate, which the MIM model leaves out.
     - h2_output and h2_flatness on the extracted layout
     - Follower at 60/0.25 um and the gain stage and bias changes above. The schematic gives at
       least 67.5 mV at every corner (``signoff sim signoff/doubler.toml harmonics --schematic``),
       the guard run 62.0 mV (``make guard``) and the extracted core and gain stage 63.7 mV
       (``signoff run signoff/doubler.toml``), each worst at ss_hot, on this revision.
     - ``make guard`` (recorded in the README); rows ``h2_output`` and ``h2_flatness`` with core
       and gain extracted
   * - C4
     - ABBA halves with dummies on separate active leave side 1 with both diffusion ends, about 3 mV
       of systematic offset that no capacitance-only extraction shows.
     - a rejection miss on silicon
     - One active row of quarters ordered ABBA BAAB with a dummy abutted at each end. The row is
       point-symmetric, so every finger of one side has a twin on the other with sa and sb exchanged.
     - row ``pair_lod_offset`` of ``signoff/core.toml`` (at most 0.3 mV, sa and sb of every finger
       from ``layout/core.py``); row ``pair_offset_sigma`` from the same per-finger bench
   * - C5
     - Codes 0 and 7 scaled Vov0 by 0.82 and 1.12, so code 0 cut the pair off at ss_cold.
     - a pin that breaks the technique at its ends
     - 32 fixed units and 7 switched units of a 36th of the tail each, so the codes span 0.94 to
       1.04 of Vov0.
     - rows ``trim_ends_linear_range`` (sqrt(2)*Vov0 at least 0.21 V) and ``trim_ends_h2`` (at
       least 50 mV), at codes 0 and 7 at every corner

Findings of the review of the built specification
-------------------------------------------------

The built design (core and gain stage extracted, three configurations SIGNOFF PASS) was reviewed
from its own clean-clone run, three extra harmonics runs (LO 1 dB low and high, 1.242 GHz input) and
a reading of the plan for the next steps against the netlists and the kit's files. D4 and D6
concern the macro, which is not assembled yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - h2 at ss_hot held with 0.6 dB over 50 mV, 0.05 dB on the worst of 30 samples, about 0.2 dB at
       the band's top, and 45.9 mV at the crossing ss_lowrc_hot.
     - the main figure fails on a slow, hot part
     - A gain stage with a quarter-size replica and a narrower M_cs, a higher cascode lift, and a
       tail law that cancels part of the resistor term left h2 at 53.4 mV at ss_hot. The second
       pass (E1 to E9) met the margin rows: 63.7 mV at ss_hot, 61.8 mV on the worst sample,
       60.9 mV at 1.25 GHz and 58.9 mV at ss_lowrc_hot. With the buffer and the bias drawn as
       well: 60.1 mV at ss_hot, 57.9 mV on the worst sample, 57.6 mV at 1.25 GHz and 55.6 mV at
       ss_lowrc_hot.
     - rows ``h2_output_margin`` (60 mV), ``h2_band_top`` (55 mV at 1.25 GHz),
       ``h2_output_mismatch_margin`` (55 mV, 30 samples) and ``fundamental_rejection_margin``
       (25 dB, 30 samples) at every corner; ``make crossings`` (``doc/crossings.rst``), 7 of 7 at least
       50 mV.
   * - D2
     - Above the source pole the pair's body on its source gives about 0.2 dB and costs about 1 dB
       of rejection, and Magic would overstate the gain.
     - a lever that costs rejection
     - Not taken. The pair's body stays on vss.
     - none needed while the lever is not taken; no AC run with the p-well's junction was made
   * - D3
     - Drawing the follower's isolated p-well drops its junction from the simulation.
     - about 0.07 dB of h2 overstated
     - ``layout/buffer.py`` prints the follower's p-well (34.90 um2, 24.40 um of edge). The kit's
       junction less Magic's area term is largest at ss_hot, 16.4 fF, and ``blocks/buffer_well.spice``
       states it on out at every corner, in place of the 25 fF estimate that left
       ``blocks/doubler.spice``. The kit's diode was tried in its place and carried a false
       constant current in every transient (design notes, "Buffer layout").
     - row ``buffer_2g4`` of ``signoff/buffer.toml`` and every whole-circuit row of
       ``signoff/doubler.toml``, each run with that include; a run without it fails on the missing
       subcircuit
   * - D4
     - Macro LVS refuses the ideal wire loads, and nothing sees the macro's LO routing.
     - h2 overstated; a rejection loss no row sees
     - To be done with the macro.
     - not built yet, listed in ``signoff/pending`` under ``layout-macro``
   * - D5
     - The headroom rows were nominal only, and the three-finger replica spread the stage's current
       by about 4% (4.9% measured), leaving about 30 mV of cascode margin on the worst sample at
       ff_hot (estimate).
     - the cascode can enter triode on a sample
     - A replica of 13 fingers of M_cs (a quarter), with its current counted in the supply, and an
       i_gain without any part from the tail branch.
     - rows ``common_source_headroom_mismatch`` and ``cascode_headroom_mismatch`` (30 samples at
       every corner, at least 50 mV), ``gain_current_match`` (sigma over mean of M_cs's current
       over 30 samples at tt, at most 2.5%), ``supply_current_mismatch``
   * - D6
     - The routed control block is not the netlist that is simulated.
     - macro LVS; the simulations miss what is built
     - To be done with the macro.
     - not built yet, listed in ``signoff/pending`` under ``layout-macro``
   * - D7
     - At 20 ns of settling the gate still carried about 1 mV of src's rectified step, which biases
       h2 and moves the worst sample's rejection.
     - CI time cannot halve by cutting the settling alone
     - R_b of 4.1 kOhm and R_g of 0.57 kOhm, 20 ns of settling, and a harmonic fit with an offset, a
       ramp and a parabola. With the bias nodes in series the gate relaxes with 5.0 ns and the output
       with about 11 ns at ss_hot (scratch transient), so the fit takes out a drift of a few mV.
     - ``tests/test_spectrum.py`` (a tone on a 12 ns exponential drift, either sign); ``make
       settling`` (30 samples at ss_hot, 20 against 50 ns, recorded in the design notes, h3 outside
       its 0.5 dB bound); the run-time ratios in the design notes

Findings of the review of the first margin pass
-----------------------------------------------

The landed design after the first margin pass was reviewed from its own clean-clone run, from
harmonics runs on scratch copies with the layout keys taken out one at a time, and from a reading of
the plan for the second pass against the netlists, the extracted gain stage and the model's fits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The drawn gain stage cost 0.83 dB of h2 at ss_hot, more than any circuit lever of the first
       pass gave.
     - the margin for the buffer and the macro is lost in the drawing
     - The loss attributed to its nodes, its floor measured, and the stage redrawn: drn short in
       met2 to an upright R_L, drain strips with met1 only at their vias, 0.28 um strips.
       The drawn stage now loses 0.37 dB at ss_hot (budget 0.4 dB) and the redrawn core 0.14 dB (budget 0.15 dB).
     - the four-way comparison at ss_hot and tt for the landed revision and this one, the
       attribution and the floor (design notes, "Margin, second pass"); rows ``h2_output_margin``
       and ``gain_stage_2g4`` of ``signoff/gain.toml``
   * - E2
     - M_cs alone at 0.15 um under its 0.18 um cascode was not tried.
     - a lever not tried
     - Tried on the schematic at the five corners and the ff crossings in two forms, and not taken:
       -0.6 to -2.2 dB at tt and the fast corners, and a gain of 7.82 at ff_hot_1v62.
     - the recorded runs (design notes, "Margin, second pass")
   * - E3
     - The source node is bound by its capacitance at 2.4 GHz, so more tail at the same pair area
       buys more than a wider pair.
     - margin left on the table
     - Pair of 120/0.46 um a side with i_core 31% higher, funded by the follower's sink at
       0.75 mA: +0.92 dB at ss_hot on the schematic for 0.39 mA at tt.
     - rows ``h2_output_margin``, ``supply_current_mismatch``, ``tail_headroom_mismatch`` and
       ``fundamental_rejection_margin``
   * - E4
     - The crossing ss_lowrc_hot gave 48.9 mV.
     - the main figure fails on a slow, hot part with low resistors
     - Closed by margin alone (E7). 58.9 mV at ss_lowrc_hot.
     - ``make crossings`` (``doc/crossings.rst``)
   * - E5
     - The plan's own sum did not reach 60 mV, and part of the drawn loss is not wiring.
     - work aimed at a sum that cannot close
     - The floor measured before the redraw, the sum written net of capacitance and current, and
       R_b's lever measured (+0.08 dB at ss_hot) and not taken.
     - the floor table and the sum (design notes, "Margin, second pass"); the margin rows
   * - E6
     - M_cs at 0.15 um fails the stage-current spread with its area shrunk and risks ff_hot.
     - a lever that fails a row as measured
     - Run with the replica's area held and the headroom bench's reference at M_cs's length; the
       fast corners lost 2.0 to 2.2 dB, so the stage stays at 0.18 um (the design notes give why).
     - the recorded runs, with gain_stage over 30 samples at tt (2.19% and 1.85%)
   * - E7
     - A tail feed that follows neither R nor Vt keeps the process term, and would put ss_hot over
       0.170 V once ff_hot holds 0.165 V.
     - a crossing fix that breaks a row
     - About 20 retunes of the present law and an ideal feed as an upper bound were run at the five
       corners and the seven crossings. No feed met the condition (ss_hot stays 7 to 14 mV over
       ff_hot), and no retune kept every corner and crossing over 0.165 V within the supply, so the
       law is unchanged and the crossing is closed by margin alone.
     - pair_dc at the five corners and the seven crossings (design notes); rows ``pair_overdrive``
       and ``trim_ends_h2``; ``make crossings``
   * - E8
     - More tail current eats the tail's headroom, which no row watched.
     - a tail in triode on a cold sample
     - A reference unit held at src and i_core on the pair_dc bench. The lowest margin is 74.6 mV
       nominal and 67.2 mV on the worst sample, at ss_cold with code 7.
     - rows ``tail_headroom`` (every corner) and ``tail_headroom_mismatch`` (30 samples, the five
       corners, codes 0 and 7), each at least 50 mV
   * - E9
     - The 25 dB rejection rests on one set of draws.
     - a row that passes or fails with the draw
     - Pair budgeted at 2.9 sigma: 55 um2 a side for sigma(dVt) of 0.59 mV. The netlist was not
       reordered. The worst rejection sample, 25.5 dB at ss_hot, carries the largest input-referred offset of the set (1.77 mV, 2.6 sigma).
     - row ``pair_offset_sigma`` at 0.60 mV; row ``fundamental_rejection_margin``; the worst
       sample's offset (design notes)

Changes after the reviews
-------------------------

The design departs from the plan in these places. They have had no review of their own yet.

- The tail trim switches sit in the gate lines of the switched units, not in series with their
  drains. The source node sits only 0.18 to 0.29 V above ground, and a series switch would take
  20 to 30 mV of it.
- The pair is 120 um by 0.46 um a side (55 um2), with 31% more tail than at 0.5 um, see E3 and E9.
- The gain stage runs at 1.58 mA with M_cs at 260/0.18 um, a replica of a quarter of M_cs,
  R_L = 640 Ohm, a cascode of 50 um and C_c of 4 pF with R_g of 0.57 kOhm. Its reference current
  has three parts: constant gm, a copy of the tail branch's law built apart from it, and
  (vdd - Vsg)/R in the same resistor as R_L, which holds the drop across R_L over the resistor
  corners (``make crossings``, doc/crossings.rst).
- The tail branch feeds a constant-gm current into its divider's tap (xpinj), which cancels part of
  Vov0's rise at low resistors.
- The follower is an nfet_01v8 of 60/0.25 um in an isolated p-well with C_b of 0.97 pF and R_b of
  4.1 kOhm, and its sink runs at 0.75 mA to fund the tail.
