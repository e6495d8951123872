* mr_refcomp: returns the reference inputs' charge, a current proportional to Ic into vh and out of vl
.subckt mr_refcomp VDD VSS vbp_c vh vl

* SOURCES
* Each reference input takes C_ref (VH - VL) from vh at its VL crossing and hands it to vl,
* a mean of 2 C_ref (VH - VL) f, which is about 1 % of Ic because f follows Ic / C. Each source
* is six W=0.65 L=2 devices in series on vbp_c, about 1/21 of a mirror unit (0.12 uA at tt).
* L=2 like the mirror's units, because a single long device carried about 10 % more at slow
* than at tt against the unit and left 1.8 mV of spread over the codes there; W sets the ratio.
xsh1 sh1 vbp_c VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsh2 sh2 vbp_c sh1 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsh3 sh3 vbp_c sh2 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsh4 sh4 vbp_c sh3 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsh5 sh5 vbp_c sh4 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsh6 vh vbp_c sh5 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsd1 sd1 vbp_c VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsd2 sd2 vbp_c sd1 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsd3 sd3 vbp_c sd2 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsd4 sd4 vbp_c sd3 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsd5 sd5 vbp_c sd4 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsd6 drain vbp_c sd5 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* SINK
* Weak inversion at 0.1 uA, so the sink stays saturated at VL (0.147 V); L=8 keeps its
* drain voltage from moving the ratio between the diode and the sink.
xnd drain drain VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns vl drain VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mr_refcomp
