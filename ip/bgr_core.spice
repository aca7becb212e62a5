* bgr_core: Kuijk bandgap core, pnp 2:16 common centroid, res_high_po unit segments
.subckt bgr_core vref va vb vss corr_gate corr_casc

* Unit segment res_high_po w=2.85 l=291 (33.3 kOhm at tt).
* Sixteen times the area of a w=0.69 l=72 segment at about the same value, so the R2/R1 term
* of the calibrated spread is a quarter of that segment's.

* R1, one unit and a segment, VT ln8 / 1.5 uA at 27 C
* The correction current adds a PTAT part through R2, so R2/R1 falls to about 9.7. The segment
* is set for the least worst-corner box TC (calib bench at tt, ss_cold and ff_hot).
XR1 vb r1f vss sky130_fd_pr__res_high_po w=2.85 l=291
XR1f r1f ve vss sky130_fd_pr__res_high_po w=2.85 l=20.6

* R2a, ten units and a short segment in series
XR2a0 vref a1 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2a1 a1 a2 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2a2 a2 a3 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2a3 a3 a4 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2a4 a4 a5 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2a5 a5 a6 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2a6 a6 a7 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2a7 a7 a8 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2a8 a8 a9 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2a9 a9 a10 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2af a10 va vss sky130_fd_pr__res_high_po w=2.85 l=111
* R2 sets the correction's gain R2/Rc with bgr_bias's Rc of the same unit. The segment
* stays from the uncorrected core, where it balanced Q1's VT ln2 lower VBE1.

* R2b, ten units and a short segment in series
XR2b0 vref b1 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2b1 b1 b2 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2b2 b2 b3 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2b3 b3 b4 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2b4 b4 b5 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2b5 b5 b6 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2b6 b6 b7 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2b7 b7 b8 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2b8 b8 b9 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2b9 b9 b10 vss sky130_fd_pr__res_high_po w=2.85 l=291
XR2bf b10 vb vss sky130_fd_pr__res_high_po w=2.85 l=111

* Q1, two units in the middle row of the 6x3 array
XQ1a vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
* Two units rather than one halve the variance of Q1's IS, the largest pnp term of the
* spread at 85 C, where the kit's shared IS and XTI draw has grown. The ratio stays 1:8.

* Q2, the sixteen around them, one instance each for mismatch
XQ2_00 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_01 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_02 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_03 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_04 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_05 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_06 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_07 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_08 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_09 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring of the 8x5 outline, 22 shorted units
XQD00 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD01 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD02 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD03 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD04 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD05 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD06 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD07 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD08 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD09 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD17 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD18 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD19 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD20 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD21 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* curvature sinks, one unit of bgr_bias's reference sink each, w=3 l=20 (60 um2) at 18 to 50 nA
* The correction is partial: at four units a sink its mismatch (2.6 mV sigma at VREF over ten
* draws, corr bench) took more than the 0.8 mV the calibrated spread leaves for it.
XMSA0 sa corr_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSB0 sb corr_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascodes on the flat pnp's VBE, as in bgr_bias, so both ends of the mirror see one drain voltage
* and VA's drift over temperature does not reach the current
XMCA va corr_casc sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB vb corr_casc sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate, array to op-amp inputs
Cwa va vss 10f
Cwb vb vss 10f
Cwr vref vss 20f

* wire estimate, correction lines from bgr_bias
Cwcg corr_gate vss 15f
Cwcc corr_casc vss 15f
.ends bgr_core
