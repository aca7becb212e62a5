rasa-bandgap loop start-up through bgr_startup alone: cal held low, code as given
.include $ROOT/ip/bgr_top.spice

* supply ramp, 10 us, through the bench supply's resistance
Vsup vsrc 0 pwl(0 0 10u {vdd})
Rsup vsrc vdd 10
Xdut vdd 0 vref cal trim5 trim4 trim3 trim2 trim1 trim0 cmp por_n lv_en vref_lv bgr_top
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* held code and cal low, driven like logic outputs that track the supply
.param code=32
.param bit5={floor(code/32)-2*floor(code/64)} bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
Vt5 t5 0 pwl(0 0 10u {bit5*vdd})
Vt4 t4 0 pwl(0 0 10u {bit4*vdd})
Vt3 t3 0 pwl(0 0 10u {bit3*vdd})
Vt2 t2 0 pwl(0 0 10u {bit2*vdd})
Vt1 t1 0 pwl(0 0 10u {bit1*vdd})
Vt0 t0 0 pwl(0 0 10u {bit0*vdd})
Rcal 0 cal 1k
Rlven 0 lv_en 1k
Rt5 t5 trim5 1k
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k

.control
set num_threads=1
save v(vref) v(por_n) i(vsup) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 200u 0 200n
wrdata startup_loop.dat v(vref) v(por_n) i(vsup) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
