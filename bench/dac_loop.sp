trim DAC in the closed loop: VA - VB at every code

Vsup vdd 0 {vdd}

* logic pins through 1 kOhm, levels set by parameters
.param level5=0 level4=0 level3=0 level2=0 level1=0 level0=0
Vt5 t5 0 {level5}
Vt4 t4 0 {level4}
Vt3 t3 0 {level3}
Vt2 t2 0 {level2}
Vt1 t1 0 {level1}
Vt0 t0 0 {level0}
Rt5 t5 trim5 1k
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k
Vcal cloop 0 0
Rcal cloop cal 1k

* op-amp closed around the core, with its own bias and start-up
Xbias vdd 0 kick cal ibias_tail ibias_out idac vref bgr_bias
Xstart vdd 0 vref kick por_n bgr_startup
Xamp vdd 0 va vb vref ibias_tail ibias_out idac cal trim5 trim4 trim3 trim2 trim1 trim0 cmp
+ bgr_opamp
Xcore vref va vb 0 bgr_core
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Each code is solved in a freshly parsed circuit (alterparam, then reset) from the loop nodes
* of the code before, because an op that starts far off fails its gmin steps at the tight
* tolerances and ngspice's transient fallback can accept a false solution. The first code starts
* from an op at the default tolerances.
.param ns_vref=1.236 ns_va=0.7 ns_vb=0.7 ns_idac=0.45 ns_kick=0.5 ns_tail_ref=0.6
.param ns_out_ref=0.7 ns_out1=0.6 ns_diode=0.6 ns_tail=0.2 ns_out=1.236
.nodeset v(vref)={ns_vref} v(va)={ns_va} v(vb)={ns_vb} v(por_n)={vdd} v(idac)={ns_idac}
.nodeset v(kick)={ns_kick} v(ibias_tail)={ns_tail_ref} v(ibias_out)={ns_out_ref}
.nodeset v(xamp.out1)={ns_out1} v(xamp.diode)={ns_diode} v(xamp.tail)={ns_tail}
.nodeset v(xamp.out)={ns_out}

.control
set num_threads=1

* accumulators in the constant plot, so that every op below reaches them
let supply = 0
let code = 0
let tries = 0
let solved = 0
let op_retries = 0
let level = 0
let good_vref = 0
let good_va = 0
let good_vb = 0
let good_idac = 0
let good_kick = 0
let good_tail_ref = 0
let good_out_ref = 0
let good_out1 = 0
let good_diode = 0
let good_tail = 0
let good_out = 0
let point_vref = 0
let point_offset = 0
op
let supply = v(vdd)
let good_vref = v(vref)
let good_va = v(va)
let good_vb = v(vb)
let good_idac = v(idac)
let good_kick = v(kick)
let good_tail_ref = v(ibias_tail)
let good_out_ref = v(ibias_out)
let good_out1 = v(xamp.out1)
let good_diode = v(xamp.diode)
let good_tail = v(xamp.tail)
let good_out = v(xamp.out)

while code < 64
  let level = supply*(floor(code/32) - 2*floor(code/64))
  alterparam level5 = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alterparam level4 = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alterparam level3 = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alterparam level2 = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alterparam level1 = $&level
  let level = supply*(code - 2*floor(code/2))
  alterparam level0 = $&level
  let tries = 0
  let solved = 0
  while solved = 0
    alterparam ns_vref = $&good_vref
    alterparam ns_va = $&good_va
    alterparam ns_vb = $&good_vb
    alterparam ns_idac = $&good_idac
    alterparam ns_kick = $&good_kick
    alterparam ns_tail_ref = $&good_tail_ref
    alterparam ns_out_ref = $&good_out_ref
    alterparam ns_out1 = $&good_out1
    alterparam ns_diode = $&good_diode
    alterparam ns_tail = $&good_tail
    alterparam ns_out = $&good_out
    reset
    * sub-millivolt offsets need a reltol far below the default
    option reltol=1e-6 vntol=1e-9
    op
    if v(vref) gt 0.9
      let solved = 1
    else
      if tries gt 2
        let solved = 1
      else
        let tries = tries + 1
        let op_retries = op_retries + 1
      end
    end
  end
  let good_vref = v(vref)
  let good_va = v(va)
  let good_vb = v(vb)
  let good_idac = v(idac)
  let good_kick = v(kick)
  let good_tail_ref = v(ibias_tail)
  let good_out_ref = v(ibias_out)
  let good_out1 = v(xamp.out1)
  let good_diode = v(xamp.diode)
  let good_tail = v(xamp.tail)
  let good_out = v(xamp.out)
  let point_vref = v(vref)
  let point_offset = v(va) - v(vb)
  echo "dac_point $&code $&point_vref $&point_offset"
  let code = code + 1
end
echo "op_retries = $&op_retries"
.endc
.end
