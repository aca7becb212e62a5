trim DAC in the closed loop: VA - VB at every code

Vsup vdd 0 {vdd}

* logic pins through 1 kOhm
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Rt5 t5 trim5 1k
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k

* op-amp closed around the core, with its own bias and start-up
Vcal_loop cloop 0 0
Rcal_loop cloop cal_loop 1k
Xbias vdd 0 kick cal_loop ibias_tail ibias_out idac vref bgr_bias
Xstart vdd 0 vref kick por_n bgr_startup
Xamp vdd 0 va vb vref ibias_tail ibias_out idac cal_loop trim5 trim4 trim3 trim2 trim1 trim0 cmp bgr_opamp
Xcore vref va vb 0 bgr_core
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* The dead loop (VREF near 10 mV) is a solution too, and every op starts afresh, so the
* loop nodes are set from the nearest code already solved (alterparam and reset, only where
* an op has landed on the dead state). DC sweeps of the code don't help: ngspice leaves the
* loop at their second point even with no change.
.param ns_vref=1.236 ns_va=0.65 ns_vb=0.65 ns_out=1.236 ns_out1={vdd-1.07} ns_diode={vdd-1.07}
.param ns_tail=0.2
.nodeset v(vref)={ns_vref} v(va)={ns_va} v(vb)={ns_vb} v(xamp.inm)={ns_vb} v(xamp.out)={ns_out}
.nodeset v(xamp.out1)={ns_out1} v(xamp.diode)={ns_diode} v(xamp.tail)={ns_tail}

.control
set num_threads=1

* accumulators first, in the constant plot, so that every op below reaches them
let supply = 0
let offset = vector(64)
let vref_code = vector(64)
let vref_low_v = 2
let vref_high_v = 0
let op_retries = 0
let step = 0
let code = 32
let good = vector(8)
let middle = vector(8)
let guess = 0
let tries = 0
let solved = 0
let level5 = 0
let level4 = 0
let level3 = 0
let level2 = 0
let level1 = 0
let level0 = 0
let g0 = 0
let g1 = 0
let g2 = 0
let g3 = 0
let g4 = 0
let g5 = 0
let g6 = 0
op
let supply = v(vdd)

* mid code first, then up to 63, then from 31 down to 0
while step < 64
  if step < 32
    let code = 32 + step
  else
    let code = 63 - step
  end
  if step = 32
    let good = middle
  end
  let level5 = supply*(floor(code/32) - 2*floor(code/64))
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))

  * closed loop
  let tries = 0
  let solved = 0
  while solved = 0
    * sub-millivolt offsets and nanoampere steps need tolerances far below the defaults
    option reltol=1e-6 vntol=1e-9 abstol=1e-15
    alter vt5 dc = $&level5
    alter vt4 dc = $&level4
    alter vt3 dc = $&level3
    alter vt2 dc = $&level2
    alter vt1 dc = $&level1
    alter vt0 dc = $&level0
    op
    if v(vref) > 0.9
      let solved = 1
    else
      if tries > 2
        let solved = 1
      else
        let tries = tries + 1
        let op_retries = op_retries + 1
        if step = 0
          * no code solved yet: try VA at 0.58, 0.66 and 0.74 V
          let guess = 0.5 + 0.08*tries
          alterparam ns_va = $&guess
          alterparam ns_vb = $&guess
        else
          let g0 = good[0]
          let g1 = good[1]
          let g2 = good[2]
          let g3 = good[3]
          let g4 = good[4]
          let g5 = good[5]
          let g6 = good[6]
          alterparam ns_vref = $&g0
          alterparam ns_va = $&g1
          alterparam ns_vb = $&g2
          alterparam ns_out = $&g3
          alterparam ns_out1 = $&g4
          alterparam ns_diode = $&g5
          alterparam ns_tail = $&g6
        end
        reset
      end
    end
  end
  let offset[code] = v(va) - v(vb)
  let vref_code[code] = v(vref)
  let good[0] = v(vref)
  let good[1] = v(va)
  let good[2] = v(vb)
  let good[3] = v(xamp.out)
  let good[4] = v(xamp.out1)
  let good[5] = v(xamp.diode)
  let good[6] = v(xamp.tail)
  if step = 0
    let middle = good
  end
  if v(vref) < vref_low_v
    let vref_low_v = v(vref)
  end
  if v(vref) > vref_high_v
    let vref_high_v = v(vref)
  end

  let step = step + 1
end

* per-code results for bench/post_dac.py
let code = 0
while code < 64
  let point_vref = vref_code[code]
  let point_offset = offset[code]
  echo "dac_point $&code $&point_vref $&point_offset"
  let code = code + 1
end
echo "vref_low_v = $&vref_low_v"
echo "vref_high_v = $&vref_high_v"
echo "op_retries = $&op_retries"
.endc
.end
