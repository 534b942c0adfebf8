Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix.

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
  drift alone read as a fundamental 55 dB under h2, against 66 dB with the record run on to 66.7 ns. The transient benches now settle for 50 ns.
- **A figure of an earlier AC run was not found.** ``meas`` results stay in their own plot; the later
  formula names it as ``ac1.gain_100m``.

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

Buffer
------

- **The first follower gained only 0.82 to 0.86 at 2.4 GHz.** The output swing coupled through the
  sink's Cgd onto the undecoupled ``i_buf`` line, the L = 0.15 um follower had gm*ro of 13 at
  ff_hot, and C_b of 0.5 pF lost 4%. A 0.5 pF decoupling capacitor, L = 0.18 um and C_b of 0.97 pF
  gave 0.90 to 0.92.
- **The sink reference was too dense.** At 33 uA/um its pin reached 1.05 V at ss_hot. It now has
  2 um fingers.

Control logic
-------------

- **Yosys ``check -assert`` saw undriven outputs.** The kit cells were unknown blackboxes. The tt
  Liberty is read with ``read_liberty -lib`` first.
- **ABC picked an isolation buffer of the lpflow family.** The lpflow and probe cells are kept out of
  ``abc`` with ``-dont_use``, as in the stock sky130hd flow.
- **The no-latch check never fired.** After ``synth`` the storage cells are named ``$_DLATCH_*_``
  and ``$_DFF_*_``. The selection now matches those names.
