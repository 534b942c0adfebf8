.subckt gain src drn i_gain vdd vss

* COUPLING
* The bottom plate goes to src, the low-impedance side, where its 33 fF to substrate (extracted) costs
* less than on gate.
xcc gate src sky130_fd_pr__cap_mim_m3_1 w=45 l=45    ; 4 pF against about 0.5 pF at the gate with Miller, passes 0.89 at tt
xrg bias_cs gate vss sky130_fd_pr__res_high_po w=1 l=0.6    ; 0.57 kOhm, most of it the heads; with the replica's 1/gm in series the gate relaxes with 3.9 ns at tt, 5.0 ns at ss_hot

* REPLICA BIAS
* Wide-swing self-bias: the replica's gate is taken above its own cascode, so both bottom devices
* see the same Vds, and xrcasc lifts the cascode gate so that mid sits above Vdsat of M_cs.
* The lift is i_gain times R, so mid's margin over Vdsat follows i_gain: 189 mV at ss_hot, 348 mV at ff_cold.
* The lift was raised over the earlier 0.48 V because M_cs gains more from a higher drain than the cascode loses.
xrcasc i_gain bias_cs vss sky130_fd_pr__res_high_po w=4 l=16    ; 1.4 kOhm, 0.55 V at tt
xmrcasc bias_cs i_gain rep_mid vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.18 nf=5 ad=2.1 as=2.1 pd=16.68 ps=16.68    ; five fingers of M_casc, 1/4
xmrep rep_mid bias_cs vss vss sky130_fd_pr__nfet_01v8 w=65 l=0.18 nf=13 ad=9.8 as=9.8 pd=73.92 ps=73.92    ; thirteen fingers of M_cs, 1/4, 2.4% sigma of the stage current over 30 samples at tt

* The cascode gate is fed from the high-impedance replica, so it needs its own AC ground.
xcdec i_gain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16    ; 0.5 pF, 130 Ohm at 2.4 GHz

* AMPLIFIER
* Junction areas are those of the drawn 0.28 um strips, one contact wide, which the layout uses to keep
* mid and drn small.
* L = 0.18 um at both devices: the 0.15 um model gives gm*ro of 9 to 12 at ff against 33 to 38.
xmcs mid gate vss vss sky130_fd_pr__nfet_01v8 w=260 l=0.18 nf=52 ad=36.4 as=37.8 pd=274.56 ps=285.12    ; 1.58 mA at tt (4 times i_gain) at 6.1 uA/um, gm/ID 15.5; 52 fingers rather than 60, because its gate is most of the load on src
xmcasc drn i_gain mid vss sky130_fd_pr__nfet_01v8 w=50 l=0.18 nf=20 ad=7 as=7.7 pd=55.6 ps=61.16    ; 30 uA/um, gm/ID 9.5, small drain junction and Cgd on drn
xrl vdd drn vss sky130_fd_pr__res_high_po w=5.73 l=10    ; 640 Ohm at tt, drn at 0.79 V; 0.28 mA/um

.ends gain
