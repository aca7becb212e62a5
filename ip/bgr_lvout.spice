* bgr_lvout: 2/3 of VREF through a buffer for a converter's reference input, with enable
.subckt bgr_lvout vdd vss vref kick lv_en vref_lv

Xinv lv_en vss vss vdd vdd lv_en_n sky130_fd_sc_hd__inv_1

* divider, 30 res_high_po segments of w=0.69 l=72
* 1.03 MOhm, so 1.2 uA from VREF whatever lv_en is. Tap 20 segments up, cascode bias 25 up.
XRD0 vref d1 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD1 d1 d2 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD2 d2 d3 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD3 d3 d4 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD4 d4 casc vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD5 casc d6 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD6 d6 d7 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD7 d7 d8 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD8 d8 d9 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD9 d9 tap vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD10 tap d11 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD11 d11 d12 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD12 d12 d13 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD13 d13 d14 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD14 d14 d15 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD15 d15 d16 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD16 d16 d17 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD17 d17 d18 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD18 d18 d19 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD19 d19 d20 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD20 d20 d21 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD21 d21 d22 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD22 d22 d23 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD23 d23 d24 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD24 d24 d25 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD25 d25 d26 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD26 d26 d27 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD27 d27 d28 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD28 d28 d29 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRD29 d29 vss vss sky130_fd_pr__res_high_po w=0.69 l=72

* tap filter, 5 pF. The pair's gate charge moves when the buffer turns on or off, and without
* this capacitor it pulled the tap by 0.2 V and VREF by 2.9 mV through the divider.
XCT tap vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias, one bgr_bias mirror unit on kick
XMB nbs kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB nbs lv_en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD nb lv_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.25 uA at tt. With lv_en low the switch leaves the unit's drain open, so it draws nothing.

* OTA, cascoded nfet pair on a pfet mirror
XT tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP pa tap tail vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XIM pb vref_lv tail vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 400 um2 a side against offset, 0.5 uA each in weak inversion, gm about 10 uS
XCA dm casc pa vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB og casc pb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed, 0.375 uA into each cascode source, from a local line
XBN pbias nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA pa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBB pb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The mirror then carries about a third of the pair's current, so its VSG is low enough for
* the cascodes at 1.71 V and 0 C, and its output conductance is a third as large. The bleed
* has its own gate line because devices on kick that switch with lv_en disturb every bias
* current of the IP through it (8.7 mV on VREF at tt when the bleed was switched on kick).

* mirror, each side a self-cascode of two pfets
XLD sd dm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLDC dm dm sd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO so dm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLOC og dm so vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation, dominant pole on og
XRZ0 og z1 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRZ1 z1 z2 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRZ2 z2 z3 vss sky130_fd_pr__res_high_po w=0.69 l=72
XCD z3 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 3.3 pF behind 103 kOhm, zero near 470 kHz. Above it the OTA is a proportional stage, so a
* sample's kick is not integrated on the capacitor, which with the capacitor alone left
* several mV at the end of each connection. A larger resistor rings after each kick.

* follower and its sink
XF vdd og vref_lv vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 mult=16 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt and wide, to keep og low enough for the mirror at 1.71 V. Weak inversion, so the
* output conductance is near ID/VT, which recovers most of a sample's kick by itself.
XS vref_lv nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 uA

* reservoir, 20 pF
XCR0 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCR1 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCR2 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCR3 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCR4 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCR5 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCR6 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCR7 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCR8 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCR9 vref_lv vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* off state, follower gate and output held low
XPG og lv_en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD vref_lv lv_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, to slow the output's fall, which pulls on the pair's gates

* wire estimate, the OTA's nodes and the output line to the converter
Cwog og vss 5f
Cwpa pa vss 5f
Cwpb pb vss 5f
Cwnb nb vss 5f
Cwlv vref_lv vss 20f
.ends bgr_lvout
