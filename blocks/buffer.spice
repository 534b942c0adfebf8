.subckt buffer drn out i_buf vdd vss

* COUPLING
* C_b is two MIMs stacked on one met4 plate (gb), with drn on the met3 and met5 plates, so that gb has
* no plate to the substrate. Extracted, gb has 2.7 fF to vss and drn 6.1 fF, against 10.6 and 2.5 fF
* with one MIM whose met3 plate was gb; a fF on either node costs about 0.06 dB of h2 at ss_hot.
xcb1 gb drn sky130_fd_pr__cap_mim_m3_1 w=13.1 l=12.9    ; lower half of C_b, 0.34 pF
xcb2 drn gb sky130_fd_pr__cap_mim_m3_2 w=12.82 l=12.16    ; upper half, 0.31 pF; 0.65 pF with 6.1 kOhm gave 0.07 dB more h2 at ss_hot, drawn, than 0.97 pF with 4.1 kOhm
* R_b hangs on drn through C_b at 2.4 GHz, so its conductance costs the gain stage gain; at 6.1 kOhm about 1.4% against 10 kOhm (scaled from the 2% measured at 4.1 kOhm, estimate).
xrb gb bias vss sky130_fd_pr__res_high_po w=0.69 l=11.6    ; 6.1 kOhm, 4.0 ns with C_b; h2 at ss_hot moves 0.005 dB between 20 and 50 ns of settling

* REPLICA
xrtop vdd bias vss sky130_fd_pr__res_high_po w=0.69 l=5.3    ; 3 kOhm, gate line 0.15 V under vdd
xmrf bias bias rep rep sky130_fd_pr__nfet_01v8 w=2.5 l=0.18 nf=1 ad=0.7 as=0.7 pd=5.56 ps=5.56    ; one finger of the follower
xmrs rep i_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56    ; one finger of the sink

* SINK REFERENCE
xmref i_buf i_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56    ; 25 uA/um, gm/ID 6 (L 0.5 table), pin under 1 V
* Decouple the sink gate, otherwise the output swing coupled through the sink's Cgd modulates its current and costs gain.
xcs i_buf vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16    ; 0.5 pF, under 2 ns with 1/gm of the reference

* FOLLOWER AND SINK
* The follower sits in its own p-well over deep n-well with the body on out, and so does the replica's
* follower with its body on rep. The extraction leaves out the well's junction to the deep n-well,
* 16.4 fF on out beyond Magic's term, which blocks/buffer_well.spice states. Junction areas are those of the drawn
* 0.28 um strips.
xmf vdd gb out out sky130_fd_pr__nfet_01v8 w=35 l=0.18 nf=14 ad=4.9 as=5.6 pd=38.92 ps=44.48    ; 0.75 mA at 21 uA/um; on the schematic at ss_hot 45/0.18 gives the output of 60/0.25 (63.80 against 63.62 mV), and drawn, 35/0.18 puts less gate on gb and less p-well on out, 59.51 mV against 59.15 (45/0.18) and 56.88 (60/0.25)
xms out i_buf vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.48 as=4.48 pd=36.48 ps=36.48    ; 0.75 mA, gm/ID 5.6 (L 0.5 table); 20 fingers (1 mA) gave 0.15 dB more h2 at ss_hot, and the 0.25 mA at tt serves the tail better

.ends buffer
