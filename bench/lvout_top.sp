rasa-bandgap with the low-voltage output: power-up, calibration, then lv_en high and low again
.include $ROOT/ip/bgr_top.spice
.include $ROOT/bench/powerup.spice
.model calibration d_cosim simulation="$ROOT/build/bgr_cal_cosim.so"
.param r_logic=1k
.param lv_rise=150u lv_fall=230u

.control
set num_threads=1
save v(vref) v(vref_lv) v(lv_en) v(done) i(vsup)
tran 20n 260u 0 20n
wrdata lvout_top.dat v(vref) v(vref_lv) v(lv_en) v(done) i(vsup)
.endc
.end
