# Comparator input window at every corner

Each comparator sees its capacitor's ramp against VL in phase one and against VH in phase
two, so one circuit must work from the lowest VL less 50 mV to the highest VH(63) plus the
phase-two overshoot and 80 mV. With the lowest VL at 0.136 V (fast, -40 C) and VH(63) at
0.666 V (slow, -40 C, 1.62 V) this is 0.085 to 0.77 V. The cmp_dc bench now judges that window,
where it used 0.10 to 0.75 V, and prints the tail's own current (tail_only_pct) next to the
supply current of the whole comparator (tail_var_pct). The second figure includes the gain
stage and the output inverter, so it also shows crowbar current when the output is undecided.

We want, at 1.62 V, at tt, slow and fast and at the crossings of the crossings review:
- the tail current within about 5 % over the window, with tail and pair saturated;
- td1 within 6 ns and a residual move (td2 - td1 at half bias less the same at full bias)
  within 1.0 ns in cmp_delay.

## The circuit as it stands

Commit da02195 (the L=1 lvt pair of 30d20de with the new window), `signoff sim` of cmp_dc at
1.62 V and of cmp_delay at the corner's supply:

| corner | tail_var_pct | tail_only_pct | tail VSD min (mV) | td1 (ns) | residual move (ns) |
|---|---|---|---|---|---|
| tt | 4.72 | 5.92 | 178 | 5.16 | 0.49 |
| slow | 37.12 | 46.58 | 55 | 4.93 | 0.45 |
| fast | 1.18 | 1.48 | 367 | 5.49 | 0.51 |
| fast, 1.62 V | | | | 5.64 | 0.50 |
| sf, -40 C | 51.85 | 64.92 | 33 | 4.58 | 0.40 |
| sf, 125 C | 5.95 | 7.44 | 191 | 5.56 | 0.52 |
| ss, 125 C | 3.27 | 4.10 | 231 | 6.07 | 0.57 |
| fs, 125 C | 113.13 | 1.25 | 413 | 9.96 | 2.13 |

The other crossings hold (tail_only_pct under 3.0 %, td1 under 5.5 ns), and ss with res and
cap low is the same as slow for the comparator alone. Note that td1 at ss, 125 C is already
0.07 ns over its budget. At fs, 125 C the
tail holds, but the output stage draws crowbar current at the bottom of the window, which is
the pair in triode at VL seen from the supply.

## Why one pair cannot cover both ends

We swept mr_cmp alone in a scratch DC deck with both inputs equal (not a project bench) and
read the operating points at 0.085 and 0.77 V:

| corner | pair VSG at 0.085 V | pair VSG at 0.77 V | d1 at 0.085 V | pair VSD at 0.085 V |
|---|---|---|---|---|
| slow | 0.921 | 0.776 | 0.617 | 0.389 |
| sf, -40 C | 0.967 | 0.803 | 0.564 | 0.488 |
| fast | 0.576 | 0.451 | 0.488 | 0.172 |
| fs, 125 C | 0.561 | 0.404 | 0.542 | 0.104 |

At the top the pair's source must stay about 0.13 V under VDD for the tail, so VSG at 0.77 V
must be under about 0.72 V at sf, -40 C. At the bottom the pair's source must stay about
0.15 V above d1, the VGS of the nfet load, so VSG at 0.085 V must be over about 0.6 V at fs,
125 C. The pair's VSG moves by 0.4 V between those two corners at one input level, and the
two ends pull the pair's size in opposite ways. A sweep of the lvt pair at the old load and
tail in the same scratch deck shows the trade (drop of the pair's current at 0.77 V against
0.3 V, and the pair's VSD at 0.085 V):

| pair | slow | sf, -40 C | fast | fs, 125 C |
|---|---|---|---|---|
| W=2 L=0.35 | 5.1 % | 9.4 % | 108 mV | 81 mV |
| W=8 L=0.35 | 2.3 % | 3.4 % | 37 mV | 23 mV |
| W=2 L=0.5 | 25.4 % | 40.3 % | 179 mV | 132 mV |
| W=16 L=0.5 | 5.1 % | 10.9 % | 53 mV | 26 mV |
| W=8 L=1 (now) | 33.8 % | 52.5 % | 172 mV | 104 mV |

A regular-vt pair at L=0.15 and 0.35 was no better (68 % and 99.8 % at sf, -40 C). A wider
nfet load lowers d1 by about 60 to 85 mV for four times the width, less than the 0.13 V that
the L=0.5 pair takes at the bottom.

## Attempts

Attempt 1 (commit 2dcc581, reverted by 708ad68): lvt pair W=32 L=0.5 in four fingers, lvt
load W=8 L=0.5 and gain nfet W=4 L=0.5. It held the tail within 4.05 % over 0.085 to 0.77 V
at slow (tail VSD 169 mV), but the pair had about 55 mV of VSD at 0.085 V at fast, 125 C, the
supply bench at fast lost READY during the supply steps, and cancel rose to 0.78 % at tt and
0.871 % at slow (extracted core).

Attempt 2 (commit 1437d0f): the tail at a quarter of the vbp_t unit's current density, from a
local diode (W=8 L=1) that one vbp_t unit feeds through an nfet mirror, and a tail of W=32 L=1.
This costs 5 uA more in each comparator. The pair is lvt W=8 L=0.5 with the old load.
A first sizing with pair and load at W=16 (two fingers) and the gain nfet at W=4 met the tail
everywhere (tail_only_pct 4.14 % at slow, 7.44 % at sf, -40 C) but was too slow: td1 7.31 ns
at tt, 7.25 ns at slow, 7.53 ns at fast, 11.24 ns at fs, 125 C. At W=8 (the commit):

| corner | tail_var_pct | tail_only_pct | td1 (ns) | residual move (ns) |
|---|---|---|---|---|
| tt | 1.25 | 2.21 | 4.23 | 0.39 |
| slow | 3.78 | 6.75 | 4.08 | 0.34 |
| fast | 0.91 | 1.60 | 6.07 | 1.01 |
| fast, 1.62 V | | | 7.81 | 1.24 |
| sf, -40 C | 8.99 | 15.98 | 3.77 | 0.31 |
| fs, 125 C | 62.28 | 1.48 | 18.18 | 0.86 |

The bottom at fast now misses both delay budgets, and fs at -40 C moves its residual by
1.02 ns, so it went no further. The same deck with
the pair at L=0.75 and L=1 gave 20.5 % and 33.1 % of tail_only_pct at slow, so the local
tail alone gains little: the pair's VSG, not the tail's saturation voltage, uses up the top.

Attempt 3 (commit e2f8700): attempt 2 with the nfet load at W=8 L=1 and the gain nfet at
W=2 L=0.5, which keeps the gain nfet at twice the load's current density.

| corner | tail_var_pct | tail_only_pct | td1 (ns) | residual move (ns) |
|---|---|---|---|---|
| tt | 1.25 | 2.21 | 5.26 | 0.50 |
| slow | 3.68 | 6.57 | 5.13 | 0.51 |
| fast | 0.91 | 1.60 | 5.82 | 0.66 |
| fast, 1.62 V | | | 6.51 | 1.11 |
| sf, -40 C | 8.71 | 15.49 | 4.81 | 0.49 |
| ss, 125 C | 1.14 | 2.00 | 6.29 | 0.56 |
| fs, 125 C | 68.97 | 1.49 | 12.88 | 1.84 |

The other crossings hold (tail_only_pct under 2.3 %, td1 under 5.9 ns, residual move under
0.67 ns). The top is mended at slow by the supply-current figure, while the tail alone still
falls 6.6 %. The bottom at fast is just inside the budgets at 1.98 V but misses both at
1.62 V, and fs, 125 C is worse than before.

Because the drawn core still holds the old comparator, we ran the macro benches on the
schematic core (the layout key of mr_core taken out of the configuration for these runs only,
not committed), with `signoff sim signoff/moonrise.toml BENCH --corner C`:

| bench | corner | attempt 3 (e2f8700) | old comparator (9343b0f) |
|---|---|---|---|
| supply | fast | 0.2167 %, code 63, READY held | 0.0221 %, code 63 |
| cancel | tt | 0.5399 %, code 41 | 0.4612 %, code 41 |
| cancel | slow | 0.4459 %, code 14 | not run |
| osc | fast | 83 good halves, 0 bad, duty 50.24 % | not run |

Every row holds, but the supply figure at fast grows tenfold. On the schematic core at fast
f(32) at 27 C is 5.69 MHz with either comparator, so the trim step stops at code 63 and the
trimmed frequency stays at 4.30 MHz. These runs therefore do not stand for the extracted core,
whose supply figure at fast was 0.089 %.

Attempt 3 is not kept: it misses td1 and the residual move at fast, 1.62 V, it makes fs,
125 C worse, and it would need four more devices drawn in layout/mr_cmp.tcl.

## What is left

The five-transistor stage with a diode-connected nfet load cannot hold both ends of the window
at the skewed crossings at 1.62 V, whatever the pair's size: at sf, -40 C the pair must be
short or wide for the top, and at fs, 125 C that same pair runs in triode at VL. A way out
that we have not tried is an input that does not sit on an nfet VGS at its drains, for
example a PMOS pair folded into nfet current sinks, which needs a sink bias and 10 to 15 uA
more in each comparator.
