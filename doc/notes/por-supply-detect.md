# Supply-detect reset

mr_por holds por_b low while VDD is under its threshold, and for a short time after VDD comes
back. por_b reaches the sequencer through the hook's buf_1 and clears every flop, so a ramp or a
dip with EN tied high starts the sequencer from OFF.

## Design

- A res_high_po string of 12.4 MOhm ends in a diode-connected nfet_g5v0d10v5. A sense device of
  the same kind, at 16 times the diode's current density, compares tap with the diode, so tap
  must stand a PTAT step above the diode's VGS. The string ratio (12.4 over 4.4 MOhm, 2.82) scales that step, and
  the thick-oxide VGS (about 0.65 V at tt) falls with temperature about as fast as the scaled
  step rises.
- An nfet copy of the diode current feeds a pfet_01v8_lvt mirror, which gives the detector its
  load (an eighth of the string current), the hysteresis current (a sixteenth, fed into tap once
  VDD is good) and the delay current (a quarter).
- Two inverters with lvt devices read det and drive the hysteresis switch and the delay node.
  The delay node (8 fF) is cleared at once while VDD is low and charged by the delay current
  once it is good, and two inverters give por_b.
- A fall detector drives det high when VDD falls about a pfet threshold under its last level,
  which mem holds on 32 fF, and clears the delay node from det (doc/notes/por-fall-detect.md).
- The upper 8 MOhm lie over an n-well on VDD, so tap follows fast supply edges. A 50 fF MIM
  capacitor holds pbias low at power-up, so that the mirrors settle from below within
  nanoseconds (doc/notes/por-startup-default.md).

Below about 0.6 V no gate switches and por_b follows VDD. The reset that counts is the low level
that por_b holds from there until after VDD is good.

## Flop state-loss level

We held a sky130_fd_sc_hd__dfrtp_1 with each stored level against the other level on D, with CLK
low and high, and dipped its supply to levels from 0 to 1.0 V in 0.05 V steps
(`signoff sim signoff/moonrise.toml por_flop --corner slow,fast --at hold=100u --at edge=0.1u,1u`,
run by `make review-por`).

| dip | slow | fast |
|---|---|---|
| 100 us hold, 0.1 us/V edges | kept at every level | lost at 0.15 V and below |
| 100 us hold, 1 us/V edges | kept at every level | lost at 0.15 V and below |
| 1 us hold, 0.1 and 1 us/V edges (tt) | | kept at every level, down to 0 V |

At -40 C the nodes keep their charge for far longer than 100 us. An earlier run of the same bench
at slow, with a 4 ns maximum step and without Gear, lost the state at 0, 0.1 and 0.15 V but not
at 0.05 V, so the slow result depends on the integration and we do not rely on it. We take
0.15 V, the fast result, as the state-loss level, and 0.5 V as the lowest allowed falling
threshold.

## Threshold, hysteresis and current

por_trip ramps VDD from 0 to the corner's VDD and back in 100 us each way, at the corner's
temperature (`signoff sim signoff/moonrise.toml por_trip --corner C`, and `--at temp=125` and
`--at temp=-40` for the crossings). The rising threshold is VDD at the release of por_b, so it
includes the delay, about 0.01 V on this ramp. The current is taken at the corner's VDD with
por_b released, and a buf_1 load on its own supply.

| corner | rising (V) | falling (V) | hysteresis (V) | current (uA) |
|---|---|---|---|---|
| tt | 1.208 | 1.060 | 0.148 | 0.138 |
| slow | 1.222 | 1.031 | 0.191 | 0.087 |
| fast | 1.188 | 1.078 | 0.110 | 0.211 |

These are from commit 158ee61. We require the falling threshold to stay 0.8 V above the flop's
state-loss level (at least 0.95 V) and the rising one 0.2 V under 1.5 V (at most 1.30 V). Over
the crossings of review/crossings.toml the rising threshold lies between 1.153 and 1.271 V and
the falling one between 0.976 and 1.134 V (note "Supply-detect thresholds at the crossings"). In the macro the
power bench at fast gives idd_pd = 1.445 uA on 158ee61 (`signoff sim signoff/moonrise.toml power
--corner fast`), against 1.452 uA with xfall at L=1, 1.447 uA before the fall detector and
1.277 uA with por_b tied high.

## Reset in the macro

CI runs por_ramp (VDD from 0 in 1 us) and por_dip (1 us at 0 V, 0.1 us/V edges) with EN tied high
at every corner. Times count from VDD above 90 %.

| bench, corner | por_b held (us) | first correct edge (us) | READY (us) | runts | edges before READY |
|---|---|---|---|---|---|
| por_ramp, tt | 0.842 | 3.024 | 2.896 | 0 | 0 |
| por_ramp, slow | 2.243 | 4.677 | 4.514 | 0 | 0 |
| por_ramp, fast | 0.260 | 2.383 | 2.285 | 0 | 0 |
| por_dip, tt | 0.617 | 2.832 | 2.704 | 0 | 0 |
| por_dip, slow | 1.348 | 3.768 | 3.606 | 0 | 0 |
| por_dip, fast | 0.365 | 2.407 | 2.308 | 0 | 0 |

These come from `signoff sim signoff/moonrise.toml por_ramp --corner C` and the same for
por_dip, one corner at a time, on commit 158ee61. Before it (xfall at L=1, a 12 MOhm string) the
hold after the ramp at slow was 2.031 us. The lower bottom ratio lengthens it to 2.243 us, which
is the figure closest to its 2.5 us limit. At tt one run took 3.9 minutes (por_ramp) and 5.6
minutes (por_dip) of wall time on one thread. The run logs hold no CPU time, so these are the
times from deck to post step, while one other ngspice shared the machine.

The hold is longest after the ramp at slow, because the string and the diode node settle from the
ramp's end. On a fast fall the reset asserts early (at 1.48 V at tt, 1.05 V at fast), because tap
follows VDD down before the diode does. At slow the detector cannot follow a 0.16 us fall, so
por_b follows VDD down and back up, and asserts 6 ns after VDD is back, for 1.08 us.

## The recover dip

The falling threshold (0.98 to 1.13 V) lies above the recover bench's 0.8 V at every corner, and
the flop's state-loss level (0.15 V) lies far below it. So a slow fall to 0.8 V asserts por_b,
while a flop that is not reset would still keep its state there.

In the recover bench's own dip (50 ns edges, 1 us at 0.8 V) por_b does not fire at any corner
(`signoff sim signoff/moonrise.toml por_dip --at low=0.8 --at edge=0.05u`, fired = 0 at tt, slow
and fast). At 0.8 V the thick-oxide diode leaves the string with a few nanoamperes, or none at
slow, and det cannot move within the microsecond. The sequencer is restarted by bias_ok and the
watchdog, as before, and the gates of the sequencer hardly switch at 0.8 V either. recover gave
2.028, 2.200 and 1.879 us at tt, slow and fast, with no runt
(`signoff sim signoff/moonrise.toml recover --corner C`), as it did with por_b tied high.

## Dips on the reset alone

Dips of 1 us from the corner's VDD on mr_por alone with a buf_1 load, with the fall detector.
"Fired" means por_b under half of VDD with VDD above 0.2 V, and the release counts from VDD back
above 90 %. These runs used a scratch deck, not a bench of the project.

| dip | tt | slow | fast |
|---|---|---|---|
| 0 V, 0.1 us/V | fired at 0.90 V, held 0.56 us | fired at 0.90 V, held 1.15 us | fired at 1.28 V, held 0.36 us |
| 0 V, 1 us/V | fired at 1.11 V, held 0.14 us | fired at 0.75 V, held 0.83 us | fired at 0.99 V, held 0.04 us |
| 0.4 V, 0.1 us/V | fired at 0.90 V, held 0.45 us | fired at 1.00 V, held 0.84 us | fired at 1.28 V, held 0.28 us |
| 0.4 V, 1 us/V | fired at 1.11 V, held 0.02 us | fired at 0.75 V, held 0.40 us | fired at 0.99 V, held 0.00 us |
| 1.0 V, 0.1 us/V | fired at 1.00 V, held 0.30 us | not fired | fired at 1.28 V, held 0.23 us |
| 1.0 V, 1 us/V | fired at 1.11 V, held 0.00 us | not fired | fired at 1.00 V, held 0.00 us |
| 1.62 V, 0.1 us/V | | | not fired |

With 1 us/V edges VDD takes 0.2 to 0.6 us from the rising threshold to 90 %, so a short hold
after 90 % still means a release above the rising threshold. The dip to 1.0 V at slow is missed
(doc/notes/por-fall-detect.md).

## Review runs before the fall detector

`make review-por` at commit 107047c ran the cases that CI leaves out, once, at tt, slow and fast. The dips last
1 us at their low level. "Fired" tells whether por_b was asserted, and the times count from VDD
back above 90 %.

| case | tt | slow | fast |
|---|---|---|---|
| dip to 0.4 V, 0.1 us/V | fired, held 0.44 us, edge 2.65 us | not fired, edge 2.09 us | fired, held 0.26 us, edge 2.48 us |
| dip to 1.0 V, 0.1 us/V | not fired, edge 1.53 us | not fired, edge 1.53 us | not fired, edge 0.11 us |
| dip to 0.4 V, 1 us/V | not fired, edge 1.25 us | not fired, edge 3.06 us | fired at 1.12 V, edge 2.06 us |
| dip to 1.0 V, 1 us/V | not fired, edge 0.69 us | not fired, edge 1.02 us | not fired, edge 0.20 us |
| dip to 0 V, 1 us/V | not fired, edge 1.46 us | not fired, edge 1.98 us | fired at 0.71 V, edge 2.26 us |
| VDD from 0 in 100 us | READY lost at 93.0 us (1.67 V), not back by 106 us | released at 1.25 V, edge 0.05 us | READY lost at 82.3 us (1.63 V), not back by 106 us |

No case had a runt or a CLK edge before READY. In the 100 us ramps at tt and fast, por_b was
released at 1.25 and 1.23 V and READY rose 2.4 and 1.9 us later. The clock then ran until READY
fell at 1.67 and 1.63 V, with por_b still high, and the sequencer did not bring it back within
the remaining 13 and 24 us. On commit 30d20de the ramp at tt kept READY to the end of the run (doc/notes/por-slow-ramp.md).

## Open weakness before the fall detector

The detector reacts within microseconds only while VDD stays near its threshold, because its
load has a few nanoamperes there. A 1 us dip that stays above about 0.5 V is not seen, and at tt
and slow even a dip to 0 V is missed when its edges take 1 us/V. In the CI dip (0.1 us/V to 0 V)
and after a ramp the reset comes from the return edge and the slow rise through the threshold.
Faster detection at low VDD needs either more string current or a detector whose load keeps its
bias while VDD falls (the 50 fF on pbias holds the load's gate while its source falls). The flops
keep their state down to 0.15 V for 100 us, and through 1 us even at 0 V, and in every missed
case the sequencer was restarted by bias_ok and the watchdog, with the first correct edge within
3.1 us.
