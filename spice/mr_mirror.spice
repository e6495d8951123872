* mr_mirror: wide-swing cascoded PMOS mirror, one IL leg and two equal Ic legs on one gate line
* Every leg is made of the same unit: pfet_01v8 W=8 L=6 under a cascode W=4 L=1, 2.5 uA each.
* The unit's area and length hold the legs' ratio within 0.35 % (1 sigma) of mismatch; W/L of
* 1.33 keeps the lower device 77 mV inside saturation at slow, -40 C, 1.62 V.
.subckt mr_mirror VDD VSS vbp vbpc ladder_in leg_a leg_b

* IL LEG
* two units, 5 uA into the ladder top
xml1 ml1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl1 ladder_in vbpc ml1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml2 ml2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl2 ladder_in vbpc ml2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LEG A
* four units, Ic = 10 uA
xma1 ma1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xca1 leg_a vbpc ma1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2 ma2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xca2 leg_a vbpc ma2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 ma3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xca3 leg_a vbpc ma3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma4 ma4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xca4 leg_a vbpc ma4 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LEG B
xmb1 mb1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb1 leg_b vbpc mb1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 mb2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb2 leg_b vbpc mb2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 mb3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb3 leg_b vbpc mb3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 mb4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb4 leg_b vbpc mb4 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mr_mirror
