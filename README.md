# LO frequency doubler

A filterless frequency doubler for the LO of a 2.4 GHz transceiver, on SKY130. It takes a 0.8 to 1.25 GHz differential LO and delivers its second harmonic, single-ended, to the mixer's LO buffer. A source-coupled NMOS pair stays in saturation, and its joined source carries the square of the input. Nothing rectifies and nothing is tuned, so only mismatch and input imbalance let the fundamental through.

```
          CORE                         GAIN                          BUFFER
 lo_p ── M1 ┐ drains at vdd         vdd                            vdd
            ├── src ──┤├── gate ──┐  R_L ── drn ──┤├── gb ──┐       │
 lo_n ── M2 ┘         C_c         │  M_casc          C_b    └── follower ── out ── 100 fF
          tail: 32 + k units     R_g M_cs                  R_b     sink
            (k = 0..7)            │                         │
                               replica                   replica
 pd, trim[2:0] ── CONTROL ── seg_en[6:0], bias_en ── BIAS ── i_core, i_gain, i_buf
```

| block | file | contents |
|---|---|---|
| core | `blocks/core.spice`, `layout/core.py` | pair of 2 x 120 um / 0.46 um in one row of quarters ordered ABBA BAAB with abutted dummies, tail of 32 fixed and 7 switched units with its two-unit reference in the middle of the array; drawn |
| gain | `blocks/gain.spice`, `layout/gain.py` | C_c of 4 pF with R_g of 0.57 kOhm, M_cs (260 um / 0.18 um, 1.58 mA) under a cascode, R_L of 640 Ohm, replicas of a quarter of M_cs and M_casc built of their own fingers; drawn |
| buffer | `blocks/buffer.spice`, `layout/buffer.py`, `blocks/buffer_well.spice` | C_b of 0.65 pF as two stacked MIMs with R_b of 6.1 kOhm, nfet follower (35 um / 0.18 um) in an isolated p-well over deep n-well with its body on its source, sink of 0.75 mA, level replica; the p-well's junction that the extraction leaves out is a stated load; drawn |
| bias | `blocks/bias.spice`, `layout/bias.py` | beta multiplier at L = 4 um with res_high_po and its start-up, threshold-referenced tail branch with part of its resistor term cancelled, a supply-tracking (vdd - Vsg)/R branch and a copy of the tail law for the gain stage, outputs, power-down switches; mirrors in rows of units with dummies, the multiplier common-centroid, resistors as interleaved segments; drawn |
| control | `rtl/control.sv`, `tb/`, `flow/control/` | thermometer decode of trim, every output off while pd is high; synthesised to sky130_fd_sc_hd, checked in Icarus and taken through the stock OpenROAD flow |
| doubler | `blocks/doubler.spice` | the five blocks, 0 V meters in the bias outputs and the estimated wire loads of the nets between blocks |

Transistor sizes start from gm/ID tables made in ngspice on the kit (`make gmid`), and the reason for every size, resistors and capacitors included, stands beside the device. The four analog blocks are drawn by short gdstk scripts on one shared module of the kit's layers and primitives (`layout/sky130.py`; `make layout` writes `build/layout/`), and each passes DRC and LVS in its own configuration (`signoff/core.toml`, `signoff/gain.toml`, `signoff/buffer.toml`, `signoff/bias.toml`). The datasheet is `doc/datasheet.rst`, made by `make datasheet` from the sign-off runs. The error model that stands behind it is `lodoubler/model.py`. Design choices and the failures met on the way are in `doc/design_notes.rst`, the reviews in `doc/design_review.rst`, and the runs at the crossings of the ranges in `doc/crossings.rst`.

![core](doc/layout_core.png)

![gain stage](doc/layout_gain.png)

![buffer](doc/layout_buffer.png)

![bias](doc/layout_bias.png)

`make layout` draws the four blocks and renders these pictures (`layout/render.py`). The core covers 1271 um2, with the pair's row on top and the tail's array below it. The gain stage is 95 by 45 um, with C_c on the left beside M_cs, the cascode over the end of M_cs's row and R_L upright beside it. The buffer is 54 by 27 um, with the follower's deep n-well and its ring in the middle, C_b (two stacked MIMs) on the left and C_s on the right. The bias is 233 by 174 um, with the pfet mirror rows two by two in one n-well, the multiplier beside the tail branches' nfets, the resistor segments and the small devices below, and a channel of net lines on the left.

## Results

The figures below come from `signoff run signoff/doubler.toml` on this revision, the same run that the datasheet is made from. All four analog blocks (core, gain stage, buffer and bias) are simulated from their extracted layouts (capacitance only) in every whole-circuit figure, with the follower's well junction as a stated load (`blocks/buffer_well.spice`) and estimated loads for the wires between blocks. The control logic is simulated from its synthesised netlist in the kit's cells, so signoff's own table labels these rows "on the schematic". Rejection rows and the mismatch rows are the worst of 30 fixed-seed mismatch samples at each corner. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high R and C), ff_cold and ff_hot (1.98 V, -40 and 85 C, low R and C). Every row of the specification and every row of the design's own is met, and the run ends SIGNOFF PASS.

| row | limit | worst | where | status |
|---|---|---|---|---|
| second harmonic at the output, tt | at least 50 mV | 79.7 mV | tt | met |
| second harmonic at the output, every corner | at least 50 mV | 60.1 mV | ss_hot | met |
| fundamental rejection | at least 22 dB | 26.7 dB | ss_hot | met |
| third harmonic rejection | at least 25 dB | 54.3 dB | ss_cold | met |
| fourth harmonic rejection | at least 25 dB | 30.5 dB | ss_cold | met |
| h2 window over 0.8 to 1.25 GHz | at most 6 dB | 2.9 dB | ss_hot | met |
| bias settling after a 1 us ramp and after pd | at most 1 us | 0.81 us | ss_cold | met |
| supply current, tt | at most 6 mA | 5.65 mA | tt | met |
| model against the transistors, h2 | at most 1.5 dB | 0.15 dB | ff_hot | met (model) |
| phase-noise floor at 10 MHz (stretch) | at most -135 dBc/Hz | -131.9 dBc/Hz | ss_hot | missed (stretch) |
| control logic testbench failures | 0 | 0 | RTL and gate netlist | met |
| unknown outputs in the power-up test | 0 | 0 | RTL and gate netlist | met |
| worst slack, slow corner, 5% derate | at least 0 ns | 0.471 ns | routed block | met |
| worst slack, fast corner, 5% derate | at least 0 ns | 1.476 ns | routed block | met |
| routing and DRC violations | 0 | 0 | routed block | met |

h2 at the output is 79.7, 77.0, 60.1, 93.4 and 74.8 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot. The error model (`lodoubler/model.py`, bench `model`) is fitted at each corner from block simulations on the same netlists and predicts 80.7, 77.8, 61.0, 93.9 and 76.2 mV. It also gives the input imbalance at which the fundamental rejection falls to 22 dB, each error alone: 0.13 to 0.16 dB of amplitude, 0.87 to 1.06 degrees of phase, 2.6 to 3.3 mV of pair offset or 1.6 to 1.9% of beta mismatch. An LO balanced worse than that, not the pair, sets the rejection, and the datasheet gives the budget.

The same run holds the design's own rows, which cover the findings of the reviews:

| row | bound | worst | where | status |
|---|---|---|---|---|
| pair overdrive Vov0 | 0.165 to 0.21 V | 0.168 to 0.172 V | tt, ff_cold | met |
| sqrt(2)*Vov0 at trim codes 0 and 7 | at least 0.21 V | 0.221 V | tt, code 0 | met |
| h2 at the output at trim codes 0 and 7 | at least 50 mV | 57.8 mV | ss_hot, code 7 | met |
| h2 at the output, worst of 30 samples | at least 50 mV | 57.9 mV | ss_hot | met |
| supply current, worst of 30 samples at tt | at most 6 mA | 5.88 mA | tt | met |
| sigma of the pair's threshold difference, 30 samples | at most 0.60 mV | 0.59 mV | tt | met |
| src above the tail's Vdsat | at least 50 mV | 81 mV | ss_cold | met |
| src above the tail's Vdsat, worst of 30 samples at codes 0 and 7 | at least 50 mV | 64 mV | ss_cold, code 7 | met |
| sigma/mean of i_core, i_gain and i_buf, 30 samples | at most 2.5% | 0.97% | tt | met |
| sigma/mean of M_cs's drain current, 30 samples | at most 2.5% | 2.37% | tt | met |
| gain stage at 2.4 GHz, gate to drain | at least 8 | 8.84 | ss_hot | met |
| M_cs's drain above its Vdsat | at least 50 mV | 185 mV | ss_hot | met |
| M_cs's drain above its Vdsat, worst of 30 samples | at least 50 mV | 178 mV | ss_hot | met |
| cascode's drain above mid plus its Vdsat | at least 50 mV | 190 mV | ff_hot | met |
| cascode's drain above mid plus its Vdsat, worst of 30 samples | at least 50 mV | 151 mV | ff_hot | met |
| tail reference at the live operating point | at least 40 uA | 111.3 uA | ss_hot | met |
| supply current in power-down | at most 10 uA | 0.15 uA | ss_hot | met |

The margin rows leave room at the slow, hot end for the macro's wires; with all four blocks drawn, h2 at ss_hot keeps 0.1 mV over its 60 mV row:

| row | bound | worst | where | status |
|---|---|---|---|---|
| h2 at the output, every corner | at least 60 mV | 60.1 mV | ss_hot | met |
| h2 at the output with 1.25 GHz input | at least 55 mV | 57.6 mV | ss_hot | met |
| h2 at the output, worst of 30 samples | at least 55 mV | 57.9 mV | ss_hot | met |
| fundamental rejection, worst of 30 samples | at least 25 dB | 26.7 dB | ss_hot | met |

The margin came from two places, measured first and then built (`doc/design_notes.rst`, "Margin, second pass"). The source node is bound by its capacitance at 2.4 GHz, so the pair went to 120/0.46 um a side, the same gate area per sigma of offset with 31% more tail at the same overdrive, funded by a follower sink of 0.75 mA in place of 1 mA. The drawn gain stage was attributed to its nodes against its floor and redrawn, and now loses 0.37 dB of h2 at ss_hot against its schematic (0.83 dB before), the core 0.14 dB (0.24 dB before). On that revision, with every block schematic, h2 at ss_hot was 67.5 mV, and with the core and the gain stage drawn 63.7 mV; in the model's fit at ss_hot src sat at 0.73 of its DC level at 2.4 GHz (0.64 before), the gain stage gave 9.34 against 12.53 at tt, and the follower passed 0.86. In that revision's run the worst rejection sample (sample 28 at ss_hot, 25.5 dB) carried the largest input-referred offset of the set, 1.77 mV, 2.6 sigma. With the bias and the buffer drawn the draws are a new set, and the worst is sample 26 at ss_hot, 26.7 dB.

Drawing the buffer first cost 1.19 dB of h2 at ss_hot, mostly C_b's met3 plate on the follower's gate. C_b is now two stacked MIMs of 0.65 pF with the gate on the shared middle plate, and the follower is 35/0.18 um, whose shorter gate wiring and smaller p-well cost less than its lower gm: the drawn buffer now costs 0.67 dB of h2 there against its schematic (59.51 against 64.31 mV with the core and the gain stage drawn and the bias schematic, `signoff sim signoff/doubler.toml harmonics --corner ss_hot --samples 0`). The drawn bias first held 310 devices and doubled the whole circuit's simulation time; with 40 um mirror fingers it holds 178, and its 10/4 um multiplier fingers, in another bin of the kit's model, take 0.4 mV of h2 at ss_hot (`doc/design_notes.rst`, "Buffer and bias drawn").

The drawn blocks have their own configurations, each run on the block alone from its extracted layout at the five corners, fed by the bias block's schematic and loaded by the next stage's (the bias's own row compares its extracted layout with its schematic):

| configuration | row | bound | worst | verdict |
|---|---|---|---|---|
| `signoff/core.toml` | h2 at src into the gain stage | at least 6.9 mV | 8.07 mV (ss_cold) | SIGNOFF PASS |
| `signoff/core.toml` | systematic threshold difference from the drawn diffusion lengths | within 0.3 mV | 0.000 mV | |
| `signoff/gain.toml` | gain at 2.4 GHz, gate to drain | at least 8 | 9.59 (ss_hot) | SIGNOFF PASS |
| `signoff/buffer.toml` | gain at 2.4 GHz into 100 fF, from a drive that reaches drn through R_L to out | at least 0.815 | 0.828 (ff_hot) | SIGNOFF PASS |
| `signoff/bias.toml` | largest difference of i_core, i_gain, i_buf and the supply current, extracted against schematic | at most 0.5% | 0.24% (ss_hot) | SIGNOFF PASS |

Three planted faults are caught in the whole circuit's run: the start-up pull-up's gates drawn on bias_en in the bias's layout (bias_settling, 9 us, unsettled, at every corner), R_L drawn 4.73 um wide in the gain stage's layout (cascode_headroom, -14.0 mV at ff_hot), and the trim decode off by one code in the RTL (control_bench). Two layout faults are caught by LVS in the blocks' own runs: in the core, one finger's gate drawn to the other side's LO line (`signoff/core.toml`), and in the bias, the tail divider drawn in 19.06 um segments, both resistors 2.8% short with their ratio held (`signoff/bias.toml`).

The phase-noise figure is a linear `.noise` estimate at the operating point. It misses the noise that the squaring folds onto the carrier. Doubling adds 6.02 dB to the LO's own phase noise, which the datasheet adds to this floor. The same circuit with every block as its schematic gives 86.0, 83.7, 67.3, 98.0 and 80.7 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot (`signoff sim signoff/doubler.toml harmonics --schematic --samples 0`). A guard run (`make guard`) doubles every inter-block wire load on the four drawn blocks: h2 falls to 55.9 mV at ss_hot (0.63 dB under the sign-off) and stays at least 71.7 mV at the other corners, and at 1.25 GHz input it is 53.4 mV at ss_hot. The macro's wires between blocks will take about that from the 60 mV margin row, which now keeps 0.1 mV at ss_hot. At the crossings of the ranges (`make crossings`, `doc/crossings.rst`), with the four blocks drawn, the gain stage keeps a gain of at least 9.15 and at least 173 and 206 mV of headroom everywhere, and h2 stays at least 55.6 mV, the lowest at 1.62 V, hot, with slow devices and low resistors, where the tail's overdrive rises. With fast devices and high resistors the trim's code 0 takes sqrt(2)*Vov0 to 0.201 V, under the 0.21 V that the signed-off corners hold, as on the revisions before; it is listed. What is not met is listed, with its figure and reason, in `signoff/pending`, which CI prints.

The transient benches settle for 20 ns before their 8 input periods, and `lodoubler.spectrum` fits an offset, a ramp and a parabola with the tones. On the 30 samples at ss_hot of the revision before (core and gain stage drawn) the 20 ns runs gave h2 within 0.008 dB of 50 ns runs and h4 within 0.06 dB. The fundamental rejection agreed within 0.05 dB on the 24 samples under 50 dB and differed by up to 0.98 dB on three samples at 68 to 75 dB, outside the comparison's 0.5 dB bound, and h3, 60 to 110 dB under h2, differed by up to 19.8 dB (`make settling`, design notes). `make settling` was not rerun with the buffer and the bias drawn; with the drawn buffer alone, h2 at ss_hot moved 0.005 dB between 20 and 50 ns. Three clean-clone `.ci/run` runs with an empty HOME on 8 cores, of this circuit in one session, took 17.3, 14.1 and 14.0 minutes and 123.3, 100.3 and 98.3 CPU-minutes of user and system time, with the same figures, so the 100 CPU-minute budget is held on the last run only, against 6.7 minutes and 47.9 CPU-minutes for the revision before in an earlier session. Run side by side here, one harmonics deck at ss_hot took 2.30 and 1.88 times the revision before's (two pairs). The extracted bias and buffer make every whole-circuit deck larger; KLU and a bias redrawn with fewer devices took back part of it, and the miss is listed (design notes, "Simulation time").

## Pins

| pin | direction | description |
|---|---|---|
| lo_p, lo_n | input | LO, a sine, 100 mV peak a side at 1.1 V common mode, from a balanced 100 Ohm source |
| out | output | second harmonic, about 0.8 V DC at tt, into 100 fF |
| pd | input | power-down, active high; every branch is off and the gate lines are pulled to their rails |
| trim[2:0] | input | tail trim, code k turns on k of 7 switched tail units, each 1/36 of the tail at code 4; at tt it moves Vov0 by -7% to +5% and the output h2 by +0.6 to -0.5 dB, to centre the output level after test. 4 by default, and every row except the trim rows is judged at 4 |
| vdd, vss | supply | 1.62 to 1.98 V |

## Use

The project needs the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), and the `signoff` sign-off tool on the path. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

The main job, the harmonics testbench at the typical corner (it installs the Python packages, synthesises the control logic and prints the figures):

```
make demo
```

The tests, as CI runs them:

```
make check
```

`.ci/run` runs `make check`, then `signoff run` on every configuration in `signoff/`, then `make datasheet`. Other targets: `make gmid` writes the gm/ID tables to `build/gmid/tables.txt`, `make layout` draws the four analog blocks and renders their pictures, `make signoff` runs the whole sign-off, `make datasheet` writes `doc/datasheet.rst` and its plots from the last sign-off runs (and runs them first where a report is missing), `make control-bench` and `make control-flow` run the control logic's testbenches and flow, and `make crossings`, `make guard` and `make settling` run the records that CI leaves out (`runs/` and the settling comparison of the harmonics bench at 20 and 50 ns).
