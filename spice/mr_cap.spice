* mr_cap: the two timing capacitors, four equal MIM units each
* Units are placed ABBA / BAAB so that both share the gradients; bottom plates on VSS.
.subckt mr_cap VSS c1 c2

* SIDE A
* 19.15 x 19.15 um is 0.745 pF, four make 2.98 pF, sized for f(32) near 3.92 MHz at typical,
* which leaves about 3 % of trim range at both ends (2.93 pF gave 3.987 MHz in osc at tt)
xa1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xa2 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xa3 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xa4 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15

* SIDE B
xb1 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xb2 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xb3 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xb4 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
.ends mr_cap
