* power-up circuit of the startup deck and the calib bench: the IP with its loads, supply ramp,
* clock and logic. The including deck gives bgr_top, the d_cosim model 'calibration' and
* the parameter r_logic.
* supply ramp through the bench supply's resistance, 10 us unless the deck sets ramp after
* the include
.param ramp=10u
Vsup vsrc 0 dc {vdd} ac 1 pwl(0 0 {ramp} {vdd})
Rsup vsrc vdd 10
Xdut vdd 0 vref cal trim5 trim4 trim3 trim2 trim1 trim0 cmp por_n lv_en vref_lv bgr_top

* lv_en low, unless the deck sets lv_rise and lv_fall after the include
.param lv_rise=1 lv_fall=2
Vlv lvsrc 0 pwl(0 0 {lv_rise} 0 {lv_rise+20n} {vdd} {lv_fall} {vdd} {lv_fall+20n} 0)
Rlv lvsrc lv_en 1k
Clv lv_en 0 5f

* 2 uA DC load on vref_lv at 0.82 V
Rlvload vref_lv 0 410k

* 2 pF MIM load on VREF
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* 100 kHz clock, 20 ns edges, first edge halfway up the ramp and clock_delay later (0 unless
* the deck sets it after the include). The logic resets on the level of por_n, so the clock may
* start before or after release.
.param clock_delay=0
Vclk clksrc 0 pulse(0 {vdd} {ramp/2+clock_delay} 20n 20n 4.98u 10u)
Rclk clksrc clk 1k
Cclk clk 0 5f

* calibration logic in d_cosim
Ain [clk por_n cmp] [clk_d rst_d cmp_d] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
Adut [clk_d rst_d cmp_d] [cal_d done_d t5_d t4_d t3_d t2_d t1_d t0_d] calibration
Aout [cal_d done_d t5_d t4_d t3_d t2_d t1_d t0_d] [cal_o done t5_o t4_o t3_o t2_o t1_o t0_o] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* logic pins through r_logic (1k) to the kit buffers in bgr_top
Rcal cal_o cal {r_logic}
Rt5 t5_o trim5 {r_logic}
Rt4 t4_o trim4 {r_logic}
Rt3 t3_o trim3 {r_logic}
Rt2 t2_o trim2 {r_logic}
Rt1 t1_o trim1 {r_logic}
Rt0 t0_o trim0 {r_logic}
