.. Generated from doc/datasheet.rst.in by python3 -m lodoubler.datasheet (make datasheet), with the
   plots datasheet_*.png, from the sign-off runs doubler, core, gain.

LO frequency doubler
====================

The doubler takes a differential LO of 0.8 to 1.25 GHz and delivers its second harmonic, single-ended, to
the LO buffer of a 2.4 GHz mixer. It is built on SKY130 from nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1, and it has no tuned network. The joined source (src) of a source-coupled NMOS pair
carries a term in the square of the input. A cascoded common-source stage, AC-coupled from src,
amplifies that term, and a source follower drives the load. Nothing rectifies, so only mismatch
and input imbalance let the fundamental through. A beta-multiplier bias feeds each stage, and a
small combinational block turns pd and trim into the tail's segment enables and the bias enable.

::

             CORE                         GAIN                          BUFFER
    lo_p ── M1 ┐ drains at vdd         vdd                            vdd
               ├── src ──┤├── gate ──┐  R_L ── drn ──┤├── gb ──┐       │
    lo_n ── M2 ┘         C_c         │  M_casc          C_b    └── follower ── out ── 100 fF
             tail: 32 + k units     R_g M_cs                  R_b     sink
               (k = 0..7)            │                         │
                                  replica                   replica
    pd, trim[2:0] ── CONTROL ── seg_en[6:0], bias_en ── BIAS ── i_core, i_gain, i_buf

Pins and operating conditions
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 10 45 33

   * - Pin
     - Direction
     - Function
     - Level
   * - lo_p, lo_n
     - input
     - LO, differential
     - 100 mV peak a side at 1.1 V, 100 Ohm source
   * - out
     - output
     - second harmonic of the LO
     - 0.83 V DC at tt, drives 100 fF
   * - pd
     - input
     - power-down, active high, every branch off and the gate lines at their rails
     - 0 V or vdd
   * - trim[2:0]
     - input
     - tail trim; code k turns on k of the 7 switched tail units
     - code 4
   * - vdd
     - supply
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
     - 0 V

The LO is balanced and runs from 0.8 to 1.25 GHz. Every row except the trim rows is judged at trim code
4. We sign off at these corners, as the band testbench's deck at each states them:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - nominal
     - nominal
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - low
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
     - low

Performance
-----------

The figures come from the last whole runs of doubler, core, gain,
whose verdicts were PASS, PASS, PASS. Rows over mismatch take 30
fixed-seed samples at each of their corners. Typical is the figure at tt, or the worst of the
samples or trim codes at tt. Worst is the figure with the least margin, and At names its run.
Stretch rows gate nothing. Netlist is signoff's label of a row's runs: schematic where a cell was
simulated from its schematic, configured where the whole circuit's run simulated no schematic cell,
and layout in a drawn block's run. Wires between blocks carry estimated loads, and a drawn block's
own rows are fed by the bias block's schematic and loaded by the next stage's.

Whole circuit
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 11 9 9 11 9 17

   * - Row
     - Limit
     - Typical
     - Worst
     - At
     - Status
     - Netlist
   * - ``function_tt``

       second harmonic at the output, 1.2 GHz input, 100 fF load
     - at least 50 mV
     - 85.14 mV
     - 85.14 mV
     - tt
     - met
     - schematic
   * - ``h2_output``

       second harmonic at 2.4 GHz into 100 fF, drawn blocks extracted
     - at least 50 mV
     - 85.14 mV
     - 63.67 mV
     - ss_hot
     - met
     - schematic
   * - ``fundamental_rejection``

       output second harmonic over fundamental, worst sample
     - at least 22 dB
     - 26.69 dB
     - 25.53 dB
     - ss_hot sample 28
     - met
     - schematic
   * - ``h3_rejection``

       output second harmonic over third, worst sample
     - at least 25 dB
     - 56.01 dB
     - 52.62 dB
     - ss_cold sample 28
     - met
     - schematic
   * - ``h4_rejection``

       output second harmonic over fourth, worst sample
     - at least 25 dB
     - 34.86 dB
     - 31.06 dB
     - ss_cold sample 30
     - met
     - schematic
   * - ``h2_flatness``

       spread of the output second harmonic over 0.8 to 1.25 GHz input, drawn blocks extracted
     - at most 6 dB
     - 1.785 dB
     - 2.874 dB
     - ss_hot
     - met
     - schematic
   * - ``bias_settling``

       bias within 2% of its final value, counted from the end of a 1 us supply ramp
     - at most 1 us
     - 0.483 us
     - 0.5568 us
     - ss_cold
     - met
     - schematic
   * - ``supply_current``

       average supply current with the LO applied
     - at most 6 mA
     - 5.696 mA
     - 5.696 mA
     - tt
     - met
     - schematic
   * - ``model_agreement``

       model second harmonic against the transistors, absolute difference
     - at most 1.5 dB
     - 0.1161 dB
     - 0.1641 dB
     - ff_hot
     - met
     - schematic
   * - ``phase_noise_floor``

       additive output phase noise at 10 MHz offset, linear .noise estimate
     - at most -135 dBc/Hz
     - -133.2 dBc/Hz
     - -131.6 dBc/Hz
     - ss_hot
     - missed (stretch)
     - schematic
   * - ``control_bench``

       self-checking bench of the control logic
     - at most 0
     - 0
     - 0
     - tt
     - met
     - configured
   * - ``control_reset``

       outputs left unknown by the reset test in Icarus
     - at most 0
     - 0
     - 0
     - tt
     - met
     - configured
   * - ``control_slack_slow``

       worst slack after routing, slow corner
     - at least 0 ns
     - 0.471 ns
     - 0.471 ns
     - tt
     - met
     - configured
   * - ``control_slack_fast``

       worst slack after routing, fast corner
     - at least 0 ns
     - 1.476 ns
     - 1.476 ns
     - tt
     - met
     - configured
   * - ``control_routing``

       routing and DRC violations left by the flow
     - at most 0
     - 0
     - 0
     - tt
     - met
     - configured
   * - ``pair_overdrive``

       pair overdrive Vov0 at the operating point, held by the tail law
     - at least 0.165, at most 0.21 V
     - 0.1673 V
     - 0.1673 V
     - tt
     - met
     - schematic
   * - ``pair_linear_range``

       sqrt(2)*Vov0, the differential input peak at which one device cuts off; the LO gives 0.2 V
     - at least 0.23 V
     - 0.2367 V
     - 0.2367 V
     - tt
     - met
     - schematic
   * - ``pair_offset_sigma``

       sigma of the pair's threshold difference, one device a drawn finger; 20 fingers of 6 um by 0.46 um, 55 um2 a side, for 25 dB of rejection at 2.9 sigma
     - at most 0.6 mV
     - 0.5914 mV
     - 0.5914 mV
     - tt, sigma of 30 samples
     - met
     - configured
   * - ``tail_headroom``

       src above the tail units' Vdsat, from one unit held at src and i_core; lowest at ss_cold, where the pair's threshold is highest
     - at least 50 mV
     - 142.1 mV
     - 81.1 mV
     - ss_cold
     - met
     - schematic
   * - ``tail_headroom_mismatch``

       the tail's margin on every one of 30 mismatch samples at trim codes 0 and 7; code 7 gives the most tail and the lowest src
     - at least 50 mV
     - 128.3 mV
     - 67.74 mV
     - ss_cold code=7 sample 20
     - met
     - schematic
   * - ``gain_stage_2g4``

       gain stage voltage gain at 2.4 GHz, gate to drain, with the buffer as its load
     - at least 8
     - 12.53
     - 9.342
     - ss_hot
     - met
     - schematic
   * - ``bias_match_core``

       spread of the tail reference current over mismatch, sigma over mean
     - at most 0.025
     - 0.01032
     - 0.01032
     - tt, sigma/mean of 30 samples
     - met
     - schematic
   * - ``bias_match_gain``

       spread of the gain stage's bias current over mismatch, sigma over mean
     - at most 0.025
     - 0.003492
     - 0.003492
     - tt, sigma/mean of 30 samples
     - met
     - schematic
   * - ``bias_match_buf``

       spread of the buffer's bias current over mismatch, sigma over mean
     - at most 0.025
     - 0.007497
     - 0.007497
     - tt, sigma/mean of 30 samples
     - met
     - schematic
   * - ``common_source_headroom``

       M_cs's drain (mid) above its Vdsat, from a reference device held at the stage's node voltages
     - at least 50 mV
     - 254.9 mV
     - 188.8 mV
     - ss_hot
     - met
     - schematic
   * - ``cascode_headroom``

       the cascode's drain (drn) above mid plus its Vdsat; the stage loses its gain at the hot corners once this closes
     - at least 50 mV
     - 296.2 mV
     - 174.7 mV
     - ff_hot
     - met
     - schematic
   * - ``gain_current_match``

       spread of M_cs's drain current over mismatch, the gain stage extracted and fed by the bias block's schematic; its replica is a quarter of M_cs
     - at most 0.025
     - 0.02371
     - 0.02371
     - tt, sigma/mean of 30 samples
     - met
     - schematic
   * - ``common_source_headroom_mismatch``

       M_cs's drain above its Vdsat on every one of 30 mismatch samples
     - at least 50 mV
     - 246.1 mV
     - 180.9 mV
     - ss_hot sample 9
     - met
     - schematic
   * - ``cascode_headroom_mismatch``

       the cascode's margin on every one of 30 mismatch samples; the replica's offset moves drn
     - at least 50 mV
     - 247.8 mV
     - 131.6 mV
     - ff_hot sample 26
     - met
     - schematic
   * - ``bias_live_core``

       tail reference at the live operating point that the settling band is centred on
     - at least 40 uA
     - 165.6 uA
     - 111.5 uA
     - ss_hot
     - met
     - schematic
   * - ``power_down_current``

       supply current with pd asserted and the LO at its common mode
     - at most 10 uA
     - 0.1088 uA
     - 0.1476 uA
     - ss_hot
     - met
     - schematic
   * - ``h2_output_mismatch``

       second harmonic at the output, worst of the 30 mismatch samples that the rejection rows run
     - at least 50 mV
     - 82.07 mV
     - 61.82 mV
     - ss_hot sample 17
     - met
     - schematic
   * - ``supply_current_mismatch``

       supply current, worst of the 30 mismatch samples at tt
     - at most 6 mA
     - 5.878 mA
     - 5.878 mA
     - tt sample 20
     - met
     - schematic
   * - ``trim_ends_linear_range``

       sqrt(2)*Vov0 at trim codes 0 and 7; the pair must never cut off under the 0.2 V LO peak
     - at least 0.21 V
     - 0.2209 V
     - 0.2209 V
     - tt code=0
     - met
     - schematic
   * - ``trim_ends_h2``

       second harmonic at the output at trim codes 0 and 7
     - at least 50 mV
     - 80.67 mV
     - 61.28 mV
     - ss_hot code=7
     - met
     - schematic
   * - ``h2_output_margin``

       second harmonic at the output, 1.2 GHz input; 1.6 dB over 50 mV
     - at least 60 mV
     - 85.14 mV
     - 63.67 mV
     - ss_hot
     - met
     - schematic
   * - ``h2_band_top``

       second harmonic at the output with 1.25 GHz input, the top of the band; the window row alone would let it fall under 50 mV
     - at least 55 mV
     - 82.76 mV
     - 60.93 mV
     - ss_hot
     - met
     - schematic
   * - ``h2_output_mismatch_margin``

       second harmonic at the output, worst of the 30 mismatch samples; 0.8 dB over 50 mV
     - at least 55 mV
     - 82.07 mV
     - 61.82 mV
     - ss_hot sample 17
     - met
     - schematic
   * - ``fundamental_rejection_margin``

       output second harmonic over fundamental, worst of the 30 samples; 3 dB over 22 dB
     - at least 25 dB
     - 26.69 dB
     - 25.53 dB
     - ss_hot sample 28
     - met
     - schematic

Drawn block, core
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 11 9 9 11 9 17

   * - Row
     - Limit
     - Typical
     - Worst
     - At
     - Status
     - Netlist
   * - ``core_h2_src``

       h2 at src into the gain stage, LO 0.1 V peak a side at 1.2 GHz, code 4, both blocks fed by the bias block's schematic; the schematic gives 7.30 mV at ff_cold, its worst corner, and the bound leaves 0.5 dB for the extraction
     - at least 6.9 mV
     - 8.769 mV
     - 8.075 mV
     - ss_cold
     - met
     - layout
   * - ``pair_lod_offset``

       systematic threshold difference between the pair's sides from the diffusion length of every drawn finger
     - at least -0.3, at most 0.3 mV
     - -1.11e-13 mV
     - -1.11e-13 mV
     - tt
     - met
     - layout

Drawn block, gain
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 11 9 9 11 9 17

   * - Row
     - Limit
     - Typical
     - Worst
     - At
     - Status
     - Netlist
   * - ``gain_stage_2g4``

       gate to drain at 2.4 GHz on the extracted stage, src driven from 50 Ohm, fed by the bias block's schematic, the buffer as load; the doubler's gain_stage_2g4 row needs 8 (the bench also prints src to drain)
     - at least 8
     - 12.69
     - 9.606
     - ss_hot
     - met
     - layout

Testbenches
~~~~~~~~~~~

Extracted layouts carry capacitance only. The control benches run the RTL and the gate-level
netlist in Icarus (control_bench) and take the control block through the flow (control_flow).

.. list-table::
   :header-rows: 1

   * - Run
     - Testbench
     - Extracted
     - Schematic
   * - doubler
     - band
     - core, gain
     - bias, buffer, control
   * - doubler
     - control_bench
     - 
     - 
   * - doubler
     - control_flow
     - 
     - 
   * - doubler
     - gain_ac
     - core, gain
     - bias, buffer, control
   * - doubler
     - gain_stage
     - gain
     - bias, buffer
   * - doubler
     - harmonics
     - core, gain
     - bias, buffer, control
   * - doubler
     - model
     - core, gain
     - bias, buffer, control
   * - doubler
     - noise
     - core, gain
     - bias, buffer, control
   * - doubler
     - pair_dc
     - core, gain
     - bias, buffer, control
   * - doubler
     - pair_lod
     - core
     - 
   * - doubler
     - startup
     - core, gain
     - bias, buffer, control
   * - core
     - core_h2
     - core
     - 
   * - core
     - pair_lod
     - core
     - 
   * - gain
     - gain_stage
     - gain
     - 

Plots
~~~~~

.. figure:: datasheet_band.png

   Second harmonic at out against the LO frequency at each corner, from the band testbench.
   The dashed line is the limit of h2_output.

.. figure:: datasheet_spectrum.png

   Harmonics at out at tt with a 1.2 GHz LO and no mismatch, from the harmonics
   testbench, on a log axis.

.. figure:: datasheet_rejection.png

   Fundamental rejection of the mismatch samples at each corner, from the harmonics
   testbench. The dashed line is the limit.

.. figure:: datasheet_startup.png

   Bias currents at tt against their live operating point after the supply ramp and
   after pd is released, from the startup testbench. The band is ±2%, and the dotted line is the
   limit of bias_settling.

Error model
-----------

The error model (lodoubler/model.py) takes its parameters from block simulations in the model
testbench at each corner, and predicts the second harmonic and the rejection. Every figure here is
the model's except the transistors' h2, from the harmonics testbench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - About
   * - ``vov0_v``
     - V
     - 0.1882
     - 0.2103
     - 0.1717
     - 0.2117
     - 0.1713
     - pair overdrive, fitted to the core's DC sweep of the differential input
   * - ``eta``
     - 
     - 0.2603
     - 0.3087
     - 0.2474
     - 0.2854
     - 0.2428
     - body factor with the tail's output conductance, from src against the LO common mode
   * - ``lo_amplitude_v``
     - V
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - LO peak per side at the 50 Ohm sources, from the harmonics testbench
   * - ``gate_amplitude_v``
     - V
     - 0.09899
     - 0.09893
     - 0.09906
     - 0.09891
     - 0.09904
     - LO peak per side at the gates at 1.2 GHz
   * - ``source_resistance_ohm``
     - Ohm
     - 32.42
     - 22.17
     - 45.32
     - 20.85
     - 41.92
     - src's impedance at DC
   * - ``source_gain_h2``
     - 
     - 0.8007
     - 0.86
     - 0.7308
     - 0.8552
     - 0.7315
     - src's impedance at 2.4 GHz over its DC value, the source pole
   * - ``coupling_h2``
     - 
     - 0.8923
     - 0.9053
     - 0.9106
     - 0.8638
     - 0.871
     - C_c's division into the gain stage's gate at 2.4 GHz
   * - ``gm_ms``
     - mS
     - 24.5
     - 24.06
     - 16.71
     - 38.13
     - 27.88
     - gain stage transconductance, gain over drn's resistance at 100 MHz
   * - ``output_resistance_ohm``
     - Ohm
     - 564.3
     - 623.1
     - 663.5
     - 455.6
     - 481.1
     - drn's resistance at 100 MHz
   * - ``drain_pole_ghz``
     - GHz
     - 5.734
     - 5.002
     - 4.364
     - 5.975
     - 4.42
     - one-pole reading of drn's impedance at 2.4 GHz
   * - ``stage_gain_h2``
     - 
     - 12.53
     - 13.21
     - 9.342
     - 16.13
     - 11.83
     - gain stage, gate to drn, at 2.4 GHz
   * - ``follower_gain_h2``
     - 
     - 0.883
     - 0.8606
     - 0.8582
     - 0.9013
     - 0.9007
     - follower, drn to out into 100 fF with the top level's wire loads, at 2.4 GHz

Agreement with the transistors, where ``model_agreement`` allows at most 1.5 dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - h2, model (mV)
     - h2, transistors (mV)
     - Difference (dB)
   * - tt
     - 86.28
     - 85.14
     - 0.1161
   * - ss_cold
     - 82.68
     - 81.63
     - 0.1107
   * - ss_hot
     - 64.65
     - 63.67
     - 0.1327
   * - ff_cold
     - 101.4
     - 100.7
     - 0.06095
   * - ff_hot
     - 82.91
     - 81.36
     - 0.1641

In the first table below, each imbalance alone brings the fundamental rejection at out down to
its limit, at least 22 dB. The budget after it gives the rejection in dB
that each error alone leaves.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude (dB)
     - Phase (degrees)
     - Pair offset (mV)
     - Beta (%)
   * - tt
     - 0.1554
     - 1.022
     - 3.103
     - 1.831
   * - ss_cold
     - 0.1352
     - 0.8889
     - 3.069
     - 1.59
   * - ss_hot
     - 0.1481
     - 0.9767
     - 2.657
     - 1.75
   * - ff_cold
     - 0.1488
     - 0.978
     - 3.405
     - 1.751
   * - ff_hot
     - 0.1669
     - 1.098
     - 2.979
     - 1.97

.. list-table::
   :header-rows: 1

   * - Error
     - Value
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - amplitude imbalance
     - 0.05 dB
     - 31.85
     - 30.64
     - 31.43
     - 31.47
     - 32.47
   * - amplitude imbalance
     - 0.1 dB
     - 25.83
     - 24.62
     - 25.41
     - 25.45
     - 26.45
   * - amplitude imbalance
     - 0.2 dB
     - 19.81
     - 18.6
     - 19.39
     - 19.43
     - 20.43
   * - phase imbalance
     - 0.5 degrees
     - 28.21
     - 27
     - 27.82
     - 27.83
     - 28.83
   * - phase imbalance
     - 1 degrees
     - 22.19
     - 20.98
     - 21.8
     - 21.81
     - 22.81
   * - phase imbalance
     - 2 degrees
     - 16.16
     - 14.96
     - 15.77
     - 15.78
     - 16.79
   * - threshold offset
     - 1 mV
     - 31.83
     - 31.74
     - 30.49
     - 32.64
     - 31.48
   * - threshold offset
     - 2 mV
     - 25.81
     - 25.72
     - 24.47
     - 26.62
     - 25.46
   * - threshold offset
     - 4 mV
     - 19.79
     - 19.7
     - 18.45
     - 20.6
     - 19.44
   * - beta mismatch
     - 0.5 %
     - 33.28
     - 32.05
     - 32.88
     - 32.89
     - 33.91
   * - beta mismatch
     - 1 %
     - 27.26
     - 26.03
     - 26.86
     - 26.87
     - 27.89
   * - beta mismatch
     - 2 %
     - 21.23
     - 20.01
     - 20.84
     - 20.84
     - 21.87

Phase noise
-----------

The additive phase-noise floor at out, 10 MHz from the carrier, comes
from the noise testbench. It is a linear .noise estimate at the operating point without the LO, and
it misses the noise that the squaring folds onto the carrier. ``phase_noise_floor`` is
missed (stretch) against at most -135 dBc/Hz. Doubling adds
6.02 dB to the LO's phase noise, and the floor adds to that as power. The floor and the output
phase noise for four LO levels, all in dBc/Hz:

.. list-table::
   :header-rows: 1

   * - Corner
     - Floor
     - LO -155
     - LO -145
     - LO -135
     - LO -125
   * - tt
     - -133.2
     - -133.1
     - -132.2
     - -127.6
     - -118.8
   * - ss_cold
     - -134
     - -133.9
     - -132.8
     - -127.8
     - -118.8
   * - ss_hot
     - -131.6
     - -131.5
     - -130.8
     - -127.1
     - -118.7
   * - ff_cold
     - -134.8
     - -134.6
     - -133.4
     - -128.0
     - -118.9
   * - ff_hot
     - -132.9
     - -132.7
     - -131.9
     - -127.5
     - -118.8

Layout
------

.. figure:: layout_core.png

   The drawn core cell (make layout).

.. figure:: layout_gain.png

   The drawn gain cell (make layout).

Open items
----------

These items are open in signoff/pending, which CI prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``crossings:spec:trim_ends_linear_range``
     - best 0.200 V at ff_highrc_hot code 0 (at least 0.21), and 0.210 V at ff_highrc_cold code 0; every other crossing and code gives 0.223 to 0.275 V (make crossings, doc/crossings.rst); the tail law's process term puts ff with high resistors 15 mV under tt, and the landed revision gave the same 0.200 V
   * - ``layout-buffer``
     - the buffer is not drawn yet: no layout/buffer.py and no signoff/buffer.toml for its locked corners
   * - ``layout-bias``
     - the bias is not drawn yet: no layout/bias.py and no signoff/bias.toml for its locked corners
   * - ``layout-macro``
     - the doubler is not assembled as one macro yet: no layout/doubler.py and no signoff/macro.toml for its locked corners
