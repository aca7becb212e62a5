rasa-bandgap with the low-voltage output: power-up, calibration, lv_en high, sampled load, lv_en low
.include $ROOT/ip/bgr_top.spice
.include $ROOT/bench/powerup.spice
.model calibration d_cosim simulation="$ROOT/build/bgr_cal_cosim.so"
.param r_logic=1k
.param lv_rise=120u lv_fall=235u

* 2 pF sampling capacitor on vref_lv: five connections of 1 us from 180 us, discharged to vss
* between them, 50 ns apart
Vphi phisrc 0 pwl(0 0 180u 0 180.02u {vdd} 180.98u {vdd} 181u 0
+ 190u 0 190.02u {vdd} 190.98u {vdd} 191u 0 200u 0 200.02u {vdd} 200.98u {vdd} 201u 0
+ 210u 0 210.02u {vdd} 210.98u {vdd} 211u 0 220u 0 220.02u {vdd} 220.98u {vdd} 221u 0)
Rphi phisrc phi 1k
Cphi phi 0 5f
Vdis dissrc 0 pulse(0 {vdd} 1.05u 20n 20n 8.86u 10u)
Rdis dissrc dis 1k
Cdis dis 0 5f
XSS vref_lv phi samp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD samp dis 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsamp samp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
save v(vref) v(vref_lv) v(lv_en) v(done) i(vsup) v(phi)
tran 20n 260u 0 20n
wrdata lvout_top.dat v(vref) v(vref_lv) v(lv_en) v(done) i(vsup) v(phi)
.endc
.end
