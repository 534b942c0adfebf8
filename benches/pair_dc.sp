pair_dc: pair overdrive, headroom and threshold offset at the operating point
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

.control
op
let vov0_v = (@m.xdut.xcore.xm1q0.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm1q0.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm1q3.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm1q3.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm1q5.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm1q5.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm1q6.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm1q6.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm2q1.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm2q1.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm2q2.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm2q2.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm2q4.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm2q4.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm2q7.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm2q7.msky130_fd_pr__nfet_01v8[vth]) / 8
let peak_linear_v = sqrt(2) * vov0_v
let vth_1 = (@m.xdut.xcore.xm1q0.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm1q3.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm1q5.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm1q6.msky130_fd_pr__nfet_01v8[vth]) / 4
let vth_2 = (@m.xdut.xcore.xm2q1.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm2q2.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm2q4.msky130_fd_pr__nfet_01v8[vth] + @m.xdut.xcore.xm2q7.msky130_fd_pr__nfet_01v8[vth]) / 4
let dvt_mv = (vth_1 - vth_2) * 1000
let tail_ma = (@m.xdut.xcore.xm1q0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1q3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1q5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1q6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm2q1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm2q2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm2q4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm2q7.msky130_fd_pr__nfet_01v8[id]) * 1000
let src_v = v(xdut.src)
let drn_v = v(xdut.drn)
let out_v = v(out)
print vov0_v peak_linear_v dvt_mv tail_ma src_v drn_v out_v
.endc
.end
