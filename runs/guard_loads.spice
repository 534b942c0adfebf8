* Extra loads of the guard run, added at the top level of the whole-circuit benches.
* C_c's met3 bottom plate over the substrate: 2052 um2 at 12.37 aF/um2 and 181 um of edge at 41 aF/um
* (the PDK's Magic extraction rules), which the MIM model leaves out.
cguard_plate xdut.src 0 33f

* the estimated inter-block wire loads of blocks/doubler.spice, once more
cguard_lo_p lo_p 0 15f
cguard_lo_n lo_n 0 15f
cguard_src xdut.src 0 20f
cguard_drn xdut.drn 0 10f
cguard_out out 0 10f
cguard_core xdut.i_core 0 20f
cguard_gain xdut.i_gain 0 20f
cguard_buf xdut.i_buf 0 20f
