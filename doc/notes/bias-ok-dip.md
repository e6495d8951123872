# bias_ok stayed high during the supply dip

The first bias_ok compared a pfet_01v8_lvt copy of the multiplier current with a CTAT sink. When
VDD dipped to 0.8 V the outputs stopped, but bias_ok stayed high.

The lvt multiplier keeps running at 0.8 V, so a replica of its current cannot see the dip. A
later replica on vbp_l (W=0.42 L=2) still failed at fast, because at VSG = 0.8 V that narrow
pfet carries five times more current per micron than the W=4 unit.

The replica is now a copy of the lower pfet of a unit (W=4 L=2 on vbp_l then; W=8 L=6 on vbp
since the one-line bias) against two CTAT fingers, which is 28 % of a unit at tt. A W=4 L=8 replica was also tried. It loaded ok_sense
with its triode channel and took 320 ns to fall at slow. The first inverter uses an lvt pfet
so that it still switches at 0.8 V. With the two bias lines of commit 617855b, bias_ok
tripped between 24 % and 31 % of the nominal IL over the corners and fell 38 ns to 67 ns after
the dip started. That sweep was not run again on the one-line bias.
