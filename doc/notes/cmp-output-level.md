# Comparator output stage could not read the five-transistor stage

The first comparator put an inverter (trip point near 0.8 V) straight on the output of the
five-transistor stage. That node can rise only to the tail node, which is the input level plus
the VSG of the lvt pair. At typical with the reference at 0.15 V it stayed near 0.7 V, under the
inverter's trip point, so the output was high before the ramp reached VL and the measured td1
was -14.9 ns (scratch run of the comparator alone with ideal ramps, tt, 27 C).

Fix: an nfet gain stage reads the five-transistor output (its threshold near 0.45 V) with one
vbp_t unit as its load, and the inverter follows it. The input pair was swapped so that the
polarity stays "out high while the capacitor is above the reference". The firing edge is the
strong pull-down of the gain stage, so only the recovery edge is slow.
