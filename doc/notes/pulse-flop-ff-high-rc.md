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

None at that commit. mr_phase and the decks' step were not changed. The whole osc run with a
finer step and the check of ffa2's hold follow below.

## Rerun on commit 907eb27

After the change of leg A and the releases (commit ffd3f9f) the pulse flops are unchanged, and
osc at ff_rchi still fails (`signoff sim review/crossings.toml osc --corner ff_rchi`, 0.6 ns
step). The one-pulse halves are now on side B: four in 40 halves, at 2.234, 7.988, 8.190 and
9.026 us. READY rose at 4.93 us after one restart and fell again at 8.20 us. wake at the same
corner (`signoff sim review/crossings.toml wake --corner ff_rchi`) passed this time, with the
first correct edge at 2.333 us and no runt.

We ran the run folder's deck (run.sp) again by hand with `ngspice -b`, first to 3.6 us with the
phase control's nodes and ffa2's and ffb2's internal nodes saved, then the whole 9.8 us deck,
and passed its osc.txt through bench/osc_post.tcl.

| deck | maximum step, options | halves | one-pulse halves | READY | osc_post |
|---|---|---|---|---|---|
| 9.8 us (signoff run) | 0.6 ns | 40 | 4, side B | 4.93 us, falls at 8.20 us | fails |
| 3.6 us | 0.6 ns | 7 | 1, side B | never | |
| 3.6 us | 0.3 ns | 8 | 0 | 2.675 us | |
| 3.6 us | 0.1 ns | 8 | 0 | 2.675 us | |
| 9.8 us | 0.3 ns | 48 | 0 | 2.675 us | 3.14189 MHz, 43 good halves, duty 50.08 % |
| 9.8 us | 0.6 ns, reltol 1e-4 | 48 | 0 | 2.675 us | 3.14175 MHz, 43 good halves, duty 50.08 % |

The 9.8 us deck took 327 s of CPU time at 0.3 ns and 479 s with reltol 1e-4, against about
270 s for the whole signoff run at 0.6 ns.

### Cause

The failure is a simulator artefact. In the failing half at 2.234 us ffb2's master node
(a_543_47#) fell from 1.98 to 0.67 V within one accepted step of 0.13 ns, which began just as
k2 started to fall. In that step the flop's internal clocks had not moved yet (0.0 and 1.98 V),
so both of the master's transfer gates were off, and its state could only come from its own
feedback. The slave was still open and passed the flipped state to done2. A step many times
longer than the regeneration time of the cross-coupled pair lets the implicit integration
converge to the pair's other state, and the step control accepted it.

The circuit itself has no race at this corner (0.1 and 0.3 ns runs):
- k1 swings to 1.984 V, is 6.6 to 8.8 ns wide and falls from 90 to 10 % in 0.09 to 0.14 ns, so
  it is no runt.
- ph1 follows k1's rise by 0.19 ns. ffa2's inverted D crosses mid-rail 0.14 ns after the flop's
  internal clock, when the master's transfer gate is already shut, so the hold margin is
  positive.

### Fix

None in mr_phase. We tried a latch that is transparent while k is low (sky130_fd_sc_hd__dlrtn_1,
reset with the flops) between ph1 and ffa2, and the same between ph2 and ffb2. The supply bench
at fast gave 0.0876 % (4.0209, 4.0222 and 4.0187 MHz at code 60), so the latch did not move the
period's balance, but osc at ff_rchi still failed with four one-pulse halves in 44. At 3.355 us
ffa2's master flipped in one 0.16 ns step at the falling edge of k1 while its D was held low by
the latch, the same artefact with nothing to capture. No structure of the pulse counter can avoid
a flop that changes state with its inputs shut, so the latch was taken out again.

The decks' 0.6 ns step stays as it is. At ff_rchi a 0.3 ns step, or reltol 1e-4 at 0.6 ns,
clears the failure. Either one changes every macro bench, and the choice is still open.
