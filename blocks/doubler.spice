.subckt doubler lo_p lo_n out pd trim0 trim1 trim2 vdd vss

xcontrol pd trim0 trim1 trim2 seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 bias_en vdd vss control
xbias bias_en i_core_out i_gain_out i_buf_out vdd vss bias
xcore lo_p lo_n src i_core seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 vdd vss core
xgain src drn i_gain vdd vss gain
xbuffer drn out i_buf vdd vss buffer

* BIAS OUTPUT METERS
* 0 V sources carry the bias outputs' currents to the benches' operating points, since device probes
* inside the drawn bias do not survive extraction. They are measurement points, not circuit, and like
* the wire loads below they must leave this netlist before LVS compares the macro with it.
vmeter_core i_core_out i_core 0
vmeter_gain i_gain_out i_gain 0
vmeter_buf i_buf_out i_buf 0

* WIRE LOADS
* Estimates for the nets between blocks, with core, gain and buffer in one row, at 0.2 fF/um on
* metal 2 and 3. Each block's own wiring, the LO lines to the pair included, comes from its extraction.
cwire_src src vss 5f    ; 25 um of met3 from the core's src port to the gain stage
cwire_drn drn vss 5f    ; 25 um of met3 from the gain stage's drn port to the buffer
cwire_out out vss 10f

* The follower's p-well to deep n-well junction less the extraction's share of it
xwell out vdd vss buffer_well
cwire_core i_core vss 20f
cwire_gain i_gain vss 20f
cwire_buf i_buf vss 20f
cwire_bias_en bias_en vss 10f
cwire_seg0 seg_en0 vss 10f
cwire_seg1 seg_en1 vss 10f
cwire_seg2 seg_en2 vss 10f
cwire_seg3 seg_en3 vss 10f
cwire_seg4 seg_en4 vss 10f
cwire_seg5 seg_en5 vss 10f
cwire_seg6 seg_en6 vss 10f

.ends doubler
