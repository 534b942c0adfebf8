* Extra loads of the guard run, added at the top level of the whole-circuit benches.
* a second set of inter-block wire loads, each at least the estimate in blocks/doubler.spice, and
* 15 fF on each LO pin
cguard_lo_p lo_p 0 15f
cguard_lo_n lo_n 0 15f
cguard_src xdut.src 0 20f
cguard_drn xdut.drn 0 10f
cguard_out out 0 10f
cguard_core xdut.i_core 0 20f
cguard_gain xdut.i_gain 0 20f
cguard_buf xdut.i_buf 0 20f
