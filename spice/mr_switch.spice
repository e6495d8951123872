* mr_switch: discharge, current steering and reference switches for both capacitors
.subckt mr_switch VDD VSS dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h leg_a leg_b c1 c2 vl vh ref1 ref2

* DISCHARGE
* W=1 empties 0.75 V from 2.9 pF in about 20 ns and holds the idle capacitor under 20 mV
* while a steered leg overlaps it
xdis1 c1 dis1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis2 c2 dis2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEG A STEERING
* nfets, because the capacitor stays under 0.8 V where a pfet would not conduct;
* minimum length keeps the injected charge near 1 fC
xsa1 leg_a sa1 c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 leg_a sa2 c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEG B STEERING
* In phase two leg B runs into VSS, so the mirror never switches off.
xsb1 leg_b sb1 c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 leg_b sb2 c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbd leg_b sbd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE SWITCHES
* nfet only: VL and VH stay under 0.8 V, where the pfet half of a transmission gate is off.
* Small devices keep the charge taken from vh at each move small.
xr1l vl r1l ref1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr1h vh r1h ref1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2l vl r2l ref2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2h vh r2h ref2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mr_switch
