* bgr_opamp: two-stage Miller error amplifier with trim DAC, calibration switches and comparator
.subckt bgr_opamp vdd vss va vb vref ibias_tail ibias_out idac cal trim5 trim4 trim3 trim2 trim1 trim0 cmp

* Sizes come from the tables in model/gmid_*.csv (tt, 27 C) and the two-stage equations of
* "Design Of Two Stage CMOS Operational Amplifier in 180nm Technology", Section II:
* GBW = gm1/Cc, gm2/CL >= 2.2 GBW, Cc >= 0.22 CL, Rz >= 1/gm2.

* cal complement, inverter at the strength of inv_1
XICN cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XICP cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias references
XNT ibias_tail ibias_tail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA, ID/W 0.25 uA/um, gm/ID 19.7 at L = 2
XNO ibias_out ibias_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA, ID/W 0.5 uA/um, gm/ID 14 at L = 4

* input pair, va non-inverting
XM1 diode inm tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XM2 out1 va tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
* 2 uA a side, ID/W 0.1 uA/um, gm/ID 22.6 so gm1 = 45 uS, gm/gds 116
* four fingers of 5 um a side, drawn A A B B B B A A
XMT tail ibias_tail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
* 4 uA, gm/ID 19.7 keeps VDS(sat) near 0.1 V for VA = 0.56 V at ff_hot (calib bench)

* mirror loads
XM3 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XM4 out1 diode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
* 2.3 uA with the DAC, ID/W 0.115 uA/um, gm/ID 15.6, gm/gds 800

* second stage
XM6 out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 mult=8 m=8
* 18 uA, ID/W 0.265 uA/um, gm/ID 15 so gm2 = 270 uS, VSG equal to the loads'
XM7 out ibias_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=14 m=14
* output sink, 14 uA

* replica of the network draw while the output is isolated
XM8 replica ibias_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
* 4 uA against 4.3 uA of core and lvout divider in closed loop
XS8 out cal replica vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output switch
XS5 out cal vref vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
* 640 Ohm at ss_cold. L = 0.15 would leak 50 nA into vref at ff_hot while out is high in cal,
* and an nfet beside it would leak while out is low.

* compensation, bottom plate on vref
XCC cctop vref sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
* 1.5 pF, GBW = 45 uS / 1.5 pF = 4.8 MHz, 0.75 of the 2 pF load
XRZ ccsw cctop vss sky130_fd_pr__res_high_po w=0.69 l=14
* 7.1 kOhm, about 8.5 kOhm with the switch, above 1/gm2 = 3.7 kOhm

* Cc to out1 in closed loop, to the mirror diode during cal, so it stays charged
XS1N out1 cal_n ccsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1P out1 cal ccsw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N diode cal ccsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2P diode cal_n ccsw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverting input, vb in closed loop and va during cal
XS3 vb cal_n inm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 va cal inm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim DAC
Xdac vdd vss idac out1 diode cal trim5 trim4 trim3 trim2 trim1 trim0 bgr_trimdac

* comparator, powered while cal is high
XC1 dout out ctail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 dref vref ctail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 uA, ID/W 0.5 uA/um, gm/ID 14: a high VGS keeps ctail low for the pfet stage
XC3 dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4 dout dref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5 ctail ibias_out csource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC6 csource cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC7 dout cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the gain stage off while cal is low

* gain stage to full swing
XC8 decide dout vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XC9 decide ibias_out dsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC10 dsource cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC11 decide cal_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, two inverters at the strength of inv_1
XBIN decide_n decide vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XBIP decide_n decide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBON cmp decide_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XBOP cmp decide_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bgr_opamp
