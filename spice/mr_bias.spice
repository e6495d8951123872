.subckt mr_bias VDD VSS bias_en vbp_l vbp_c vbpc vbp_t bias_ok cmp_scale=1

* ENABLE
xen_p en_b bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n en_b bias_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BETA MULTIPLIER
* Mirrors on nbias and nctat use the M1 finger (W=2 L=4, 0.35 uA at tt).
xm1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 pbias nbias ptat_src VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4, loop gain 0.46
xrbm ptat_src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=155 $ 57 mV at 0.37 uA
xm3 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for headroom at 1.62 V
xm4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
xm5 ctat_gate pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.21 uA into ma
xma ctat_gate ctat_sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VGS 0.48 V at tt
xmb pctat ctat_gate ctat_sense VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt follower for headroom
xrc ctat_sense VSS VSS sky130_fd_pr__res_high_po w=0.35 l=705 $ 0.68 uA at tt
xcc VSS ctat_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 35 fF, dominant pole of the VGS loop
xm6a pctat pctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b pctat pctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 nctat pctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the loop current
xm8 nctat nctat VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger, as M1

* IL REFERENCE
* Two PTAT and five CTAT fingers (29 % PTAT) hold IL times a res_high_po flat.
xlp1 l_mid vbp_l VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2 vbp_l vbpc l_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnp vbp_l nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnc vbp_l nctat VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IC REFERENCE
* Three PTAT and four CTAT fingers (43 % PTAT) make Ic/IL rise by about 570 ppm/K.
xcp1 c_mid vbp_c VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2 vbp_c vbpc c_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp vbp_c nbias VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcnc vbp_c nctat VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* BIAS OK
xokp ok_sense vbp_l VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of a unit's lower pfet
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
xpu2 pctat bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu3 vbp_l bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu4 vbp_c bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu5 vbp_t bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu6 vbpc bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends mr_bias
