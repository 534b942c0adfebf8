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

.control
save i(vdd) @m.xdut.xbias.xmocore.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmogain.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmogaincore.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmogaintrack.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmobuf.msky130_fd_pr__pfet_01v8[id]

* live operating point, the reference of the settling band
op
let i_core_ua = abs(@m.xdut.xbias.xmocore.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_gain_ua = abs(@m.xdut.xbias.xmogain.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmogaincore.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmogaintrack.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_buf_ua = abs(@m.xdut.xbias.xmobuf.msky130_fd_pr__pfet_01v8[id]) * 1e6
print i_core_ua i_gain_ua i_buf_ua
let gain_id = @m.xdut.xbias.xmogain.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmogaincore.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmogaintrack.msky130_fd_pr__pfet_01v8[id]
wrdata reference.dat @m.xdut.xbias.xmocore.msky130_fd_pr__pfet_01v8[id] gain_id @m.xdut.xbias.xmobuf.msky130_fd_pr__pfet_01v8[id]

tran 2n 17u 0 5n
meas tran ipd avg i(vdd) from=11u to=12u
let pd_current_ua = -ipd * 1e6
print pd_current_ua
let gain_id = @m.xdut.xbias.xmogain.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmogaincore.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmogaintrack.msky130_fd_pr__pfet_01v8[id]
wrdata startup.dat @m.xdut.xbias.xmocore.msky130_fd_pr__pfet_01v8[id] gain_id @m.xdut.xbias.xmobuf.msky130_fd_pr__pfet_01v8[id]
.endc
.end
