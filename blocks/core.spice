.subckt core lo_p lo_n src i_core seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 vdd vss

* PAIR
* W = 100 um and L = 0.5 um a side: 1 mA at Vov0 = 0.185 V (nfet vsb 0.3 L 0.5 table, 10.7 uA/um).
* W*L = 50 um2 gives sigma(dVt) = 0.73 mV. L = 0.6 um would give 0.67 mV but puts the source pole
* at 2.9 GHz, which cost 2.3 dB of h2. Each side is split in two halves placed ABBA.
xm1a vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=60.8 ps=72.9
xm2a vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=60.8 ps=72.9
xm2b vdd lo_n src vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=60.8 ps=72.9
xm1b vdd lo_p src vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=60.8 ps=72.9

* end dummies of the pair row, one finger each
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TAIL REFERENCE
* 83 uA sets 167 uA a unit. The diode is 12.5 um, not half of 30, because it sits at 0.75 V of Vds
* and the units at 0.25 V: DIBL at L = 0.25 um made the units 16% short at tt.
xmref i_core i_core vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.25 nf=5 ad=1.81 as=2.54 pd=16.4 ps=20.9

* FIXED TAIL UNITS
* 167 uA at 5.6 uA/um is gm/ID 15.5 (nfet L 0.25 table), so each unit stays saturated down to Vds of about 0.12 V
xtail0 src i_core vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=33.5 ps=43.4
xtail1 src i_core vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=33.5 ps=43.4
xtail2 src i_core vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=33.5 ps=43.4
xtail3 src i_core vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=33.5 ps=43.4
xtail4 src i_core vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=33.5 ps=43.4
xtail5 src i_core vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=33.5 ps=43.4
xtail6 src i_core vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=33.5 ps=43.4
xtail7 src i_core vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=33.5 ps=43.4

* SWITCHED TAIL UNITS
* The trim switches sit in the gate line, not in series with the drain. A series switch would take
* 20 to 30 mV from a tail that has only 0.15 to 0.25 V between src and vss.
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
xunit src gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=33.5 ps=43.4

.ends tail_segment
