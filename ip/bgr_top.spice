* bgr_top: rasa-bandgap, the six analog blocks wired, logic pins through kit buffers
.subckt bgr_top vdd vss vref cal trim5 trim4 trim3 trim2 trim1 trim0 cmp por_n lv_en vref_lv

* logic output drivers
Xbcal cal vss vss vdd vdd cal_a sky130_fd_sc_hd__buf_1
Xbt5 trim5 vss vss vdd vdd trim5_a sky130_fd_sc_hd__buf_1
Xbt4 trim4 vss vss vdd vdd trim4_a sky130_fd_sc_hd__buf_1
Xbt3 trim3 vss vss vdd vdd trim3_a sky130_fd_sc_hd__buf_1
Xbt2 trim2 vss vss vdd vdd trim2_a sky130_fd_sc_hd__buf_1
Xbt1 trim1 vss vss vdd vdd trim1_a sky130_fd_sc_hd__buf_1
Xbt0 trim0 vss vss vdd vdd trim0_a sky130_fd_sc_hd__buf_1

* analog blocks
Xcore vref va vb vss corr_gate corr_casc bgr_core
Xamp vdd vss va vb vref ibias_tail ibias_out idac cal_a trim5_a trim4_a trim3_a trim2_a
+ trim1_a trim0_a cmp bgr_opamp
Xbias vdd vss kick cal_a ibias_tail ibias_out idac vref flat_ok corr_gate corr_casc bgr_bias
Xstart vdd vss vref kick por_n flat_ok bgr_startup
Xlv vdd vss vref kick lv_en vref_lv bgr_lvout
.ends bgr_top
