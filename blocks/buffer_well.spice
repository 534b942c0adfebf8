* The follower's p-well (body, on out) to its deep n-well (on vdd), which the extraction leaves out.
* Magic gives the deep n-well its area term only, 120 aF/um2, so the kit's junction less that term is
* stated here and instantiated beside the buffer. Without this file a run fails on the missing subcircuit.
.subckt buffer_well out vdd vss

* JUNCTION
* The drawn p-well is 34.90 um2 with 24.40 um of edge (python3 layout/buffer.py). The kit's diode
* (sky130_fd_pr__model__parasitic__diode_pw2dn at that area and edge, out 1.0 V under vdd, AC at
* 1 GHz) gives 16.7 fF at tt, 19.2 at ss_cold, 20.6 at ss_hot, 12.5 at ff_cold and 13.4 at ff_hot.
* Magic puts 34.90 um2 at 120 aF/um2, 4.19 fF, between out and vdd. The difference is largest at
* ss_hot, 16.4 fF, and that value stands at every corner: 3.9 fF more than the kit at tt and up to
* 8.1 fF more at ff_cold, where h2 has the most room. With the buffer's schematic, which has no
* Magic term, out is 4.19 fF light.
* The kit's diode itself is not used, because in a transient it carries a constant false current of
* 3 to 10 uA (showing as power-down current) and fails with a too-small timestep at the pd edges.
cjunction out vdd 16.4f

.ends buffer_well
