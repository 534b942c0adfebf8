* The follower's p-well (body, on out) to its deep n-well (on vdd), which the extraction leaves out:
* Magic gives the deep n-well its area term only, 120 aF/um2, so the kit's junction less that term is
* stated here and instantiated beside the buffer. Without this file a run fails on the missing subcircuit.
.subckt buffer_well out vdd vss

* JUNCTION
* The drawn p-well is 34.90 um2 with 24.40 um of edge (python3 layout/buffer.py). The kit's diode has
* cj 0.3824 fF/um2 (0.4631 at ss, 0.3015 at ff) and cjsw 0.374 fF/um, so at tt with out 1.0 V under
* vdd it gives 0.273 fF/um2 and 0.281 fF/um, 9.5 fF of area and 6.9 fF of edge, 16.4 fF. Magic puts
* 34.90 um2 at 120 aF/um2, 4.19 fF, between out and vdd, so 12.2 fF stays here.
xjunction out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=34.90 perim=24.40
* A negative capacitor takes out the extracted term and keeps the kit's bias dependence whole. With
* the buffer's schematic, which has no such term, out is then 4.19 fF light.
cextracted out vdd -4.19f

.ends buffer_well
