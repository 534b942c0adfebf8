.subckt bias bias_en i_core i_gain i_buf vdd vss

* ENABLE INVERTER
xinvp bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum length
xinvn bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic, minimum length

* BETA MULTIPLIER
* The loop turns any offset between xn1 and xn2, and any error of the xp1/xp2 ratio, into a current
* error against the drop on xrdegen, so the drop is raised to about 0.16 V and every device is long.
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ unit at gm/ID 6.6, 0.38 mV sigma(Vt) over 80 um2
xn2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ eight units of xn1 for a large drop, with xn2 at gm/ID 16 so it keeps drain headroom at ss_cold
xrdegen degen vss vss sky130_fd_pr__res_high_po w=4 l=37 $ 3 kOhm sets 51 uA with 0.16 V across it; 148 um2 holds its mismatch to 0.2%
xp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ four units of 40/4 at 0.32 uA/um, gm/ID 9.6 (pfet L=1 tt table at the same current per square); the loop multiplies this pair's ratio error by about 2.5, so 640 um2 each
xp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ same as xp1; gm/ID no lower, or xn2 runs out of drain voltage at ss_cold

* START-UP
* The pull-up is long and weak, so the sense device holds startup low with about 1 uA once the loop runs.
xstpull1 startmid bias_enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, off while disabled
xstpull2 startup bias_enb startmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pair because one device at L=20 fails the ss model parameter check
xstsense startup nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips well below nbias at ss_cold (table nfet L=0.5 ss_cold, VGS 0.76 at 2.6 uA/um)
xstinject pbias startup vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, for about 17 pF of gate on pbias (estimate)

* CONSTANT-OVERDRIVE TAIL BRANCH
* xmx runs near weak inversion, so its gate voltage falls with temperature faster than the threshold does.
* The divider scales it by 1.8, which puts the replica gate at its threshold plus a nearly constant
* overdrive. A constant-gm tail would let the pair overdrive swing from 0.12 V cold to 0.25 V hot.
* xmx's current comes from the beta multiplier and rises as the resistors fall, which alone lifts Vov0
* by 27 mV from high to low resistors at ss, 85 C. xpinj feeds a constant-gm current into xtap, and its
* drop across xrtop grows as the resistors fall, so it takes back part of that rise and leaves 17 mV.
xpx xdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ one unit, 12.5 uA
xmx xdrain xtap vss vss sky130_fd_pr__nfet_01v8 w=80 l=2.4 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 0.13 uA/um; a sixth of the old W/L (224/1.2) offsets the falling temperature slope that xpinj adds, and 192 um2 holds i_core's spread to 1.0%
xrtop xdrain xtap vss sky130_fd_pr__res_high_po w=0.7 l=476 $ 0.79 of xrbottom, set with xpinj and xmx for the flattest Vov0 over the five corners and the seven crossings; 0.7 um wide to hold the ratio to 0.15%
xrbottom xtap vss vss sky130_fd_pr__res_high_po w=0.7 l=600 $ about 2 uA, small against xmx
xpinj xtap pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.48 uA, 0.11 V across xrtop at tt; more makes Vov0 fall at ff_hot, and 1.2/4 with xmx at 40/1.2 spread i_core by 1.8%
xmr pcore xdrain vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 nf=2 ad=0.798 as=1.595 pd=6.08 ps=12.16 $ long for matching (0.7 mV), which also flattened Vov0; width puts tt, the lowest corner, 2.3 mV above the 0.165 V floor
xpc pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ 0.14 uA/um, gm/ID 15, so pcore leaves xmr 50 mV of saturation margin at ss_cold

* SUPPLY-TRACKING BRANCH
* The current is (vdd - Vsg)/R in the same resistor as R_L, so the drop across R_L does not move with
* the resistor corner, and it takes a share of the supply. Constant gm alone let the drop grow as the
* resistors fell and left the cascode in triode at 1.62 V, hot, with low resistors.
xptrack ptrack ptrack vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ four 40/4 units, 44 uA at tt, Vsg near 1.2 V
xrtrack ptrack rbottom vss sky130_fd_pr__res_high_po w=2 l=80 $ 13.2 kOhm at tt, 160 um2; twice the earlier current for the wider mirror on ptrack
xtrackon rbottom bias_en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ enable switch, under 1% of xrtrack

* GAIN-STAGE OVERDRIVE BRANCH
* A copy of the tail branch's law, built apart from it so that i_gain keeps a part that falls when hot
* and does not grow with the supply whatever the tail branch becomes.
xpxgain gain_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ one unit, 12.5 uA
xmxgain gain_drain gain_tap vss vss sky130_fd_pr__nfet_01v8 w=224 l=1.2 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7 $ weak inversion at 0.05 uA/um, as xmx
xrtopgain gain_drain gain_tap vss sky130_fd_pr__res_high_po w=0.7 l=500 $ 0.83 of xrbottomgain, as in the tail branch
xrbottomgain gain_tap vss vss sky130_fd_pr__res_high_po w=0.7 l=600 $ about 1.8 uA, small against xmxgain
xmrgain pgain gain_drain vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=4 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ half of xmr, 11.5 uA at tt, long for matching
xpcgain pgain pgain vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 0.14 uA/um, gm/ID 15, leaves xmrgain its saturation margin at ss_cold

* OUTPUTS
xmocore i_core pcore vdd vdd sky130_fd_pr__pfet_01v8 w=1260 l=2 nf=63 ad=185.6 as=185.6 pd=1298.56 ps=1298.56 $ 7.9 xpc, 166 uA into the two-unit tail reference; scaled with the pair's W/L so that Vov0 holds
* The gain stage takes three parts: constant gm, the overdrive branch's current, which falls when hot,
* and the supply-tracking part. The mix was set at the five corners and the seven crossings of the
* ranges for at least 100 mV of margin at M_cs and at the cascode, over 30 mismatch samples at the five
* corners and nominal at the crossings. Each part is about 4.5 times the earlier one, because the
* gain stage's replica is now a quarter of M_cs.
xmogain i_gain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=4 nf=14 ad=40.6 as=46.4 pd=284.06 ps=324.64 $ seven units of 40/4, 89 uA constant gm at tt
xmogaincore i_gain pgain vdd vdd sky130_fd_pr__pfet_01v8 w=760 l=2 nf=38 ad=110.2 as=116 pd=771.02 ps=811.6 $ 9.5 xpcgain, 108 uA at tt, 67 uA at ss_hot
xmogaintrack i_gain ptrack vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=4 nf=36 ad=104.4 as=110.2 pd=730.44 ps=771.02 $ 4.5 xptrack, 199 uA at tt
xmobuf i_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ four units, 51 uA constant gm

* POWER-DOWN SWITCHES
xoffpbias pbias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffpcore pcore bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffnbias nbias bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffxdrain xdrain bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffstartup startup bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffcore i_core bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xofftrack ptrack bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffpgain pgain bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffgaindrain gain_drain bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffgain i_gain bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge
xoffbuf i_buf bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries only the line's charge

.ends bias
