rasa-bandgap loop start-up through bgr_startup alone: cal held low, mid code
.include $ROOT/ip/bgr_top.spice

* supply ramp, 10 us, through the bench supply's resistance
Vsup vsrc 0 pwl(0 0 10u {vdd})
Rsup vsrc vdd 10
Xdut vdd 0 vref cal trim5 trim4 trim3 trim2 trim1 trim0 cmp por_n bgr_top
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* code 100000 and cal low, driven like logic outputs that track the supply
Vhigh high 0 pwl(0 0 10u {vdd})
Rcal 0 cal 1k
Rt5 high trim5 1k
Rt4 0 trim4 1k
Rt3 0 trim3 1k
Rt2 0 trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

.control
set num_threads=1
save v(vref) v(por_n) i(vsup)
tran 20n 200u 0 200n
wrdata startup_loop.dat v(vref) v(por_n) i(vsup)
.endc
.end
