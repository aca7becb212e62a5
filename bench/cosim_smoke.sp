* bgr_cal through d_cosim, SAR against a fixed code threshold

* clock and reset
vclock clock_source 0 PULSE(0 {vdd} 10u 100n 100n 4.9u 10u)
rclock clock_source clock_analog 1k
vreset reset_source 0 PWL(0 0 10.1u 0 10.2u {vdd})
rreset reset_source reset_analog 1k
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

* cmp high above code 41
vthreshold threshold 0 {1.8*41.5/63}
acompare [%vd(dac threshold)] [cmp] compare_bridge
.model compare_bridge adc_bridge in_low=-1m in_high=1m

.control
set num_threads=1
tran 20n 130u
meas tran dac_end find v(dac) at=125u
meas tran release when v(reset_source)=0.9 rise=1
meas tran done_rise when v(done_analog)=0.9 rise=1
let code = floor(63*dac_end/1.8 + 0.5)
let done_us = (done_rise - release)*1e6
echo "code = $&code"
echo "done_us = $&done_us"
.endc

.end
