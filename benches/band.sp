band: second harmonic over the 0.8 to 1.25 GHz input band
.include $ROOT/blocks/doubler.spice
.include $ROOT/benches/nodeset.inc
.param flo = 1.2e9

xdut lo_p lo_n out pd trim0 trim1 trim2 vdd 0 doubler
vdd vdd 0 {vdd}
cload out 0 100f

* LO, two antiphase 50 Ohm sources at 1.1 V common mode
vcm cm 0 {1.1 + 0}
vlop lo_p_source cm sin(0 0.1 {flo} 0 0 0)
vlon lo_n_source cm sin(0 0.1 {flo} 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

.include $ROOT/benches/pins.inc

* SOLVER
.include $ROOT/benches/solver.inc

.control
save v(out)

* 20 ns of settling, as in the harmonics bench, then 8 whole input periods at each frequency
foreach frequency 0.8e9 0.9e9 1.0e9 1.1e9 1.2e9 1.25e9
  alterparam flo = $frequency
  reset
  let stop = 20e-9 + 8 / $frequency
  tran 2p $&stop 19n 5p
  wrdata band_$frequency v(out)
end
.endc
.end
