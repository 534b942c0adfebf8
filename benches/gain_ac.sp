gain_ac: gain stage transconductance, output resistance and gain at 1.6, 2.4 and 2.5 GHz
.include $ROOT/blocks/doubler.spice
.include $ROOT/benches/nodeset.inc

xdut lo_p lo_n out pd trim0 trim1 trim2 vdd 0 doubler
vdd vdd 0 {vdd}
cload out 0 100f

* LO sources in phase, so the source node follows them
vcm cm 0 {1.1 + 0}
vlop lo_p_source cm dc 0 ac 1
vlon lo_n_source cm dc 0 ac 1
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* test current into the drain, off in the first run
iprobe 0 xdut.drn dc 0 ac 0

* REFERENCE DEVICES
* One finger each of M_cs and M_casc, copied onto the stage's node voltages for their Vdsat.
* Device probes inside the stage do not survive extraction, and its node voltages do.
ecs_gate cs_gate 0 xdut.xgain.gate 0 1
ecs_drain cs_drain 0 xdut.xgain.mid 0 1
xref_cs cs_drain cs_gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecasc_gate casc_gate 0 xdut.i_gain 0 1
ecasc_drain casc_drain 0 xdut.drn 0 1
ecasc_source casc_source 0 xdut.xgain.mid 0 1
xref_casc casc_drain casc_gate casc_source 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58

.include $ROOT/benches/pins.inc

* SOLVER
.include $ROOT/benches/solver.inc

.control
save v(xdut.drn) v(xdut.xgain.gate) v(xdut.src) v(xdut.xgain.mid)
save @m.xref_cs.msky130_fd_pr__nfet_01v8[vdsat] @m.xref_casc.msky130_fd_pr__nfet_01v8[vdsat]
save v.xdut.vmeter_core#branch v.xdut.vmeter_gain#branch v.xdut.vmeter_buf#branch

* HEADROOM
op
let mid_margin_mv = (v(xdut.xgain.mid) - @m.xref_cs.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let casc_margin_mv = (v(xdut.drn) - v(xdut.xgain.mid) - @m.xref_casc.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let drn_v = v(xdut.drn)
let mid_v = v(xdut.xgain.mid)
print mid_margin_mv casc_margin_mv drn_v mid_v

* BIAS OUTPUTS
* The same live operating point as the startup bench's, so the mismatch rows of the bias outputs
* share these runs instead of running the 17 us start-up transient on every sample.
let i_core_ua = i(v.xdut.vmeter_core) * 1e6
let i_gain_ua = i(v.xdut.vmeter_gain) * 1e6
let i_buf_ua = i(v.xdut.vmeter_buf) * 1e6
print i_core_ua i_gain_ua i_buf_ua

* VOLTAGE GAIN
ac lin 25 1e8 2.5e9
let gain = vm(xdut.drn) / vm(xdut.xgain.gate)
let coupling = vm(xdut.xgain.gate) / vm(xdut.src)
meas ac gain_100m find gain at=1e8
meas ac gain_1g6 find gain at=1.6e9
meas ac gain_2g4 find gain at=2.4e9
meas ac gain_2g5 find gain at=2.5e9
meas ac coupling_2g4 find coupling at=2.4e9

* OUTPUT RESISTANCE
alter vlop ac = 0
alter vlon ac = 0
alter iprobe ac = 1
ac lin 3 5e7 2e8
meas ac rout_ohm find vm(xdut.drn) at=1e8
let gm_ms = ac1.gain_100m / rout_ohm * 1000
print gm_ms
.endc
.end
