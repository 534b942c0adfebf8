pair_dc: pair overdrive and tail headroom at the operating point, from node voltages
.include $ROOT/blocks/doubler.spice
.include $ROOT/benches/nodeset.inc

xdut lo_p lo_n out pd trim0 trim1 trim2 vdd 0 doubler
vdd vdd 0 {vdd}
cload out 0 100f

* LO parked at its common mode through its 50 Ohm sources
vcm cm 0 {1.1 + 0}
rlop cm lo_p 50
rlon cm lo_n 50

.include $ROOT/benches/pins.inc

* THRESHOLD REFERENCE
* One finger of the pair (6 um by 0.46 um), outside the circuit, held at the pair's gate, drain and
* source voltages. The extracted core has no device names to probe, so its threshold stands for the pair's.
eref_source ref_source 0 xdut.src 0 1
xref vdd lo_p ref_source 0 sky130_fd_pr__nfet_01v8 w=6 l=0.46 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TAIL REFERENCE
* One tail unit (tail_segment's xunit), outside the circuit, held at src and i_core, for the tail's Vdsat.
etail_drain tail_drain 0 xdut.src 0 1
etail_gate tail_gate 0 xdut.i_core 0 1
xref_tail tail_drain tail_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SOLVER
.include $ROOT/benches/solver.inc

.control
op
let vov0_v = v(lo_p) - v(xdut.src) - @m.xref.msky130_fd_pr__nfet_01v8[vth]
let peak_linear_v = sqrt(2) * vov0_v
let src_v = v(xdut.src)
let drn_v = v(xdut.drn)
let out_v = v(out)
let tail_margin_mv = (v(xdut.src) - @m.xref_tail.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
print vov0_v peak_linear_v src_v drn_v out_v tail_margin_mv
.endc
.end
