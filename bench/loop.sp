rasa-bandgap loop gain: broken at the op-amp output, 2 pF on VREF, mid code
* The blocks are placed one by one, as in bgr_top, so that a series source can break the
* loop between the op-amp's vref port and the VREF net (voltage injection; the op-amp's
* output impedance is far below the network's at crossover).

Vsup vdd 0 {vdd}

* logic pins: cal low, code 100000
Vlow low 0 0
Vhigh high 0 {vdd}
Xbcal low 0 0 vdd vdd cal_a sky130_fd_sc_hd__buf_1
Xbt5 high 0 0 vdd vdd trim5_a sky130_fd_sc_hd__buf_1
Xbt4 low 0 0 vdd vdd trim4_a sky130_fd_sc_hd__buf_1
Xbt3 low 0 0 vdd vdd trim3_a sky130_fd_sc_hd__buf_1
Xbt2 low 0 0 vdd vdd trim2_a sky130_fd_sc_hd__buf_1
Xbt1 low 0 0 vdd vdd trim1_a sky130_fd_sc_hd__buf_1
Xbt0 low 0 0 vdd vdd trim0_a sky130_fd_sc_hd__buf_1

Xcore vref va vb 0 bgr_core
Xamp vdd 0 va vb amp_out ibias_tail ibias_out idac cal_a trim5_a trim4_a trim3_a trim2_a
+ trim1_a trim0_a cmp bgr_opamp
Xbias vdd 0 kick cal_a ibias_tail ibias_out idac vref bgr_bias
Xstart vdd 0 vref kick por_n bgr_startup
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* loop break
Vinj vref amp_out dc 0 ac 1

.nodeset v(vref)=1.236 v(amp_out)=1.236 v(va)=0.69 v(vb)=0.69 v(por_n)={vdd}
.control
set num_threads=1
op
let vref_op = v(vref)
let va_op = v(va)
let vb_op = v(vb)
echo "vref_op = $&vref_op"
echo "va_op = $&va_op"
echo "vb_op = $&vb_op"
ac dec 40 1 100meg
let loop_gain = -v(amp_out)/v(vref)
wrdata loop.dat loop_gain
.endc
.end
