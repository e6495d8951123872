# Cascode bias too high

With a W=1 L=8 diode for vbpc, the lower pfet of each unit had Vsd = 0.15 V against a Vdsat
of 0.20 V at tt, so the units ran in triode and the ratio to the reference depended on each
output voltage.

A W=1 L=8 diode at 0.35 uA sits only 0.15 V above the VSG of the W=4 L=1 cascode, which itself
carries some body effect. The slow corner needs the most, because the pfet needs about 1.3
V of VSG there at 1.62 V.

The diode is now W=0.42 L=18, which puts vbpc 0.39 V below the cascode gate drive at tt. The
bench reports the margin of the lower pfet (sat_margin_mv), which is 97 mV at slow, and the
highest output that keeps the cascode saturated (out_max_v), which is at least 1.24 V at the
three corners.
