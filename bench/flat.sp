bgr_bias flat current: drift over temperature, and por_n watching it, live and held dead

* power-up with the start-up, bias and core, cal high, the flat loop live
Vsup vsrc 0 pwl(0 0 10u {vdd})
Rsup vsrc vdd 10
Rcal vdd cal 1k
Xstart vdd 0 vref kick por_n flat_ok bgr_startup
Xbias vdd 0 kick cal tail out dac vref flat_ok corr_gate corr_casc bgr_bias
Xcore vref va vb 0 corr_gate corr_casc bgr_core
Xlv vdd 0 vref kick 0 vref_lv bgr_lvout
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xtail tail tail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout out out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdac dac dac_d 0
Xdac dac_d dac_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the same with the flat loop's gate line pinned to the supply through 1 kOhm
Vsupx vsrcx 0 pwl(0 0 10u {vdd})
Rsupx vsrcx vddx 10
Rcalx vddx calx 1k
Xstartx vddx 0 vrefx kickx por_x flat_okx bgr_startup
Xbiasx vddx 0 kickx calx tailx outx dacx vrefx flat_okx corr_gatex corr_cascx bgr_bias
Xcorex vrefx vax vbx 0 corr_gatex corr_cascx bgr_core
Xlvx vddx 0 vrefx kickx 0 vref_lvx bgr_lvout
Xloadx vrefx 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xtailx tailx tailx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoutx outx outx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdacx dacx dacx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rpin vddx xbiasx.fg 1k

* steady supply, cal low, for the operating points against temperature
Vsups vdds 0 {vdd}
Xbiass vdds 0 kicks 0 tails outs dacs 0 flat_oks corr_gates corr_cascs bgr_bias
Xtails tails tails 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xouts outs outs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdacs dacs dacs_d 0
Xdacs dacs_d dacs_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vdd) v(por_n) i(vdac) v(vddx) v(por_x) v(xbias.fa) v(xbias.fb) v(xbias.fg) v(vref)
+ i(vdacs) v(xbiass.fa) v(xbiass.fb) v(flat_oks) i(vsups)
tran 20n 80u 0 100n
linearize

* edges of por_n across half the final supply, live and pinned
let n = length(time)
let high = v(por_n) gt v(vdd)[n-1]/2
let rise = (high[1,n-1] - high[0,n-2]) gt 0
let por_edges_live = mean(rise)*(n-1)
let highx = v(por_x) gt v(vddx)[n-1]/2
let risex = (highx[1,n-1] - highx[0,n-2]) gt 0
let por_edges_dead = mean(risex)*(n-1)
let idac_end_ua = i(vdac)[n-1]*1e6
let fa_end_v = v(xbias.fa)[n-1]
let fg_end_v = v(xbias.fg)[n-1]
let vref_end_v = v(vref)[n-1]
echo "por_edges_live = $&por_edges_live"
echo "por_edges_dead = $&por_edges_dead"
echo "idac_end_ua = $&idac_end_ua"
echo "fa_end_v = $&fa_end_v"
echo "fg_end_v = $&fg_end_v"
echo "vref_end_v = $&vref_end_v"

* flat current against temperature, last because it changes the temperature
foreach temperature 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$temperature
  op
  let idac_ua = i(vdacs)*1e6
  let fa_v = v(xbiass.fa)
  let fb_v = v(xbiass.fb)
  let ok_v = v(flat_oks)
  let idd_ua = -i(vsups)*1e6
  echo "flat_point $temperature $&idac_ua $&fa_v $&fb_v $&ok_v $&idd_ua"
end
.endc
.end
