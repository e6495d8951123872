# Supply row missed at fast: the first firing slows at low VDD

The whole sign-off run gave 0.729 % for the supply row at fast (limit 0.5 %), with f falling as
VDD rises (4.130, 4.100 and 4.081 MHz at 1.62, 1.80 and 1.98 V, code 60, 125 C), while f rises
with VDD at tt and slow.

Attempt 1, diagnosis only (the supply bench's deck at fast, run again with the core's nodes
saved). The main term does not move: (mean VH - VL/2) over the phase-two slope of c1 stays
within 0.06 % over the three levels, because VH, VL and Ic all move by about 2 % together. The
comparator delays do move. td1, at the VL crossing near 0.14 V, is 8.91, 7.56 and 6.62 ns at
1.62, 1.80 and 1.98 V, while td2, at VH near 0.59 V, stays at 7.2, 7.0 and 6.8 ns. So td2 - td1
changes by 1.15 ns between 1.62 and 1.80 V, about 0.5 % of the half period. The DC sweep of the comparator at fast, 1.62 V
(make review-cmp) holds its tail current within 3.6 % down to 0.10 V, so the tail stays
biased; the likely cause is the small headroom of the pair and its load at the bottom of the
range at 125 C, which a lower VDD shrinks further. That cause is not confirmed yet.

Fix not made yet: the comparator needs more room at the low end at fast, for example a lower VGS
in the mirror load (nfet_01v8_lvt or a wider device) or a higher VL, and then the supply, cancel
and osc rows at every corner again. The row stays in signoff/pending.
