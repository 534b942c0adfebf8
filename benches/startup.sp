startup: bias after a 1 us supply ramp and after a power-down cycle
.include $ROOT/blocks/doubler.spice
.include $ROOT/benches/nodeset.inc

xdut lo_p lo_n out pd trim0 trim1 trim2 vdd 0 doubler
cload out 0 100f

* the DC value serves the live operating point, the ramp the transient
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* LO parked at its common mode through its 50 Ohm sources
vcm cm 0 {1.1 + 0}
rlop cm lo_p 50
rlon cm lo_n 50

* pd asserted from 10 us to 12 us with 1 ns edges; trim at code 4 follows the supply
vpd pd_source 0 pwl(0 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0)
vtrim2 trim2_source 0 dc {vdd} pwl(0 0 1u {vdd})
rpd pd_source pd 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 trim2_source trim2 1k

* REFERENCE FINGERS
* One finger of each bias output, copied onto the output's gate line and its port, since device
* probes inside the bias do not survive extraction. A 0 V meter in the output would also carry the
* load's charging and the trapezoidal rule's ringing on it. Each copy is scaled by its finger count.
ecore_gate core_gate 0 xdut.xbias.pcore 0 1
ecore_drain core_drain 0 xdut.i_core 0 1
xref_core core_drain core_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.6 as=5.6 pd=40.28 ps=40.28
ebias_gate bias_gate 0 xdut.xbias.pbias 0 1
egain_gate gain_gate 0 xdut.xbias.pgain 0 1
etrack_gate track_gate 0 xdut.xbias.ptrack 0 1
egain_drain gain_drain 0 xdut.i_gain 0 1
xref_gain gain_drain bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28
xref_gaincore gain_drain gain_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.6 as=5.6 pd=40.28 ps=40.28
xref_gaintrack gain_drain track_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28
ebuf_drain buf_drain 0 xdut.i_buf 0 1
xref_buf buf_drain bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28

* SOLVER
.include $ROOT/benches/solver.inc

.control
save i(vdd) @m.xref_core.msky130_fd_pr__pfet_01v8[id] @m.xref_gain.msky130_fd_pr__pfet_01v8[id] @m.xref_gaincore.msky130_fd_pr__pfet_01v8[id] @m.xref_gaintrack.msky130_fd_pr__pfet_01v8[id] @m.xref_buf.msky130_fd_pr__pfet_01v8[id]

* live operating point, the reference of the settling band
op
let core_id = 32 * @m.xref_core.msky130_fd_pr__pfet_01v8[id]
let gain_id = 7 * @m.xref_gain.msky130_fd_pr__pfet_01v8[id] + 19 * @m.xref_gaincore.msky130_fd_pr__pfet_01v8[id] + 18 * @m.xref_gaintrack.msky130_fd_pr__pfet_01v8[id]
let buf_id = 4 * @m.xref_buf.msky130_fd_pr__pfet_01v8[id]
let i_core_ua = abs(core_id) * 1e6
let i_gain_ua = abs(gain_id) * 1e6
let i_buf_ua = abs(buf_id) * 1e6
print i_core_ua i_gain_ua i_buf_ua
wrdata reference.dat core_id gain_id buf_id

tran 2n 17u 0 5n
meas tran ipd avg i(vdd) from=11u to=12u
let pd_current_ua = -ipd * 1e6
print pd_current_ua
let core_id = 32 * @m.xref_core.msky130_fd_pr__pfet_01v8[id]
let gain_id = 7 * @m.xref_gain.msky130_fd_pr__pfet_01v8[id] + 19 * @m.xref_gaincore.msky130_fd_pr__pfet_01v8[id] + 18 * @m.xref_gaintrack.msky130_fd_pr__pfet_01v8[id]
let buf_id = 4 * @m.xref_buf.msky130_fd_pr__pfet_01v8[id]
wrdata startup.dat core_id gain_id buf_id
.endc
.end
