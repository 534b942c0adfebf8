.subckt gain src drn i_gain vdd vss

* COUPLING
* 2.5 pF against about 0.35 pF of M_cs gate passes 0.88 of the source node.
* The bottom plate goes to src, the low-impedance side, so its parasitic costs nothing.
xcc gate src sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4

* 2.1 kOhm with 2.5 pF is 5 ns, settled well inside a testbench's first 50 ns
xrg bias_cs gate vss sky130_fd_pr__res_high_po w=1 l=5.5

* REPLICA BIAS
* M_cs and M_casc scaled by 75 uA / 1.5 mA. The replica's gate is taken above its own cascode,
* so that it sits at the Vds of M_cs: at L = 0.15 um a plain diode at 0.77 V of Vds sets M_cs 35% low.
* The resistor lifts the cascode gate by 0.31 V.
xrcasc i_gain bias_cs vss sky130_fd_pr__res_high_po w=1 l=12
xmrcasc bias_cs i_gain rep_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xmrep rep_mid bias_cs vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 nf=2 ad=1.81 as=2.72 pd=13.1 ps=19.6

* The cascode gate is fed from the high-impedance replica, so it needs its own AC ground.
* 0.5 pF is 130 Ohm at 2.4 GHz, well under the 4 kOhm that feeds the line.
xcdec i_gain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* AMPLIFIER
* 1.5 mA at 6 uA/um is gm/ID 16, gm 24 mS (nfet L 0.15 table); gm*R_L of 17 with R_L at 700 Ohm
xmcs mid gate vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.3 as=37 pd=275 ps=281

* cascode at 30 uA/um (gm/ID 9.5) to keep its drain junction and Cgd small on drn;
* it lifts r_out above R_L and keeps Miller capacitance off the gate
xmcasc drn i_gain mid vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=60.8 ps=72.9

* 700 Ohm, 1.05 V at 1.5 mA; 5.73 um wide for 0.26 mA/um
xrl vdd drn vss sky130_fd_pr__res_high_po w=5.73 l=11

.ends gain
