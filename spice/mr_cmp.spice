* mr_cmp: PMOS-input five-transistor comparator, gain stage and output inverter
* out is high while inp (capacitor) is above inn (reference)
.subckt mr_cmp VDD VSS inp inn vbp_t out tail_w=16

* TAIL
* four fingers of the W=4 vbp_t unit (2.5 uA each), 10 uA at full bias
xtail tail vbp_t VDD VDD sky130_fd_pr__pfet_01v8 w={tail_w} nf=4 l=2 ad={tail_w*0.29} as={tail_w*0.29} pd={2*tail_w+0.58} ps={2*tail_w+0.58}

* INPUT PAIR
* lvt, n-well on VDD. L=0.5 for its lower threshold: at L=1 the VSG at slow, -40 C left the
* tail 62 mV at VH(63) + 0.1 V and 1.62 V, and no width fixed that. W=32 in four fingers has
* twice the gate area of the W=8 L=1 pair, so that Vos stays near its 2 mV sigma.
xin_cap d1 inp tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 nf=4 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xin_ref o1 inn tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 nf=4 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* MIRROR LOAD
* lvt: a regular-vt load sat at 0.60 V at fast, 125 C and left the pair in triode at VL
* (VSD 0.12 V), so the delay at VL moved 2.5 ns over the supply range. W=8 L=0.5 (twice
* the W/L of W=4 L=1, same area) gives back part of the drain room that the shorter pair
* takes at the bottom of the range.
xload_d d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 nf=2 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_o o1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 nf=2 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GAIN STAGE
* o1 tops out at inp + VSG of the pair (0.6 V at fast, hot), too low for an inverter, so an
* nfet reads it against one vbp_t unit; lvt, same L as the load and at its current density
* (W/L 8 at 2.5 uA), so that it trips where o1 balances and the pair's offset stays small
xgain o2 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgload o2 vbp_t VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT INVERTER
xinv_p out o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n out o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mr_cmp
