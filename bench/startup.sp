rasa-bandgap power-up: supply ramp, start-up, calibration by the SAR, loop closed
.include $ROOT/ip/bgr_top.spice
.include $ROOT/bench/powerup.spice
.model calibration d_cosim simulation="$ROOT/build/bgr_cal_cosim.so"
.param r_logic=1k

.control
set num_threads=1
save v(vref) v(por_n) v(done) v(cal) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vsup)
* 20 ns steps at most, so the 70 ns dip of VREF when cal falls is sampled at the same
* resolution wherever it falls in the 10 us after close
tran 20n 260u 0 20n
wrdata startup.dat v(vref) v(por_n) v(done) v(cal) i(vsup) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
