bgr_opamp alone: open-loop gain and GBW into the core's R2 pair and 2 pF, resistor bias, mid code

Vsup vdd 0 {vdd}

* bias from kit resistors on the supply, about 1 uA, 1 uA and 0.25 uA, each through an ammeter
XRT vdd rt 0 sky130_fd_pr__res_high_po w=0.69 l=2550
XRO vdd ro 0 sky130_fd_pr__res_high_po w=0.69 l=2410
XRD vdd rd 0 sky130_fd_pr__res_high_po w=0.69 l=11370
Vmt rt ibias_tail 0
Vmo ro ibias_out 0
Vmd rd idac 0

* logic pins through 1 kOhm: cal low, code 100000
Vlow low 0 0
Rcal low cal 1k
Rt5 vdd trim5 1k
Rt4 low trim4 1k
Rt3 low trim3 1k
Rt2 low trim2 1k
Rt1 low trim1 1k
Rt0 low trim0 1k

* non-inverting input at the core's VA, through 1 kOhm
Vva vaset 0 0.69
Rva vaset va 1k

Xamp vdd 0 va vb vref ibias_tail ibias_out idac cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bgr_opamp

* load: two strings of 8 core units in parallel (138 kOhm, VB = 5/9 of VREF) and 2 pF of MIM
XA1 vref fb 0 sky130_fd_pr__res_high_po w=0.69 l=256
XA2 fb 0 0 sky130_fd_pr__res_high_po w=0.69 l=320
XB1 vref b1 0 sky130_fd_pr__res_high_po w=0.69 l=256
XB2 b1 0 0 sky130_fd_pr__res_high_po w=0.69 l=320
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* loop broken at the inverting input, a gate, so the series source reads the open-loop gain
Vinj vb fb dc 0 ac 1

.nodeset v(vref)=1.24 v(fb)=0.69 v(vb)=0.69 v(va)=0.69
.control
set num_threads=1
op
let vref_v = v(vref)
let tail_bias_ua = i(vmt)*1e6
let out_bias_ua = i(vmo)*1e6
let dac_bias_ua = i(vmd)*1e6
echo "vref_v = $&vref_v"
echo "tail_bias_ua = $&tail_bias_ua"
echo "out_bias_ua = $&out_bias_ua"
echo "dac_bias_ua = $&dac_bias_ua"

ac dec 40 1 1g
let gain_mag = mag(v(vref)/v(vb))
meas ac gain_1hz find gain_mag at=1
meas ac gain_100k find gain_mag at=100e3
meas ac unity when gain_mag=1
let gain_db = db(gain_1hz)
let gbw_mhz = gain_100k*0.1
let unity_mhz = unity/1e6
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "unity_mhz = $&unity_mhz"
.endc
.end
