trim DAC in the closed loop: VA - VB at every code

Vsup vdd 0 {vdd}

* logic pins through 1 kOhm, levels set by parameters
.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
Vt5 t5 0 {bit5*vdd}
Vt4 t4 0 {bit4*vdd}
Vt3 t3 0 {bit3*vdd}
Vt2 t2 0 {bit2*vdd}
Vt1 t1 0 {bit1*vdd}
Vt0 t0 0 {bit0*vdd}
Rt5 t5 trim5 1k
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k
Vcal cloop 0 0
Rcal cloop cal 1k

* op-amp closed around the core, with its own bias and start-up
Xbias vdd 0 kick cal ibias_tail ibias_out idac vref flat_ok corr_gate corr_casc bgr_bias
Xstart vdd 0 vref kick por_n flat_ok bgr_startup
Xlv vdd 0 vref kick 0 vref_lv bgr_lvout
Xamp vdd 0 va vb vref ibias_tail ibias_out idac cal trim5 trim4 trim3 trim2 trim1 trim0 cmp
+ bgr_opamp
Xcore vref va vb 0 corr_gate corr_casc bgr_core
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Each code is solved in a freshly parsed circuit (alterparam, then reset) from the loop nodes
* of its neighbour, because an op that starts far off fails its gmin steps at the tight
* tolerances and ngspice's transient fallback can accept a false solution. We start at mid code
* from typical values, go up to 63, and come back down from 31 to 0 starting at mid code's state.
.param ns_vref=1.236 ns_va=0.7 ns_vb=0.7 ns_idac=0.45 ns_kick=0.5 ns_tail_ref=0.6
.param ns_out_ref=0.7 ns_out1=0.6 ns_diode=0.6 ns_tail=0.2 ns_out=1.236
.nodeset v(vref)={ns_vref} v(va)={ns_va} v(vb)={ns_vb} v(por_n)={vdd} v(idac)={ns_idac}
.nodeset v(kick)={ns_kick} v(ibias_tail)={ns_tail_ref} v(ibias_out)={ns_out_ref}
.nodeset v(xamp.out1)={ns_out1} v(xamp.diode)={ns_diode} v(xamp.tail)={ns_tail}
.nodeset v(xamp.out)={ns_out}
* correction generator near its operating point, so each fresh op starts with the hold loop closed
.nodeset v(corr_gate)=0.55 v(corr_casc)=0.63 v(xbias.cx)=0.63 v(xbias.cp)=0.64 v(xbias.fg)=0.7
.nodeset v(xbias.gd)=0.56 v(xbias.gt)=0.25 v(xbias.na)=0.37 v(xbias.nb)=0.37 v(xbias.vcas)=0.85

.control
set num_threads=1

* accumulators in the constant plot, so that every op below reaches them
let step = 0
let code = 32
let bit = 0
let tries = 0
let solved = 0
let op_retries = 0
let point_vref = 0
let point_offset = 0
let good_vref = -1
let mid_vref = -1
let good_va = -1
let mid_va = -1
let good_vb = -1
let mid_vb = -1
let good_idac = -1
let mid_idac = -1
let good_kick = -1
let mid_kick = -1
let good_tail_ref = -1
let mid_tail_ref = -1
let good_out_ref = -1
let mid_out_ref = -1
let good_out1 = -1
let mid_out1 = -1
let good_diode = -1
let mid_diode = -1
let good_tail = -1
let mid_tail = -1
let good_out = -1
let mid_out = -1

while step < 64
  if step < 32
    let code = 32 + step
  else
    let code = 63 - step
  end
  if step = 32
    let good_vref = mid_vref
    let good_va = mid_va
    let good_vb = mid_vb
    let good_idac = mid_idac
    let good_kick = mid_kick
    let good_tail_ref = mid_tail_ref
    let good_out_ref = mid_out_ref
    let good_out1 = mid_out1
    let good_diode = mid_diode
    let good_tail = mid_tail
    let good_out = mid_out
  end
  let bit = floor(code/32) - 2*floor(code/64)
  alterparam bit5 = $&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alterparam bit4 = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam bit3 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam bit2 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam bit1 = $&bit
  let bit = floor(code/1) - 2*floor(code/2)
  alterparam bit0 = $&bit
  let tries = 0
  let solved = 0
  while solved = 0
    if good_vref gt 0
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
    end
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
  if step = 0
    let mid_vref = v(vref)
    let mid_va = v(va)
    let mid_vb = v(vb)
    let mid_idac = v(idac)
    let mid_kick = v(kick)
    let mid_tail_ref = v(ibias_tail)
    let mid_out_ref = v(ibias_out)
    let mid_out1 = v(xamp.out1)
    let mid_diode = v(xamp.diode)
    let mid_tail = v(xamp.tail)
    let mid_out = v(xamp.out)
  end
  let point_vref = v(vref)
  let point_offset = v(va) - v(vb)
  echo "dac_point $&code $&point_vref $&point_offset"
  let step = step + 1
end
echo "op_retries = $&op_retries"
.endc
.end
