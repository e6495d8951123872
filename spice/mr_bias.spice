.subckt mr_bias VDD VSS bias_en vbp vbpc vbp_t top vbp_ctat nbias bias_ok cmp_scale=1

* ENABLE
xen_p en_b bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n en_b bias_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BETA MULTIPLIER
* Mirrors on nbias and nctat use one M1 finger (W=2 L=4, 0.37 uA at tt). M1 is two fingers, so
* the loop runs at twice the finger current and IL settles within 0.5 % 1 us after the enable
* with the ladder top's PTAT copies on nbias; the wider pfet pair moves the current 5 % (1 sigma)
* where W=2 moved it 7 %. lvt for headroom at 1.62 V.
xm1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 pbias nbias ptat_src VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4, loop gain 0.47
xrbm ptat_src VSS VSS sky130_fd_pr__res_high_po w=0.7 l=155 $ 57 mV at 0.74 uA
xm3 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The keeper is gated by the CTAT loop, which stays at ground until the multiplier carries current,
* so the zero-current state always pulls start high.
xsu1 keep ctat_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, 0.35 uA at fast once running
xsu2 start en_b keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short and small to keep nbias light
xcs VSS start VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 36 fF keeps start below VDD as nbias rises
xst pbias start nbias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick
xsc nctat start nbias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge nctat
xsv vbpc start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ open the cascodes

* CTAT REFERENCE
xm5 ctat_gate pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of xm4, 0.19 uA into ma
xma ctat_gate ctat_sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VGS 0.48 V at tt
xmb vbp_ctat ctat_gate ctat_sense VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt follower for headroom
xrc ctat_sense VSS VSS sky130_fd_pr__res_high_po w=0.35 l=705 $ 0.68 uA at tt
xcc VSS ctat_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 35 fF, dominant pole of the VGS loop
* W=1 L=6: at W/L 1/6 the copies to the ladder top match within 0.2 % of f each, and the line
* still settles with the loop's own 0.7 uA; vbp_ctat stays 0.16 V above ctat_sense at slow, -40 C.
xm6a vbp_ctat vbp_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6b vbp_ctat vbp_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 nctat vbp_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the loop current
xm8 nctat nctat VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger, as M1

* MIRROR LINE
* One line feeds the mirror's IL leg and both Ic legs, so no mismatch of this line or of its
* fingers reaches Ic/IL. Three PTAT and four CTAT fingers a unit (43 % PTAT) give Ic +260 ppm/K.
* Two units carry the line, so that it settles in about 70 ns against 16 units' gates.
xcp1 c_mid1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp2 vbp vbpc c_mid1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp3 c_mid2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp4 vbp vbpc c_mid2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp vbp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcnc vbp nctat VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LADDER TOP SHARE
* Two CTAT fingers into the ladder top and two PTAT currents out of it make IL = 2 I_unit + 2 (C - P),
* so Ic/IL rises by about 550 ppm/K against the ladder's drift while both come from one line. C
* is copied straight from the CTAT loop's pfets. Each P is a copy of half of M2 with its own copy
* of the multiplier's resistor, so that the 57 mV across it divides the copy's threshold mismatch.
xdc1 top vbp_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc2 top vbp_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1 top nbias pdeg1 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdp1 pdeg1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=155
xdp2 top nbias pdeg2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdp2 pdeg2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=155

* COMPARATOR TAIL REFERENCE
* The finger count follows cmp_scale and the finger width stays at 2.3 um, because the narrow-width
* effect of a halved finger would leave the tails 13 % short of half.
xtp vbp_t vbp_t VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtnp vbp_t nbias VSS VSS sky130_fd_pr__nfet_01v8 w={4.6*cmp_scale} l=4 nf={2*cmp_scale} ad={1.334*cmp_scale} as={1.334*cmp_scale} pd={9.2*cmp_scale+0.58} ps={9.2*cmp_scale+0.58}
xtnc vbp_t nctat VSS VSS sky130_fd_pr__nfet_01v8 w={9.2*cmp_scale} l=4 nf={4*cmp_scale} ad={2.668*cmp_scale} as={2.668*cmp_scale} pd={18.4*cmp_scale+0.58} ps={18.4*cmp_scale+0.58}

* CASCODE BIAS
xbp vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VSG 0.39 V above the cascode's at tt
xbn vbpc nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb VDD vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.8 pF against cascode-source kick

* MIRROR LINE PULL-DOWN
* The mirror line carries 16 units' gates (about 4 pF), which its 5 uA would take about 1 us
* to pull down from VDD. A half-unit replica against one PTAT and one CTAT finger holds kick_b
* high until a unit carries about 56 % of its current, at every corner, and until then a strong
* leg pulls the line down too.
xkr kick_sense vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xksp kick_sense nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xksc kick_sense nctat VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkip kick_b kick_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkin kick_b kick_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkv vbp kick_b kick VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xke kick bias_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS OK
xokp ok_sense vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of a unit's lower pfet
xokn ok_sense nctat VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.7 uA, 28 % of a unit
xoks ok_sense start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p ok_b ok_sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, still switches at 0.8 V
xi1n ok_b ok_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p bias_ok ok_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n bias_ok ok_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
xpd1 nbias en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 nctat en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 ctat_gate en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 start en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5 ok_sense en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu1 pbias bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 vbp_ctat bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd7 kick_sense en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu4 vbp bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu5 vbp_t bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu6 vbpc bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends mr_bias
