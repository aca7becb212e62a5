* bgr_bias: weak-inversion beta multiplier, flat trim reference, pfet mirror outputs and the vref hold source
.subckt bgr_bias vdd vss kick cal ibias_tail ibias_out idac ihold flat_ok corr_gate corr_casc

* beta multiplier, K = 8, kick is the pfet gate line
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.5 uA in weak inversion (gm/ID 23 at 27 C, 19 to 25 over 0 to 85 C), 20 um2 against Vth
* mismatch in the 70 mV drop
XM2 kick ng ns vss sky130_fd_pr__nfet_01v8 w=5 l=2 mult=16 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
* eight XM1 units, body on vss
XM3 kick kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 ng kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units of 0.25 uA each side

* source resistor, four res_high_po segments of w=0.69 l=72
XRs0 ns rs1 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRs1 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRs2 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.69 l=72
XRs3 rs3 vss vss sky130_fd_pr__res_high_po w=0.69 l=72

* start-up leg
XMSU kick kick ng vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Conducts while kick sits more than about 0.5 V above ng, which happens only with the
* multiplier off. Running, kick - ng is 0.26 V at most (ff_hot) and the leak stays under 1 nA.

* mirror outputs, pfet unit w=1 l=8
XMT ibias_tail kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO ibias_out kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The unit is in strong inversion (VSG 1.2 V against a threshold of 0.97 V at tt, gm/ID 7.5).
* L = 8 keeps the output resistance high, so the hold source gives only 0.1 % less into 1.29 V
* than into VREF (bias bench, tt). The small gate area keeps kick fast at start-up.

* hold source, on while cal is high
XMH hs kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=17 m=17 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHh hs kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 17.5 units, 4.4 uA at tt (3.6 at ss_cold, 5.9 at ff_hot): 3.1 uA for the core with its
* correction sinks and 1.2 uA for bgr_lvout's divider, which stays on VREF during cal. Its VSD is 0.44 V at ss, 85 C, 1.71 V,
* 0.18 V above the 0.26 V it needs there.
XMS ihold cal_n hs vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* series switch, W/L 40, so it drops 8 to 17 mV over the corners and at ss, 85 C, 1.71 V and
* leaves the hold source in saturation
Xinv cal vss vss vdd vdd cal_n sky130_fd_sc_hd__inv_1

* flat current, delta-VBE/R plus VBE/R, amplifier holds fa = fb
* Each branch carries 0.5 uA, about 0.3 uA in its pnp and 0.2 uA in its VBE resistor. We take
* the PTAT part from the pnp pair, because the multiplier's follows n and tilts with the corner.
XMFA0a fa0 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA0b fa fg fa0 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA1a fa1 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA1b fa fg fa1 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB0a fb0 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB0b fb fg fb0 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB1a fb1 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB1b fb fg fb1 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* A unit is two w=8 l=16 in series (l=32 in effect) at 0.25 uA. A Vth step between the units
* moves the copy by gm/ID times the step, and gm/ID changes over temperature, so the step turns
* into drift. In strong inversion that error goes as 1/L, and l=16 is the kit's longest bin.
* W/L 0.25 leaves fg 0.21 V above the amplifier's tail at ss_cold, 0 C.

* branch A, one pnp and the VBE resistor, 10 % above branch B's
* With both pnps off the two branches are equal resistors, and any current balanced the
* amplifier (an operating point at fa = 0.42 V, 50 C, on one calib draw). The longer resistor
* puts fa about 10 % above fb there, so the amplifier always turns the current up.
XQFA vss vss fa sky130_fd_pr__pnp_05v5_W3p40L3p40
XRFA0 fa ra1 vss sky130_fd_pr__res_high_po w=0.35 l=849
XRFA1 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=849
XRFA2 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l=849
XRFA3 ra3 vss vss sky130_fd_pr__res_high_po w=0.35 l=849

* branch B, delta-VBE resistor to 24 pnp units, and the VBE resistor
* 1:24 for 85 mV of delta-VBE at 27 C, so the amplifier's offset, the single XQFA's XTI draw
* and the branch copies' error take a small share of the current and of its slope.
XRFP fb fe vss sky130_fd_pr__res_high_po w=0.35 l=296
* length set for the least drift over 0 to 85 C (flat bench, tt); 1 um moves it about 5 ppm/C
XQFB0 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB1 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB2 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB3 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB4 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB5 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB6 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB7 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB8 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB9 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB10 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB11 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB12 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB13 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB14 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB15 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB16 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB17 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB18 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB19 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB20 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB21 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB22 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQFB23 vss vss fe sky130_fd_pr__pnp_05v5_W3p40L3p40
XRFB0 fb rb1 vss sky130_fd_pr__res_high_po w=0.35 l=772
XRFB1 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=772
XRFB2 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=772
XRFB3 rb3 vss vss sky130_fd_pr__res_high_po w=0.35 l=772

* amplifier, nfet pair because its inputs sit at VBE, 0.49 to 0.7 V
* fb drives the diode side, so a rise of fb raises fg and turns the branches down.
XMFI1 fd fb ft vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFI2 fg fa ft vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt in weak inversion, 0.45 V of VGS at ss_cold, which leaves the tail 0.25 V. 128 um2 a side
* for 0.7 mV sigma of lvt Vth difference; in weak inversion that offset hardly changes with
* temperature, so it moves the current but not its slope.
XMFL1a fl1 fd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFL1b fd fd fl1 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFL2a fl2 fd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFL2b fg fd fl2 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half a branch unit at half its current, so fd sits where fg must. The loads' Vth step reaches
* the input scaled by their gm over the pair's, a ratio that follows temperature, so they get
* the units' length too.
XMFT ft ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one XM1 unit, 0.25 uA
XCFC fg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* about 0.2 pF to the supply the pfets hang from; with the gates of the long units on fg the
* crossover is near 70 kHz at 70 degrees

* flat start-up, fg pulled down while fa is low
XMFU fu kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half a multiplier unit, so nothing pulls until kick has started the multiplier
XMFV fu fa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt, so fu falls once fa passes 0.36 to 0.46 V, under the live 0.53 V of ff_hot at 85 C
XMFS fg fu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* flat outputs, trim DAC reference and the watched copy
XMFDa idac0 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFDb idac fg idac0 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFWa fw0 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFWb fw fg fw0 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one branch unit each; XMFD's Vth draw against the branch units sets most of the drift over
* seeds
XMFR1 fw ng fr vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFR2 fr ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Two XM1 units in series sink 51 to 69 % of the live copy (0 to 85 C, three corners), so
* flat_ok rises once the flat current passes about half its value and stays low while the loop
* is dead.
Xinvf1 fw vss vss vdd vdd flat_low sky130_fd_sc_hd__inv_1
Xinvf2 flat_low vss vss vdd vdd flat_ok sky130_fd_sc_hd__inv_1

* curvature generator: Ic = (VBE at a PTAT current - VBE at the flat current) / Rc
* Both pnp currents are copies of the flat loop's, so its error scales them together. The copies
* are the loop's own stacked unit, so they follow its branches over supply and corner.

* PTAT side, a replica of the flat loop's branch A at twice its current, three pnp units
* Half of RFA would leave exactly the loop's PTAT part in the pnp; 2.3 segments give the least
* bow of VREF (scratch deck of the core, tt), because the flat current itself bows.
XMCP0a cp0 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP0b cp fg cp0 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP1a cp1 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP1b cp fg cp1 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP2a cp2 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP2b cp fg cp2 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP3a cp3 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP3b cp fg cp3 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQCP0 vss vss cp sky130_fd_pr__pnp_05v5_W3p40L3p40
XQCP1 vss vss cp sky130_fd_pr__pnp_05v5_W3p40L3p40
XQCP2 vss vss cp sky130_fd_pr__pnp_05v5_W3p40L3p40
XRCP0 cp rcp1 vss sky130_fd_pr__res_high_po w=0.35 l=849
XRCP1 rcp1 rcp2 vss sky130_fd_pr__res_high_po w=0.35 l=849
XRCP2 rcp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=255

* flat side, three copies into four pnp units
* With three units on the PTAT side the pnp difference is about 5 mV at 0 C and 12 mV at
* 85 C, so Ic stays positive at every corner and the sinks never source.
XMCF0a cf0 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF0b corr_casc fg cf0 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF1a cf1 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF1b corr_casc fg cf1 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF2a cf2 fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF2b corr_casc fg cf2 vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQCF0 vss vss corr_casc sky130_fd_pr__pnp_05v5_W3p40L3p40
XQCF1 vss vss corr_casc sky130_fd_pr__pnp_05v5_W3p40L3p40
XQCF2 vss vss corr_casc sky130_fd_pr__pnp_05v5_W3p40L3p40
XQCF3 vss vss corr_casc sky130_fd_pr__pnp_05v5_W3p40L3p40

* Rc, five core units, so the gain R2/Rc follows one material and width
* Rc is four times the PTAT pnp's emitter resistance, so re's drift hardly moves the gain.
XRC0 cp rc1 vss sky130_fd_pr__res_high_po w=2.85 l=291
XRC1 rc1 rc2 vss sky130_fd_pr__res_high_po w=2.85 l=291
XRC2 rc2 rc3 vss sky130_fd_pr__res_high_po w=2.85 l=291
XRC3 rc3 rc4 vss sky130_fd_pr__res_high_po w=2.85 l=291
XRC4 rc4 cx vss sky130_fd_pr__res_high_po w=2.85 l=291

* hold loop, cx at the flat pnp's VBE while the reference sink takes Ic
* lvt pair in weak inversion for the VBE-level inputs, 2000 um2 a side for about 0.1 mV
XMGA0 na cx gt vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMGA1 na cx gt vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMGA2 na cx gt vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMGA3 na cx gt vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMGB0 nb corr_casc gt vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMGB1 nb corr_casc gt vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMGB2 nb corr_casc gt vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMGB3 nb corr_casc gt vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMGT gt ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMGT1 gt ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* two XM1 units, 0.25 uA for the pair and 0.25 uA from the cascode bias diode

* cascodes, because the lvt pair alone has a gain near 140 and left cx 0.4 to 0.7 mV off
* The bias diode has 1/80 of the cascodes' W/L at twice their current, so the pair keeps about
* 0.15 V across it.
XMGAC gd vcas na vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMGBC corr_gate vcas nb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMGD vcas vcas gt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGV vcas kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet mirror load, degenerated about 2.5 times by 1 MOhm so its Vth mismatch counts less
* Each side is a self-cascode: the wide drain-side device holds the narrow one 0.1 V into
* saturation, so a volt of supply moves the hold offset by 0.2 mV at tt (0.6 mV with plain
* devices, which cost 3 dB of the 1 kHz supply rejection at ss_cold).
XMGL1 gl1 gd gls1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMGL1s gd gd gl1 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMGL2 gl2 gd gls2 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMGL2s corr_gate gd gl2 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRGL1 vdd gls1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRGL2 vdd gls2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XCG corr_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* about 1 pF beside the sinks' gates, the loop's dominant pole

* Ic returned into cp, so the pnp there keeps the replica's PTAT current
* Without it Ic (20 to 60 nA) came out of the PTAT pnp and the correction reached 40 % of the
* bow at any gain.
XMGC2 cr corr_casc gs2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGS2 gs2 corr_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGR1 cr cr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMGR2 cp cr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference sink, the core's sink unit, cascoded as they are
XMGC cx corr_casc gs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGS gs corr_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimate, mirror gate line and the output lines to the op-amp
Cwk kick vss 10f
Cwg ng vss 5f
Cwn ns vss 5f
Cwt ibias_tail vss 10f
Cwo ibias_out vss 10f
Cwd idac vss 10f

* wire estimate, flat loop and its watch line
Cwfg fg vss 10f
Cwfa fa vss 5f
Cwfb fb vss 5f
Cwfk flat_ok vss 10f

* wire estimate, correction generator
Cwcp cp vss 5f
Cwcx cx vss 5f
Cwgd gd vss 5f
Cwgv vcas vss 5f
Cwcr cr vss 5f
Cwgl1 gl1 vss 2f
Cwgl2 gl2 vss 2f
.ends bgr_bias
