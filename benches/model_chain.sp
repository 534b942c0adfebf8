model_chain: small-signal transfers of the LO drive and of each block at the harmonics of the LO
.include $ROOT/blocks/doubler.spice
.include $ROOT/benches/nodeset.inc

xdut lo_p lo_n out pd trim0 trim1 trim2 vdd 0 doubler
vdd vdd 0 {vdd}
cload out 0 100f

* LO sources at 1.1 V common mode through 50 Ohm, antiphase in the first run
vcm cm 0 {1.1 + 0}
vlop lo_p_source cm dc 0 ac 1
vlon lo_n_source cm dc 0 ac 1 180
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* test currents into src and drn, off in the first runs
isrc 0 xdut.src dc 0 ac 0
idrn 0 xdut.drn dc 0 ac 0

.include $ROOT/benches/pins.inc

.control
save v(lo_p) v(lo_n) v(xdut.src) v(xdut.xgain.gate) v(xdut.drn) v(out)

* LO TO THE GATES
ac lin 4 $F0 $F4
let differential = (v(lo_p) - v(lo_n)) / 2
wrdata model_gates_differential.dat real(differential) imag(differential)
alter vlon acphase = 0
ac lin 4 $F0 $F4
let common = (v(lo_p) + v(lo_n)) / 2
wrdata model_gates_common.dat real(common) imag(common)

* SOURCE IMPEDANCE AND CHAIN
alter vlop ac = 0
alter vlon ac = 0
alter isrc ac = 1
ac lin 8 $F0 $F8
wrdata model_chain.dat real(v(xdut.src)) imag(v(xdut.src)) real(v(xdut.xgain.gate)) imag(v(xdut.xgain.gate)) real(v(xdut.drn)) imag(v(xdut.drn)) real(v(out)) imag(v(out))

* 1 kHz is DC for the source node, because C_c is open there
ac lin 1 1e3 1e3
wrdata model_source_dc.dat real(v(xdut.src)) imag(v(xdut.src))

* gain stage at 100 MHz, inside the coupling networks' passband
ac lin 1 1e8 1e8
wrdata model_stage_low.dat real(v(xdut.xgain.gate)) imag(v(xdut.xgain.gate)) real(v(xdut.drn)) imag(v(xdut.drn))

* DRAIN IMPEDANCE
alter isrc ac = 0
alter idrn ac = 1
ac lin 1 1e8 1e8
wrdata model_drain_low.dat real(v(xdut.drn)) imag(v(xdut.drn))
ac lin 4 $F0 $F4
wrdata model_drain.dat real(v(xdut.drn)) imag(v(xdut.drn))
.endc
.end
