pair_lod: systematic threshold difference of the pair, sa and sb of each finger from the drawn row
.include $ROOT/build/layout/core_lod.spice

* PAIR, ONE DEVICE PER FINGER
* gates at the LO common mode, source fed from the tail current
xpair lo_p lo_n src vdd_pair 0 pair_lod
vpair vdd_pair 0 {vdd}
vlop lo_p 0 {1.1 + 0}
vlon lo_n 0 {1.1 + 0}
itail src 0 2.1m

* EXTRACTED CORE AT THE SAME GATE BIAS
* Its pair current shows what the bench current stands for: 150 uA into i_core at code 4.
xdut lo_p lo_n core_src i_core seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 vdd 0 core
vdd vdd 0 {vdd}
icore vdd i_core 150u
rseg0 vdd seg_en0 1k
rseg1 vdd seg_en1 1k
rseg2 vdd seg_en2 1k
rseg3 vdd seg_en3 1k
rseg4 0 seg_en4 1k
rseg5 0 seg_en5 1k
rseg6 0 seg_en6 1k

.control
op
* lod_span_mv is the end finger against one at the centre, to show that sa and sb act
let vth_1 = (@m.xpair.xm1f0.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f1.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f2.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f3.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f4.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f15.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f16.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f17.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f18.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f19.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f25.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f26.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f27.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f28.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f29.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f30.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f31.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f32.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f33.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm1f34.msky130_fd_pr__nfet_01v8[vth]) / 20
let vth_2 = (@m.xpair.xm2f5.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f6.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f7.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f8.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f9.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f10.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f11.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f12.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f13.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f14.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f20.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f21.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f22.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f23.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f24.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f35.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f36.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f37.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f38.msky130_fd_pr__nfet_01v8[vth] + @m.xpair.xm2f39.msky130_fd_pr__nfet_01v8[vth]) / 20
let dvt_mv = (vth_1 - vth_2) * 1000
let src_v = v(src)
let lod_span_mv = (@m.xpair.xm1f0.msky130_fd_pr__nfet_01v8[vth] - @m.xpair.xm1f19.msky130_fd_pr__nfet_01v8[vth]) * 1000
let core_tail_ma = (-i(vdd) - 150e-6) * 1000
print dvt_mv lod_span_mv src_v core_tail_ma
.endc
.end
