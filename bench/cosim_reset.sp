* bgr_cal through d_cosim, rst_n low from time zero and the clock started after release

* reset low from t = 0, released at 10 us; first clock edge at 30 us
vreset reset_source 0 PWL(0 0 10u 0 10.1u {vdd})
rreset reset_source reset_analog 1k
vclock clock_source 0 PULSE(0 {vdd} 30u 100n 100n 4.9u 10u)
rclock clock_source clock_analog 1k
ainputs [clock_analog reset_analog] [clk rst_n] input_bridge
.model input_bridge adc_bridge in_low=0.6 in_high=1.2

* logic under test
alogic [clk rst_n cmp] [cal done trim5 trim4 trim3 trim2 trim1 trim0] calibration
.model calibration d_cosim simulation="$ROOT/build/bgr_cal_cosim.so"

* binary-weighted DAC, v(dac) = 1.8 V * code/63
aoutputs [trim5 trim4 trim3 trim2 trim1 trim0 done] [bit5 bit4 bit3 bit2 bit1 bit0 done_analog] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.8 t_rise=5n t_fall=5n
r5 bit5 dac 10k
r4 bit4 dac 20k
r3 bit3 dac 40k
r2 bit2 dac 80k
r1 bit1 dac 160k
r0 bit0 dac 320k

* cmp high above code 41, so the search must keep the top bit
vthreshold threshold 0 {1.8*41.5/63}
acompare [%vd(dac threshold)] [cmp] compare_bridge
.model compare_bridge adc_bridge in_low=-1m in_high=1m

.control
set num_threads=1
tran 20n 150u
meas tran dac_reset find v(dac) at=5u
meas tran dac_released find v(dac) at=20u
meas tran dac_end find v(dac) at=145u
meas tran done_rise when v(done_analog)=0.9 rise=1
let code_reset = floor(63*dac_reset/1.8 + 0.5)
let code_released = floor(63*dac_released/1.8 + 0.5)
let code = floor(63*dac_end/1.8 + 0.5)
let done_us = (done_rise - 30.05u)*1e6
echo "code_reset = $&code_reset"
echo "code_released = $&code_released"
echo "code = $&code"
echo "done_us = $&done_us"
.endc

.end
