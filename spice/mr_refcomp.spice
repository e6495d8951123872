* mr_refcomp: returns the reference inputs' charge, a current proportional to Ic into vh and out of vl
.subckt mr_refcomp VDD VSS vbp vh vl

* SOURCES
* Each reference input takes C_ref (VH - VL) from vh at its VL crossing and hands it to vl,
* a mean of 2 C_ref (VH - VL) f, which is about 1 % of Ic because f follows Ic / C. Each source
* is four W=0.86 L=6 devices in series on vbp, about 1/21 of a mirror unit (0.12 uA at tt).
* L=6 like the mirror's units, because a single long device carried about 10 % more at slow
* than at tt against the unit and left 1.8 mV of spread over the codes there; W sets the ratio.
xsh1 sh1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.86 l=6 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xsh2 sh2 vbp sh1 VDD sky130_fd_pr__pfet_01v8 w=0.86 l=6 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xsh3 sh3 vbp sh2 VDD sky130_fd_pr__pfet_01v8 w=0.86 l=6 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xsh4 vh vbp sh3 VDD sky130_fd_pr__pfet_01v8 w=0.86 l=6 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xsd1 sd1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.86 l=6 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xsd2 sd2 vbp sd1 VDD sky130_fd_pr__pfet_01v8 w=0.86 l=6 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xsd3 sd3 vbp sd2 VDD sky130_fd_pr__pfet_01v8 w=0.86 l=6 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xsd4 drain vbp sd3 VDD sky130_fd_pr__pfet_01v8 w=0.86 l=6 ad=0.2494 as=0.2494 pd=2.3 ps=2.3

* SINK
* Weak inversion at 0.1 uA, so the sink stays saturated at VL (0.147 V); L=8 keeps its
* drain voltage from moving the ratio between the diode and the sink.
xnd drain drain VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns vl drain VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mr_refcomp
