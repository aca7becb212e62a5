rasa-bandgap supply rejection: small signal on VDD, loop closed at mid code
.include $ROOT/ip/bgr_top.spice

Vsup vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref low high low low low low low cmp por_n low vref_lv bgr_top
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* logic pins: cal low, code 100000, lv_en low, from a quiet logic supply
Vlow low 0 0
Vhigh high 0 {vdd}

.nodeset v(vref)=1.236 v(xdut.va)=0.69 v(xdut.vb)=0.69 v(por_n)={vdd}
.control
set num_threads=1
op
let vref_op = v(vref)
let va_op = v(xdut.va)
let vb_op = v(xdut.vb)
echo "vref_op = $&vref_op"
echo "va_op = $&va_op"
echo "vb_op = $&vb_op"
ac dec 20 1 10meg
wrdata psrr.dat v(vref)
.endc
.end
