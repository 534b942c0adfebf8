.subckt bias bias_en i_core i_gain i_buf vdd vss

* ENABLE INVERTER
xinvp bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum length
xinvn bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic, minimum length

* BETA MULTIPLIER
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit at 12.5 uA/um, gm/ID 13 (table nfet L=0.15 tt, gm/ID 12 to 14)
xn2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units of xn1
xrdegen degen vss vss sky130_fd_pr__res_high_po w=1 l=3 $ sets 50 uA, so gm of xn1 is near 1/R
xp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 0.63 uA/um, gm/ID 12 (table pfet L=1 tt), long for mirror accuracy
xp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ same as xp1

* START-UP
* The pull-up is long and weak, so the sense device holds startup low with about 1 uA once the loop runs.
xstpull1 startmid bias_enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, off while disabled
xstpull2 startup bias_enb startmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pair because one device at L=20 fails the ss model parameter check
xstsense startup nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips well below nbias at ss_cold (table nfet L=0.5 ss_cold, VGS 0.76 at 2.6 uA/um)
xstinject pbias startup vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls pbias down with tens of uA while startup is high

* CONSTANT-OVERDRIVE TAIL BRANCH
* xmx runs in weak inversion, so its gate voltage falls with temperature faster than the threshold does.
* The divider scales it by 1.6, which puts the replica gate at its threshold plus a nearly constant
* overdrive. A constant-gm tail would let the pair overdrive swing from 0.12 V cold to 0.25 V hot.
xpx xdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 12.5 uA, same density as xp1
xmx xdrain xtap vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.6 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ 0.11 uA/um, deep in weak inversion (below gm/ID 20 at 0.62 uA/um, nfet L 0.6 table); same length as xmr
xrtop xdrain xtap vss sky130_fd_pr__res_high_po w=0.35 l=180 $ 0.6 of xrbottom, trimmed so the pair overdrive is flattest over the five corners
xrbottom xtap vss vss sky130_fd_pr__res_high_po w=0.35 l=300 $ about 1.8 uA, small against xmx
xmr pcore xdrain vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.6 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 0.1 um longer than the pair, which gave the flatter Vov0 over the corners; width sets i_core at tt through the 10/6 mirror
xpc pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ same density as xp1

* OUTPUTS
xmocore i_core pcore vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ 18/6 of the replica current, 150 uA into the two-unit tail reference
xmogain i_gain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 1.5 multiplier units, constant gm
xmobuf i_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ one multiplier unit, constant gm

* POWER-DOWN SWITCHES
xoffpbias pbias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffpcore pcore bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffnbias nbias bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffxdrain xdrain bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffstartup startup bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffcore i_core bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffgain i_gain bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffbuf i_buf bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge

.ends bias
