* instance lines for the size reader
.subckt sizes a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 a a vss vss sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBAD a a vss vss sky130_fd_pr__pfet_01v8 w=wide l=2
.ends sizes
