bias_outputs: the bias block's three outputs at the live operating point, each into the load it feeds
xdut bias_en i_core i_gain i_buf vdd 0 bias
vdd vdd 0 {vdd}
rbias_en vdd bias_en 1k

* LOADS
* i_core into the core's two-unit tail reference, i_gain into the gain stage's replica with its
* cascode and lift resistor, i_buf into the sink's reference. A 0 V source in each output carries its current.
vcore i_core core_load 0
xcore_ref core_load core_load 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
vgain i_gain gain_load 0
xrcasc gain_load bias_cs 0 sky130_fd_pr__res_high_po w=4 l=16
xmrcasc bias_cs gain_load rep_mid 0 sky130_fd_pr__nfet_01v8 w=12.5 l=0.18 nf=5 ad=2.1 as=2.1 pd=16.68 ps=16.68
xmrep rep_mid bias_cs 0 0 sky130_fd_pr__nfet_01v8 w=65 l=0.18 nf=13 ad=9.8 as=9.8 pd=73.92 ps=73.92
vbuf i_buf buf_load 0
xbuf_ref buf_load buf_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.nodeset v(xdut.pbias)=0.58 v(xdut.nbias)=0.83 v(xdut.xdrain)=0.93 v(xdut.pcore)=0.71

.control
op
let i_core_ua = i(vcore) * 1e6
let i_gain_ua = i(vgain) * 1e6
let i_buf_ua = i(vbuf) * 1e6
let idd_ua = -i(vdd) * 1e6
print i_core_ua i_gain_ua i_buf_ua idd_ua
.endc
.end
