.subckt core lo_p lo_n src i_core seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 vdd vss

* PAIR
* W = 120 um and L = 0.46 um a side, 2.47 mA of tail at tt at Vov0 = 0.168 V. The source node is
* capacitance-bound at 2.4 GHz, so h2 there follows the tail current over src's capacitance: at the
* same gate area a shorter, wider pair takes more current for the same Vov0 and its Cgs stays put.
* 0.46 um against 0.5 um, with the tail raised to hold Vov0, gave +0.9 dB of h2 at ss_hot for 0.46 mA
* more tail at tt. W*L = 55 um2 holds the pair at sigma(dVt) = 0.59 mV, under the 0.60 mV that 25 dB
* of rejection asks at 2.9 sigma.
* Each side is four quarters of five fingers in one active row, ordered ABBA BAAB, so both sides see
* the same diffusion lengths. All drains are vdd and all sources src, so the fingers share every
* diffusion strip.
xm1q0 vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=30 l=0.46 nf=5 ad=4.35 as=4.35 pd=31.45 ps=31.45
xm2q1 vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=30 l=0.46 nf=5 ad=4.35 as=4.35 pd=31.45 ps=31.45
xm2q2 vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=30 l=0.46 nf=5 ad=4.35 as=4.35 pd=31.45 ps=31.45
xm1q3 vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=30 l=0.46 nf=5 ad=4.35 as=4.35 pd=31.45 ps=31.45
xm2q4 vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=30 l=0.46 nf=5 ad=4.35 as=4.35 pd=31.45 ps=31.45
xm1q5 vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=30 l=0.46 nf=5 ad=4.35 as=4.35 pd=31.45 ps=31.45
xm1q6 vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=30 l=0.46 nf=5 ad=4.35 as=4.35 pd=31.45 ps=31.45
xm2q7 vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=30 l=0.46 nf=5 ad=4.35 as=4.35 pd=31.45 ps=31.45

* end dummies abutted to the row, gate off and both diffusions on vdd
xdummy1 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=6 l=0.46 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy2 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=6 l=0.46 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TAIL REFERENCE
* Two units of the tail array, placed in its middle. 166 uA sets 69 uA a unit (2.47 mA at code 4): the diode
* sits at 0.75 V of Vds and the units at 0.25 V, and DIBL at L = 0.25 um gives it 22% more current per um.
xmref i_core i_core vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* FIXED TAIL UNITS
* 32 units of 10 um (two 5 um fingers) at 6.9 uA/um, gm/ID 14 (nfet L 0.25 table), saturated down to
* Vds of about 0.12 V; drawn as one array with the reference
xtail0 src i_core vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3
xtail1 src i_core vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3
xtail2 src i_core vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3
xtail3 src i_core vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3
xtail4 src i_core vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3
xtail5 src i_core vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3
xtail6 src i_core vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3
xtail7 src i_core vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3

* SWITCHED TAIL UNITS
* Seven single units against 36 at code 4, so the tail spans 32/36 to 39/36 of nominal and Vov0 0.94 to 1.04.
* The switches sit in the gate line, not in series with the drain: a series switch would take 20 to 30 mV
* from a tail that has only 0.15 to 0.25 V between src and vss.
xseg0 src i_core seg_en0 vdd vss tail_segment
xseg1 src i_core seg_en1 vdd vss tail_segment
xseg2 src i_core seg_en2 vdd vss tail_segment
xseg3 src i_core seg_en3 vdd vss tail_segment
xseg4 src i_core seg_en4 vdd vss tail_segment
xseg5 src i_core seg_en5 vdd vss tail_segment
xseg6 src i_core seg_en6 vdd vss tail_segment

.ends core

.subckt tail_segment src bias enable vdd vss

* enable complement, minimum size for a static line
xinvp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate pass and clamp
* The transmission gate passes the 0.7 to 0.9 V bias line at either supply end. It carries no DC
* current and only charges one unit's gate, so minimum size serves.
xpassn bias enable gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassp bias enable_b gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit, as the fixed ones
xunit src gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends tail_segment
