model_core: source node of the core against its differential and common-mode input, DC
xcore lo_p lo_n src i_core seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 vdd 0 core
xgain src drn i_gain vdd 0 gain
vdd vdd 0 {vdd}

* LO, one side swept against the other about the 1.1 V common mode, through 50 Ohm
vcm cm 0 {1.1 + 0}
vside lo_p_source cm dc 0
elon lo_n_source cm lo_p_source cm -1
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* BIAS
* The bias block feeds the core and the gain stage as in the whole circuit. The buffer's output is
* parked on a diode of its sink reference's size.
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

* differential input from -0.3 to 0.3 V, then the common mode 40 mV either side
dc vside -0.15 0.15 0.0025
wrdata model_differential.dat v(src)
dc vcm 1.06 1.14 0.01
wrdata model_common.dat v(src)
.endc
.end
