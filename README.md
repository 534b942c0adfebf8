# LO frequency doubler

A filterless frequency doubler for the LO of a 2.4 GHz transceiver, on SKY130. It takes a 0.8 to 1.25 GHz differential LO and delivers its second harmonic, single-ended, to the mixer's LO buffer. A source-coupled NMOS pair stays in saturation, and its joined source carries the square of the input. Nothing rectifies and nothing is tuned, so only mismatch and input imbalance let the fundamental through.

```
          CORE                         GAIN                          BUFFER
 lo_p ── M1 ┐ drains at vdd         vdd                            vdd
            ├── src ──┤├── gate ──┐  R_L ── drn ──┤├── gb ──┐       │
 lo_n ── M2 ┘         C_c         │  M_casc          C_b    └── follower ── out ── 100 fF
            tail: 8 + k units    R_g M_cs                  R_b     sink
            (k = 0..7)            │                         │
                               replica                   replica
 pd, trim[2:0] ── CONTROL ── seg_en[6:0], bias_en ── BIAS ── i_core, i_gain, i_buf
```

| block | file | contents |
|---|---|---|
| core | `blocks/core.spice` | common-centroid pair of 2 x 100 um / 0.5 um with dummies, tail of 8 fixed and 7 switched units, tail reference diode |
| gain | `blocks/gain.spice` | C_c of 2.5 pF, M_cs (250 um, 1.5 mA) under a cascode, R_L of 700 Ohm, replica bias |
| buffer | `blocks/buffer.spice` | C_b, R_b, nfet follower in an isolated p-well with its body on its source, sink, level replica |
| bias | `blocks/bias.spice` | beta multiplier with res_high_po and its start-up, threshold-referenced tail branch, outputs, power-down switches |
| control | `rtl/control.sv` | thermometer decode of trim, every output off while pd is high; synthesised to sky130_fd_sc_hd |
| doubler | `blocks/doubler.spice` | the five blocks and the estimated wire loads between them |

Transistor sizes start from gm/ID tables made in ngspice on the kit (`make gmid`), and the reason for every size, resistors and capacitors included, stands beside the device. Design choices and the failures met on the way are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

## Results

The figures below come from `signoff run signoff/doubler.toml` on this revision. Every block is simulated from its schematic netlist (transistors, with junction areas and estimated wire loads); nothing is drawn or extracted yet. Rejection rows are the worst of 30 fixed-seed mismatch samples at each corner. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high R and C), ff_cold and ff_hot (1.98 V, -40 and 85 C, low R and C).

| row | limit | worst | where | status |
|---|---|---|---|---|
| second harmonic at the output, tt | at least 50 mV | 56.1 mV | tt | met |
| second harmonic at the output, every corner | at least 50 mV | 41.3 mV | ff_hot | missed, pending |
| fundamental rejection | at least 22 dB | 25.5 dB | ss_hot | met |
| third harmonic rejection | at least 25 dB | 53.1 dB | ss_cold | met |
| fourth harmonic rejection | at least 25 dB | 33.6 dB | ss_cold | met |
| h2 window over 0.8 to 1.25 GHz | at most 6 dB | 2.7 dB | ss_hot | met |
| bias settling after a 1 us ramp and after pd | at most 1 us | 0.18 us | ss_hot | met |
| supply current, tt | at most 6 mA | 4.82 mA | tt | met |
| model agreement | at most 1.5 dB | | | model not built |
| phase-noise floor at 10 MHz (stretch) | at most -135 dBc/Hz | -130.0 dBc/Hz | ff_hot | missed (stretch) |
| control logic bench, reset test, slack, routing | | | | not built |

The same run holds the design's own rows, which cover the findings of the design review:

| row | bound | worst | where | status |
|---|---|---|---|---|
| pair overdrive Vov0 | 0.165 to 0.21 V | 0.167 to 0.203 V | ss_cold, ff_hot | met |
| sigma of the pair's threshold difference, 30 samples | at most 0.85 mV | 0.76 mV | tt | met |
| gain stage at 2.4 GHz, gate to drain | at least 8 | 7.95 (9.65 at tt) | ff_hot | missed, pending |
| tail reference at the live operating point | at least 40 uA | 48.9 uA | ss_hot | met |
| supply current in power-down | at most 10 uA | 0.10 uA | ss_hot | met |

The phase-noise figure is a linear `.noise` estimate at the operating point. It misses the noise that the squaring folds onto the carrier. What is not met or not built yet is listed, with its figure and reason, in `signoff/pending`, which CI prints.

## Pins

| pin | direction | description |
|---|---|---|
| lo_p, lo_n | input | LO, 100 mV peak a side at 1.1 V common mode, from a balanced 100 Ohm source |
| out | output | second harmonic, about 0.8 V DC at tt, into 100 fF |
| pd | input | power-down, active high; every branch is off and the gate lines are pulled to their rails |
| trim[2:0] | input | tail trim, code k turns on k of 7 switched tail units; 4 by default, and every row is judged at 4 |
| vdd, vss | supply | 1.62 to 1.98 V |

## Use

The project needs the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, Yosys and the `signoff` sign-off tool on the path. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

The main job, the harmonics testbench at the typical corner (it installs the Python packages, synthesises the control logic and prints the figures):

```
make demo
```

The tests, as CI runs them:

```
make check
```

`.ci/run` runs `make check` and then `signoff run` on every configuration in `signoff/`. Other targets: `make gmid` writes the gm/ID tables to `build/gmid/tables.txt`, and `make signoff` runs the whole sign-off.
