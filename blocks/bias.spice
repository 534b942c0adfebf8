.subckt bias bias_en i_core i_gain i_buf vdd vss

* Junction areas are those of the drawn 0.28 um strips. In the mirror rows each finger takes half of
* each strip it touches; a strip shared with a neighbour is split between them.

* ENABLE INVERTER
xinvp bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ static logic, minimum length
xinvn bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56 $ static logic, minimum length

* BETA MULTIPLIER
* The loop turns any offset between xn1 and xn2, and any error of the xp1/xp2 ratio, into a current
* error against the drop on xrdegen, so the drop is raised to about 0.16 V and every device is long.
* xn1 and xn2 share one row of 10/4 um fingers, xn1's two fingers at equal distances from its middle.
* A 10 um finger falls in another bin of the kit's nfet model than the earlier 5 um one, which lowered
* the constant-gm current by 3% at ss_hot.
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.8 as=2.8 pd=20.56 ps=20.56 $ unit at gm/ID 6.6, 0.38 mV sigma(Vt) over 80 um2
xn2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=16 ad=22.4 as=22.4 pd=164.48 ps=164.48 $ eight units of xn1 for a large drop, with xn2 at gm/ID 16 so it keeps drain headroom at ss_cold
xrdegen0 degen xrdegen_1 vss sky130_fd_pr__res_high_po w=4 l=17.85 $ 3.03 kOhm in two segments sets 51 uA with 0.16 V across it; 143 um2 holds its mismatch to 0.2%
xrdegen1 xrdegen_1 vss vss sky130_fd_pr__res_high_po w=4 l=17.85 $ second segment
xp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=4 ad=22.4 as=22.4 pd=161.12 ps=161.12 $ four units of 40/4 at 0.32 uA/um, gm/ID 9.6 (pfet L=1 tt table at the same current per square); the loop multiplies this pair's ratio error by about 2.5, so 640 um2 each
xp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=4 ad=22.4 as=22.4 pd=161.12 ps=161.12 $ same as xp1; gm/ID no lower, or xn2 runs out of drain voltage at ss_cold

* The multiplier's row ends with a dummy finger, gate on vss, from degen to vss, and parts each xn1
* finger from xn2 with one such dummy on its source side and one from nbias to degen on its drain side.
xdummyn0 degen vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.4 as=1.4 pd=10.28 ps=10.28 $ dummy finger, off
xdummyn1 degen vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.4 as=1.4 pd=10.28 ps=10.28 $ dummy finger, off
xdummyn2 degen vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.4 as=1.4 pd=10.28 ps=10.28 $ dummy finger, off
xdummyn3 degen vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.4 as=1.4 pd=10.28 ps=10.28 $ dummy finger, off
xdummyn4 nbias vss degen vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.4 as=1.4 pd=10.28 ps=10.28 $ dummy finger, off
xdummyn5 nbias vss degen vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.4 as=1.4 pd=10.28 ps=10.28 $ dummy finger, off

* START-UP
* The pull-up is long and weak, so the sense device holds startup low with about 1 uA once the loop runs.
xstpull1 startmid bias_enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.0588 as=0.1176 pd=0.7 ps=1.4 $ weak pull-up, off while disabled
xstpull2 startup bias_enb startmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1176 as=0.0588 pd=1.4 ps=0.7 $ series pair because one device at L=20 fails the ss model parameter check
xstsense startup nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.12 as=1.12 pd=8.56 ps=8.56 $ trips well below nbias at ss_cold (table nfet L=0.5 ss_cold, VGS 0.76 at 2.6 uA/um)
xstinject pbias startup vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 $ strong, for about 17 pF of gate on pbias (estimate)

* CONSTANT-OVERDRIVE TAIL BRANCH
* xmx runs near weak inversion, so its gate voltage falls with temperature faster than the threshold does.
* The divider scales it by 1.8, which puts the replica gate at its threshold plus a nearly constant
* overdrive. A constant-gm tail would let the pair overdrive swing from 0.12 V cold to 0.25 V hot.
* xmx's current comes from the beta multiplier and rises as the resistors fall, which alone lifts Vov0
* by 27 mV from high to low resistors at ss, 85 C. xpinj feeds a constant-gm current into xtap, and its
* drop across xrtop grows as the resistors fall, so it takes back part of that rise and leaves 17 mV.
xpx xdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ one unit, 12.5 uA
xmx xdrain xtap vss vss sky130_fd_pr__nfet_01v8 w=80 l=2.4 nf=5 ad=13.44 as=13.44 pd=97.68 ps=97.68 $ 0.13 uA/um; a sixth of the old W/L (224/1.2) offsets the falling temperature slope that xpinj adds, and 192 um2 holds i_core's spread to 1.0%
* xrtop was set at 0.79 of xrbottom with xpinj and xmx for the flattest Vov0 over the five corners and
* the seven crossings. Both are 0.7 um wide, to hold the ratio to 0.15%, and drawn as 19.6 um segments
* interleaved in one array, which keeps each total within 0.1% of the single pieces.
xrtop0 xdrain xrtop_1 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ 23 segments, 216.3 kOhm; 23:29 with xrbottom gives 0.7931 against 0.7937 for one piece each
xrtop1 xrtop_1 xrtop_2 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop2 xrtop_2 xrtop_3 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop3 xrtop_3 xrtop_4 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop4 xrtop_4 xrtop_5 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop5 xrtop_5 xrtop_6 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop6 xrtop_6 xrtop_7 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop7 xrtop_7 xrtop_8 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop8 xrtop_8 xrtop_9 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop9 xrtop_9 xrtop_10 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop10 xrtop_10 xrtop_11 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop11 xrtop_11 xrtop_12 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop12 xrtop_12 xrtop_13 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop13 xrtop_13 xrtop_14 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop14 xrtop_14 xrtop_15 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop15 xrtop_15 xrtop_16 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop16 xrtop_16 xrtop_17 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop17 xrtop_17 xrtop_18 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop18 xrtop_18 xrtop_19 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop19 xrtop_19 xrtop_20 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop20 xrtop_20 xrtop_21 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop21 xrtop_21 xrtop_22 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrtop22 xrtop_22 xtap vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrtop
xrbottom0 xtap xrbottom_1 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ 29 segments, 272.7 kOhm, about 2 uA, small against xmx
xrbottom1 xrbottom_1 xrbottom_2 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom2 xrbottom_2 xrbottom_3 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom3 xrbottom_3 xrbottom_4 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom4 xrbottom_4 xrbottom_5 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom5 xrbottom_5 xrbottom_6 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom6 xrbottom_6 xrbottom_7 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom7 xrbottom_7 xrbottom_8 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom8 xrbottom_8 xrbottom_9 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom9 xrbottom_9 xrbottom_10 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom10 xrbottom_10 xrbottom_11 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom11 xrbottom_11 xrbottom_12 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom12 xrbottom_12 xrbottom_13 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom13 xrbottom_13 xrbottom_14 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom14 xrbottom_14 xrbottom_15 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom15 xrbottom_15 xrbottom_16 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom16 xrbottom_16 xrbottom_17 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom17 xrbottom_17 xrbottom_18 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom18 xrbottom_18 xrbottom_19 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom19 xrbottom_19 xrbottom_20 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom20 xrbottom_20 xrbottom_21 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom21 xrbottom_21 xrbottom_22 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom22 xrbottom_22 xrbottom_23 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom23 xrbottom_23 xrbottom_24 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom24 xrbottom_24 xrbottom_25 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom25 xrbottom_25 xrbottom_26 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom26 xrbottom_26 xrbottom_27 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom27 xrbottom_27 xrbottom_28 vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xrbottom28 xrbottom_28 vss vss sky130_fd_pr__res_high_po w=0.7 l=19.6 $ segment of xrbottom
xpinj xtap pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=8 ad=0.672 as=0.672 pd=5.36 ps=5.36 $ 0.48 uA, 0.11 V across xrtop at tt; more makes Vov0 fall at ff_hot, and 1.2/4 with xmx at 40/1.2 spread i_core by 1.8%
* xmr stays two 2.75 um fingers: one 5.5 um finger falls in another model bin and raised i_core by 8%
* at ss_hot.
xmr pcore xdrain vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 nf=2 ad=0.77 as=1.54 pd=6.06 ps=12.12 $ long for matching (0.7 mV), which also flattened Vov0; width puts tt, the lowest corner, 2.3 mV above the 0.165 V floor
xpc pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=4 ad=22.4 as=22.4 pd=161.12 ps=161.12 $ 0.14 uA/um, gm/ID 15, so pcore leaves xmr 50 mV of saturation margin at ss_cold

* SUPPLY-TRACKING BRANCH
* The current is (vdd - Vsg)/R in the same resistor as R_L, so the drop across R_L does not move with
* the resistor corner, and it takes a share of the supply. Constant gm alone let the drop grow as the
* resistors fell and left the cascode in triode at 1.62 V, hot, with low resistors.
xptrack ptrack ptrack vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=4 ad=22.4 as=22.4 pd=161.12 ps=161.12 $ four 40/4 units, 44 uA at tt, Vsg near 1.2 V
xrtrack0 ptrack xrtrack_1 vss sky130_fd_pr__res_high_po w=2 l=19.055 $ 12.9 kOhm at tt in four segments, 152 um2; twice the earlier current for the wider mirror on ptrack
xrtrack1 xrtrack_1 xrtrack_2 vss sky130_fd_pr__res_high_po w=2 l=19.055 $ segment of xrtrack
xrtrack2 xrtrack_2 xrtrack_3 vss sky130_fd_pr__res_high_po w=2 l=19.055 $ segment of xrtrack
xrtrack3 xrtrack_3 rbottom vss sky130_fd_pr__res_high_po w=2 l=19.055 $ segment of xrtrack
xtrackon rbottom bias_en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.8 pd=10.56 ps=21.12 $ enable switch, under 1% of xrtrack

* GAIN-STAGE OVERDRIVE BRANCH
* A copy of the tail branch's law, built apart from it so that i_gain keeps a part that falls when hot
* and does not grow with the supply whatever the tail branch becomes.
xpxgain gain_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ one unit, 12.5 uA
xmxgain gain_drain gain_tap vss vss sky130_fd_pr__nfet_01v8 w=224 l=1.2 nf=14 ad=31.36 as=35.84 pd=227.92 ps=260.48 $ weak inversion at 0.05 uA/um, as xmx
* xrtopgain is 0.83 of xrbottomgain, as in the tail branch; 5:6 is exact in 18.9 um segments, which
* keep each total within 0.02% of the single pieces.
xrtopgain0 gain_drain xrtopgain_1 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ 25 segments, 227.1 kOhm; 25:30 with xrbottomgain gives 0.8333 against 0.8337
xrtopgain1 xrtopgain_1 xrtopgain_2 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain2 xrtopgain_2 xrtopgain_3 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain3 xrtopgain_3 xrtopgain_4 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain4 xrtopgain_4 xrtopgain_5 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain5 xrtopgain_5 xrtopgain_6 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain6 xrtopgain_6 xrtopgain_7 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain7 xrtopgain_7 xrtopgain_8 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain8 xrtopgain_8 xrtopgain_9 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain9 xrtopgain_9 xrtopgain_10 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain10 xrtopgain_10 xrtopgain_11 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain11 xrtopgain_11 xrtopgain_12 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain12 xrtopgain_12 xrtopgain_13 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain13 xrtopgain_13 xrtopgain_14 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain14 xrtopgain_14 xrtopgain_15 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain15 xrtopgain_15 xrtopgain_16 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain16 xrtopgain_16 xrtopgain_17 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain17 xrtopgain_17 xrtopgain_18 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain18 xrtopgain_18 xrtopgain_19 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain19 xrtopgain_19 xrtopgain_20 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain20 xrtopgain_20 xrtopgain_21 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain21 xrtopgain_21 xrtopgain_22 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain22 xrtopgain_22 xrtopgain_23 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain23 xrtopgain_23 xrtopgain_24 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrtopgain24 xrtopgain_24 gain_tap vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrtopgain
xrbottomgain0 gain_tap xrbottomgain_1 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ 30 segments, 272.6 kOhm, about 1.8 uA, small against xmxgain
xrbottomgain1 xrbottomgain_1 xrbottomgain_2 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain2 xrbottomgain_2 xrbottomgain_3 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain3 xrbottomgain_3 xrbottomgain_4 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain4 xrbottomgain_4 xrbottomgain_5 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain5 xrbottomgain_5 xrbottomgain_6 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain6 xrbottomgain_6 xrbottomgain_7 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain7 xrbottomgain_7 xrbottomgain_8 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain8 xrbottomgain_8 xrbottomgain_9 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain9 xrbottomgain_9 xrbottomgain_10 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain10 xrbottomgain_10 xrbottomgain_11 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain11 xrbottomgain_11 xrbottomgain_12 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain12 xrbottomgain_12 xrbottomgain_13 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain13 xrbottomgain_13 xrbottomgain_14 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain14 xrbottomgain_14 xrbottomgain_15 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain15 xrbottomgain_15 xrbottomgain_16 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain16 xrbottomgain_16 xrbottomgain_17 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain17 xrbottomgain_17 xrbottomgain_18 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain18 xrbottomgain_18 xrbottomgain_19 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain19 xrbottomgain_19 xrbottomgain_20 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain20 xrbottomgain_20 xrbottomgain_21 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain21 xrbottomgain_21 xrbottomgain_22 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain22 xrbottomgain_22 xrbottomgain_23 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain23 xrbottomgain_23 xrbottomgain_24 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain24 xrbottomgain_24 xrbottomgain_25 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain25 xrbottomgain_25 xrbottomgain_26 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain26 xrbottomgain_26 xrbottomgain_27 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain27 xrbottomgain_27 xrbottomgain_28 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain28 xrbottomgain_28 xrbottomgain_29 vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xrbottomgain29 xrbottomgain_29 vss vss sky130_fd_pr__res_high_po w=0.7 l=18.9 $ segment of xrbottomgain
xmrgain pgain gain_drain vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=4 ad=0.756 as=0.756 pd=5.96 ps=5.96 $ half of xmr, 11.5 uA at tt, long for matching
xpcgain pgain pgain vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=11.2 as=11.2 pd=80.56 ps=80.56 $ 0.14 uA/um, gm/ID 15, leaves xmrgain its saturation margin at ss_cold

* OUTPUTS
xmocore i_core pcore vdd vdd sky130_fd_pr__pfet_01v8 w=1280 l=2 nf=32 ad=179.2 as=179.2 pd=1288.96 ps=1288.96 $ 8.0 xpc into the two-unit tail reference, scaled with the pair's W/L so that Vov0 holds; 1280 um, 1.6% above the 1260 that the scaling gives, so that it is a whole number of 40 um fingers
* The gain stage takes three parts: constant gm, the overdrive branch's current, which falls when hot,
* and the supply-tracking part. The mix was set at the five corners and the seven crossings of the
* ranges for at least 100 mV of margin at M_cs and at the cascode, over 30 mismatch samples at the five
* corners and nominal at the crossings. Each part is about 4.5 times the earlier one, because the
* gain stage's replica is now a quarter of M_cs.
xmogain i_gain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=4 nf=7 ad=39.2 as=39.2 pd=281.96 ps=281.96 $ seven units of 40/4, 89 uA constant gm at tt
xmogaincore i_gain pgain vdd vdd sky130_fd_pr__pfet_01v8 w=760 l=2 nf=19 ad=106.4 as=106.4 pd=765.32 ps=765.32 $ 9.5 xpcgain, 108 uA at tt, 67 uA at ss_hot
xmogaintrack i_gain ptrack vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=4 nf=18 ad=100.8 as=100.8 pd=725.04 ps=725.04 $ 4.5 xptrack, 199 uA at tt
xmobuf i_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=4 ad=22.4 as=22.4 pd=161.12 ps=161.12 $ four units, 51 uA constant gm

* MIRROR DUMMIES
* A dummy finger, gate on vdd, ends each mirror row. Where a device has an odd number of fingers,
* a dummy also takes the other half of the drain strip of its lone finger.
xdummyp0 xdrain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pbias row, off, xpx's drain on its inner strip
xdummyp1 i_gain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pbias row, off, beside xmogain's middle finger
xdummyp2 i_gain vdd i_gain vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pbias row, beside xmogain's middle finger
xdummyp3 gain_drain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pbias row, off, xpxgain's drain on its inner strip
xdummyp4 i_gain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ ptrack row, off, xmogaintrack's drain on its inner strip
xdummyp5 i_gain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ ptrack row, off, xmogaintrack's drain on its inner strip
xdummyp6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pgain row
xdummyp7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pgain row
xdummyp8 pgain vdd i_gain vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pgain row, off, between xpcgain and xmogaincore
xdummyp9 pgain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pgain row, off, between xpcgain and xmogaincore
xdummyp10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pcore row
xdummyp11 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.6 as=5.6 pd=40.28 ps=40.28 $ pcore row

* POWER-DOWN SWITCHES
xoffpbias pbias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xoffpcore pcore bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xoffnbias nbias bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xoffxdrain xdrain bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xoffstartup startup bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xoffcore i_core bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xofftrack ptrack bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xoffpgain pgain bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xoffgaindrain gain_drain bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xoffgain i_gain bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge
xoffbuf i_buf bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ minimum size, carries only the line's charge

.ends bias
