noise: additive output noise at 10 MHz from the 2.4 GHz carrier, linear estimate
.include $ROOT/blocks/doubler.spice
.include $ROOT/benches/nodeset.inc

xdut lo_p lo_n out pd trim0 trim1 trim2 vdd 0 doubler
vdd vdd 0 {vdd}
cload out 0 100f

* LO, two antiphase 50 Ohm sources at 1.1 V common mode
vcm cm 0 {1.1 + 0}
vlop lo_p_source cm sin(0 0.1 1.2g 0 0 0) ac 1
vlon lo_n_source cm sin(0 0.1 1.2g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

.include $ROOT/benches/pins.inc

.control
* output noise at the operating point, without the LO
noise v(out) vlop lin 1 2.41e9 2.41e9
setplot noise1
wrdata noise.dat onoise_spectrum

* carrier from a short transient
save v(out)
tran 2p 26.6667n 19n 5p
wrdata carrier.dat v(out)
.endc
.end
