* mr_switch: discharge, current steering and reference switches for both capacitors
.subckt mr_switch VDD VSS dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h leg_a leg_b c1 c2 vl vh ref1 ref2

* DISCHARGE
* Both legs run through the discharge switch until it lets go, so a capacitor starts at
* 2Ic Ron, which moves with the gate drive. W=3 keeps that start under 5 mV and its move over
* the supply range near 0.05 ns, while the channel charge left on C stays near 2.5 fC.
xdis1 c1 dis1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdis2 c2 dis2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
