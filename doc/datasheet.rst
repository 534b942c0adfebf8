.. Generated from doc/datasheet.rst.in by python3 -m lodoubler.datasheet (make datasheet), with the
   plots datasheet_*.png, from the sign-off runs doubler, bias, buffer, core, gain.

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
     - a sine, 100 mV peak a side at 1.1 V, 100 Ohm source
   * - out
     - output
     - second harmonic of the LO
     - 0.82 V DC at tt, drives 100 fF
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

The figures come from the last whole runs of doubler, bias, buffer, core, gain,
whose verdicts were PASS, PASS, PASS, PASS, PASS. Rows over mismatch take 30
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
     - 79.7 mV
     - 79.7 mV
     - tt
     - met
     - schematic
   * - ``h2_output``

       second harmonic at 2.4 GHz into 100 fF, drawn blocks extracted
     - at least 50 mV
     - 79.7 mV
     - 60.1 mV
     - ss_hot
     - met
     - schematic
   * - ``fundamental_rejection``

       output second harmonic over fundamental, worst sample
     - at least 22 dB
     - 27.8 dB
     - 26.72 dB
     - ss_hot sample 26
     - met
     - schematic
   * - ``h3_rejection``

       output second harmonic over third, worst sample
     - at least 25 dB
     - 57.6 dB
     - 54.26 dB
     - ss_cold sample 14
     - met
     - schematic
   * - ``h4_rejection``

       output second harmonic over fourth, worst sample
     - at least 25 dB
     - 34.32 dB
     - 30.51 dB
     - ss_cold sample 17
     - met
     - schematic
   * - ``h2_flatness``

       spread of the output second harmonic over 0.8 to 1.25 GHz input, drawn blocks extracted
     - at most 6 dB
     - 1.935 dB
     - 2.925 dB
     - ss_hot
     - met
     - schematic
   * - ``bias_settling``

       bias within 2% of its final value, counted from the end of a 1 us supply ramp
     - at most 1 us
     - 0.6204 us
     - 0.8052 us
     - ss_cold
     - met
     - schematic
   * - ``supply_current``

       average supply current with the LO applied
     - at most 6 mA
     - 5.646 mA
     - 5.646 mA
     - tt
     - met
     - schematic
   * - ``model_agreement``

       model second harmonic against the transistors, absolute difference
     - at most 1.5 dB
     - 0.1071 dB
     - 0.153 dB
     - ff_hot
     - met
     - schematic
   * - ``phase_noise_floor``

       additive output phase noise at 10 MHz offset, linear .noise estimate
     - at most -135 dBc/Hz
     - -133.7 dBc/Hz
     - -131.9 dBc/Hz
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
     - 0.1676 V
     - 0.1676 V
     - tt
     - met
     - schematic
   * - ``pair_linear_range``

       sqrt(2)*Vov0, the differential input peak at which one device cuts off; the LO gives 0.2 V
     - at least 0.23 V
     - 0.237 V
     - 0.237 V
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
     - 141.7 mV
     - 81.26 mV
     - ss_cold
     - met
     - schematic
   * - ``tail_headroom_mismatch``

       the tail's margin on every one of 30 mismatch samples at trim codes 0 and 7; code 7 gives the most tail and the lowest src
     - at least 50 mV
     - 123.7 mV
     - 64.25 mV
     - ss_cold code=7 sample 16
     - met
     - schematic
   * - ``gain_stage_2g4``

       gain stage voltage gain at 2.4 GHz, gate to drain, with the buffer as its load
     - at least 8
     - 11.84
     - 8.843
     - ss_hot
     - met
     - schematic
   * - ``bias_match_core``

       spread of the tail reference current over mismatch, sigma over mean
     - at most 0.025
     - 0.009677
     - 0.009677
     - tt, sigma/mean of 30 samples
     - met
     - schematic
   * - ``bias_match_gain``

       spread of the gain stage's bias current over mismatch, sigma over mean
     - at most 0.025
     - 0.004289
     - 0.004289
     - tt, sigma/mean of 30 samples
     - met
     - schematic
   * - ``bias_match_buf``

       spread of the buffer's bias current over mismatch, sigma over mean
     - at most 0.025
     - 0.008723
     - 0.008723
     - tt, sigma/mean of 30 samples
     - met
     - schematic
   * - ``common_source_headroom``

       M_cs's drain (mid) above its Vdsat, from a reference device held at the stage's node voltages
     - at least 50 mV
     - 250.9 mV
     - 185.1 mV
     - ss_hot
     - met
     - schematic
   * - ``cascode_headroom``

       the cascode's drain (drn) above mid plus its Vdsat; the stage loses its gain at the hot corners once this closes
     - at least 50 mV
     - 314.2 mV
     - 190.3 mV
     - ff_hot
     - met
     - schematic
   * - ``gain_current_match``

       spread of M_cs's drain current over mismatch, the gain stage extracted and fed by the bias block's schematic; its replica is a quarter of M_cs
     - at most 0.025
     - 0.02379
     - 0.02379
     - tt, sigma/mean of 30 samples
     - met
     - configured
   * - ``common_source_headroom_mismatch``

       M_cs's drain above its Vdsat on every one of 30 mismatch samples
     - at least 50 mV
     - 242.9 mV
     - 178.2 mV
     - ss_hot sample 21
     - met
     - schematic
   * - ``cascode_headroom_mismatch``

       the cascode's margin on every one of 30 mismatch samples; the replica's offset moves drn
     - at least 50 mV
     - 267.8 mV
     - 150.9 mV
     - ff_hot sample 16
     - met
     - schematic
   * - ``bias_live_core``

       tail reference at the live operating point that the settling band is centred on
     - at least 40 uA
     - 166 uA
     - 111.3 uA
     - ss_hot
     - met
     - schematic
   * - ``power_down_current``

       supply current with pd asserted and the LO at its common mode
     - at most 10 uA
     - 0.1094 uA
     - 0.1485 uA
     - ss_hot
     - met
     - schematic
   * - ``h2_output_mismatch``

       second harmonic at the output, worst of the 30 mismatch samples that the rejection rows run
     - at least 50 mV
     - 76.52 mV
     - 57.86 mV
     - ss_hot sample 12
     - met
     - schematic
   * - ``supply_current_mismatch``

       supply current, worst of the 30 mismatch samples at tt
     - at most 6 mA
     - 5.876 mA
     - 5.876 mA
     - tt sample 16
     - met
     - schematic
   * - ``trim_ends_linear_range``

       sqrt(2)*Vov0 at trim codes 0 and 7; the pair must never cut off under the 0.2 V LO peak
     - at least 0.21 V
     - 0.2212 V
     - 0.2212 V
     - tt code=0
     - met
     - schematic
   * - ``trim_ends_h2``

       second harmonic at the output at trim codes 0 and 7
     - at least 50 mV
     - 75.48 mV
     - 57.83 mV
     - ss_hot code=7
     - met
     - schematic
   * - ``h2_output_margin``

       second harmonic at the output, 1.2 GHz input; 1.6 dB over 50 mV
     - at least 60 mV
     - 79.7 mV
     - 60.1 mV
     - ss_hot
     - met
     - schematic
   * - ``h2_band_top``

       second harmonic at the output with 1.25 GHz input, the top of the band; the window row alone would let it fall under 50 mV
     - at least 55 mV
     - 77.44 mV
     - 57.62 mV
     - ss_hot
     - met
     - schematic
   * - ``h2_output_mismatch_margin``

       second harmonic at the output, worst of the 30 mismatch samples; 0.8 dB over 50 mV
     - at least 55 mV
     - 76.52 mV
     - 57.86 mV
     - ss_hot sample 12
     - met
     - schematic
   * - ``fundamental_rejection_margin``

       output second harmonic over fundamental, worst of the 30 samples; 3 dB over 22 dB
     - at least 25 dB
     - 27.8 dB
     - 26.72 dB
     - ss_hot sample 26
     - met
     - schematic

Drawn block, bias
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
   * - ``bias_output_difference``

       largest difference of i_core, i_gain, i_buf and the supply current between the extracted bias and its schematic, at the live operating point into the loads that the outputs feed; the extraction carries capacitance only, so at DC the drawn devices and segments alone can differ, and 0.5% is about half the mismatch spread of i_core (0.97% sigma over mean at tt, bias_match_core)
     - at most 0.5 %
     - 0.0114 %
     - 0.2388 %
     - ss_hot
     - met
     - layout

Drawn block, buffer
~~~~~~~~~~~~~~~~~~~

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
   * - ``buffer_2g4``

       out over the drive at 2.4 GHz on the extracted buffer into 100 fF with the well junction, the drive reaching drn through R_L as the kit's device with its own capacitance, i_buf from the bias block's schematic; the schematic gives 0.851 at ff_hot, its worst corner, and the extraction costs 0.22 dB there and 0.41 dB at ss_hot, most of it C_b's met3 plate on drn and the follower's gate wiring on gb (the bench also prints out over drn itself)
     - at least 0.815
     - 0.855
     - 0.8285
     - ff_hot
     - met
     - layout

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
     - 8.761 mV
     - 8.078 mV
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
     - 12.56
     - 9.587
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
     - bias, buffer, core, gain
     - control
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
     - bias, buffer, core, gain
     - control
   * - doubler
     - gain_stage
     - bias, buffer, gain
     - 
   * - doubler
     - harmonics
     - bias, buffer, core, gain
     - control
   * - doubler
     - model
     - bias, buffer, core, gain
     - control
   * - doubler
     - noise
     - bias, buffer, core, gain
     - control
   * - doubler
     - pair_dc
     - bias, buffer, core, gain
     - control
   * - doubler
     - pair_lod
     - core
     - 
   * - doubler
     - startup
     - bias, buffer, core, gain
     - control
   * - bias
     - bias_outputs
     - bias
     - 
   * - buffer
     - buffer_ac
     - buffer
     - 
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
     - 0.1886
     - 0.2102
     - 0.1715
     - 0.2125
     - 0.172
     - pair overdrive, fitted to the core's DC sweep of the differential input
   * - ``eta``
     - 
     - 0.2605
     - 0.3083
     - 0.2473
     - 0.286
     - 0.243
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
     - 32.37
     - 22.18
     - 45.38
     - 20.79
     - 41.73
     - src's impedance at DC
   * - ``source_gain_h2``
     - 
     - 0.8144
     - 0.8733
     - 0.7403
     - 0.8714
     - 0.7461
     - src's impedance at 2.4 GHz over its DC value, the source pole
   * - ``coupling_h2``
     - 
     - 0.8928
     - 0.9055
     - 0.9106
     - 0.8657
     - 0.8723
     - C_c's division into the gain stage's gate at 2.4 GHz
   * - ``gm_ms``
     - mS
     - 24.21
     - 23.73
     - 16.5
     - 37.71
     - 27.61
     - gain stage transconductance, gain over drn's resistance at 100 MHz
   * - ``output_resistance_ohm``
     - Ohm
     - 575.4
     - 635.6
     - 676.6
     - 464.6
     - 491.2
     - drn's resistance at 100 MHz
   * - ``drain_pole_ghz``
     - GHz
     - 4.133
     - 3.802
     - 3.472
     - 4.384
     - 3.615
     - one-pole reading of drn's impedance at 2.4 GHz
   * - ``stage_gain_h2``
     - 
     - 11.84
     - 12.48
     - 8.843
     - 15.35
     - 11.32
     - gain stage, gate to drn, at 2.4 GHz
   * - ``follower_gain_h2``
     - 
     - 0.8597
     - 0.8426
     - 0.8424
     - 0.8627
     - 0.8499
     - follower, drn to out into 100 fF with the top level's wire loads, at 2.4 GHz

Agreement with the transistors, where ``model_agreement`` allows at most 1.5 dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - h2, model (mV)
     - h2, transistors (mV)
     - Difference (dB)
   * - tt
     - 80.69
     - 79.7
     - 0.1071
   * - ss_cold
     - 77.77
     - 76.98
     - 0.08904
   * - ss_hot
     - 60.98
     - 60.1
     - 0.1255
   * - ff_cold
     - 93.91
     - 93.4
     - 0.04708
   * - ff_hot
     - 76.18
     - 74.85
     - 0.153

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
     - 0.1504
     - 0.9897
     - 3.007
     - 1.773
   * - ss_cold
     - 0.1326
     - 0.8718
     - 3.004
     - 1.558
   * - ss_hot
     - 0.1449
     - 0.9562
     - 2.595
     - 1.712
   * - ff_cold
     - 0.1451
     - 0.9535
     - 3.33
     - 1.705
   * - ff_hot
     - 0.1616
     - 1.064
     - 2.898
     - 1.908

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
     - 31.57
     - 30.47
     - 31.24
     - 31.25
     - 32.19
   * - amplitude imbalance
     - 0.1 dB
     - 25.54
     - 24.45
     - 25.22
     - 25.23
     - 26.17
   * - amplitude imbalance
     - 0.2 dB
     - 19.53
     - 18.43
     - 19.2
     - 19.21
     - 20.15
   * - phase imbalance
     - 0.5 degrees
     - 27.93
     - 26.83
     - 27.63
     - 27.61
     - 28.56
   * - phase imbalance
     - 1 degrees
     - 21.91
     - 20.81
     - 21.61
     - 21.59
     - 22.54
   * - phase imbalance
     - 2 degrees
     - 15.89
     - 14.79
     - 15.59
     - 15.56
     - 16.52
   * - threshold offset
     - 1 mV
     - 31.56
     - 31.55
     - 30.28
     - 32.45
     - 31.24
   * - threshold offset
     - 2 mV
     - 25.54
     - 25.53
     - 24.26
     - 26.43
     - 25.22
   * - threshold offset
     - 4 mV
     - 19.52
     - 19.51
     - 18.24
     - 20.41
     - 19.2
   * - beta mismatch
     - 0.5 %
     - 32.99
     - 31.87
     - 32.69
     - 32.66
     - 33.63
   * - beta mismatch
     - 1 %
     - 26.97
     - 25.85
     - 26.67
     - 26.64
     - 27.61
   * - beta mismatch
     - 2 %
     - 20.95
     - 19.83
     - 20.65
     - 20.62
     - 21.59

Every row holds for a sine LO. In the square law, a third harmonic of the LO mixes with its
fundamental and adds to h4 at twice its level relative to the fundamental (6 dB over it): an LO
third harmonic 35 dB under the fundamental fails ``h4_rejection`` at 0.8 GHz at ss_cold, trim code
4, on the mismatch sample with the least h4 rejection, with the four blocks extracted.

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
     - -133.7
     - -133.6
     - -132.6
     - -127.7
     - -118.8
   * - ss_cold
     - -134.6
     - -134.5
     - -133.3
     - -127.9
     - -118.9
   * - ss_hot
     - -131.9
     - -131.8
     - -131.1
     - -127.2
     - -118.8
   * - ff_cold
     - -135.5
     - -135.3
     - -133.9
     - -128.1
     - -118.9
   * - ff_hot
     - -133.3
     - -133.1
     - -132.2
     - -127.6
     - -118.8

Layout
------

.. figure:: layout_bias.png

   The drawn bias cell (make layout).

.. figure:: layout_buffer.png

   The drawn buffer cell (make layout).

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
     - best 0.201 V at ff_highrc_hot code 0 (at least 0.21); ff_highrc_cold code 0 gives 0.2102 V and every other crossing and code 0.224 to 0.275 V (make crossings with all four blocks drawn, doc/crossings.rst); the tail law's process term puts ff with high resistors 15 mV under tt, and the revisions before gave 0.200 V
   * - ``datasheet-generator``
     - lodoubler/datasheet.py with doc/datasheet.rst.in is 434 lines (295 and 139), against at most 322, a third of the 967-line generator it replaced; three recorded attempts (446, 491 and 428 lines, doc/design_notes.rst, "Datasheet") kept every content item and error case at 100 characters a line, and the 357 lines that are neither blank nor comment already exceed the bound
   * - ``layout-macro``
     - the doubler is not assembled as one macro yet: no layout/doubler.py and no signoff/macro.toml for its locked corners
   * - ``ci-cpu-time``
     - three clean-clone .ci/run runs of this circuit in one session took 123.3, 100.3 and 98.3 CPU-minutes (user and system; 17.3, 14.1 and 14.0 min on 8 cores; identical figures) against at most 100, so the budget is not held reliably, with all four analog blocks extracted in every whole-circuit run; one harmonics deck at ss_hot takes 1.9 to 2.3 times the revision before's (both run together); three recorded attempts: KLU (same figures, 0.7 of the time), the bias redrawn from 310 to 178 extracted devices (0.68), and ngspice's device bypass and a 10 ps time step (both move the figures, not taken), doc/design_notes.rst, "Simulation time"
