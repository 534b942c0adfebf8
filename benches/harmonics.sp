harmonics: doubler at 1.2 GHz input into 100 fF
.include $ROOT/blocks/doubler.spice
.include $ROOT/benches/nodeset.inc

xdut lo_p lo_n out pd trim0 trim1 trim2 vdd 0 doubler
vdd vdd 0 {vdd}
cload out 0 100f

* LO, two antiphase 50 Ohm sources at 1.1 V common mode
vcm cm 0 {1.1 + 0}
vlop lo_p_source cm sin(0 0.1 1.2g 0 0 0)
vlon lo_n_source cm sin(0 0.1 1.2g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

.include $ROOT/benches/pins.inc

.control
save v(out) i(vdd)

* 50 ns for the coupling networks (C_b with R_b is 9.7 ns), then 8 whole input periods
tran 2p 56.6667n 49n 5p
meas tran idd_avg avg i(vdd) from=50n to=56.6667n
let idd_ma = -idd_avg * 1000
print idd_ma
wrdata harmonics.dat v(out)
.endc
.end
