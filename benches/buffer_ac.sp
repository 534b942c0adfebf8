buffer_ac: buffer alone at 2.4 GHz into 100 fF, drn driven through R_L
.include $ROOT/blocks/gain.spice
.include $ROOT/blocks/bias.spice

xdut drn out i_buf vdd 0 buffer
xwell out vdd 0 buffer_well
vdd vdd 0 {vdd}
cload out 0 100f

* DRIVE
* The gain stage's drain seen from drn is R_L with its own capacitance, the kit's device as drawn
* there, behind an ideal source; the cascode's output resistance is far higher and left out. C_b
* blocks the DC, so the source's level only sets R_L's bias.
vdrive drive 0 dc 0.8 ac 1
xrl drive drn 0 sky130_fd_pr__res_high_po w=5.73 l=10

* BIAS
* The bias block's schematic feeds the buffer, so i_buf follows each corner as in the whole circuit.
* i_gain feeds a gain stage of its own, the tail output a diode of the tail reference's size.
xbias bias_en i_core i_gain i_buf vdd 0 bias
rbias_en vdd bias_en 1k
xcore_load i_core i_core 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xgain_load gain_src gain_drn i_gain vdd 0 gain
vgain_src gain_src 0 0.25
.nodeset v(xbias.pbias)=0.58 v(xbias.nbias)=0.83 v(xbias.xdrain)=0.93 v(xbias.pcore)=0.71

.control
save v(drive) v(drn) v(out) v(xdut.gb) vdd#branch
op
let out_v = v(out)
let gb_v = v(xdut.gb)
print out_v gb_v
ac lin 25 1e8 2.5e9
let gain = vm(out) / vm(drive)
let follower = vm(out) / vm(drn)
meas ac gain_100m find gain at=1e8
meas ac gain_2g4 find gain at=2.4e9
meas ac follower_2g4 find follower at=2.4e9
.endc
.end
