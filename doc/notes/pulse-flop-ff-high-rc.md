# Pulse flop at ff, 125 C, high passives

At ff, 125 C, 1.98 V with res and cap high (the crossing ff_rchi of `make review-crossings`),
neither osc nor wake reached READY. The halves ran at about 160 ns, and every fourth half, always
on side A, ended after the VL pulse alone, so the sequencer reset on the wrong count.

## Cause

A rerun of the osc deck to 3.6 us with the phase control's nodes saved showed the failing halves
in detail. k1 rises, ph1 follows 0.2 ns later, and the VL pulse ends 6.5 ns after it. In the
failing halves done1 (ffa2, D = ph1) rises at the falling edge of k1, so raw_clk toggles one pulse
early. In the good halves the same edges come at the same times to within 0.1 ns. This is the
failure that the note "Frequency moved with the transient time step" met with trapezoidal
integration, now with Gear and KLU at the 0.6 ns maximum step.

The same 3.6 us deck with a 0.1 ns maximum step gave nine halves of two pulses each and no
early toggle. At 0.6 ns, three of its twelve halves had one pulse.

| maximum step | halves | one-pulse halves |
|---|---|---|
| 0.6 ns (the decks' setting) | 12 | 3 |
| 0.1 ns | 9 | 0 |

So the step is the first suspect. A real hold race between ffa1 and ffa2 on the one clock k1 is
not ruled out, because ph1 changes only 0.2 ns after the edge at this corner.

## Fix

None yet. mr_phase and the decks' step were not changed. A whole osc run at ff_rchi with a
0.1 ns step, and a check of ffa2's hold at this corner with a finer step, are still to be run.
