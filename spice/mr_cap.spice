* mr_cap: the two timing capacitors, four equal MIM units each
* Units are placed ABBA / BAAB so that both share the gradients; bottom plates on VSS.
.subckt mr_cap VSS c1 c2

* SIDE A
* 18.3 x 18.3 um is 0.68 pF, four make 2.72 pF. The extracted core adds about 0.25 pF of plate
* and wiring capacitance to each side, so f(32) at tt comes near 3.95 MHz with the core drawn,
* which puts 4.00 MHz near the middle of the trim range (the schematic alone runs about 8 % fast)
xa1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xa2 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xa3 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xa4 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3

* SIDE B
xb1 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xb2 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xb3 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xb4 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
.ends mr_cap
