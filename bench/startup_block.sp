bgr_startup: power-up with the bias and core, thresholds, reset filter, supply detector, idle current

* power-up: start-up, bias and core, no op-amp, cal high
Vsup vsrc 0 pwl(0 0 10u {vdd})
Rsup vsrc vdd 10
Rcal vdd cal 1k
Vstart vdd vdd_start 0
Xstart vdd_start 0 vref kick por_n flat_ok bgr_startup
Xbias vdd 0 kick cal tail out dac vref flat_ok corr_gate corr_casc bgr_bias
Xcore vref va vb 0 corr_gate corr_casc bgr_core
Xlv vdd 0 vref kick 0 vref_lv bgr_lvout
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xtail tail tail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout out out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdac dac dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlogic por_n 0 0 vdd vdd rst_buf sky130_fd_sc_hd__buf_1

* In the parts below the start-up has a supply of its own, and a bias generator with cal low
* on another supply drives kick, because release waits for the bias current.

* thresholds: triangle 0 to 1.3 V and back
* The source is 100 Ohm. With 10 kOhm the injection lifts the node by more than the
* hysteresis, so it oscillates between the thresholds and the run crawls.
Vsupt vddt 0 {vdd}
Vtri trisrc 0 pwl(0 0 100u 1.3 200u 0)
Rtri trisrc vref_t 100
Xstart_t vddt 0 vref_t kick_t por_t flat_ok_t bgr_startup
Vsupbt vddbt 0 {vdd}
Xbias_t vddbt 0 kick_t 0 0 0 0 0 flat_ok_t corr_gate_t corr_casc_t bgr_bias
Xlogic_t por_t 0 0 vddt vddt rst_t sky130_fd_sc_hd__buf_1

* dips of vref with 20 ns edges: 0.3 us to 0.7 V at 60 us, 0.3 us to 0.3 V at 120 us,
* 1 us to 0.3 V at 160 us, and a 10 us brown-out to 0.3 V at 175 us that must reset
Vsupd vddd 0 {vdd}
Vdip dipsrc 0 pwl(0 1.235 60u 1.235 60.02u 0.7 60.32u 0.7 60.34u 1.235
+ 120u 1.235 120.02u 0.3 120.32u 0.3 120.34u 1.235
+ 160u 1.235 160.02u 0.3 161.02u 0.3 161.04u 1.235
+ 175u 1.235 175.02u 0.3 185.02u 0.3 185.04u 1.235)
Rdip dipsrc vref_d 1k
Xstart_d vddd 0 vref_d kick_d por_d flat_ok_d bgr_startup
Vsupbd vddbd 0 {vdd}
Xbias_d vddbd 0 kick_d 0 0 0 0 0 flat_ok_d corr_gate_d corr_casc_d bgr_bias
Xlogic_d por_d 0 0 vddd vddd rst_d sky130_fd_sc_hd__buf_1

* supply detector: vdd triangle from 1.0 to 1.95 V and back, vref at 1.235 V from 15 us. The
* bias shares the triangle, because kick follows vdd, and gets its kick while vref is low.
Vsups supsrc 0 pwl(0 0 10u 1.0 100u 1.95 190u 1.0 200u 1.0)
Rsups supsrc vdds 10
Vrefs refsrc 0 pwl(0 0 15u 0 15.02u 1.235)
Rrefs refsrc vref_s 1k
Xstart_s vdds 0 vref_s kick_s por_s flat_ok_s bgr_startup
Xbias_s vdds 0 kick_s 0 0 0 0 0 flat_ok_s corr_gate_s corr_casc_s bgr_bias
Xlogic_s por_s 0 0 vdds vdds rst_s sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(vref) v(por_n) i(vstart) v(trisrc) v(vref_t) v(xstart_t.sense) v(vddt)
+ v(por_d) v(xstart_d.sense) v(vddd) i(vsupd) v(vdds) v(xstart_s.supply_ok) v(por_s)
tran 10n 200u 0 50n
linearize

* power-up: final vref, por_n edges across half the final supply, release time
let n = length(time)
let t = time[1,n-1]
let vref_v = v(vref)[n-1]
let high = v(por_n) gt v(vdd)[n-1]/2
let rise = (high[1,n-1] - high[0,n-2]) gt 0
let por_edges = mean(rise)*(n-1)
let release_us = vecmax(rise*t)*1e6 - 10
let above = (v(vref)[1,n-1] gt 0.9)
let vref_cross_us = vecmin(above*t + (1-above))*1e6 - 10
echo "vref_v = $&vref_v"
echo "vref_cross_us = $&vref_cross_us"
echo "release_us = $&release_us"
echo "por_edges = $&por_edges"

* idle current of the start-up on the real bias
let startup_idd_loaded_ua = i(vstart)[n-1]*1e6
echo "startup_idd_loaded_ua = $&startup_idd_loaded_ua"

* thresholds: vref at the first fall of the Schmitt output, and at its first rise after the peak
let sense = v(xstart_t.sense) gt v(vddt)/2
let fall = (sense[0,n-2] - sense[1,n-1]) gt 0
let back = ((sense[1,n-1] - sense[0,n-2]) gt 0) * (t gt 100u)
let t_up = vecmin(fall*t + (1-fall))
let t_down = vecmin(back*t + (1-back))
let thr_up_v = vecmax((t eq t_up)*v(vref_t)[1,n-1])
let thr_down_v = vecmax((t eq t_down)*v(vref_t)[1,n-1])
echo "thr_up_v = $&thr_up_v"
echo "thr_down_v = $&thr_down_v"

* injection at 60 us, vref near 0.8 V and rising
let k = 60u/10n
let inject_ua = (v(vref_t)[k] - v(trisrc)[k])/100*1e6
echo "inject_ua = $&inject_ua"

* dips: lowest por_n and time engaged, reset after the brown-out, idle current before the dips
let k0 = 59u/10n
let k1 = 64u/10n
let k2 = 119u/10n
let k3 = 124u/10n
let k6 = 159u/10n
let k7 = 164u/10n
let dip_por_min_v = vecmin(v(por_d)[k0,k1])
let deep_dip_por_min_v = vecmin(v(por_d)[k2,k3])
let long_dip_por_min_v = vecmin(v(por_d)[k6,k7])
let engaged = v(xstart_d.sense) gt v(vddd)/2
let dip_engaged_us = mean(engaged[k0,k1])*5
let deep_dip_engaged_us = mean(engaged[k2,k3])*5
let long_dip_engaged_us = mean(engaged[k6,k7])*5
let k8 = 174u/10n
let k9 = 199u/10n
let brownout_por_min_v = vecmin(v(por_d)[k8,k9])
let brownout_por_end_v = v(por_d)[k9]
let low = (v(por_d)[1,n-1] lt v(vddd)[0]/2) * (t gt 175u)
let reset_delay_us = vecmin(low*t + (1-low))*1e6 - 175
let k4 = 50u/10n
let k5 = 58u/10n
let startup_idd_ua = -mean(i(vsupd)[k4,k5])*1e6
echo "dip_por_min_v = $&dip_por_min_v"
echo "dip_engaged_us = $&dip_engaged_us"
echo "deep_dip_por_min_v = $&deep_dip_por_min_v"
echo "deep_dip_engaged_us = $&deep_dip_engaged_us"
echo "long_dip_por_min_v = $&long_dip_por_min_v"
echo "long_dip_engaged_us = $&long_dip_engaged_us"
echo "brownout_por_min_v = $&brownout_por_min_v"
echo "brownout_por_end_v = $&brownout_por_end_v"
echo "reset_delay_us = $&reset_delay_us"
echo "startup_idd_ua = $&startup_idd_ua"

* supply detector: vdd where supply_ok and por_n cross half of vdd, up and down
* A trip point is printed only if its edge happened, so a detector that never trips has no figure.
let ok = v(xstart_s.supply_ok) gt v(vdds)/2
let ok_up = ((ok[1,n-1] - ok[0,n-2]) gt 0) * (t gt 20u) * (t lt 100u)
let ok_down = ((ok[0,n-2] - ok[1,n-1]) gt 0) * (t gt 100u)
let supply_up_edges = mean(ok_up)*(n-1)
let supply_down_edges = mean(ok_down)*(n-1)
let supply_up_v = vecmax(ok_up*v(vdds)[1,n-1])
let supply_down_v = vecmax(ok_down*v(vdds)[1,n-1])
let por_s_high = v(por_s) gt v(vdds)/2
let por_s_up = ((por_s_high[1,n-1] - por_s_high[0,n-2]) gt 0) * (t gt 20u) * (t lt 100u)
let por_s_down = ((por_s_high[0,n-2] - por_s_high[1,n-1]) gt 0) * (t gt 100u)
let supply_por_up_v = vecmax(por_s_up*v(vdds)[1,n-1])
let supply_por_down_v = vecmax(por_s_down*v(vdds)[1,n-1])
echo "supply_up_edges = $&supply_up_edges"
echo "supply_down_edges = $&supply_down_edges"
if supply_up_edges > 0
  echo "supply_up_v = $&supply_up_v"
end
if supply_down_edges > 0
  echo "supply_down_v = $&supply_down_v"
end
if vecmax(por_s_up) > 0
  echo "supply_por_up_v = $&supply_por_up_v"
end
if vecmax(por_s_down) > 0
  echo "supply_por_down_v = $&supply_por_down_v"
end
.endc
.end
