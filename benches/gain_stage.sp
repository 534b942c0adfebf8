gain_stage: gain stage alone at 2.4 GHz into the buffer, gate to drain and src to drain
.include $ROOT/blocks/buffer.spice
.include $ROOT/blocks/bias.spice

xdut src drn i_gain vdd_gain 0 gain
* Only R_L hangs on the block's vdd pin, so this source carries M_cs's drain current, extracted too.
vgain_supply vdd vdd_gain 0
xload drn out i_buf vdd 0 buffer
xload_well out vdd 0 buffer_well
vdd vdd 0 {vdd}
cload out 0 100f

* BIAS
* The bias block's schematic feeds both stages, so their currents follow each corner as in the
* whole circuit. The tail output is parked on a diode of the tail reference's size.
xbias bias_en i_core i_gain i_buf vdd 0 bias
rbias_en vdd bias_en 1k
xcore_load i_core i_core 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
.nodeset v(xbias.pbias)=0.58 v(xbias.nbias)=0.83 v(xbias.xdrain)=0.93 v(xbias.pcore)=0.71

* src driven from 50 Ohm near the pair's source level (0.18 to 0.29 V); C_c blocks the DC
vsrc source 0 dc {0.25 + 0} ac 1
rsrc source src 50

* SOLVER
.include $ROOT/benches/solver.inc

.control
save v(drn) v(src) v(xdut.gate) v(xdut.mid) vgain_supply#branch
op
let drn_v = v(drn)
let mid_v = v(xdut.mid)
let id_cs_ua = i(vgain_supply) * 1e6
print drn_v mid_v id_cs_ua
ac lin 25 1e8 2.5e9
let gain = vm(drn) / vm(xdut.gate)
let gain_src = vm(drn) / vm(src)
let coupling = vm(xdut.gate) / vm(src)
meas ac gain_100m find gain at=1e8
meas ac gain_2g4 find gain at=2.4e9
meas ac gain_src_2g4 find gain_src at=2.4e9
meas ac coupling_2g4 find coupling at=2.4e9
.endc
.end
