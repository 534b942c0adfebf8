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
.param settle = 20e-9
.csparam settle = {settle}

* SOLVER
.include $ROOT/benches/solver.inc

.control
save v(out) i(vdd)

* 20 ns of settling, then 8 whole input periods. The output's DC still relaxes by a few mV in the
* window (C_b's network, about 11 ns at ss_hot), which the spectrum's fit takes out; make settling
* compares these runs with 50 ns of settling.
let stop = settle + 8 / 1.2e9
let begin = settle - 1e-9
tran 2p $&stop $&begin 5p
meas tran idd_avg avg i(vdd) from=$&settle to=$&stop
let idd_ma = -idd_avg * 1000
print idd_ma
wrdata harmonics.dat v(out)
.endc
.end
