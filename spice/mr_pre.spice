* mr_pre: precharge of the ladder top while the phase control is held in reset
* The ladder is fed at its top by IL and settles against the trim tree's capacitance with its
* whole resistance R (0.33 us at slow). While phase_rst_b is low this block adds 2 IL into the
* top and a shunt of R/2 from the top to VSS: the top then sits at (3 IL) (R/3) = IL R, the level
* it keeps while idle, and a tap at code 32 gets there about twice as fast. Both leave together
* at the release.
.subckt mr_pre VDD VSS vbp vbpc vbp_ctat nbias phase_rst_b top

* CONTROL
xinv phase_rst_b VSS VSS VDD VDD pre sky130_fd_sc_hd__inv_1

* BOOST LEG
* Four mirror units (pfet W=8 L=6 under a cascode W=4 L=1) and twice the bias block's ladder
* top share (four CTAT copies in, four PTAT fingers out), so the boost is 2 IL at every corner and
* temperature with the units' matching alone. The units' gates are joined to
* vbp and vbpc only while pre is high and pulled to VDD otherwise: turned off at the drain,
* the leg's falling current kicked the gate line up by 22 mV through the units' gate-drain capacitance,
* and IL into the ladder fell by about 0.6 % for tens of nanoseconds (vh 1.7 % low after the
* release at tt, hand deck).
xgl bgl pre vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgc bgc pre vbpc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xul bgl pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuc bgc pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 mp1 bgl VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp1 bst bgc mp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 mp2 bgl VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp2 bst bgc mp2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 mp3 bgl VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp3 bst bgc mp3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 mp4 bgl VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp4 bst bgc mp4 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The share copies stay on and stay saturated. While the oscillator runs the CTAT copies empty
* into VSS and the PTAT copies draw from VDD: dropped to VSS, the PTAT copies' gate charge took
* nbias down by 10 mV at each release, and IL with it by about 1 % for 0.5 us.
xqc1 bst vbp_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqc2 bst vbp_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqc3 bst vbp_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqc4 bst vbp_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp1 bstp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp2 bstp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp3 bstp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp4 bstp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold bst phase_rst_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsw bstp pre bst VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpup bstp pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet switch: the top stays under 0.8 V, where an nfet with its gate at VDD still conducts;
* its drop sits in series with a current source and does not enter the level. It is kept with
* the leg off at its gates, so that the four cascodes' drain capacitance stays off the top while
* the oscillator runs (removing it was not tried).
xsw bst pre top VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummy on the top, driven the other way, takes back the switch's charge at the release
xswd top phase_rst_b top VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SHUNT
* The ladder's own mix, so that the shunt tracks R over corners and temperature: of its 8
* res_generic_po pieces 4, of its 63 segments (w=2.85, 350.71 um, 63 heads) 32, and of its 27
* narrow res_high_po units 13, the switch above standing for about half a unit. The segments'
* length, 5.93 um against the mean 5.57 um, sets the level onto the idle level; what is left
* of a mismatch shows as the first period's error (first_period row).
xrg1 sh1 sh sky130_fd_pr__res_generic_po w=1 l=57.93
xrg2 sh2 sh1 sky130_fd_pr__res_generic_po w=1 l=57.93
xrg3 sh3 sh2 sky130_fd_pr__res_generic_po w=1 l=57.93
xrg4 g0 sh3 sky130_fd_pr__res_generic_po w=1 l=57.93
xrs1 g1 g0 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs2 g2 g1 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs3 g3 g2 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs4 g4 g3 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs5 g5 g4 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs6 g6 g5 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs7 g7 g6 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs8 g8 g7 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs9 g9 g8 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs10 g10 g9 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs11 g11 g10 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs12 g12 g11 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs13 g13 g12 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs14 g14 g13 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs15 g15 g14 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs16 g16 g15 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs17 g17 g16 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs18 g18 g17 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs19 g19 g18 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs20 g20 g19 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs21 g21 g20 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs22 g22 g21 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs23 g23 g22 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs24 g24 g23 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs25 g25 g24 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs26 g26 g25 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs27 g27 g26 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs28 g28 g27 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs29 g29 g28 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs30 g30 g29 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs31 g31 g30 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xrs32 n0 g31 VSS sky130_fd_pr__res_high_po w=2.85 l=5.93
xru1 n1 n0 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru2 n2 n1 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru3 n3 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru4 n4 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru5 n5 n4 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru6 n6 n5 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru7 n7 n6 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru8 n8 n7 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru9 n9 n8 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru10 n10 n9 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru11 n11 n10 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru12 n12 n11 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xru13 VSS n12 VSS sky130_fd_pr__res_high_po w=0.35 l=1
* The switch sits at the top of the shunt: switched at its foot, the shunt's own capacitance
* charged up to the top from the top at each release and left vh 0.3 % low at tt for a time
* constant. W=20 with its source at the top (0.6 to 0.7 V): W=10 left 0.5 % between slow and
* fast in the level, W=20 0.3 %.
xsh top pre sh VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* At the release the switch's channel charge and its gate's edge through the overlap left about
* 15 fC on the top, which took vh down by 13 mV (2.5 %) at tt and let it back with the ladder's
* own time constant. A half-size dummy with its drain and source on the top, driven by
* phase_rst_b, takes the same charge back.
xshd top phase_rst_b top VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends mr_pre
