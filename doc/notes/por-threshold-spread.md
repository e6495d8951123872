# Supply-detect threshold spread too wide

The first mr_por compared a tap of a res_high_po string with the VGS of an nfet, and hung the
string from a diode-connected pfet that fed the detector's load by a mirror. Its rising threshold
was 1.44 V at tt, and at slow it never released below 1.8 V. The pfet diode added its own VSG
(0.93 V at tt for pfet_01v8, 0.12 to 0.63 V over the corners for pfet_01v8_lvt) to a VGS times
the string ratio, so two thresholds with different process and temperature moves were summed.

The second version ended the string in a diode-connected nfet_01v8 and ran the sense nfet at 16
times its current density, so that tap must stand a PTAT step above the diode's VGS. The pfet
mirror takes its copy of the string current from a branch of its own. With a string ratio of 7.5
the rising threshold was 1.03, 1.20 and 1.43 V at slow, tt and fast, and 1.55 V at ss, 125 C,
over the 1.5 V ceiling. The thin-oxide VGS of about 0.44 V cannot balance a PTAT part of about
0.75 V, so the threshold rose by about 2.7 mV/K.

Fix: the diode, its mirror and the sense device are nfet_g5v0d10v5. Their VGS of about 0.65 V
falls fast enough with temperature to balance the PTAT part at a string ratio of three. The
rising threshold was then 1.20 to 1.28 V, and the falling one 0.98 to 1.14 V, over tt, slow,
fast, ss at 125 C and ff at -40 C (por_trip). The skewed corners and the fall detector moved it
later, as the note "Supply-detect thresholds at the crossings" shows.
