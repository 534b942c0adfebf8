core_h2: second harmonic at src of the core alone, loaded by the gain stage
.include $ROOT/blocks/gain.spice
.include $ROOT/blocks/bias.spice

xdut lo_p lo_n src i_core seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 vdd 0 core
xgain src drn i_gain vdd 0 gain
vdd vdd 0 {vdd}

* LO, two antiphase 50 Ohm sources at 1.1 V common mode
vcm cm 0 {1.1 + 0}
vlop lo_p_source cm sin(0 0.1 1.2g 0 0 0)
vlon lo_n_source cm sin(0 0.1 1.2g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* BIAS
* The bias block's schematic feeds the core and its load, so the tail follows each corner as in
* the whole circuit. The buffer's output is parked on a diode of its sink reference's size.
xbias bias_en i_core i_gain i_buf vdd 0 bias
rbias_en vdd bias_en 1k
xbuf_load i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.nodeset v(xbias.pbias)=0.58 v(xbias.nbias)=0.83 v(xbias.xdrain)=0.93 v(xbias.pcore)=0.71

* tail trim at code 4
rseg0 vdd seg_en0 1k
rseg1 vdd seg_en1 1k
rseg2 vdd seg_en2 1k
rseg3 vdd seg_en3 1k
rseg4 0 seg_en4 1k
rseg5 0 seg_en5 1k
rseg6 0 seg_en6 1k

.control
save v(src)

* 20 ns for C_c with R_g, then 8 whole input periods
tran 2p 26.6667n 19n 5p
wrdata core_h2.dat v(src)
.endc
.end
