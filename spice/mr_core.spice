* mr_core: ladder, mirror, charge return, switches, capacitors and the two comparators (the drawn part)
.subckt mr_core VDD VSS vbp vbpc vbp_t trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h cmp1 cmp2 top

* BLOCKS
xladder VDD VSS top vl vh trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 mr_ladder
xmirror VDD VSS vbp vbpc top leg_a leg_b mr_mirror
xrefcomp VDD VSS vbp vh vl mr_refcomp
xswitch VDD VSS dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h leg_a leg_b c1 c2 vl vh ref1 ref2 mr_switch
xcap VSS c1 c2 mr_cap
xcmp1 VDD VSS c1 ref1 vbp_t cmp1 mr_cmp
xcmp2 VDD VSS c2 ref2 vbp_t cmp2 mr_cmp

.ends mr_core
