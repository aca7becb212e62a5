bandgap core alone: VREF where VA = VB, forced from a source, against temperature
Vr vref 0 1.2
Xcore vref va vb 0 corr_gate corr_casc bgr_core

* bias block on a steady supply for the correction lines, its outputs to ground
Vsup vdd 0 {vdd}
Xbias vdd 0 kick 0 0 0 0 0 flat_ok corr_gate corr_casc bgr_bias

.control
set num_threads=1
foreach temperature 0 27 55 85
  option temp=$temperature
  dc vr 1.15 1.32 0.0002
  let difference = v(va) - v(vb)
  meas dc balance when difference=0
  meas dc branch find i(vr) when difference=0
  let branch_ua = -branch*1e6
  echo "core_point $temperature $&balance $&branch_ua"
end
.endc
.end
