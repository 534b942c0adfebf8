* The follower's p-well (body, on out) to its deep n-well (on vdd), which the extraction leaves out:
* Magic gives the deep n-well its area term only, 120 aF/um2, so the kit's junction less that term is
* stated here and instantiated beside the buffer. Without this file a run fails on the missing subcircuit.
.subckt buffer_well out vdd vss

* JUNCTION
* The drawn p-well is 63.66 um2 with 36.96 um of edge (python3 layout/buffer.py). The kit's diode has
* cj 0.3824 fF/um2 (0.4631 at ss, 0.3015 at ff) and cjsw 0.374 fF/um, so at tt with out 1.0 V under
* vdd it gives 17.4 fF of area and 10.4 fF of edge, 27.8 fF (28.2 fF simulated). Magic puts
* 63.66 um2 at 120 aF/um2, 7.64 fF, between out and vdd, so 20.2 fF stays here.
xjunction out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=63.66 perim=36.96
* A negative capacitor takes out the extracted term and keeps the kit's bias dependence whole. With
* the buffer's schematic, which has no such term, out is then 7.64 fF light.
cextracted out vdd -7.64f

.ends buffer_well
