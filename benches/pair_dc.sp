pair_dc: pair overdrive and headroom at the operating point, from node voltages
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
* One finger of the pair, outside the circuit, held at the pair's gate, drain and source voltages.
* The extracted core has no device names to probe, so its threshold stands for the pair's.
eref_source ref_source 0 xdut.src 0 1
xref vdd lo_p ref_source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
op
let vov0_v = v(lo_p) - v(xdut.src) - @m.xref.msky130_fd_pr__nfet_01v8[vth]
let peak_linear_v = sqrt(2) * vov0_v
let src_v = v(xdut.src)
let drn_v = v(xdut.drn)
let out_v = v(out)
print vov0_v peak_linear_v src_v drn_v out_v
.endc
.end
