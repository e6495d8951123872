# Frequency moved with the transient time step

Scratch runs of the core with an ideal bias at typical gave f(32) = 3.921, 3.942 and 3.964 MHz
for maximum steps of 0.3, 0.2 and 0.1 ns, and no oscillation at all with 1 ns output steps and a
0.5 ns maximum. The default truncation tolerance (trtol = 7) let the comparator's internal nodes
carry a timing error of about 0.7 ns per half period.

Fix: with trtol = 1 the same runs gave 3.961 MHz at 0.2 ns and 3.963 MHz at 0.4 ns, against
3.962 MHz at 0.05 ns. ngspice sets trtol = 1 by itself once XSPICE devices are present, which
every macro bench has (the sequencer's bridges). The benches use a 0.4 ns maximum step.
