* mr_cmp: PMOS-input five-transistor comparator, gain stage and output inverter
* out is high while inp (capacitor) is above inn (reference)
.subckt mr_cmp VDD VSS inp inn vbp_t out tail_w=16

* TAIL
* four fingers of the W=4 vbp_t unit (2.5 uA each), 10 uA at full bias
xtail tail vbp_t VDD VDD sky130_fd_pr__pfet_01v8 w={tail_w} nf=4 l=2 ad={tail_w*0.29} as={tail_w*0.29} pd={2*tail_w+0.58} ps={2*tail_w+0.58}

* INPUT PAIR
* lvt keeps pair and tail saturated up to VH(63) at 1.62 V, n-well on VDD
* W=8 L=1 near weak inversion at 5 uA for gm, Vos sigma about 2 mV
xin_cap d1 inp tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref o1 inn tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR LOAD
* lvt: a regular-vt load sat at 0.60 V at fast, 125 C and left the pair in triode at VL
* (VSD 0.12 V), so the delay at VL moved 2.5 ns over the supply range; lvt loads sit near 0.48 V
xload_d d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_o o1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GAIN STAGE
* o1 tops out at inp + VSG of the pair (0.6 V at fast, hot), too low for an inverter, so an
* nfet reads it against one vbp_t unit; lvt at the load's current density, so that it trips
* where o1 balances and the pair's offset stays small
xgain o2 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgload o2 vbp_t VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT INVERTER
xinv_p out o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n out o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mr_cmp
