.subckt gain src drn i_gain vdd vss

* COUPLING
* The bottom plate goes to src, the low-impedance side, where its 33 fF to substrate (extracted) costs
* less than on gate.
xcc gate src sky130_fd_pr__cap_mim_m3_1 w=45 l=45    ; 4 pF against about 0.5 pF at the gate with Miller, passes 0.88 at tt
xrg bias_cs gate vss sky130_fd_pr__res_high_po w=1 l=5.5    ; 2.1 kOhm, 9 ns with C_c

* REPLICA BIAS
* Wide-swing self-bias: the replica's gate is taken above its own cascode, so both bottom devices
* see the same Vds, and xrcasc lifts the cascode gate so that mid sits above Vdsat of M_cs.
* The lift is i_gain times R, so mid's margin over Vdsat follows i_gain: 123 mV at ss_hot, 265 mV at ff_cold.
xrcasc i_gain bias_cs vss sky130_fd_pr__res_high_po w=1 l=16    ; 5.6 kOhm, 0.48 V at tt
xmrcasc bias_cs i_gain rep_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58    ; one finger of M_casc, 1/20
xmrep rep_mid bias_cs vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=3 ad=2.9 as=2.9 pd=22 ps=22    ; three fingers of M_cs, 1/20

* The cascode gate is fed from the high-impedance replica, so it needs its own AC ground.
xcdec i_gain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16    ; 0.5 pF, 130 Ohm at 2.4 GHz

* AMPLIFIER
* L = 0.18 um at both devices: the 0.15 um model gives gm*ro of 9 to 12 at ff against 33 to 38.
xmcs mid gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=44.95 pd=330 ps=341    ; 1.7 mA at tt (20 times i_gain) at 5.7 uA/um, gm/ID 17 (nfet L 0.18 table)
xmcasc drn i_gain mid vss sky130_fd_pr__nfet_01v8 w=50 l=0.18 nf=20 ad=7.25 as=7.975 pd=60 ps=66    ; 30 uA/um, gm/ID 9.5, small drain junction and Cgd on drn
xrl vdd drn vss sky130_fd_pr__res_high_po w=5.73 l=10    ; 640 Ohm at tt, drn at 0.70 V; 0.3 mA/um

.ends gain
