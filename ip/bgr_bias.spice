* bgr_bias: weak-inversion beta multiplier, pfet mirror outputs and the vref hold source
.subckt bgr_bias vdd vss kick cal ibias_tail ibias_out idac ihold

* beta multiplier, K = 8, kick is the pfet gate line
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.5 uA in moderate inversion, 20 um2 against Vth mismatch in the 70 mV drop
XM2 kick ng ns vss sky130_fd_pr__nfet_01v8 w=5 l=2 mult=16 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
* eight XM1 units, body on vss
XM3 kick kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 ng kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units of 0.25 uA each side

* source resistor, four of the core's unit segments
XRs0 ns rs1 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRs1 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRs2 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRs3 rs3 vss vss sky130_fd_pr__res_high_po w=0.69 l=72

* start-up leg
XMSU kick kick ng vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Conducts while kick sits more than about 0.5 V above ng, which happens only with the
* multiplier off. Running, kick - ng is 0.26 V at most (ff_hot) and the leak stays under 1 nA.

* mirror outputs, pfet unit w=1 l=8
XMT ibias_tail kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO ibias_out kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD idac kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The unit is in strong inversion (VSG 1.2 V against a threshold of 0.97 V at tt, gm/ID 7.5).
* L = 8 keeps the output resistance high, so the hold source gives only 0.1 % less into 1.29 V
* than into VREF (bias bench, tt). The small gate area keeps kick fast at start-up.

* hold source, on while cal is high
XMH hs kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=17 m=17 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHh hs kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 17.5 units, 4.4 uA at tt: 3.14 uA for the core and 1.2 uA for bgr_lvout's divider, which
* stays on VREF during cal
XMS ihold cal_n hs vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch, a few mV drop, pA off-state leak into vref
Xinv cal vss vss vdd vdd cal_n sky130_fd_sc_hd__inv_1

* wire estimate, mirror gate line and the output lines to the op-amp
Cwk kick vss 10f
Cwg ng vss 5f
Cwn ns vss 5f
Cwt ibias_tail vss 10f
Cwo ibias_out vss 10f
Cwd idac vss 10f
.ends bgr_bias
