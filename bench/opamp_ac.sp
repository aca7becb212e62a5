bgr_opamp block bench: loaded open-loop gain around bgr_core, 2 pF on VREF, mid code

Vsup vdd 0 {vdd}

* bias from ideal sources on their own supply, block bench only
Vbias vbias 0 {vdd}
Itail vbias ibias_tail 1u
Iout vbias ibias_out 1u
Idac vbias idac 0.25u

* logic pins through 1 kOhm: cal low, code 100000
Vlow low 0 0
Vhigh high 0 {vdd}
Rcal low cal 1k
Rt5 high trim5 1k
Rt4 low trim4 1k
Rt3 low trim3 1k
Rt2 low trim2 1k
Rt1 low trim1 1k
Rt0 low trim0 1k

Xamp vdd 0 va vb_amp vref ibias_tail ibias_out idac cal trim5 trim4 trim3 trim2 trim1 trim0 cmp
+ bgr_opamp
* correction sinks off, their gate and cascode lines grounded
Xcore vref va vb 0 0 0 bgr_core
Xlv vdd 0 vref vdd low vref_lv bgr_lvout
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Small signal at the inverting input, a gate behind the on cal switch, so the series source
* reads the open-loop gain into the real network exactly. The loop is not broken there,
* because VA feeds back to the other input; the loop bench measures the loop.
Vinj vb_amp vb dc 0 ac 1

* VA and VB between their 0 C and 85 C values, away from the dead loop (VREF near 10 mV)
.nodeset v(vref)=1.236 v(va)=0.65 v(vb)=0.65 v(vb_amp)=0.65 v(xamp.inm)=0.65
.nodeset v(xamp.out)=1.236 v(xamp.out1)={vdd-1.07} v(xamp.diode)={vdd-1.07} v(xamp.tail)=0.2
.control
set num_threads=1
op
let vref_v = v(vref)
let idd_ua = -i(vsup)*1e6
let va_v = v(va)
let tail_vds_v = v(xamp.tail)
let out1_v = v(xamp.out1)
let diode_v = v(xamp.diode)
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"
echo "va_v = $&va_v"
echo "tail_vds_v = $&tail_vds_v"
echo "out1_v = $&out1_v"
echo "diode_v = $&diode_v"

ac dec 40 1 1g
let gain = v(vref)/(v(va) - v(vb_amp))
let gain_mag = mag(gain)
meas ac gain_1hz find gain_mag at=1
meas ac gain_100k find gain_mag at=100e3
let gain_db = db(gain_1hz)
let gbw_mhz = gain_100k*0.1
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
