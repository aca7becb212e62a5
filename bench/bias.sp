bgr_bias: output currents, hold source on the core, start-up from zero

* supply ramp, 10 us, through the bench supply's resistance
Vsup vsrc 0 pwl(0 0 10u {vdd})
Rsup vsrc vdd 10

* cal high through the ramp, low from 60 us
Vcal calsrc 0 pwl(0 0 10u {vdd} 60u {vdd} 60.02u 0)
Rcal calsrc cal 1k
Xdut vdd 0 kick cal tail out dac hold flat_ok corr_gate corr_casc bgr_bias

* op-amp bias diodes as drawn there, each behind a current probe
Vtail tail tail_d 0
Vout out out_d 0
Vdac dac dac_d 0
Xtail tail_d tail_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout out_d out_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdac dac_d dac_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core and the lvout divider on the hold source, 2 pF MIM on vref
Vhold hold vref 0
Xcore vref va vb 0 corr_gate corr_casc bgr_core
Xlv vdd 0 vref kick 0 vref_lv bgr_lvout
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* steady-supply copy for the operating point, hold source into the core
Vsup2 vdd2 0 {vdd}
Rcal2 vdd2 cal2 1k
Xdut2 vdd2 0 kick2 cal2 tail2 out2 dac2 hold2 flat_ok2 corr_gate2 corr_casc2 bgr_bias
Vtail2 tail2 tail2_d 0
Xtail2 tail2_d tail2_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout2 out2 out2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdac2 dac2 dac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcore2 hold2 va2 vb2 0 corr_gate2 corr_casc2 bgr_core
Xlv2 vdd2 0 hold2 kick2 0 vref_lv2 bgr_lvout
.nodeset v(xdut2.ng)=0 v(kick2)={vdd} v(xdut2.ns)=0 v(hold2)=0

* steady-supply copy with the hold source into 1.29 V, its worst headroom
Vsup3 vdd3 0 {vdd}
Rcal3 vdd3 cal3 1k
Xdut3 vdd3 0 kick3 cal3 0 0 0 hold3 flat_ok3 corr_gate3 corr_casc3 bgr_bias
Vhold3 hold3 0 1.29

.control
set num_threads=1

* operating point from the dead state
op
let op_ibias_tail_ua = i(vtail2)*1e6
let op_vref_v = v(hold2)
let ihold_129_ua = i(vhold3)*1e6
echo "op_ibias_tail_ua = $&op_ibias_tail_ua"
echo "op_vref_v = $&op_vref_v"
echo "ihold_129_ua = $&ihold_129_ua"

save v(vdd) v(hold) v(xdut.hs) i(vsup) i(vtail) i(vout) i(vdac) i(vhold)
tran 20n 100u 0 100n
linearize

* 50 us: cal high, hold source on the core
let k = 50u/20n
let ibias_tail_ua = i(vtail)[k]*1e6
let ibias_out_ua = i(vout)[k]*1e6
let idac_ua = i(vdac)[k]*1e6
let ihold_ua = i(vhold)[k]*1e6
let idd_ua = -i(vsup)[k]*1e6
let bias_own_ua = idd_ua - ibias_tail_ua - ibias_out_ua - idac_ua - ihold_ua
let vref_v = v(hold)[k]
let hold_switch_drop_mv = (v(xdut.hs)[k] - v(hold)[k])*1e3
let hold_vsd_v = v(vdd)[k] - v(xdut.hs)[k]
echo "ibias_tail_ua = $&ibias_tail_ua"
echo "ibias_out_ua = $&ibias_out_ua"
echo "idac_ua = $&idac_ua"
echo "ihold_ua = $&ihold_ua"
echo "idd_ua = $&idd_ua"
echo "bias_own_ua = $&bias_own_ua"
echo "vref_v = $&vref_v"
echo "hold_switch_drop_mv = $&hold_switch_drop_mv"
echo "hold_vsd_v = $&hold_vsd_v"

* start: tail current within 10 percent of its 50 us value, time after the ramp
let n = length(time)
let up = i(vtail)[1,n-1] gt 0.9*i(vtail)[k]
let start_us = vecmin(up*time[1,n-1] + (1-up))*1e6 - 10
echo "start_us = $&start_us"

* 100 us: cal low, hold source off
let k = 100u/20n
let ibias_tail_cal0_ua = i(vtail)[k]*1e6
let ibias_out_cal0_ua = i(vout)[k]*1e6
let idac_cal0_ua = i(vdac)[k]*1e6
let ihold_cal0_ua = i(vhold)[k]*1e6
let idd_cal0_ua = -i(vsup)[k]*1e6
echo "ibias_tail_cal0_ua = $&ibias_tail_cal0_ua"
echo "ibias_out_cal0_ua = $&ibias_out_cal0_ua"
echo "idac_cal0_ua = $&idac_cal0_ua"
echo "ihold_cal0_ua = $&ihold_cal0_ua"
echo "idd_cal0_ua = $&idd_cal0_ua"
.endc
.end
