* mr_cmp: PMOS-input five-transistor comparator, gain stage and output inverter
* out is high while inp (capacitor) is above inn (reference)
.subckt mr_cmp VDD VSS inp inn vbp_t out tail_w=16

* TAIL BIAS
* The tail runs at a quarter of the vbp_t unit's current density, so that it stays saturated
* with about 0.1 V of VSD at slow. One vbp_t unit feeds an nfet mirror into a local diode.
xtb_p nb vbp_t VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb_n nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb_s vbw nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb_w vbw vbw VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL
* four times the local diode, 10 uA at full bias
xtail tail vbw VDD VDD sky130_fd_pr__pfet_01v8 w=32 nf=4 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* INPUT PAIR
* lvt at L=0.5 for a lower VSG at the top of the input range at slow, n-well on VDD
xin_cap d1 inp tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref o1 inn tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR LOAD
* lvt W=8 L=1 lowers d1 to give the shorter pair drain room at VL at fast, 125 C
xload_d d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_o o1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GAIN STAGE
* o1 tops out at inp + VSG of the pair, too low for an inverter, so an lvt nfet reads it
* against one vbp_t unit, at twice the load's current density as before
xgain o2 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgload o2 vbp_t VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT INVERTER
xinv_p out o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n out o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mr_cmp
