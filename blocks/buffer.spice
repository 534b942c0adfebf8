.subckt buffer drn out i_buf vdd vss

* COUPLING
* c1 is the met3 bottom plate, so its substrate capacitance sits on gb and not on the gain stage's drain.
xcb drn gb sky130_fd_pr__cap_mim_m3_1 w=22 l=22    ; 0.97 pF, loses 2.4% against gb at ss_hot; 0.65 to 1.35 pF at 4 ns give the same output within 0.3%
* R_b hangs on drn through C_b at 2.4 GHz, so its conductance costs the gain stage about 2% of gain at 4.1 kOhm against 10 kOhm.
xrb gb bias vss sky130_fd_pr__res_high_po w=0.69 l=7.6    ; 4.1 kOhm, 4.0 ns with C_b; with the replica's bias node in series, gb relaxes with about 8 ns at tt and 11 ns at ss_hot

* REPLICA
xrtop vdd bias vss sky130_fd_pr__res_high_po w=0.69 l=5.3    ; 3 kOhm, gate line 0.15 V under vdd
xmrf bias bias rep rep sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58    ; one finger of the follower
xmrs rep i_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; one finger of the sink

* SINK REFERENCE
xmref i_buf i_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; 25 uA/um, gm/ID 6 (L 0.5 table), pin under 1 V
* Decouple the sink gate, otherwise the output swing coupled through the sink's Cgd modulates its current and costs gain.
xcs i_buf vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16    ; 0.5 pF, under 2 ns with 1/gm of the reference

* FOLLOWER AND SINK
* The follower sits in its own p-well over deep n-well with the body on out. The well junction (about 25 fF on out) is not modelled here and goes into the top level's wire loads.
xmf vdd gb out out sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=24 ad=8.7 as=9.425 pd=66.96 ps=72.54    ; 0.75 mA at 13 uA/um, gm/ID 11.5 (nfet L 0.25 table); at 1 mA, 50/0.18 gave the same output at ss_hot and 6% less at ff_hot
xms out i_buf vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64    ; 0.75 mA, gm/ID 5.6 (L 0.5 table); 20 fingers (1 mA) gave 0.15 dB more h2 at ss_hot, and the 0.25 mA at tt serves the tail better

.ends buffer
