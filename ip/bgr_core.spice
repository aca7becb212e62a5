* bgr_core: Kuijk bandgap core, pnp 1:8 common centroid, res_high_po unit segments
.subckt bgr_core vref va vb vss

* Unit segment res_high_po w=1.41 l=144 (33.7 kOhm at tt), so R1 = VT ln8 / 1.6 uA at 27 C.
* Four times the area of a w=0.69 l=72 segment at about the same value, which halves the
* ratio mismatch of R2/R1 (the kit's Pelgrom coefficient gives 0.25 % for R1 alone).
* R2/R1 = 10 of whole units leaves the ln8 term a little strong at 2 uA a branch, so we run
* the branches at 1.6 uA, where VBE falls faster and the bow is 1.2 mV from 0 to 85 C at tt.

* R1, one unit
XR1 vb ve vss sky130_fd_pr__res_high_po w=1.41 l=144

* R2a, ten units in series
XR2a0 vref a1 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2a1 a1 a2 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2a2 a2 a3 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2a3 a3 a4 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2a4 a4 a5 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2a5 a5 a6 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2a6 a6 a7 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2a7 a7 a8 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2a8 a8 a9 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2a9 a9 va vss sky130_fd_pr__res_high_po w=1.41 l=144

* R2b, ten units in series
XR2b0 vref b1 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2b1 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2b2 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2b3 b3 b4 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2b4 b4 b5 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2b5 b5 b6 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2b6 b6 b7 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2b7 b7 b8 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2b8 b8 b9 vss sky130_fd_pr__res_high_po w=1.41 l=144
XR2b9 b9 vb vss sky130_fd_pr__res_high_po w=1.41 l=144

* Q1, centre of the 3x3 array
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, the eight around it, one instance each for mismatch
XQ2a vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring, 16 shorted units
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

* wire estimate, array to op-amp inputs
Cwa va vss 5f
Cwb vb vss 5f
Cwr vref vss 10f
.ends bgr_core
