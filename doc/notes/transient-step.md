# Frequency moved with the transient time step

Scratch runs of the core with an ideal bias at typical gave f(32) = 3.921, 3.942 and 3.964 MHz
for maximum steps of 0.3, 0.2 and 0.1 ns, and no oscillation at all with 1 ns output steps and a
0.5 ns maximum. The default truncation tolerance (trtol = 7) let the comparator's internal nodes
carry a timing error of about 0.7 ns per half period.

Fix: with trtol = 1 the same runs gave 3.961 MHz at 0.2 ns and 3.963 MHz at 0.4 ns, against
3.962 MHz at 0.05 ns. ngspice sets trtol = 1 by itself once XSPICE devices are present, which
every macro bench has (the sequencer's bridges). The benches use a 0.4 ns maximum step.

## Trapezoidal ringing let a pulse flop switch on a falling edge

While cutting CI time we tried larger maximum steps on the osc deck (6.5 us at TRIM 32). With
trapezoidal integration, 0.6 ns left the macro hung before READY at fast, 1.98 V, with either
solver: the second comparator pulse of a half came cleanly out of its buffer, but ffa2 never took
ph1. With the lvt comparator loads, the supply bench at fast (code 60, 0.4 ns) then showed one
23 ns CLK pulse at 12.53 us, 3 us after VDD had settled at 1.98 V, and the sequencer reset on the
wrong count: ffa2 (D = ph1, high for 2.5 ns already) switched done1 high on the falling edge of
k1, so raw_clk toggled one pulse early. Just before that edge ph1, set_b and done1 rang by up to
0.2 V around their rails, an artefact of trapezoidal integration on the steep cell edges.

Fix: every simulation runs with Gear integration and the KLU solver (the configuration's spice
options), with a 0.6 ns maximum step. The runs behind the choice:

| deck | integration, solver, step | result |
|---|---|---|
| osc at tt, 6.5 us | trapezoidal, default, 0.4 ns | 254.531 ns |
| | trapezoidal, KLU, 0.4 ns | 254.524 ns |
| | Gear, KLU, 0.4 ns | 254.569 ns |
| | Gear, KLU, 0.6 ns | 254.550 ns |
| osc at slow, 6.5 us | trapezoidal, default, 0.4 ns | 329.989 ns |
| | Gear, KLU, 0.6 ns | 329.968 ns |
| supply at fast, 12.5 us | trapezoidal, KLU, 0.4 ns | the 23 ns pulse and a reset |
| | Gear, KLU, 0.4 ns | no runt; 4.0088, 4.0183, 4.0249 MHz at 1.62, 1.80, 1.98 V |
| | Gear, KLU, 0.6 ns | no runt; 4.0098, 4.0191, 4.0254 MHz |

Gear at 0.6 ns stays within 0.01 % of the other settings at tt and slow. On one pair of
3.5 us osc runs side by side, 0.6 ns took 15 % less CPU time than 0.4 ns with Gear and KLU.
