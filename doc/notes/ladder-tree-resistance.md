# Trim tree above 3 kOhm at fast, hot, low supply

The trim tree's comment said that its six nfets in series (W=2 L=0.15 at every level) stay
under 3 kOhm at fast, 125 C, 1.62 V. A DC run of the ladder alone with the kit's models, code
63 selected, a small test current into vh and the tap's own rise subtracted, gave 9.6 kOhm with
the tap at 0.645 V, 6.8 kOhm at 0.55 V and 4.5 kOhm at 0.36 V. With the gates at 1.62 V and the
body effect of a source at 0.6 V, the overdrive is small, so each level was about 1.6 kOhm.
The resistance enters the tap's source resistance, so VH' and its move with VDD.

Fix: the widths grow towards vh, where the devices are few: 4, 6, 8, 12, 16 and 20 um from bit
0 at the leaves to bit 5. The same run gives 2.35 kOhm with the tap at 0.65 V, just above code 63
at fast, 125 C (0.64 V from the bias bench's 0.51 V on 100 kOhm of res_high_po), and
4.0 kOhm at 0.74 V, where the tap would be only if IL R rose by the whole 15 % that the CTAT
share allows. The tree now has 776 um of nfet width in place of 252 um.

The wider tree costs settling. Its junction, overlap and channel capacitance hangs on the taps,
so after IL steps from zero to 5 uA at tt, vh reaches 1 % of its final value after 1.02 us and
0.1 % after 1.51 us, where the tree of W=2 took 0.55 and 0.82 us (the ladder alone in a DC and
transient run of its own, code 32). In osc at tt the mean of vh while running is unchanged
(0.4937 V, 0.4935 V with the previous ladder) and f(32) moved from 3.9288 to 3.9329 MHz, but
vh before release fell from 0.4997 to 0.4842 V, so vh_shift_mv now reads +9.5 where it read
-6.2. The wake and recover benches have not been run again with this tree.
