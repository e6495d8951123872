# Start node above VDD

During the kick, the start node peaked at 2.08 V at tt, 1.95 V at slow and 2.18 V at fast,
up to 0.33 V above VDD, on the gates of four 1.8 V devices.

The node is high-impedance while the keeper is on. As nbias and nctat rise by about 0.6 V,
the channels of the kick and precharge devices couple that step into it.

A 36 fF nfet capacitor (W=2 L=2) on the start node keeps the peak below VDD at the three
corners. It slows the kick at slow. start_us is now 0.15 us at tt, 0.60 us at slow and 0.45
us at fast.
