bgr_lvout block: enable, divider ratio, sampled load, off-state current

Vsup vdd 0 {vdd}

* VREF from a low-impedance source, as the closed loop drives it
Vref vrefsrc 0 1.235
Rref vrefsrc vref 100
Xvload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* kick from a pfet diode of two bias units at 0.5 uA, as bgr_bias runs at tt
XKD kick kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ikick kick 0 0.5u

* lv_en low to 20 us, then high
Ven ensrc 0 pwl(0 0 20u 0 20.02u {vdd})
Ren ensrc lv_en 1k
Cen lv_en 0 5f

Vlv vdd vdd_lv 0
Xdut vdd_lv 0 vref kick lv_en vref_lv bgr_lvout

* 2 uA DC load at 0.82 V, switched in at 70 us
Vld ldsrc 0 pwl(0 0 70u 0 70.02u {vdd})
Rld ldsrc ld 1k
Rload vref_lv nload 410k
XSL nload ld 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 2 pF sampling capacitor: connected for 1 us every 10 us from 80 us, discharged to vss
* between connections, 50 ns apart
Vphi phisrc 0 pulse(0 {vdd} 80u 20n 20n 0.96u 10u)
Rphi phisrc phi 1k
Cphi phi 0 5f
Vdis dissrc 0 pulse(0 {vdd} 1.05u 20n 20n 8.86u 10u)
Rdis dissrc dis 1k
Cdis dis 0 5f
XSS vref_lv phi samp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD samp dis 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsamp samp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
save v(vref_lv) v(vref) v(phi) i(vlv) v(lv_en) v(xdut.tap)
tran 10n 180u 0 10n
wrdata lvout.dat v(vref_lv) v(vref) v(phi) i(vlv) v(lv_en) v(xdut.tap)
.endc
.end
