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
* The correction generator and the flat loop are carried too: with the first values below held
* at every code, a mismatch draw could fall through to the fallback at codes 0 and 1 and land
* with VREF near 0.8 V.
* ns<k> is the start value of the k-th node in the list `carried` below
.param ns0=1.236 ns1=0.7 ns2=0.7 ns3=0.45 ns4=0.5 ns5=0.6 ns6=0.7 ns7=0.6 ns8=0.6 ns9=0.2
.param ns10=1.236 ns11=0.55 ns12=0.63 ns13=0.63 ns14=0.64 ns15=0.7 ns16=0.56 ns17=0.25
.param ns18=0.37 ns19=0.37 ns20=0.85 ns21=0.8 ns22=0.65 ns23=0.65 ns24=0.52
.nodeset v(vref)={ns0} v(va)={ns1} v(vb)={ns2} v(idac)={ns3} v(kick)={ns4}
.nodeset v(ibias_tail)={ns5} v(ibias_out)={ns6} v(xamp.out1)={ns7} v(xamp.diode)={ns8}
.nodeset v(xamp.tail)={ns9} v(xamp.out)={ns10} v(corr_gate)={ns11} v(corr_casc)={ns12}
.nodeset v(xbias.cx)={ns13} v(xbias.cp)={ns14} v(xbias.fg)={ns15} v(xbias.gd)={ns16}
.nodeset v(xbias.gt)={ns17} v(xbias.na)={ns18} v(xbias.nb)={ns19} v(xbias.vcas)={ns20}
.nodeset v(xbias.cr)={ns21} v(xbias.fa)={ns22} v(xbias.fb)={ns23} v(xbias.ng)={ns24}
.nodeset v(por_n)={vdd}

.control
set num_threads=1
set carried = ( vref va vb idac kick ibias_tail ibias_out xamp.out1 xamp.diode xamp.tail xamp.out corr_gate corr_casc xbias.cx xbias.cp xbias.fg xbias.gd xbias.gt xbias.na xbias.nb xbias.vcas xbias.cr xbias.fa xbias.fb xbias.ng )

* accumulators in the constant plot, so that every op below reaches them
let step = 0
let code = 32
let bit = 0
let k = 0
let value = 0
let tries = 0
let solved = 0
let op_retries = 0
let point_vref = 0
let point_offset = 0
let have_good = 0
let good = vector(25)
let mid = vector(25)

while step < 64
  if step < 32
    let code = 32 + step
  else
    let code = 63 - step
  end
  if step = 32
    let good = mid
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
    if have_good = 1
      let k = 0
      foreach node $carried
        let value = good[k]
        alterparam ns$&k = $&value
        let k = k + 1
      end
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
        * The retry starts from a settled transient instead: from every node at zero the
        * start-up brings the held loop to its live state within 100 us at every corner.
        tran 0.5u 150u uic
        let k = 0
        foreach node $carried
          let good[k] = v($node)[length(v($node))-1]
          let k = k + 1
        end
        let have_good = 1
      end
    end
  end
  let k = 0
  foreach node $carried
    let good[k] = v($node)
    let k = k + 1
  end
  let have_good = 1
  if step = 0
    let mid = good
  end
  let point_vref = v(vref)
  let point_offset = v(va) - v(vb)
  echo "dac_point $&code $&point_vref $&point_offset"
  let step = step + 1
end
echo "op_retries = $&op_retries"
.endc
.end
