Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix. Entries give the
run that made their figures, and whether it simulated the schematic or the extracted core and gain stage.

Simulator and benches
---------------------

- **Multi-finger devices carried 10 to 15% too much current in scratch runs.** Without the kit's
  start-up file (``set ngbehavior=hsa``) ngspice bins a device with nf fingers by its total width.
  The bias and the buffer's sink had been tuned against that. Every run now uses the kit's start-up
  file, as signoff does; the multiplier's degeneration went from 3.95 to 3 um and the sink back to
  20 fingers.
- **A shell line in a deck lost its tail.** ngspice takes ``;`` as the start of a comment. Scripts
  run as the bench's ``post`` command instead.
- **The band bench wrote no records.** ``band_$frequency.dat`` is read as the variable
  ``frequency.dat``. The records are now named ``band_<frequency>`` without an extension.
- **The noise run saved nothing.** A ``save v(out)`` before ``noise`` left the noise analysis with no
  data. The noise analysis now runs first.
- **30 ns of settling left a drift in the harmonics window.** C_b of 0.97 pF with R_b of 10 kOhm is
  9.7 ns, so the output still drifted after 30 ns. In the harmonics bench at tt without mismatch, the
  drift alone read as a fundamental 55 dB under h2, against 66 dB with the record run on to 66.7 ns. The transient benches then settled for 50 ns (see below for the 20 ns of this revision).
- **A figure of an earlier AC run was not found.** ``meas`` results stay in their own plot; the later
  formula names it as ``ac1.gain_100m``.
- **Run time followed the simulated time, and 49 of the harmonics bench's 56.7 ns were settling.**
  The whole circuit's rows ran 155 harmonics transients, so we shortened the coupling time constants
  and the settling instead of saving fewer points. R_b went from 10 to 4.1 kOhm (4.0 ns with C_b)
  and R_g from 2.1 kOhm to 0.57 kOhm. The harmonics, band, noise and core_h2 benches now settle for
  20 ns before their 8 periods.
- **The gate's coupling network took 12.5 ns, not R_g*C_c.** With R_g already at 1.2 kOhm, a scratch
  transient at ss_hot (schematic, the stage of that revision) showed the gate relaxing from the 7.6 mV
  step that src's rectified shift puts through C_c with a 12.5 ns time constant, and an AC run showed
  0.35 of src's signal on bias_cs. R_g ends on the replica's gate, whose 1/gm is in series with it.
  The replica of a quarter of M_cs lowered that impedance, and R_g went to 0.57 kOhm, most of it
  the resistor's heads. A scratch transient of the whole circuit on this revision (core and gain
  stage extracted, the LO applied at 0 and the record run to 60 ns) shows the gate relaxing with
  3.9 ns at tt and 5.0 ns at ss_hot. At 1.1 kOhm the 20 ns runs read h4 0.3 to 1.6 dB off the 50 ns runs on the
  30 ss_hot samples (``make settling``), and at 0.57 kOhm within 0.23 dB. The shorter R_g cost
  0.13 dB of h2 at ss_hot (54.2 to 53.4 mV, the nominal runs of ``make settling``), because
  more of the gate's signal reaches bias_cs and the cascode's gate line.
- **The output still relaxes in the window.** R_b*C_b is 4.0 ns, but the buffer's bias node is in
  series with R_b, and the same scratch transient shows gb and out relaxing with about 8 ns at tt
  and 11 ns at ss_hot, after drn's own settling (60 mV off at 2 ns, 14 mV at 10 ns at ss_hot) has
  gone through C_b. At 20 ns out is still 9.2 mV off its final DC at ss_hot and 6.2 mV at tt,
  falling by about half over the window. The spectrum's baseline fit takes that out, and the comparison below measures what is left.
  A shorter network was not found: a smaller R_b loads drn more (buffer entries below).
- **A baseline still settling leaks into the tones.** ``lodoubler.spectrum`` now fits an offset, a
  ramp and a parabola (Legendre terms over the window) together with the tones up to k = 8 by least
  squares, in place of projecting onto each tone. On a tone with a 20 mV drift decaying with 12 ns,
  a plain projection reads h1 2% off, and the fit within 0.2% (``tests/test_spectrum.py``).

The settling was checked once against the 50 ns of the earlier benches on the same circuit, on the
30 mismatch samples at ss_hot (``make settling``: the harmonics bench at settle = 20 and 50 ns, then
``lodoubler.settlecompare`` on the run's values, core and gain stage extracted). Worst difference
over the samples, the 20 ns run against the 50 ns run:

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - worst difference
     - sample
   * - h2 at the output
     - 0.1 dB
     - 0.010 dB (every sample 0.005 to 0.010 dB high)
     - 15
   * - fundamental rejection
     - 0.5 dB
     - 0.27 dB
     - 2
   * - h4 rejection
     - 0.5 dB
     - 0.23 dB
     - 16
   * - h3 rejection
     - 0.5 dB
     - 6.6 dB, **missed**
     - 2

The h3 rejection misses the comparison's bound. h3 lies 65 to 102 dB under h2 on these samples,
0.4 to 30 uV at the output, which is the order of the transient's own tolerance (ngspice's vntol is
1 uV). The differences grow with the rejection: the 17 samples whose h3 lies less than 80 dB under
h2 agree within 0.36 dB, and the misses are all on samples beyond 81 dB (sample 2: 95.1 dB at 20 ns
against 101.7 dB at 50 ns). No run was made to show which of the two is nearer the true value.
The h3_rejection row's bound is 25 dB, 40 dB under every figure here.

The other benches that settle for 20 ns were checked at the five corners without mismatch. The
core_h2 bench at 20 ns against the same deck at 50 ns (scratch copy, extracted core) gives h2 at src
within 0.04% at every corner. The noise bench's carrier is the same transient as the harmonics
bench's, whose nominal h2 at ss_hot moves by 0.007 dB between 20 and 50 ns (``make settling``), so
its floor moves by as much. It was not rerun at 50 ns.

Run time of one bench at ss_hot without mismatch, the revision before these changes (ea9c456)
against this one, run side by side on one machine in one session, twice each (``signoff sim
signoff/doubler.toml BENCH --corner ss_hot --samples 0 -j 1`` under ``time``, user plus system):

.. list-table::
   :header-rows: 1

   * - bench
     - before (s)
     - now (s)
     - ratio
   * - harmonics (codes 4, 0 and 7)
     - 71.2, 70.4
     - 39.6, 37.7
     - 0.56, 0.54
   * - band (six frequencies)
     - 126.9, 121.7
     - 63.1, 63.2
     - 0.50, 0.52

- **The bias-output mismatch rows ran the 17 us start-up transient on every sample.** bias_match_core,
  bias_match_gain and bias_match_buf need only the live operating point, so they now read it from the
  gain_ac bench's operating point, whose 30 samples at tt the headroom rows run anyway. Over the same
  30 samples the figures are the same to four digits as the startup bench's in the whole run
  (1.029%, 0.350% and 0.750%, ``signoff sim signoff/doubler.toml gain_ac --corner tt --samples
  30``), and 30 transients of about 9 s each leave CI.

The whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, took 6 min 21 s and 45.0 CPU
minutes (user plus system, under ``time``) on this revision, and 7 min 23 s and 52.1 CPU minutes in
a second run after changes to comments only. The revision before (ea9c456, with the locked files
copied in so that its lock check could pass), run once the same way in the same session, took
11 min 15 s and 82.6 CPU minutes: 0.56 to 0.65 of its time and 0.55 to 0.63 of its CPU time. The
spread between the two runs of the same work is the machine's, so a single run each does not decide
the whole run's ratio more closely than that.

After the second margin pass (new rows ``tail_headroom`` and ``tail_headroom_mismatch``, whose 300
pair_dc runs take about 4.4 CPU minutes), a clean-clone ``.ci/run`` with an empty HOME on 8 cores
took 6 min 44 s and 47.9 CPU minutes. The revision before it (c677ec6), run once the same way in the
same session just before, took 6 min 25 s and 44.0 CPU minutes: 1.05 of its time and 1.09 of its CPU
time, one run each.

Core and gain stage
-------------------

The figures in this section come from early scratch runs of the core and gain stage with ideal bias
currents at tt, made before every run used the kit's start-up file. They show the size of each
effect, not the signed-off values, which are in the README.

- **The cascode gate floated at RF.** The gate line is fed from the replica through 4 kOhm, so Cgd
  of the cascode pulled the drain pole down to 1.5 GHz and the gain at 2.4 GHz to 4.6. A 0.5 pF MIM
  now grounds the line.
- **M_cs ran 35% below its replica.** At L = 0.15 um DIBL is large, and the replica diode sat at
  0.77 V of Vds against 0.22 V for M_cs. The replica now has its own cascode with its gate taken
  above it, so both bottom devices see the same Vds.
- **The drain pole was too low with a 115 um cascode.** Its drain junction and Cgd added 36 fF on
  ``drn``. The cascode now runs at 30 uA/um and is 50 um wide.
- **The source pole cost 2.3 dB of h2 with L = 0.6 um.** The pair's Cgs hangs on the source node
  because the gates are driven from 50 Ohm. L = 0.5 um raised the pole and lowered Vov0 for the same
  current, at the price of 10% more sigma(dVt).
- **The drain carried only 28 to 51 mV of h2 at typical in the first cuts,** too little for 50 mV at
  the output. The square law overstates the pair's curvature by about 2 dB (8.5 mV of h2 on the
  source at 100 MHz input against 10.7 mV). The gain stage went to a wider M_cs (gm/ID 16) with
  R_L = 700 Ohm and C_c of 2.5 pF.
- **A series trim switch had no headroom.** See the design review.

- **Trim codes 0 and 7 left the overdrive band.** With 8 fixed and 7 switched units of a twelfth of
  the tail each, code 0 scaled Vov0 by 0.82 and cut the pair off at ss_cold. The tail is now 32 fixed
  units and 7 switched units of a 36th each (two 5 um fingers at L = 0.25 um), so the codes span 32/36
  to 39/36 of the tail and 0.94 to 1.04 of Vov0. sqrt(2)*Vov0 is at least 0.226 V at code 0
  (``signoff sim signoff/doubler.toml pair_dc`` with ``--at code=0,7``, extracted core).
- **Extraction costs about 1 dB of h2 at the output.** Against the schematic at ss_hot, the drawn
  core lowers h2 at src by 0.5 dB (68 fF of wiring on src in the core and 33 fF of C_c's met3 plate
  in the gain stage), and the drawn gain stage lowers its gain by 0.5 dB (``signoff sim`` of a
  scratch copy of the harmonics bench recording src, gate and drn, with and without ``--schematic``).

Core layout
~~~~~~~~~~~

``layout/core.py`` draws the core in 48 by 26 um. The pair is one row of 40 fingers in quarters
ordered ABBA BAAB, with a dummy abutted at each end (gate on vss, both diffusions on vdd), inside a
p+ ring. The lo_p bar runs
above the row and the lo_n bar below it, and the whole row is point-symmetric about its centre, so
both gate lines have the same length and the same neighbours. The tail is one row of 41 units under
the pair, with the reference's two units in its middle and the switched units at its ends. The seven
switch cells sit in a row under the tail. The figures below come from ``signoff sim
signoff/core.toml core_h2`` and ``pair_lod`` on the extracted core, unless an entry says otherwise,
with core_h2 in its first form (150 uA into i_core and the first gain stage as the load).

- **The first DRC run found three rules.** The implants of the pair's and the tail's rings were
  0.25 um apart (psdm.1), so the rings are now 0.7 um apart. The ring's li was drawn side by side and
  left 0.08 um notches at the corners (li.3), so it is drawn as four overlapping sides. The pass
  pfet's poly contact sat 0.19 um from its p+ diffusion, where Magic asks for 0.235 um, so it moved
  up by 0.05 um.
- **h1 at src was only 38 dB under h2 at tt (116 dB on the schematic).** The lo_n bar coupled
  0.67 fF into the tail's i_core line and poly bar 3 um below it, and moved the tail current at the
  LO frequency. The pair ring's top and bottom sides and the tail ring's top side now carry met1 on
  vss, and a poly line from each dummy's gate runs outside each gate bar. The lo_n to i_core coupling went to zero, and h1 to
  92 dB under h2.
- **The wiring on src was 156 fF and cost 3.3% of h2 at src.** Source and drain met1 ran side by
  side down every strip of both rows, and the met2 straps alternated 0.2 um apart. Drain and source
  met1 now cover different parts of each strip (src in the middle of the pair's strips and vdd at
  their ends, the tail's drains in the upper half and its sources in the lower), and the straps of
  each net are grouped. src went to 68 fF, and h2 at src to 7.33 mV at tt and 5.73 mV at ss_hot
  (schematic 7.46 and 5.83 mV). The lo_p and lo_n lines carry 23.61 and 23.67 fF, and h1 at src is
  79 dB under h2.
- **The LOD bench could not stand alone.** signoff refuses a deck that instantiates no cell of its
  configuration, and a command bench that does not read the extracted netlist. ``benches/pair_lod.sp``
  therefore also biases the extracted core at the same gate voltage, with 150 uA into i_core at
  code 4, and prints its pair current (2.22 mA at tt) next to the 2.1 mA that feeds the per-finger
  pair. The per-finger pair gives a systematic dvt_lod_mv of 0 at every corner (the row is
  point-symmetric, and the LOD term is symmetric in sa and sb), while its end finger sits 6.2 mV
  from a centre finger, so the term is active. Over 30 samples at tt the same bench gives a sigma of
  0.62 mV for the pair's threshold difference.

- **The block benches held the bias at fixed currents.** core_h2 fed 150 uA into i_core and
  gain_stage 75 uA into i_gain at every corner, while the bias block's currents follow the corners.
  With 80 uA, the tt value of this revision, the extracted gain stage read 6.6 at ss_hot where the
  whole circuit gives 9.4, because a fixed current overbiases R_L at 1.62 V. Both benches now take
  their currents from the bias block's schematic. The core's bound, which had been set from the
  earlier load and bias, is derived again from its schematic less 0.5 dB for the extraction: 7.30 mV
  at ff_cold gives 6.9 mV (``signoff sim signoff/core.toml core_h2``, with and without
  ``--schematic``).

Gain stage
~~~~~~~~~~

The gain stage entries below come from ``signoff sim signoff/doubler.toml gain_ac`` and
``harmonics`` on the schematic at the five corners, with the bias block of that revision.

- **M_cs ran 19% below the 1.5 mA it was sized for.** The replica was built of 6.25 um fingers and
  M_cs of 5 um fingers. The kit's model is binned by finger width, so the two did not share a
  current density (1.23 mA at tt against 20 times 75 uA). The replica is now three fingers of M_cs
  itself and the cascode replica one finger of M_casc.
- **The gain fell to 7.95 at ff_hot.** At L = 0.15 um the ff model gives gm*ro of 9 to 12 against
  17 at tt, so the cascode's output resistance fell to about 2.4 kOhm and a quarter of M_cs's signal
  current went into its own output conductance. Both devices went to L = 0.18 um, where the tables
  give gm*ro of 33 to 38 at ff_hot for the same current density. M_cs went from 250 to 300 um to
  keep gm/ID at 17, and R_L from 700 to 640 Ohm at the 1.5 mA now reached.
- **M_cs's drain sat 64 mV above its Vdsat at ss_cold.** The lift of the cascode gate is i_gain
  times R(xrcasc), and i_gain is 43 uA at ss_cold against 121 uA at ff_hot. xrcasc went from 12 to
  16 um (5.6 kOhm), which holds 79 mV at ss_cold and 228 mV at ff_hot, where the cascode still has
  100 mV over its own Vdsat. The gain bench prints both margins from reference devices outside the
  stage, because device probes do not survive extraction.
- **h2 at the output stayed under 60 mV at the ss corners and ff_hot.** The stage gives 9.25 at
  ss_cold, limited by the low bias current there, and the hot corners are limited by drain headroom:
  a larger R_L lowered their drain pole and their h2. C_c went from 2.5 to 4 pF, which passes 0.85
  to 0.90 of src instead of 0.82 to 0.87.

The drawn gain stage (``layout/gain.py``) is signed off by ``signoff run signoff/gain.toml``. Its
entries:

- **The replica's drain was open.** The met1 bar under the one-finger cascode replica was 0.76 um
  long and did not reach the via from the replica's met2 drain bar, so LVS found ``rep_mid`` in two
  pieces. The bar now runs under the whole replica.
- **Met1 enclosed the contacts at the strip ends by 0.04 um** (m1.5, met1.5), and a one-finger gate
  bar was narrower than its contact (licon.8). Contacts now stay 0.1 um inside their strips, and
  every gate bar spans the whole diffusion.
- **Extraction costs 0.35 dB on the drain.** Gate to drain at 2.4 GHz, with 75 uA into i_gain, fell
  from 11.96 to 11.49 at tt and from 9.09 to 8.72 at ss_hot (``signoff sim signoff/gain.toml
  gain_stage``, schematic and extracted). The drain runs about 21 um in met3 from the cascode to R_L.

The entries below come from the work on the margin at the slow, hot end, each on the gain stage
of its own step, with the core and the gain stage extracted unless an entry says schematic.

- **The three-finger replica spread the stage's current by 4.9% (sigma over mean).** With the
  gain_stage bench's ``id_cs_ua`` (a 0 V source in series with the block's vdd pin, where only R_L
  hangs) over 30 samples at tt (``signoff sim signoff/gain.toml gain_stage --corner tt --samples
  30``), the earlier stage gave 84 uA of sigma on 1718 uA. The stage's current follows the replica's
  threshold against M_cs's through gm/ID, so the replica is now 13 fingers of M_cs and the cascode
  replica 5 fingers of M_casc, a quarter of each. Other splits of M_cs and replica fingers gave
  1.88% (60/15), 2.27% (56/14), 2.84% (48/12) and 2.57% (40/10), so the 30-sample figure scatters
  by about 0.3%. The quarter-size replica carries i_gain of 395 uA at tt against 86 uA, about
  0.3 mA of supply, which was taken back from M_cs (1.58 mA at tt against 1.72 mA).
- **M_cs's gate is most of the load on src.** At ss_hot the gain stage puts 465 fF on src through
  C_c, against 580 fF for the core with its wiring (a scratch AC run with 1 A into src, extracted).
  A narrower M_cs loses gm but raises src's pole: with the replica at a fifth of M_cs, 75, 60, 50,
  40 and 30 fingers gave 56.3, 60.4, 62.7, 64.1 and 63.9 mV at ss_hot on the schematic, and 60, 56
  and 52 fingers 52.5, 53.5 and 54.5 mV extracted. Under 52 fingers the quarter-size replica's
  spread passes 2.5%, so M_cs is 52 fingers (260 um).
- **More gain current buys little gain at 2.4 GHz at ss_hot.** On the earlier stage, xmogain at
  100 um instead of 60 um took the cascode's margin at ss_hot from 260 to 44 mV and the gain from
  9.23 to 8.09, because the lift of the cascode gate follows i_gain too. On this stage, 12% more of
  the supply-tracking part gave +0.08 dB at ss_hot and cost 1 dB at ff_hot (schematic). M_cs sits
  in moderate inversion, so its gm grows more slowly than its current, and the drop across R_L
  takes the headroom.
- **Neither the cascode's width nor R_L's length helped.** Schematic gain_ac at ss_hot: a cascode of
  14 fingers gave 9.41 and 28 fingers 9.78, and R_L 10% shorter 9.64, against 9.89. C_c of 3 pF with
  R_g of 1.33 kOhm lost 0.1 dB against 4 pF, and a 1 pF decoupling of the cascode gate gained
  0.05 dB and was not taken. The narrower M_cs and a higher lift (xrcasc of 1.4 kOhm, 0.55 V at
  tt) together gave +0.18 dB at ss_hot (53.8 to 54.9 mV).
- **i_gain no longer takes a part from pcore.** Its part that falls when hot now comes from a copy of
  the tail branch's law built apart from it (xpxgain to xpcgain), so the tail branch can be tuned
  without moving the gain stage.
- **The tap rail failed licon.7** at the 52-finger row's length (contacts 0.06 um from the tap's
  end). The contact row now starts 0.12 um in.
- **The R_L fault still fails.** With R_L drawn 4.73 um wide on a patched copy (``make layout``,
  then ``signoff sim signoff/doubler.toml gain_ac`` at the five corners, extracted),
  cascode_headroom is -26.8 mV at ff_hot and gain_stage_2g4 is 7.89 there.

Bias
----

- **Vov0 read wrong in a DC sweep.** ``@m[vth]`` was not saved, so one value served every point.
  The vector is saved before the sweep.
- **The weighted difference of a Vgs/R branch and the constant-gm current was dropped.** The
  constant-gm current spans 26 to 70 uA over the corners, so the subtraction needed large weights
  and the resistor starved the Vgs device when cold. A weak-inversion Vgs scaled by a resistor ratio
  replaced it.
- **Vov0 was 0.159 V at ss_cold in the first cut.** The weak-inversion device went from 64 to 96 um
  and the divider ratio from 1.45 to 1.6.
- **A replica at the pair's length tracked worse.** With the pair at 0.5 um, moving the tail branch's
  devices from 0.6 to 0.5 um took Vov0 at ss_cold from 0.167 to 0.161 V. They stayed at 0.6 um until the resize for matching below.
- **A 20 um long pfet failed the ss model's parameter check.** The pull-up is two 10 um devices in
  series.
- **Re-enable at ss_cold took 0.96 us.** The first injector fed pbias into nbias, which needs a
  PMOS and an NMOS diode in series, about 1.85 V. The injector now pulls pbias to ground.
- **A current-sense source drifted by 3%.** ``i(vsense)`` moved over microseconds while the device
  current stayed flat. The benches read the output device's ``[id]``.
- **The bias outputs spread by 6 to 10% over mismatch.** The startup bench at tt over 30 samples
  (``signoff sim signoff/doubler.toml startup --corner tt --samples 30``, schematic) gave i_gain
  64.9 to 94.8 uA (sigma/mean 9.9%), i_buf 9.8% and i_core 6.0%. The same 30 seeds, rerun in a
  scratch copy with the mismatch of every device but one group turned off through a large ``mult``,
  put 9.8% of i_gain on xn1 and xn2 alone, 2.1% on xp1 and xp2 and 1.9% on xrdegen. The kit's
  formula gives 4.8 mV of sigma(dVt) for the 0.15 um pair, against 69 mV across xrdegen. The
  multiplier now runs xn1 at 20/4 um with eight units in xn2, and 0.16 V across a 4 um wide
  xrdegen. The same run now gives 0.90%, 0.86% and 0.75% for i_core, i_gain and i_buf.
- **With the long multiplier devices, xp1 and xp2 became the largest term** (2.4% of i_gain at
  80/2 um). The loop multiplies their ratio error by about 2.5, because the error moves xn1's
  gate by the error over gm/ID against only about 70 mV of net drop. Every device on pbias is now
  built from 40/4 um units, which left 0.8%.
- **xmr set 2.4% of i_core** at 3.5/0.6 um. It is now 5.4/4 um. The longer replica also made Vov0
  flatter once the divider went from 1.6 to 1.83 and xmx to 224/1.2 um. The pair_dc bench at the
  five corners gives Vov0 of 0.171 V (ss_hot) to 0.183 V (ff_cold), where the first cut gave
  0.167 to 0.198 V, with 2.04 mA of tail and 138 uA of i_core at tt.
- **xmr left saturation at ss_cold.** With xpc at L = 3 um and a 1:3 output mirror, pcore sat at
  0.30 V and xmr's Vds was 34 mV under its Vdsat. xpc now carries a sixth of i_core at gm/ID 15,
  which leaves 51 mV of margin.
- **Settling took 0.84 us at ss_hot after a power-down cycle.** The pbias line now carries about
  17 pF of gate (estimate), so the 0.5/1 um injector needed 0.2 us to pull it to the PMOS
  threshold, and the outputs took another 0.6 us to come within 2%. A 2/0.5 um injector pulls
  faster and overshoots, and the worst corner now settles in 0.49 us (ss_cold). A 4/0.5 um one
  overshot further and gave 0.50 us.
- **Output mirrors at L = 2 um ran 11% high against the L = 4 um reference** (84 uA of i_gain at
  tt), and the ratio moved over the corners. They were tried to cut the pbias capacitance and stay
  at the reference's length.

- **The gain stage sat at the edge of its headroom when hot.** With the whole of i_gain constant-gm,
  the stage drew 43 uA of reference at ss_cold and 122 uA at ff_hot, and the drop across R_L left the
  cascode 81 mV above its knee at ff_hot. Eight percent more i_gain took h2 at the output from 58 to
  47 mV at ss_hot and from 66 to 49 mV at ff_hot (``signoff sim signoff/doubler.toml harmonics
  --schematic`` at the five corners, xmogain one finger wider). i_gain is now nine fingers of the
  constant-gm unit (57 uA at tt) plus one xpc of the tail branch (23 uA at tt), whose current falls
  when hot. On the extracted core and gain stage the cascode keeps 212 to 532 mV over its knee, and
  h2 went from 55.3 to 74.9 mV at ss_cold, 57.8 to 65.0 mV at ff_hot and 51.6 to 54.0 mV at ss_hot
  (``signoff sim signoff/doubler.toml harmonics gain_ac``).
- **The two-unit tail reference gave 12% less tail than the first cut's diode.** The first cut's
  reference had 2.5 um fingers against the units' 5 um, and the kit bins its model by finger width,
  so part of the 19% that it was sized for came from the narrow fingers, not from DIBL. xmocore was
  raised with it, and the resize for matching above set i_core at 138 uA for 2.04 mA of tail at tt.

- **The gain stage ran out of headroom at the crossings of the ranges.** At 1.62 V, hot, with low
  resistors (``make crossings``), the constant-gm part of i_gain grew as the resistors fell while
  R_L fell only in proportion, so the drop across R_L reached 1.19 V and the cascode went into triode
  (gain 6.2, h2 29.3 mV at ss_lowrc_hot). A third part of i_gain, (vdd - Vsg)/R from a pfet diode and
  a res_high_po, now carries half of it. Its product with R_L does not depend on the resistor
  corner. Its supply slope put the cascode under its knee at 1.98 V with high resistors when it
  carried most of the current (-98 mV at ss_cold_1v98 with no constant-gm part). The mix of 19, 23 and 44 uA at tt was taken from
  runs of each law at the five corners and the seven crossings, for the largest gain at ss_hot with
  at least 100 mV of margin at M_cs and the cascode everywhere. The gain at 2.4 GHz is now at least
  9.23 at every corner and crossing. ss_hot lost 0.1 dB (h2 54.0 to 53.6 mV in ``signoff run signoff/doubler.toml``), the supply at tt rose
  from 5.12 to 5.27 mA, and sigma/mean of i_gain over 30 samples fell from 0.86% to 0.50%. What
  remains at the
  crossings is in the core's tail law (doc/crossings.rst).
- **The worst mismatch sample at ss_hot came down to 50.3 mV.** The new devices moved every sample's
  draws, so the whole run's 30 samples are a new set. Its worst, sample 22, has the lowest gain of
  the set (8.76 at 2.4 GHz, ``signoff sim signoff/doubler.toml gain_ac pair_dc --corner ss_hot
  --samples 30``) with drn spread by 34 mV (sigma) over the set, which points at the gain stage's
  three-finger replica. A longer or larger replica is the next step for this margin, and it needs the
  gain stage redrawn.

- **Vov0 rose 27 mV from high to low resistors at ss, 85 C.** The constant-overdrive branch sets
  xdrain at 1.8 times Vgs of xmx, and xmx's current comes from the beta multiplier, which goes as
  1/R^2, so xtap moved by about 29 mV between the resistor corners. xpinj now feeds a constant-gm
  current into xtap, and its drop across xrtop grows as the resistors fall, so it takes back part of
  that rise. Its own temperature slope is offset by xmx at 80/2.4 um (a sixth of the W/L of
  224/1.2), and the divider went to 0.79. Cancelling the resistor term fully took Vov0 at the hot
  corners to 0.05 to 0.1 V, and short of that it uncovers the process spread that the low
  resistors used to hide at ff: at the same resistors and temperature Vov0 is 15 to 22 mV lower at
  ff than at ss. Over about 40 sizings (a scratch DC deck of the pair_dc bench at the five corners
  and the seven crossings, schematic), ss_lowrc_hot stayed at least 18 mV above ff_hot. The chosen
  point keeps 17 mV of the 27 mV at ss, 85 C, and Vov0 at the five corners is 0.168 to 0.173 V
  (``signoff sim signoff/doubler.toml pair_dc``, extracted core), with tt, the lowest, 3 mV above
  the 0.165 V floor.

Buffer
------

- **The first follower gained only 0.82 to 0.86 at 2.4 GHz.** The output swing coupled through the
  sink's Cgd onto the undecoupled ``i_buf`` line, the L = 0.15 um follower had gm*ro of 13 at
  ff_hot, and C_b of 0.5 pF lost 4%. A 0.5 pF decoupling capacitor, L = 0.18 um and C_b of 0.97 pF
  gave 0.90 to 0.92.
- **The sink reference was too dense.** At 33 uA/um its pin reached 1.05 V at ss_hot. It now has
  2 um fingers.

- **The follower passed only 0.873 of drn at 2.4 GHz at ff_hot** at 50 um and L = 0.18 um (an AC
  scratch run at the five corners, schematic). At L = 0.25 um and 60 um it passes 0.906, and h2 at ff_hot went from 43.2 to 46.1 mV on the schematic of
  that revision. A follower of 40 or 50 um changed h2 at ss_hot by under 1%.

- **R_b costs gain at 4 ns.** At 2.4 GHz C_b is nearly a short, so R_b hangs on drn beside R_L, and
  at a fixed R_b*C_b only a smaller C_b lowers its conductance, which then loses coupling into gb.
  Sweeping C_b from 0.39 to 1.8 pF with R_b set for 4 ns (a scratch AC deck at ss_hot, out over the
  gain stage's gate) gave a flat optimum at 0.8 to 1.0 pF, 2.0% under the 10 kOhm design. C_b stays
  at 0.97 pF with R_b at 4.1 kOhm.
- **The follower is limited by out's load, not by its current.** A fit of its transfer at ss_hot
  gives 181 fF and 0.36 mS on out, of which 135 fF are the 100 fF load and the stated wire and well
  loads. It would need about 1.7 times its gm to pass 0.95. A sink of 44 um (1.1 mA) gained 0.3%,
  and a follower of 80 or 120 um stayed within 1%, because its gate loads gb and drn more, so the
  follower stays at 60/0.25 um with 1 mA.
- **The sink went from 20 to 15 fingers (0.75 mA)** to fund the tail's larger current (second
  margin pass below). The follower passes a little less (0.15 dB of h2 at ss_hot on the schematic),
  and h4 at ss_cold fell by about 1.8 dB.
- **Drawn, C_b became two stacked MIMs of 0.65 pF in all with R_b at 6.1 kOhm, and the follower
  35/0.18 um.** The drawing's capacitance on gb and drn, not the follower's gm, set the choice
  ("Buffer layout" below).

Margin at the slow, hot end
---------------------------

We aimed at 60 mV of h2 at every corner with the core and the gain stage extracted, 55 mV with
1.25 GHz input and 55 mV on the worst of 30 samples, to leave room for drawing the buffer, the bias
and the macro. The first pass reached 53.4 mV at ss_hot, 50.9 mV there at 1.25 GHz and 51.6 mV on
its worst sample (``signoff run signoff/doubler.toml`` of revision c677ec6), so those three rows
stood in ``signoff/pending`` until the second pass below. The rest of the margin was met: the
fundamental rejection's worst sample was 25.6 dB (at least 25), and the headroom rows held on every
sample.

The model bench's fit of that run shows where h2 went at ss_hot:

.. list-table::
   :header-rows: 1

   * - stage
     - tt
     - ss_hot
   * - src at 2.4 GHz over its DC level (source pole)
     - 0.721
     - 0.638
   * - C_c into the gate
     - 0.890
     - 0.909
   * - gain stage, gate to drn (gm, drain pole)
     - 12.05 (24.5 mS, 4.7 GHz)
     - 8.94 (16.7 mS, 3.8 GHz)
   * - follower, drn to out
     - 0.894
     - 0.873
   * - h2 at the output
     - 74.6 mV
     - 53.4 mV

- **The source pole is the largest loss, 3.9 dB at ss_hot.** src carries 1.05 pF there (a scratch AC
  run with 1 A into src, extracted): 477 fF of the pair's Cgs (an operating point of the schematic),
  465 fF of the gain stage's input through C_c, and about 100 fF of wiring, C_c's plate and the tail.
  Against it stand 16.8 mS of the pair's gm and gmb at 1.34 mA of tail. The pair's gm per Cgs is set
  by its length and Vov0. L stays at 0.5 um for the rejection, whose worst sample is 25.6 dB against
  the 25 dB of its margin row, and Vov0 already sits near its 0.165 V floor. More tail current at the
  same Vov0 needs a wider pair, and 20% more of both would raise the pole by about 8%, for about
  0.3 dB and 0.4 mA at tt (estimate), which the 6 mA at tt does not leave on the worst sample
  (5.46 mA now).
- **The gain stage gives about (gm/ID) times the drop across R_L.** At 1.62 V the drop is held by the
  headroom of the corners that share its bias law, more current lowers gm/ID, and a wider M_cs loads
  src (the gain stage entries above). The follower is held by the load on out (the buffer entries).

Three attempts were made at the 60 mV, each recorded with its runs above or here:

1. **The gain stage:** replica, M_cs's width, the lift, the current, the cascode, R_L and C_c. Kept,
   +0.18 dB at ss_hot (53.8 to 54.9 mV with the earlier buffer and tail law).
2. **The buffer and the tail law:** the follower's size and current gained under 1%, R_b at 4 ns
   costs 2%, and Vov0 at ss_hot could not fall without taking ff_hot under its floor (52.8 mV at
   ss_hot with the earlier gain stage). The tail law was kept for the crossings.
3. **The gain stage's bias law reshaped** (scratch bias and gain netlists, harmonics and gain_ac at
   the five corners and the crossings). A new part, (V(xdrain) - Vgs)/R from an nfet and a
   res_high_po, which grows far less with the supply than (vdd - Vsg)/R, replaced part of the
   supply-tracking current, with R_L 12% longer: 61.5 mV at ss_hot against 61.1 mV on the schematic
   (+0.05 dB), with the cascode's margin down to 107 mV at ss_cold and 66 mV at ss_cold_1v98. With
   11% more gain current at ss_hot and R_L as drawn, h2 at ss_hot fell from 54.0 to 53.6 mV
   (extracted) while the cascode's margin went from 279 to 127 mV. Eight and nine constant-gm units
   in place of seven gave +0.11 and +0.14 dB at ss_hot and cost 0.27 and 0.93 dB at ff_hot
   (extracted). None was kept.

The first pass concluded that 60 mV at ss_hot needed more than the chain's levers give within the
supply. Two of its premises did not hold. The estimate of 0.3 dB for 20% more tail assumed a wider
pair at the same length, while a shorter pair of the same area keeps its Cgs, and the drawn gain
stage had not been measured against its floor. The second pass below takes both.

Margin, second pass
-------------------

The first pass left h2 at 53.4 mV at ss_hot with the core and the gain stage extracted, and its three
attempts changed the circuit, not the drawing. In this pass we measured first where the drawing
loses, then chose the circuit with every lever's figures, and redrew the gain stage and the core
against the new schematics.

Where the extracted figure goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The harmonics bench was run at ss_hot and tt without mismatch on four sets of netlists, with the
layout keys of ``signoff/doubler.toml`` taken out one at a time in scratch copies of the
configuration (``signoff sim CONFIG harmonics --corner C --samples 0``). The landed revision
(c677ec6) and this one were run in the same session. Each dB figure is against every block
schematic.

.. list-table:: h2 at the output (mV), harmonics bench without mismatch
   :header-rows: 1

   * - netlists
     - landed, ss_hot
     - landed, tt
     - this revision, ss_hot
     - this revision, tt
   * - every block schematic
     - 60.42
     - 81.97
     - 67.53
     - 88.63
   * - core drawn, the rest schematic
     - 58.77 (-0.24 dB)
     - 80.33 (-0.18 dB)
     - 66.45 (-0.14 dB)
     - 87.66 (-0.10 dB)
   * - gain stage drawn, the rest schematic
     - 54.88 (-0.83 dB)
     - 76.17 (-0.64 dB)
     - 64.72 (-0.37 dB)
     - 86.11 (-0.25 dB)
   * - both drawn (the sign-off)
     - 53.38 (-1.08 dB)
     - 74.62 (-0.82 dB)
     - 63.67 (-0.51 dB)
     - 85.14 (-0.35 dB)

The drawn gain stage now loses 0.37 dB against its schematic at ss_hot (budget 0.4 dB) and the core
0.14 dB (budget 0.15 dB). The schematic of this revision carries the junction areas of the drawn
0.28 um strips of the gain stage, so both columns compare like with like.

Most of the loss of the landed drawing sat in the gain stage. We attributed it to its nodes by
simulating the whole circuit with the gain stage as its own extracted netlist (``signoff extract
signoff/gain.toml gain``) with one group of capacitors removed at a time, the core schematic
(scratch configuration with the gain cell's schematic pointed at the edited netlist). The unedited
netlist used this way gives the same 54.88 mV at ss_hot and 76.17 mV at tt as the layout key.

.. list-table:: Landed gain stage, h2 at the output (mV) with one group removed
   :header-rows: 1

   * - gain stage netlist
     - ss_hot
     - tt
   * - schematic
     - 60.42
     - 81.97
   * - extracted, as drawn
     - 54.88 (-0.84 dB)
     - 76.17 (-0.64 dB)
   * - without C_c's plate on src (32.7 fF)
     - 55.56
     - 76.76
   * - without gate to src (172 fF)
     - 54.74
     - 75.89
   * - without gate to vss (20.4 fF)
     - 55.42
     - 76.75
   * - without gate to mid (6.7 fF)
     - 55.67
     - 77.21
   * - without mid to vss (45.4 fF)
     - 56.52
     - 78.08
   * - without drn's (drn to mid 8.8, to vss 3.6, to i_gain 1.4 fF)
     - 56.64
     - 77.82
   * - without the replica's nets (24.9 fF)
     - 55.21
     - 76.55
   * - without i_gain's (35 fF, decoupled by C_dec)
     - 54.92
     - 76.20
   * - the schematic's devices with every extracted capacitor
     - 54.30
     - 75.47
   * - the extracted devices with no capacitor
     - 61.08
     - 82.74

- Per fF, drn is the costly node: drn to vss took about 0.33 mV/fF at ss_hot, drn to i_gain 0.4 and
  drn to gate 0.6 (Miller), while drn to mid was nearly free. mid to vss came next.
- Magic puts 172 fF between gate and src. It lies within C_c's own area and counts part of the MIM's
  plate capacitance a second time. We kept it as a group of its own: removing it lowers h2 by
  0.14 mV, because it acts as 4% more C_c. The floor below leaves it out.
- The extracted junctions were slightly smaller than the schematic's (the cascode's perimeters
  55.8 against 60 um), worth 0.6 mV in the drawing's favour.

The floor is the extracted netlist with only C_c's plate and the device rows' own strip coupling
left. The strips' part came from scratch cells, one for each device row drawn exactly as
``layout/gain.py`` draws it with only its own sources joined, each extracted with ``signoff
extract`` against a one-device schematic: 45.3 fF from mid to vss (44.0 of it in M_cs's row),
12.7 fF from gate to vss, 5.4 fF from gate to mid and 8.6 fF from drn to mid. C_c's top-plate
fringe (6.5 fF from gate to vss) and R_L's head (1.8 fF from drn to vss), measured alone, are
intrinsic too.

.. list-table:: Floor of the landed gain stage, h2 at the output (mV)
   :header-rows: 1

   * - netlist
     - ss_hot
     - tt
   * - plate and strips
     - 56.87 (-0.53 dB)
     - 78.31 (-0.40 dB)
   * - plate and strips, gate to src kept
     - 57.02 (-0.50 dB)
     - 78.59 (-0.37 dB)
   * - strips only
     - 57.58 (-0.42 dB)
     - 78.92 (-0.33 dB)
   * - plate, strips, C_c's fringe and R_L's head
     - 56.06 (-0.65 dB)
     - 77.44 (-0.49 dB)

So the landed drawing stood 2.0 mV above its floor at ss_hot. Almost none of that was mid's wiring
(the rows alone hold 45.3 of mid's 45.4 fF). It was drn's met3 run to a distant R_L and the gate's
met3 run to R_g. The floor itself is set by the strips, so a redraw of the wiring alone could not
reach 0.4 dB, and the strips had to change too.

The sum
~~~~~~~

60 mV at ss_hot needed +1.01 dB over the landed 53.4 mV, the worst sample +0.55 dB, the band's top
+0.67 dB and the crossing ss_lowrc_hot +0.19 dB. We wrote the sum down before the redraw, each lever
net of the capacitance it adds and of the current it takes from elsewhere. The circuit levers were
measured on scratch copies of the tree with every block schematic (harmonics, no mismatch), the
supply at tt with the same bench, and the drawn levers are estimates from the attribution above.

.. list-table::
   :header-rows: 1

   * - lever
     - h2 at ss_hot
     - supply at tt
     - taken
   * - pair of 120/0.46 um a side (55 um2) in place of 100/0.5 um (50 um2), with i_core 31% higher
       to hold Vov0 (E3)
     - +1.07 dB (60.4 to 68.4 mV)
     - +0.63 mA
     - yes
   * - follower's sink of 15 fingers (0.75 mA) in place of 20 (1 mA), to fund the tail
     - -0.15 dB (60.4 to 59.4 mV)
     - -0.25 mA
     - yes
   * - the two together
     - +0.92 dB (60.4 to 67.2 mV)
     - +0.39 mA (5.70 mA, 5.86 mA on the worst of 30 samples)
     - yes
   * - gain stage redrawn to within 0.4 dB of its schematic (0.83 dB before)
     - about +0.43 dB (estimate)
     - none
     - yes
   * - core redrawn, src's wiring (0.24 dB before)
     - up to +0.1 dB (estimate)
     - none
     - yes
   * - M_cs at 0.15 um under its 0.18 um cascode (E2, E6)
     - +0.25 dB with its W/L held, -0.1 dB with its replica's area held
     - none
     - no
   * - R_b of 6.2 kOhm in place of 4.1 kOhm (E5)
     - +0.08 dB
     - none
     - no

The taken levers add to about +1.4 dB, so the 53.4 mV at ss_hot was to become about 62.5 mV, the
worst sample about 60 mV, the band's top about 60 mV and ss_lowrc_hot about 57 mV (estimates). The
runs then gave 63.7 mV at ss_hot, 61.8 mV on the worst sample, 60.9 mV at the band's top and 58.9 mV at ss_lowrc_hot (results below).

- **More tail at the same pair area.** At ss_hot src is bound by its capacitance (src at 0.64 of its
  DC level at 2.4 GHz), so h2 there follows the tail current over src's capacitance. A shorter, wider
  pair of the same gate area takes more current for the same Vov0 and keeps its Cgs. Four pairs were
  run with i_core scaled by their W/L, each with the same tail units. 116/0.46 um gave +0.95 dB for
  0.55 mA, 109/0.46 um +0.67 dB for 0.42 mA, and 116/0.47 um +0.79 dB for 0.27 mA with the sink at
  16 fingers. The pair's area is held by the rejection (E9): on the pair_lod bench over 30 samples at
  tt, sigma(dVt) is 0.622 mV at 50 um2, 0.603 at 53.4, 0.591 at 55.2 and 0.581 at 57 um2 a side, so
  55 um2 is the least area that keeps 0.60 mV with some room. 120/0.46 um gives 0.591 mV.
- **The tail's headroom (E8).** The 31% more current goes through the same 36 units, whose Vdsat
  rises with it. On the pair_dc bench with a reference unit held at src and i_core, the lowest margin
  is 74.6 mV nominal and 67.2 mV on the worst of 30 samples, both at ss_cold with code 7 (the new
  rows ``tail_headroom`` and ``tail_headroom_mismatch``). The square-law estimate of the review
  (about 30 mV) was pessimistic, because the model's Vdsat at gm/ID 14 is about 0.1 V there.
- **Funding.** The supply at tt must stay at most 6 mA on every sample. The follower's sink gives the
  best trade: 0.25 mA at tt for 0.15 dB at ss_hot, since the follower is held by out's load, not by
  its current. It costs h4 about 1.8 dB at ss_cold (31.3 dB nominal on the schematic, against the
  25 dB row). 17 fingers gave 0.15 mA for 0.07 dB.
- **M_cs at 0.15 um (E2, E6) was not taken.** The stage went to L = 0.18 um when both devices were at
  0.15 um, because the 0.15 um model gives gm*ro of 9 to 12 at ff against 33 to 38 at 0.18 um, and the
  gain fell to 7.95 at ff_hot (gain stage entries above). M_cs alone at 0.15 um under the 0.18 um
  cascode was run on the schematic of this revision in two forms, with the headroom bench's
  reference device at M_cs's length. With M_cs's W/L held (replica area down 31%) it gave +0.25 dB
  at ss_hot and +0.27 dB at ss_lowrc_hot, but -0.6 dB at tt, -1.4 dB at ff_hot and -1.9 dB at
  ff_cold, and the gain at ff_hot_1v62 fell to 7.82, under its floor of 8. With the replica's area
  held (M_cs at 312/0.15 um) it gave -0.1 dB at ss_hot and -2.0 to -2.2 dB at the fast corners. The
  current spread stayed under 2.5% in both (2.19% and 1.85%, gain_stage over 30 samples at tt).
- **R_b of 6.2 kOhm (E5) was not taken.** It gave +0.08 to +0.11 dB at every corner and at
  ss_lowrc_hot (schematic). It lengthens the output's relaxation by about half, which the 20 ns of
  settling and the harmonic fit would have to take (D7), and the sum closes without it. The longer
  relaxation was not measured.

Commands: ``signoff sim CONFIG harmonics pair_dc --corner C --samples 0`` on scratch copies with
``--schematic`` or with the layout keys removed; ``signoff sim CONFIG harmonics --corner tt
--samples 30`` for the supply over mismatch; ``signoff sim signoff/doubler.toml pair_lod --corner tt
--samples 30`` for sigma(dVt) with the pair's geometry changed in ``layout/core.py``; for M_cs and
R_b, ``harmonics gain_ac`` at the five corners and the ff crossings of ``runs/crossings.toml``, and
``gain_stage`` over 30 samples at tt.

The taken circuit (pair, tail and sink together) against the landed one, every block schematic,
harmonics without mismatch (mV), both with the gain stage's junctions of 0.29 um strips as they stood
before the redraw:

.. list-table::
   :header-rows: 1

   * - corner
     - landed
     - pair, tail and sink
   * - tt
     - 82.0
     - 88.2
   * - ss_cold
     - 82.9
     - 83.8
   * - ss_hot
     - 60.4
     - 67.2
   * - ff_cold
     - 100.4
     - 103.1
   * - ff_hot
     - 75.6
     - 85.3
   * - ff_hot_1v62
     - 62.2
     - 70.4
   * - ff_highrc_cold
     - 113.0
     - 114.2
   * - ff_highrc_hot
     - 82.5
     - 92.1
   * - ss_lowrc_hot
     - 53.8
     - 61.2

h4 falls with the smaller sink and the larger pair: at ff_highrc_cold it is 29.4 dB under h2 and at
ss_cold 31.3 dB (33.3 and 34.0 dB before), against the 25 dB row.

The redraw
~~~~~~~~~~

**Gain stage.** ``layout/gain.py`` was redrawn against the attribution, and then the strips
themselves, since they set the floor:

- Drain strips carry met1 only over a 0.45 um pad round their via, with li along the rest. That
  alone took M_cs's row from 44 to about 24 fF of mid to vss.
- Every strip is 0.28 um wide, one contact and its spacing to the gates (0.29 um before). The
  schematic carries the same junction areas.
- Sources' met1 is 0.23 um wide and stops 0.6 um under the gate strap. The drains' li and contacts
  stop 0.4 um short of the gate bar, so the top of each drain is reached through the diffusion. The
  extraction is capacitance only and does not see that resistance, which we estimate at well under
  1 Ohm for the row. The trim is worth 0.13 mV at ss_hot.
- R_L stands upright beside M_cs with its drn head level with the cascode's drain bar, so drn is a
  few um of met2 (it was about 21 um of met3). R_g sits under the gate's via stack beside C_c, so the
  gate stays short, and bias_cs takes the long way round.
- mid rises past the end of M_cs's row, clear of its gate strap. The cascode's gate bar is 0.9 um
  above its row, since i_gain is an AC ground, and the drain bars are 0.3 um wide.
- C_dec sits under M_cs, level with C_c, and C_c's met4 stays 2 um inside its plate.

We kept M_cs and the cascode in separate rows. On the extracted netlist, sharing mid's diffusion and
dropping mid's wiring with drn kept small gave 64.86 against 64.22 mV, but M_cs's 52 fingers of 5 um
do not stack with the cascode's 20 of 2.5 um. With drn's junction at a full-width stack's (36.4 um2)
h2 fell to 49.9 mV (-2.6 dB), because drn's pole is the costly one.

The steps, each measured as the gain stage drawn alone at ss_hot against 67.53 mV on the schematic
(every step passed ``signoff run signoff/gain.toml``):

.. list-table::
   :header-rows: 1

   * - step
     - h2 (mV)
   * - first redraw: drn in met2 to an upright R_L, R_g under the gate's via stack, drain pads
     - 63.68
   * - sources' met1 narrowed and stopped short, cascode's gate bar raised
     - 63.81
   * - 0.28 um strips
     - 64.01
   * - one mid riser, past M_cs's end
     - 64.09
   * - the drains' li and contacts stopped short of the gate bars
     - 64.23
   * - 0.45 um drain pads, C_dec under M_cs, 0.3 um drain bars, C_c's met4 inset
     - 64.32
   * - 0.32 um drain pads, the least that holds the contact and the via
     - 64.36
   * - M_cs's and the replica's drains with li and contacts over their middle 2.8 um only
     - 64.70
   * - their sources' li stopped level with their met1
     - 64.72

The last two steps took mid to vss from 23.4 to 16.9 fF and gate to mid from 4.1 to 3.0 fF. The
ends of each drain now reach the li through the diffusion, about 0.5 Ohm in series over M_cs's row
and under 1 mV of drop at tt (estimate from the kit's sheet resistances), which a capacitance-only
extraction does not see. We did not do the same to the cascode's drains: it gained 0.08 to 0.11 mV
more but put an estimated 1.5 to 3 Ohm in drn's path, which would cost cascode headroom unseen.
A drain bar below the diffusion (64.11 mV, mid to vss up to 27 fF), a drain bar in met3 and a
higher gate bar on M_cs were tried and not kept.

The largest extracted capacitances now are 151 fF from gate to src (the MIM counted a second time),
35 fF from i_gain to vss (decoupled by C_dec), 32.6 fF of C_c's plate on src, 18.3 fF from gate to
vss, 16.9 fF from mid to vss, 4.6 fF from drn to mid, 3.0 fF from gate to mid and 2.0 fF from drn to
vss, of which R_L's head holds 1.8 fF. The block is 94.9 by 45.3 um (4298 um2, 4827 um2 before).
The fault ``gain_load_width`` still gives -26.8 mV of cascode headroom at ff_hot.

**Core.** ``layout/core.py`` draws the new pair from the same script with the pair's length and
width changed, and its straps moved for the taller row:

- The met2 straps over the pair are vdd, src and vdd, symmetric about the row's middle, with one
  0.5 um src strap. The tail's i_core bar and line now run under the tail row, away from the pair,
  and the top of the tail carries no src metal.
- Two met3 src straps of 0.8 um replace the four of 1 um. Each continues over the pair's upper ring as
  it does below the lo_n line, so it crosses lo_p and lo_n alike.
- src's wiring went from 71.6 to 57.0 fF (``signoff extract signoff/core.toml core``), most of what
  is left being the devices' own li strips. At ss_hot each fF from src to a supply costs about
  0.018 mV of h2 and each fF from src to i_core about 0.058 mV, because it feeds back through the
  tail's gates.
- **The first drawing of the wider pair put 36 dB of systematic leak on h1.** With the core drawn
  alone the nominal rejection fell from 94.6 dB (schematic) to 58.2 dB at ss_hot. The straps were
  still centred for the 5 um row, so lo_n had 0.80 fF more to vdd than lo_p, 0.10 fF more to src,
  and 16 aF to i_core, which modulates the tail. On edited extracted netlists each alone held h1 at
  71 to 74 dB under h2, and 0.1 fF of imbalance to src costs about 72.5 dB. After the changes lo_p
  and lo_n agree within 0.012 fF to src and 0.002 fF to vss, lo_n has no coupling to i_core, and the
  core drawn alone gives 94.5 dB at ss_hot.
- The area is 1271 um2 against 1300 um2. The pair_lod row stays at 0 mV at every corner, and
  ``write_lod`` now takes each finger's junctions from PAIR_W and the strip width.
- DRC found three faults on the way (licon.8 at the moved i_core bar, mcon.2 where ``cuts`` centred
  an array off the grid, met3.2 at the new straps' ends), each mended in the script.

The tail law
~~~~~~~~~~~~

With the pair's length fixed, the tail law was retuned once on the pair_dc bench at the five
corners and the seven crossings (``signoff sim signoff/doubler.toml pair_dc --samples 0`` and
``signoff sim runs/crossings.toml pair_dc --samples 0`` on scratch copies of the bias). The bench's
threshold reference is now one finger of the new pair (6 by 0.46 um), which moved Vov0 by -1.2 to
+0.3 mV. Vov0 at code 4 (mV):

.. list-table::
   :header-rows: 1

   * - tail law
     - tt
     - ss_hot
     - ff_hot
     - ss_lowrc_hot
     - ff_highrc_hot
     - spread
   * - as landed (xmr 5.5 um, xrtop 476 um, xpinj 2.4/8 um)
     - 167.3
     - 169.4
     - 168.2
     - 186.1
     - 151.9
     - 34.3
   * - xmr 3.0 um, xrtop 700 um
     - 169.3
     - 170.0
     - 167.0
     - 181.4
     - 156.0
     - 25.5
   * - xmr 4.0 um, xrtop 600 um, xpinj 2.0 um
     - 179.8
     - 181.5
     - 181.1
     - 197.2
     - 165.6
     - 31.6
   * - an ideal 12.5 uA feed into xmx, xmr 4.0 um, xrtop 440 um
     - 165.4
     - 174.4
     - 163.2
     - 172.4
     - 165.2
     - 11.7

About 20 sizings were run (xmr 2.5 to 6.3 um, xrtop 330 to 700 um, xpinj 1.2 to 4.8 um). A smaller
xmr with a longer xrtop narrows the spread to about 26 mV and lowers ss_lowrc_hot by 2 to 5 mV, but
leaves ff_highrc_hot 14 mV under tt. The only sizing that kept every corner and crossing at or above
0.165 V raised tt to 0.180 V, and the supply at tt to 6.03 mA on the extracted core and gain stage.
An ideal feed, which follows neither R, Vt, supply nor temperature, stands for the best any new feed
could do: over 6, 12.5 and 25 uA and several divider ratios ss_hot stayed 7 to 14 mV above ff_hot,
because the law tracks the process (ss against ff at one temperature), and the condition for a new
feed allows 5 mV. So the law is unchanged, and the crossing ss_lowrc_hot is closed by margin alone
(58.9 mV, ``doc/crossings.rst``). The same runs found the trim's code 0 at the edge of the pair's
linear range at ff_highrc_hot (0.200 V), as on the landed revision, which is listed.

Results and mismatch
~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/doubler.toml`` of this revision ends SIGNOFF PASS, with every margin row met:

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - landed
     - this revision
   * - h2 at the output, every corner (ss_hot)
     - at least 60 mV
     - 53.4 mV
     - 63.7 mV
   * - h2 with 1.25 GHz input (ss_hot)
     - at least 55 mV
     - 50.9 mV
     - 60.9 mV
   * - h2, worst of 30 samples (ss_hot)
     - at least 55 mV
     - 51.6 mV
     - 61.8 mV
   * - fundamental rejection, worst of 30 samples (ss_hot)
     - at least 25 dB
     - 25.6 dB
     - 25.5 dB
   * - supply at tt, worst of 30 samples
     - at most 6 mA
     - 5.46 mA
     - 5.88 mA
   * - tail's margin, worst of 30 samples at codes 0 and 7 (ss_cold, code 7)
     - at least 50 mV
     - no row
     - 67.7 mV
   * - sigma/mean of M_cs's current, 30 samples at tt
     - at most 2.5%
     - 2.18%
     - 2.37%
   * - h2 at ss_lowrc_hot (``make crossings``)
     - at least 50 mV
     - 48.9 mV
     - 58.9 mV

The sum's estimate for ss_hot was 62.5 mV and the run gives 63.7 mV, because the core and the gain
stage came out under their budgets (0.14 and 0.37 dB).

- **The worst rejection sample.** The fundamental rejection's worst sample is sample 28 at ss_hot,
  25.5 dB. A scratch bench sweeps the differential LO input of the whole circuit at DC (core and
  gain stage extracted) and takes the input at which src is lowest as the pair's input-referred
  offset, threshold and beta together. Over the same 30 samples at ss_hot it gives sigma 0.69 mV,
  and sample 28 has the largest offset of the set, +1.77 mV (2.6 sigma). The model's limit there is
  2.66 mV for 22 dB. The netlist was not reordered, and the draws are those of the extracted core of
  this revision.
- **The spread of M_cs's current rose from 2.18 to 2.37%** with the same replica, because the
  redrawn stage's devices are drawn again in a new order and the 30 samples are a new set. The
  30-sample figure scatters by about 0.3% (gain stage entries above).
- **The settling check was run again** (``make settling``, 30 samples at ss_hot, 20 against 50 ns).
  h2 agrees within 0.008 dB and h4 within 0.06 dB. The fundamental rejection misses its 0.5 dB
  bound on three samples, all at 68 to 75 dB (worst 0.98 dB, sample 12), while the 24 samples under
  50 dB agree within 0.05 dB. h3 misses by up to 19.8 dB on samples 95 to 110 dB under h2, as
  before. No run was made to show which of the two is nearer the true value on those samples.

Buffer and bias drawn
---------------------

Every layout script draws through ``layout/sky130.py``, which holds the kit's layer numbers, the
grid, rectangles, labels, cut arrays, vias, taps, rings, res_high_po bodies with their heads and
MIM capacitors, single and stacked. Each block's devices, their matching and their wiring stay in
its own script. The core and the gain stage were moved onto it first and compared layer by layer
against their earlier GDS (a KLayout XOR of every layer and label): both came out identical.

Buffer layout
~~~~~~~~~~~~~

``layout/buffer.py`` draws the buffer in 54 by 27 um (1464 um2). The follower sits in an isolated
p-well over one deep n-well, ringed by n-well on vdd, with a p+ tap on out as its body. The replica's
follower, whose body is on rep, has a second p-well in the same deep n-well, split off by an n-well
bar. The sink, its reference and the replica's sink share one i_buf gate strap under the well. C_b
sits left of the follower with R_b beside it, and C_s and R_top on the right.

- **The drawn buffer first cost 1.19 dB of h2 at ss_hot** (55.47 against 63.60 mV with its
  schematic, core and gain stage extracted, ``signoff sim signoff/doubler.toml harmonics --corner
  ss_hot --samples 0``; tt 76.89 against 85.46 mV). Deleting groups of the extracted buffer's
  capacitors from that deck gave 0.84 dB for gb's (0.62 dB for the 10.6 fF of C_b's met3 plate to
  vss alone), 0.16 dB for out's and 0.14 dB for drn's. The gain stage's drain pole sits near
  2.4 GHz at ss_hot, so each fF on drn or gb costs about 0.06 dB. Three attempts followed, each
  measured at ss_hot and tt with core, gain stage and buffer extracted and the bias schematic, with
  the well junction then stated as the kit's diode less a negative capacitor (below):

  .. list-table::
     :header-rows: 1

     * - attempt
       - change
       - h2, ss_hot
       - h2, tt
       - extracted capacitance moved
     * - drawn first
       - one 0.97 pF MIM, R_b 4.1 kOhm, follower 60/0.25 um
       - 55.47 mV
       - 76.89 mV
       - gb to vss 10.6 fF, drn to vss 2.5 fF
     * - 1
       - C_b as a cap_mim_m3_1 under a cap_mim_m3_2, gb on the shared met4 plate
       - 56.10 mV
       - 77.69 mV
       - gb to vss 3.2 fF, drn to vss 8.8 fF
     * - 2
       - C_b 0.65 pF with R_b 6.1 kOhm (4.0 ns kept), met5 2 um inside its plate
       - 56.88 mV
       - 78.68 mV
       - drn to vss 6.1 fF, gb to vss 2.8 fF
     * - 3
       - follower 45/0.18 um, then 35/0.18 um (kept)
       - 59.15, then 59.51 mV
       - 78.37, then 78.88 mV
       - gb to out 5.2 to 2.6 fF, out to vdd 13.1 to 9.5 fF, p-well 63.7 to 34.9 um2

  The stack gained less than hoped, because Magic gives drn's new met3 plate its edge as well as its
  area, and the met4 plate keeps 2 fF of edge to the substrate. On the schematic the follower's size
  barely matters (45/0.18 um 63.80 mV, 60/0.25 um 63.62 mV at ss_hot), so the drawn gain of the
  smaller follower is its shorter gate wiring on gb and its smaller p-well on out. With the
  schematic buffer the kept circuit gives 64.31 mV at ss_hot and 83.76 mV at tt (85.46 before), so
  tt gives up 0.18 dB on the schematic. h2 at ss_hot moves 0.005 dB between 20 and 50 ns of
  settling (``--at settle=2e-08,5e-08``).
- **The buffer's own row is close to its bound at ff_hot.** buffer_2g4 is 0.829 against 0.815,
  since the 35/0.18 um follower passes 0.851 on the schematic there against 0.933 for 60/0.25 um.
- **The p-well's junction to the deep n-well (D3).** The script prints the follower's p-well,
  34.90 um2 with 24.40 um of edge. The kit's diode (an AC scratch deck at 1 GHz, out 1.0 V under
  vdd) gives 16.7 fF at tt and 20.6 fF at ss_hot, of which Magic extracts 4.19 fF (its deep n-well
  area term, 120 aF/um2, between out and vdd). ``blocks/buffer_well.spice`` states the rest at
  ss_hot, 16.4 fF, at every corner, and every configuration that simulates the buffer includes it.
- **The kit's diode could not serve as that load.** With a negative capacitor for Magic's term
  beside it, every transient carried a constant 3 uA through the pair (a scratch deck with both held
  at DC), which showed as 4.45 uA of power-down current at tt. Without the negative capacitor the
  startup bench stopped on a too-small timestep at the pd edges, and with 100 Ohm in series it
  carried 10 uA. A fixed capacitor gives 0.11 uA, as with the schematic.
- **Drawing faults met.** rpm on the 0.69 um resistors was narrower than the kit's 1.27 um
  (``resistor_implants`` now widens it); C_s's via stacks sat 0.46 um from its plate (capm.2b,
  cap2m spacing); the ring's corner mcon arrays overlapped; via3 may not sit under capm2, so the
  lower MIM's via3s run along its top edge; rep crossed out's drain bar and i_buf after the follower
  shrank.

Bias layout
~~~~~~~~~~~

``layout/bias.py`` draws the bias in 233 by 174 um (40,720 um2 in signoff's figure). Each net has an
upright met3 line in a channel on the left and met2 lines across each band of devices. The
multiplier is one row of 10/4 um fingers ordered B4 A B8 A B4 (xn1 as A), with dummies on vss
between the sources on vss and those on degen. The pbias, ptrack, pgain and pcore mirrors are rows
of 40 um fingers, one a 40/4 or 40/2 unit, two rows side by side, with a dummy at each end, the
reference in the middle and every output placed symmetrically about it. Tap columns break the rows
at vdd strips, symmetric about the middle and at most 28 um apart, so that no diffusion lies more
than 15 um from a tap. All pfets share one n-well on vdd. The resistors are straight segments:

.. list-table::
   :header-rows: 1

   * - resistor
     - segments
     - ratio (one piece before)
   * - xrtop and xrbottom, 0.7 um wide, interleaved
     - 23 and 29 of 19.6 um
     - 0.7931 (0.7937)
   * - xrtopgain and xrbottomgain, 0.7 um wide, interleaved
     - 25 and 30 of 18.9 um
     - 0.8333 (0.8337)
   * - xrdegen, 4 um wide
     - 2 of 17.85 um
     - same total
   * - xrtrack, 2 um wide
     - 4 of 19.055 um
     - same total

The schematic holds the same segments, one instance each, because netgen merges res_high_po in
series and each drawn segment keeps its own heads. Vov0 moves by at most 0.2 mV at the five
corners with the segments (``pair_dc``, schematic). The block's own row runs one deck on the
extracted bias and on its schematic and compares i_core, i_gain, i_buf and the supply current:
0.24% at worst (ss_hot) against 0.5%. A layout fault, the tail divider drawn in 19.06 um segments
so that both resistors are 2.8% short and their ratio holds, is caught by LVS alone.

- **The first drawing, with 20 um fingers, made the whole circuit twice as slow to simulate.** Its
  extraction held 310 MOS devices against 51 in the schematic, and one harmonics deck at ss_hot ran
  2.1 times as long as with the bias's schematic (both decks started together). Merging the
  extracted bias's parallel fingers in a scratch copy brought it back to the schematic's time, while
  deleting its 862 coupling capacitors did not, so the device count was the cost. With 40 um mirror
  fingers, 10/4 um multiplier fingers and 16 um xmx fingers the extraction holds 178 devices, and the
  same deck runs in 0.68 of the time (two pairs of runs started together, 0.676 and 0.678). xmocore
  went from 1260 to 1280 um (8.0 xpc) to be a whole number of fingers.
- **The wider multiplier fingers fall in another bin of the kit's nfet model** (5 um fingers in the
  5 to 7 um bin, 10 um in the 7 to 100 um bin). The constant-gm current falls 3% at ss_hot (i_buf
  47.55 to 46.05 uA), which takes h2 at ss_hot from 60.51 to 60.11 mV. The schematic with 5 um
  fingers gives i_buf back; they would cost 18 more extracted devices.
- **xmr drawn as one 5.5 um finger** also changed bin and raised i_core by 8% at ss_hot, which took
  h2 there to 58.0 mV. It stays two fingers of 2.75 um.
- **Latch-up (Magic LU.3).** With 20 um fingers, 92 errors: each vdd rail was as long as its own
  row; every rail now spans the whole n-well. With 40 um fingers, 201 more: a rail under a 40 um
  finger leaves its far end too far from a tap, hence the tap columns.
- **xmocore came out 1240 um wide against 1260 um.** The row builder dropped the 63rd finger and the
  right-hand dummies. Every row now ends with its dummy, and the lone finger stands just before it.
- **Device probes do not survive the bias's extraction.** ``startup.sp`` and ``gain_ac.sp`` read
  the outputs' ``[id]``, and Magic renumbers the devices. 0 V meters in the outputs (in
  ``blocks/doubler.spice``) give the same currents at the operating point (165.40, 395.44 and
  50.90 uA at tt against the probes' 165.40, 395.44 and 50.90 uA), and gain_ac reads them for the
  mismatch rows. In the startup transient a meter also carries the load's charging and the
  trapezoidal rule's ringing (after pd at tt it read i_core 2% low for 5 us with every node voltage
  steady, as the current-sense source of the first cut did), so settling moved from 0.48 to 5 us.
  The startup bench instead copies one finger of each output onto its gate line and its port, as
  gain_ac does for M_cs, and scales it by the finger count: the same 165.4, 395.44 and 50.903 uA at
  the operating point. The copies hold no mismatch of their own, and no startup row runs samples.

Whole circuit, four blocks extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every whole-circuit row now runs on the extracted core, gain stage, buffer and bias, with the wire
loads between blocks still estimates in ``blocks/doubler.spice``. The clean-clone CI run of this
revision (``signoff run signoff/doubler.toml``) meets 38 of 38 rows and catches its three faults:

.. list-table::
   :header-rows: 1

   * - figure
     - core and gain stage drawn (revision before)
     - four blocks drawn
   * - h2 at ss_hot / tt
     - 63.7 / 85.1 mV
     - 60.1 / 79.7 mV
   * - h2, worst of 30 samples (ss_hot)
     - 61.8 mV
     - 57.9 mV
   * - h2 at 1.25 GHz input (ss_hot)
     - 60.9 mV
     - 57.6 mV
   * - fundamental rejection, worst of 30 samples (ss_hot)
     - 25.5 dB
     - 26.7 dB
   * - gain stage at 2.4 GHz (ss_hot)
     - 9.34
     - 8.84
   * - bias settling (ss_cold)
     - 0.56 us
     - 0.81 us
   * - supply at tt, nominal and worst of 30 samples
     - 5.70 and 5.88 mA
     - 5.65 and 5.88 mA
   * - h2 at ss_lowrc_hot (``make crossings``)
     - 58.9 mV
     - 55.6 mV

Every block as its schematic gives 67.3 mV at ss_hot and 86.0 mV at tt (``signoff sim
signoff/doubler.toml harmonics --schematic --samples 0``), so the four drawings together cost
0.99 dB at ss_hot and 0.66 dB at tt. h2 at ss_hot keeps 0.1 mV over the 60 mV margin row, which is
now all the room the macro's wires have there. The guard run (``make guard``: the four blocks drawn and a second set
of inter-block wire loads, 20 fF on src, 10 fF on drn and out, 20 fF on each bias line and 15 fF on
each LO pin) gives 55.9 mV at ss_hot and 53.4 mV there at 1.25 GHz input, at least 71.7 mV at the
other corners. The draws of the mismatch samples are a new set,
since the bias's devices are now drawn ones, and the worst rejection sample is sample 26 at ss_hot.
The bias settles more slowly drawn (0.81 against 0.55 us at ss_cold); no run isolated the cause.

Simulation time
~~~~~~~~~~~~~~~

The extracted bias and buffer make each whole-circuit deck larger (2908 equations against 1848),
with the same 5343 time points and about 14,400 iterations in a harmonics run at ss_hot. Run side by
side with the revision before's deck on this machine, one harmonics deck at ss_hot took 2.30 and
1.88 times as long (30.1 against 13.1 s and 26.8 against 14.2 s of user time, two pairs). Three
clean-clone ``.ci/run`` runs with an empty HOME on 8 cores, of the same circuit in one session, took
17.3, 14.1 and 14.0 minutes and 123.3, 100.3 and 98.3 CPU-minutes of user and system time (the same
figures in all three), against 6.7 minutes and 47.9 CPU-minutes for the revision before in its own
session, so the 100 CPU-minute budget is held on the last run only. The harmonics bench's 165 runs take about 70% of it. Attempts:

1. **KLU.** Every bench but noise uses ``.options klu`` (KLU breaks .noise). One harmonics deck ran
   in 0.70 of its time with the same figures (h2 60.5138 mV both ways), and pair_dc, gain_ac and
   startup at tt gave the same figures to the last printed digit. Kept.
2. **Fewer bias devices.** The bias redrawn from 310 to 178 extracted devices, 0.68 of the time
   ("Bias layout" above). Kept. A scratch copy with every parallel finger of the extracted bias
   merged into one device came to the schematic's time, and one without the bias's 862 coupling
   capacitors saved about 15%.
3. **ngspice's device bypass** (``bypass=1``) saved 19% but moved h2 at ss_hot from 60.10 to
   60.63 mV and the nominal h1 rejection by 18 dB, and **a 10 ps time step in place of 5 ps** saved
   15% and moved h2 by 0.3%. Neither was taken.

The budget stays missed and is listed in ``signoff/pending``. The bias's mirror rows at 80 um
fingers where the units allow, and fewer coupling capacitors on its long net lines, are the next
levers; no run was made of either.

Datasheet
---------

``make datasheet`` fills ``doc/datasheet.rst.in`` with Jinja2 from the runs' own outputs: each
``build/signoff/NAME/report.json`` (rows, verdicts, drawn cells), ``spec/table.md`` and
``spec/values.csv`` (limits, every figure), the records that the post lines name, the model bench's
``model.json`` at each corner, the first line of a deck at each corner (its conditions),
``signoff/pending`` and the README's block diagram. It does not read signoff's configurations. A
missing or garbled file, value, row, corner, record, model output or layout picture stops it with
the file's name.

- **The generator with its template misses its bound of a third of the old generator (322 of 967
  lines).** The first cut came to 446 lines, but packed statements into 120-character lines. A
  rewrite for reading (one statement a line, at most 100 characters, one table macro) came to 491.
  A third pass dropped the input-change comparison, the per-corner budget branch and the spectrum's
  value labels, and read the corners from the decks instead of the limits file: 428 lines (295 and
  133). The two files held 361 lines that are not blank, 352 that are neither blank nor comment,
  so the bound would take content or error cases out. It stays listed in ``signoff/pending``.
- **The rows' source.** No run output says which testbench a row comes from, so each row carries
  signoff's netlist label, and a testbench table lists which cells each testbench simulated from
  its layout and which from its schematic.

Error model
-----------

The error model (``lodoubler/model.py``) gives the output's harmonics from the pair's square law and
the small-signal transfers of the blocks behind it. The model bench (``lodoubler/modelbench.py``,
bench ``model``) fits it at each corner from block simulations on the same netlists as the sign-off
(core and gain stage extracted, bias, buffer and control logic schematic), then runs the harmonics
testbench on the whole circuit and compares h2 at the output.

We model the pair as two square-law devices with the body factor eta. Side 1 carries
(1 + beta/2)*K*(Vov0 + vg1 - dVt/2 - (1+eta)*x)^2 and side 2 the same with the signs turned, each
clipped at zero, and the two sum to the tail 2*K*Vov0^2. Matched and both on, this gives
(1+eta)*x = Vov0 - sqrt(Vov0^2 - v^2/4) for a differential input v. Past abs(v) = sqrt(2)*Vov0 one device
is off and the other carries the whole tail, so (1+eta)*x = abs(v)/2 - (sqrt(2) - 1)*Vov0. With an
offset, a beta mismatch or a common-mode input, the current sum is solved by bisection at 1024 points
of the period.

The source node is loaded by its own impedance Z(f), which holds the pair's Cgs through the 50 Ohm
sources, the tail, the wiring and C_c into the gain stage. Everything on src other than the pair's
conductance draws (Z(0)/Z(k*f0) - 1) times the shift at harmonic k, in units of that conductance,
and the node is solved per harmonic over eight harmonics (harmonic balance). The chain behind src is
linear and is applied as complex gains at each harmonic.

The parameters come from two block decks and the LO line of the harmonics testbench:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - parameter
     - source
   * - LO amplitude and frequency
     - the ``vlop`` line of ``benches/harmonics.sp`` (0.1 V peak a side, 1.2 GHz)
   * - eta
     - ``benches/model_core.sp``, core and gain stage fed by the bias block, the slope of src against
       the LO common mode over 40 mV either side, 1/(1+eta). It includes the tail's output conductance.
   * - Vov0
     - the same deck, a least-squares fit of the exact shift to the DC sweep of the differential
       input over abs(v) up to 0.2 V. It is an effective value that absorbs the short-channel departure
       from the square law.
   * - LO at the gates
     - ``benches/model_chain.sp``, the whole circuit at its operating point, AC from the LO sources
       in antiphase and in phase, at 1.2 GHz
   * - Z(k*f0)/Z(0)
     - the same deck, 1 A of AC into src, harmonics 1 to 8 and 1 kHz for DC (C_c is open there)
   * - coupling, stage, follower
     - the same run, gate over src, drn over gate and out over drn at harmonics 1 to 4, with the top
       level's wire loads and 100 fF on out
   * - gm, r_out, drain pole
     - the same deck at 100 MHz and 1 A of AC into drn. They describe the stage in the datasheet and
       do not enter the model.

Amplitude imbalance is taken as lo_p = A*r*sin(wt + phi/2) and lo_n = -(A/r)*sin(wt - phi/2) with
r = 10^(dB/40), so the mean amplitude stays A. The imbalance limits are the value of each error alone
at which the output's fundamental rejection falls to the fundamental_rejection row's bound (22 dB),
found by bisection in 60 steps. To first order a threshold offset gives a source rejection of
A/(2*dVt), and a beta mismatch d leaks as much as an offset of Vov0*d. Imbalance puts a common-mode fundamental on
the gates that src follows as 1/(1+eta).

The output's phase noise is the LO's raised by 20*log10(2) = 6.02 dB and added as power to the
circuit's own floor (``doubled_phase_noise_dbc``). The floor is the noise bench's ``pn_floor_dbc``,
a linear ``.noise`` estimate that misses the noise that the squaring folds onto the carrier, so the
sum is a lower bound. The model bench does not rerun the noise bench.

Results of ``signoff run signoff/doubler.toml`` (model against the transistors, core and gain stage
extracted):

.. list-table::
   :header-rows: 1

   * - corner
     - Vov0 (V)
     - eta
     - h2 model (mV)
     - h2 transistors (mV)
     - error (dB)
     - amplitude (dB)
     - phase (deg)
     - offset (mV)
     - beta (%)
   * - tt
     - 0.188
     - 0.260
     - 86.28
     - 85.14
     - 0.12
     - 0.155
     - 1.02
     - 3.10
     - 1.83
   * - ss_cold
     - 0.210
     - 0.309
     - 82.68
     - 81.63
     - 0.11
     - 0.135
     - 0.89
     - 3.07
     - 1.59
   * - ss_hot
     - 0.172
     - 0.247
     - 64.65
     - 63.67
     - 0.13
     - 0.148
     - 0.98
     - 2.66
     - 1.75
   * - ff_cold
     - 0.212
     - 0.285
     - 101.38
     - 100.67
     - 0.06
     - 0.149
     - 0.98
     - 3.41
     - 1.75
   * - ff_hot
     - 0.171
     - 0.243
     - 82.91
     - 81.36
     - 0.16
     - 0.167
     - 1.10
     - 2.98
     - 1.97

The last four columns are the imbalance limits, each error alone. The input must be balanced to
about 0.14 dB and 0.89 degrees for 22 dB of rejection, so the LO source, not the pair, sets the
rejection once the LO line is unbalanced. Each corner's run takes 30 to 40 s on one core.

- **The first term of the series was 0.5 to 0.8 dB low.** The bench prints h2 from
  A^2/(4*Vov0*(1+eta)) against the exact quasi-static pair, each through the same chain: 68.8 against
  73.6 mV at tt and 52.4 against 57.4 mV at ss_hot. The model solves the current sum exactly.
- **A quasi-static pair behind a linear source pole read 0.11 to 0.52 dB high** (the bench's first
  form, the same command: 0.28, 0.17, 0.52, 0.11 and 0.39 dB at tt, ss_cold, ss_hot, ff_cold and
  ff_hot). The pair's conductance falls near the LO peaks, where both overdrives drop towards
  sqrt(Vov0^2 - A^2), so the source pole sits lower over the cycle than the small-signal Z(f)
  shows. Solving src's node with the pair's own current law took the errors to 0.04 to 0.12 dB.
- **The fitted Vov0 lies above the threshold-referenced value.** pair_dc reads 0.168 to 0.173 V as
  Vgs - Vth (README run), and the fit gives 0.173 to 0.208 V. The real device's curve is flatter
  than the square law's, so a fit of the curve over the LO's span must be used, not Vgs - Vth.
- **With the cascode near its knee the model reads high.** On a copy with R_L drawn 4.73 um wide
  (the planted fault ``gain_load_width``, model and gain_ac benches at the five corners, on the
  gain stage of the previous revision) the error
  grows to 0.56 dB at ss_cold and 0.43 dB at ss_hot, because the chain is linear and the stage
  compresses once the cascode leaves its headroom.
- **A run of the faults check alone timed out.** ``signoff run signoff/doubler.toml --only faults``
  reran every row on a clean copy on one core and stopped after 60 minutes. With ``--only
  spec,faults -j 3`` the rows took 28 minutes and the faults 40 s. In the whole run on eight cores
  the rows took 13 minutes and the three faults 36 s with 50 ns of settling, and 389 s and 25 s
  with the 20 ns of this revision. Every fault is caught (``gain_load_width`` by cascode_headroom at
  -27 mV at ff_hot in this revision).

Control logic
-------------

The control logic is checked in Icarus by two testbenches in ``tb/``, and each runs on the RTL and
on the netlist that ``make control`` synthesises, with the kit's functional cell models. That netlist
is the one that the whole-circuit benches simulate.

- ``control_tb`` applies all 16 combinations of pd and trim, upwards and then downwards, so that a
  decode that holds state shows. Its reference is written apart from the RTL. Code k must set
  exactly k bits of seg_en, all of them at the bottom of the bus (seg_en + 1 is a power of two),
  power-down must clear every output, and bias_en must be the complement of pd. Every mismatch is
  printed and counted as a failure.
- ``control_reset_tb`` holds six copies of the block, each with its inputs tied from time 0 (pd high
  with codes 0 and 7, pd low with codes 0, 1, 4 and 7). After 20 ns every output bit of every copy
  must be 0 or 1, and each X or Z is counted as an unknown output.

``make control-bench`` compiles and runs the four simulations, and any compile or run error stops it
with a non-zero exit. Each log must give exactly one total that equals the number of cases it
lists (``lodoubler/control_reports.py``), so a bench that stopped early fails the figure.

``flow/control/run.sh`` takes ``rtl/control.sv`` through the stock OpenROAD flow for sky130hd, from
synthesis to the final GDS, in ``build/control/flow``. The flow's slang front end reads the
SystemVerilog as it is. OpenSTA then times the routed design with the flow's OpenRCX parasitics,
loading one corner at a time, and reads the constraint file again.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - clock
     - virtual, 10 ns, because the block has no clock port
   * - input and output delay
     - 4 ns each, so 2 ns of the period is left for the decode
   * - derate
     - 0.95 early, 1.05 late, in the constraint file, so both the flow and the timing run use it
   * - slow corner
     - ``sky130_fd_sc_hd__ss_100C_1v60``
   * - fast corner
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
   * - die and core
     - 60 by 60 um, core from (5.52, 5.44) to (54.74, 54.4) um
   * - repair
     - ``HOLD_SLACK_MARGIN`` of 0.1 ns, ``OR_SEED`` 1, two threads

The specification's slow corner is 1.62 V at 85 C. The kit has no Liberty there, so we time at the
nearest slower one, 1.60 V at 100 C. The specification's fast corner is 1.98 V at -40 C, and the
fastest Liberty of the kit is 1.95 V at -40 C, so the fast hold figure is slightly optimistic (not
measured). The hold slack is more than 8 ns at both corners, so this does not matter here.

Each corner's figure is the worst of its setup and hold slack, and the run fails if ``check_setup``
finds a port without a delay or an untimed endpoint. Violations are the detailed router's DRC count
(``5_route_drc.rpt``, which must agree with the router's own metric), the antenna nets left after
routing, and the slew, capacitance, fanout, setup and hold violations of the flow's final report.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 44

   * - figure
     - bound
     - value
     - source
   * - failures
     - 0
     - 0
     - RTL and gate netlist, ``signoff sim signoff/doubler.toml control_bench --corner tt -j 1``
   * - unknown_outputs
     - 0
     - 0
     - the same run
   * - slack_slow_ns
     - at least 0
     - 0.471 ns (setup)
     - routed layout with extracted parasitics, ``signoff sim signoff/doubler.toml control_flow --corner tt -j 1``
   * - slack_fast_ns
     - at least 0
     - 1.476 ns (setup)
     - the same run
   * - violations
     - 0
     - 0
     - the same run

The flow takes 43 to 50 s on two threads, and three runs gave the same database at every step.
The fault ``control_decode_off_by_one`` (``tests/faults/``) turns the decode into trim >= i, which
turns on one tail unit too many at codes 0 to 6. It gives 14 failures on the RTL and 14 on the
netlist synthesised from it (``make control-bench`` in a patched copy). In ``signoff run
signoff/doubler.toml --only faults -j 2`` the patched copy failed control_bench with the same 28
failures, but the check itself ended in an error, because its clean copy runs every row of the
configuration and on one core that had not finished after signoff's 60 minutes. The whole run on
eight cores (``signoff run signoff/doubler.toml``) finishes the check, and the fault is caught there.

Outside CI, both testbenches were also run once on the flow's routed netlist (``6_final.v``) with
the same cell models, and gave 0 failures and 0 unknown outputs.

Synthesis
~~~~~~~~~

- **Yosys ``check -assert`` saw undriven outputs.** The kit cells were unknown blackboxes. The tt
  Liberty is read with ``read_liberty -lib`` first.
- **ABC picked an isolation buffer of the lpflow family.** The lpflow and probe cells are kept out of
  ``abc`` with ``-dont_use``, as in the stock sky130hd flow.
- **The no-latch check never fired.** After ``synth`` the storage cells are named ``$_DLATCH_*_``
  and ``$_DFF_*_``. The selection now matches those names.

Testbenches and flow
~~~~~~~~~~~~~~~~~~~~

- **The first testbench counted every case as a failure on a correct RTL** (32 of 32). Icarus 13
  returns true for ``$isunknown`` of a concatenation such as ``{seg_en, bias_en}`` even when every
  bit is known. The outputs are gathered into one 8-bit variable first.
- **Icarus refused the reset test's table of input vectors.** It supports neither packed nor
  unpacked array parameters. The vectors are one flat parameter, four bits each.
- **The flow buffers every port with ``sky130_fd_sc_hd__clkdlybuf4s15_1``** (``buffer_ports`` at
  global placement). These delay buffers take 0.3 to 0.5 ns each at the slow corner. The stock
  choice is kept, because the slow slack is still 0.47 ns.
- **A 34 by 34 um die stopped the power grid** (PDN-0185) in a scratch run of the flow. The stock
  grid needs 15.2 um of met4 straps after an offset of 13.6 um, and the core was 28.5 um wide. The
  60 um die leaves a core of about 49 um.
- **``make control`` refused the netlist of the planted fault.** With trim >= 0 always true, Yosys
  makes seg_en[0] a plain copy of bias_en, and ``synth/spice.py`` cannot write two joined ports as a
  subcircuit. The fault therefore rebuilds only ``build/control/control.v``, which is all that the
  testbenches read.
