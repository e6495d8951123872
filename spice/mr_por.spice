.subckt mr_por VDD VSS por_b

* REFERENCE STRING
* The sense nfet runs at 16 times the current density of the string's diode, so tap must stand
* a PTAT step (about 0.17 V at tt) above the diode's VGS, and the string ratio of 2.82 scales
* that step. Both are 5 V thick-oxide nfets: their VGS of about 0.65 V falls with temperature
* about as fast as the scaled step rises, which holds the threshold within 0.13 V over the corners.
xrt1 VDD t1 VDD sky130_fd_pr__res_high_po w=0.35 l=1000 $ upper part over an n-well on VDD, so tap follows fast edges
xrt2 t1 t2 VDD sky130_fd_pr__res_high_po w=0.35 l=1000
xrt3 t2 t3 VDD sky130_fd_pr__res_high_po w=0.35 l=1000
xrt4 t3 t4 VDD sky130_fd_pr__res_high_po w=0.35 l=1000
xrt5 t4 t5 VDD sky130_fd_pr__res_high_po w=0.35 l=1000
xrt6 t5 t6 VDD sky130_fd_pr__res_high_po w=0.35 l=1000
xrt7 t6 t7 VDD sky130_fd_pr__res_high_po w=0.35 l=1000
xrt8 t7 tap VDD sky130_fd_pr__res_high_po w=0.35 l=1000
xrb1 tap b1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 MOhm each
xrb2 b1 b2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrb3 b2 b3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrb4 b3 diode VSS sky130_fd_pr__res_high_po w=0.35 l=1400 $ 1.4 MOhm, lowers the ratio so that the rising threshold at sf, -40 C stays under 1.3 V
xdiode diode diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.1 uA, short so the string charges it fast

* PFET BIAS
* At power-up the mirror gates couple pbias up with VDD, and only xbn could pull it back down.
* xpcap holds it low instead, so the diode settles it from below within nanoseconds.
xbn pbias diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an eighth of the string current, same device as the diode
xbp pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for headroom, W/L small so VSG stays above 4 kT/q at 125 C
xpcap pbias VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 80 fF of mirror gates, so pbias starts just under its level

* LEVEL DETECTOR
* det is high while VDD is low: the load wins until tap reaches the sense threshold.
xsense det tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L a 133rd of the diode's
xload det pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xbp, an eighth of the string current

* DECISION
* lvt pfets here and below, because these stages must still switch at 0.8 V at slow, -40 C.
xap ok det VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, its inverted gate couples det to VDD and pushed det under VSS on a fall
xan ok det VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so that det is read near 0.4 V at slow
xbp2 bad ok VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, it is off and leaking while VDD is good
xbn2 bad ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HYSTERESIS
* While bad is low a further sixteenth of the string current is fed into tap. This lowers the
* falling threshold, and the loop through the decision stages makes det snap.
xhsrc hys pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of xbp
xhsw tap bad hys VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RELEASE DELAY
xdsrc dsrc pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a quarter of the string current charges the delay node
xdsw delay bad dsrc VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xddis delay bad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdcap delay VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, about 0.3 us at tt

* OUTPUT
xi1p good_b delay VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage and for the slow ramp on delay
xi1n good_b delay VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p por_b good_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n por_b good_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FALL DETECTOR
* mem keeps the last VDD on its own n-well and capacitor. When VDD falls more than a pfet threshold
* under it, xfall drives det high at once, so the detector need not wait for its nanoampere load
* and for pbias, which xpcap holds above the fallen VDD for microseconds.
xmc mem mem VDD mem sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode, off once VDD falls
xmcap mem VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, holds mem through a 1 us dip while it charges det
xfall det VDD mem VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ body on VDD lowers its threshold in a fall, long against leakage into det at 125 C with fast pfets
xdk delay det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the delay node from det itself, while VDD is too low for the decision stages
.ends mr_por
