* bgr_startup: vref Schmitt detector, supply detector, core injection, bias kick and filtered reset
.subckt bgr_startup vdd vss vref kick por_n flat_ok

* vref detector, sense high while engaged
XMP1 sense vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 sense vref foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pfet stays off at vref = 1.24 V (VSG 0.65 V at most), so there is no static current once
* released. The trip point rides on vdd - |Vtp|, hence the lower engage level at ss_cold.
XMKP sense engage_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper, sets the hysteresis and holds sense while the foot is still off

* foot fed from the bias
XMPC bias_n kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNS foot bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Release needs the multiplier running. Early in the ramp vdd - |Vtp| is small and the detector
* alone would release at 0.5 V with the bias still off, so the hold source would not carry vref on.
* The half-unit copy (about 0.13 uA) feeds the foot. With the supply detector's divider and
* its quarter-unit stack the idle current is 0.26 to 0.39 uA (startup_block, ss_cold to ff_hot).

* digital levels
Xinv1 sense vss vss vdd vdd engage_n sky130_fd_sc_hd__inv_1
Xinv2 engage_n vss vss vdd vdd engage sky130_fd_sc_hd__inv_1

* injection into vref
XMI vref engage_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
* 47 uA at ss_cold, 87 uA at ff_hot, vref at 0.8 V

* bias kick, about 0.4 uA
XMK1 kick engage k1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMK2 k1 vdd k2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMK3 k2 vdd k3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMK4 k3 vdd k4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMK5 k4 vdd k5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMK6 k5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Six in series and w=0.5, because w=0.42 at l=20 gives NaN currents at ss in ngspice.
* Only the top device switches. The lower ones stay on, so the stack's inner nodes sit at vss
* once released: with every gate on engage they floated, and operating points found them at
* -0.4 V with the stack conducting, a false solution that moved the bias.

* supply detector, supply_ok high once the bias has its headroom
* We compare the VSG of XMPD, 12/17 of vdd, against that of XMPC, vdd - kick, as currents, so
* supply_ok rises near 1.5 V and falls near 1.3 V (startup_block). A divided vdd against vref
* cannot do this: with cal high vref is still 3 to 7 percent low at 1.55 V, and vref/vdd peaks
* at 0.75 to 0.79 near 1.45 V, so any ratio that trips below 1.71 V at the cold corner also
* passes a supply of about 1.3 V.
XRD0 vdd d1 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD1 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD2 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD3 d3 d4 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD4 d4 d5 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD5 d5 d6 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD6 d6 d7 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD7 d7 d8 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD8 d8 d9 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD9 d9 d10 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD10 d10 d11 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD11 d11 tap vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD12 tap d13 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD13 d13 d14 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD14 d14 low vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD15 low d16 vss sky130_fd_pr__res_high_po w=0.35 l=800
XRD16 d16 vss vss sky130_fd_pr__res_high_po w=0.35 l=800
* 17 units of 0.8 MOhm, 0.13 uA at 1.8 V, narrowest poly for the area
* tap at 5/17 of vdd, 3/15 once supply_ok shorts the lower two units
XMHY low supply_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD vsense tap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same size as XMPC, so the two compare VSG
XMNQ1 vsense bias_n q1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQ2 q1 bias_n q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQ3 q2 bias_n q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQ4 q3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four XMNB units in series, a quarter of XMPC's current, which is all that flows while ok
Xinv5 vsense vss vss vdd vdd supply_low sky130_fd_sc_hd__inv_1
Xinv6 supply_low vss vss vdd vdd supply_ok sky130_fd_sc_hd__inv_1
XCFB tap supply_low sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* About 20 fF, so the edge of supply_low moves tap the right way at once. Without it the
* inverter's Miller kick on vsense made supply_ok chatter at the trip, because the divider takes
* about 0.4 us to carry the hysteresis to tap.

* release needs vref, the supply and the flat current
Xhold engage_n supply_ok flat_ok vss vss vdd vdd hold sky130_fd_sc_hd__nand3_1

* reset filter, 1.5 us to assert, 1 to 2 us to release, lower pull-downs always on
XMFP filt hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMFN1 filt hold f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMFN2 f1 vdd f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMFN3 f2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCF1 vss filt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF2 vss filt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate capacitors, 1.7 pF while filt is above threshold

* reset output
Xinv3 filt vss vss vdd vdd filt_n sky130_fd_sc_hd__inv_1
Xinv4 filt_n vss vss vdd vdd por_n sky130_fd_sc_hd__inv_1

* wire estimate
Cws sense vss 3f
Cwf filt vss 3f
Cwv vsense vss 3f
Cwt tap vss 5f
.ends bgr_startup
