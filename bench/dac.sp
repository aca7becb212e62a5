trim DAC alone: difference current at every code, cal high and low
* The two load nodes are held at VDD - VSG of the mirror loads, as in the op-amp.
.include $ROOT/ip/bgr_trimdac.spice

Vsup vdd 0 {vdd}
Iref vdd idac 0.25u
Vout1 out1 0 {vdd-1.05}
Vdiode diode 0 {vdd-1.05}
Xdac vdd 0 idac out1 diode cal trim5 trim4 trim3 trim2 trim1 trim0 bgr_trimdac

* logic pins through 1 kOhm
Vcal c 0 {vdd}
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Rcal c cal 1k
Rt5 t5 trim5 1k
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k

.control
set num_threads=1
* nanoampere steps need tolerances far below the defaults
option reltol=1e-6 abstol=1e-15

* accumulators in the constant plot, so that every op below reaches them
let supply = 0
let code = 0
let level5 = 0
let level4 = 0
let level3 = 0
let level2 = 0
let level1 = 0
let level0 = 0
let sink_cal = 0
let sink_loop = 0
op
let supply = v(vdd)
while code < 64
  let level5 = supply*(floor(code/32) - 2*floor(code/64))
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vt5 dc = $&level5
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  alter vcal dc = $&supply
  op
  let sink_cal = i(vdiode) - i(vout1)
  alter vcal dc = 0
  op
  let sink_loop = i(vdiode) - i(vout1)
  echo "dac_point $&code $&sink_cal $&sink_loop"
  let code = code + 1
end
.endc
.end
