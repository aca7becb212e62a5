* bgr_bias cut down to its flat branches, the amplifier's output pair left out
.subckt bgr_bias vdd vss kick cal ibias_tail ibias_out idac ihold flat_ok
XMFA0 fa fg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB0 fb fg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFS fg fu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCFC fg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bgr_bias
