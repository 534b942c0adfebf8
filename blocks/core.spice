.subckt core lo_p lo_n src i_core seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 vdd vss

* PAIR
* W = 100 um and L = 0.5 um a side: 1 mA at Vov0 = 0.185 V (nfet vsb 0.3 L 0.5 table, 10.7 uA/um).
* W*L = 50 um2 gives sigma(dVt) = 0.73 mV. L = 0.6 um would give 0.67 mV but puts the source pole
* at 2.9 GHz, which cost 2.3 dB of h2. Each side is four quarters of five fingers in one active row,
* ordered ABBA BAAB, so both sides see the same diffusion lengths. All drains are vdd and all sources src,
* so the fingers share every diffusion strip.
xm1q0 vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=3.625 pd=26.45 ps=26.45
xm2q1 vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=3.625 pd=26.45 ps=26.45
xm2q2 vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=3.625 pd=26.45 ps=26.45
xm1q3 vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=3.625 pd=26.45 ps=26.45
xm2q4 vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=3.625 pd=26.45 ps=26.45
xm1q5 vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=3.625 pd=26.45 ps=26.45
xm1q6 vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=3.625 pd=26.45 ps=26.45
xm2q7 vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=3.625 pd=26.45 ps=26.45

* end dummies abutted to the row, gate off and both diffusions on vdd
xdummy1 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdummy2 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TAIL REFERENCE
* Two units of the tail array, placed in its middle. 138 uA sets 57 uA a unit (2.04 mA at code 4): the diode
* sits at 0.75 V of Vds and the units at 0.25 V, and DIBL at L = 0.25 um gives it 22% more current per um.
xmref i_core i_core vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* FIXED TAIL UNITS
* 32 units of 10 um (two 5 um fingers) at 5.6 uA/um, gm/ID 15.5 (nfet L 0.25 table), saturated down to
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
