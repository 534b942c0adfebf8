.subckt buffer drn out i_buf vdd vss

* COUPLING
* c1 is the met3 bottom plate. Its 10.6 fF to the substrate (extracted) costs about 0.6 dB of h2 at
* ss_hot on gb, and within 0.05 dB the same on drn, since C_b is nearly a short at 2.4 GHz.
xcb drn gb sky130_fd_pr__cap_mim_m3_1 w=22 l=22    ; 0.97 pF, loses 2.4% against gb at ss_hot; 0.65 to 1.35 pF at 4 ns give the same output within 0.3%
* R_b hangs on drn through C_b at 2.4 GHz, so its conductance costs the gain stage about 2% of gain at 4.1 kOhm against 10 kOhm.
xrb gb bias vss sky130_fd_pr__res_high_po w=0.69 l=7.6    ; 4.1 kOhm, 4.0 ns with C_b; with the replica's bias node in series, gb relaxes with about 8 ns at tt and 11 ns at ss_hot

* REPLICA
xrtop vdd bias vss sky130_fd_pr__res_high_po w=0.69 l=5.3    ; 3 kOhm, gate line 0.15 V under vdd
xmrf bias bias rep rep sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.7 as=0.7 pd=5.56 ps=5.56    ; one finger of the follower
xmrs rep i_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56    ; one finger of the sink

* SINK REFERENCE
xmref i_buf i_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56    ; 25 uA/um, gm/ID 6 (L 0.5 table), pin under 1 V
* Decouple the sink gate, otherwise the output swing coupled through the sink's Cgd modulates its current and costs gain.
xcs i_buf vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16    ; 0.5 pF, under 2 ns with 1/gm of the reference

* FOLLOWER AND SINK
* The follower sits in its own p-well over deep n-well with the body on out, and so does the replica's
* follower with its body on rep. The extraction leaves out the well's junction to the deep n-well,
* 20 fF on out at tt, which blocks/buffer_well.spice states. Junction areas are those of the drawn
* 0.28 um strips.
xmf vdd gb out out sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=24 ad=8.4 as=9.1 pd=66.72 ps=72.28    ; 0.75 mA at 13 uA/um, gm/ID 11.5 (nfet L 0.25 table); at 1 mA, 50/0.18 gave the same output at ss_hot and 6% less at ff_hot
xms out i_buf vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.48 as=4.48 pd=36.48 ps=36.48    ; 0.75 mA, gm/ID 5.6 (L 0.5 table); 20 fingers (1 mA) gave 0.15 dB more h2 at ss_hot, and the 0.25 mA at tt serves the tail better

.ends buffer
