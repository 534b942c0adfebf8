core_h2: second harmonic at src of the core alone, loaded by the gain stage
.include $ROOT/blocks/gain.spice

xdut lo_p lo_n src i_core seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 vdd 0 core
xgain src drn i_gain vdd 0 gain
vdd vdd 0 {vdd}

* LO, two antiphase 50 Ohm sources at 1.1 V common mode
vcm cm 0 {1.1 + 0}
vlop lo_p_source cm sin(0 0.1 1.2g 0 0 0)
vlon lo_n_source cm sin(0 0.1 1.2g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* bias outputs at their tt values
icore vdd i_core 150u
igain vdd i_gain 75u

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

* 50 ns for C_c with R_g and the bias lines, then 8 whole input periods
tran 2p 56.6667n 49n 5p
wrdata core_h2.dat v(src)
.endc
.end
