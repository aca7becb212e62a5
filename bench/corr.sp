bgr_bias curvature generator: correction current into the core's sinks against temperature

* bias block on a steady supply, cal low, op-amp bias diodes as drawn there
Vsup vdd 0 {vdd}
Xbias vdd 0 kick 0 tail out dac 0 flat_ok corr_gate corr_casc bgr_bias
Xtail tail tail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout out out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdac dac dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core with VREF from a source near its balance, so the sinks sit at VA and VB
Vr vref 0 1.21
Xcore vref va vb 0 corr_gate corr_casc bgr_core

* one core resistor unit and the R2 segment, for the gain's design value
Vru ru 0 1
XRu ru 0 0 sky130_fd_pr__res_high_po w=2.85 l=291
Vrs rs 0 1
XRs rs 0 0 sky130_fd_pr__res_high_po w=2.85 l=111

.options reltol=1e-6 vntol=1e-9

.control
set num_threads=1
foreach temperature 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$temperature
  op
  let i_va = @m.xcore.xmsa0.msky130_fd_pr__nfet_01v8[id]
  let i_vb = @m.xcore.xmsb0.msky130_fd_pr__nfet_01v8[id]
  let drive = v(xbias.cp) - v(corr_casc)
  let r_unit = -1/i(vru)
  let r_segment = -1/i(vrs)
  echo "corr_point $temperature $&i_va $&i_vb $&drive $&r_unit $&r_segment"
end
.endc
.end
