# Supply-detect reset missed short dips

mr_por fired in few of the 1 us dips of `make review-por`, and never in a dip to 1.0 V. We traced
it on mr_por alone (VDD dips of 1 us from the corner's VDD, a buf_1 load) and found three causes.

- The detector's load has a few nanoamperes near the threshold, and det carries about 10 fF.
- xpcap holds pbias while VDD falls, so the load's VSG collapses and the load turns off for
  microseconds until xbn pulls pbias back down.
- The decision pfet xap (W/L 0.42/2, on while VDD is good) coupled det to VDD through its
  inverted gate, so a fall drove det to -0.17 V at slow, the wrong way.

## Fix

- A fall detector: mem keeps the last VDD on a 32 fF MIM capacitor through a diode-connected
  pfet, and xfall (pfet_01v8_lvt 0.42/1, gate on VDD, now 0.42/4 against its leakage at 125 C) drives det high once VDD falls about a
  threshold under mem. xdk clears the delay node from det itself, because at 0 to 0.4 V the
  decision stages cannot.
- xap is 0.42/0.5, which cut the undershoot of det to -0.04 V.

## Attempts that failed

- xfall with its body on mem, or W/L 1/0.35, and a larger mem diode (4/0.35): at fast, 125 C the
  leakage of xfall into det held por_b low for good (1.3 uA through mr_por), and a 0.36 V step
  from 1.98 to 1.62 V fired the reset.
- xfall with L=0.5 and its body on VDD raised the rising threshold at fast to 1.38 V, and the
  falling one to 1.32 V.
- xfall as a pfet_01v8 left the threshold alone but missed the 1 us/V dip to 1.0 V at fast.

## Limit

At slow mem lags VDD by 0.2 to 0.3 V (the diode charges it in weak inversion at -40 C), and the
lvt threshold is about 0.55 V there. A dip from 1.62 V to 1.0 V is 0.62 V, so xfall does not
conduct, and the main detector cannot move det within 1 us with about 17 nA in the string at
1.0 V. The 1.0 V dip at slow stays unseen.

## Dips in the macro with the fall detector

We reran the dips of `make review-por` on commit 30d20de at tt (`signoff sim
signoff/moonrise.toml por_dip --corner tt --at low=0.4,1.0 --at edge=0.1u,1u`, and `--at edge=1u`
for the dip to 0 V). The dip lasts 1 us at its low level, and times count from VDD back above
90 %. The CI dip (0 V, 0.1 us/V) is in the supply-detect note.

| dip | fired at (V) | por_b held (us) | first correct edge (us) | runts | CLK before READY |
|---|---|---|---|---|---|
| 0.4 V, 0.1 us/V | 0.983 | 0.540 | 2.897 | 0 | 0 |
| 1.0 V, 0.1 us/V | 1.000 | 0.370 | 2.517 | 0 | 0 |
| 0.4 V, 1 us/V | 1.144 | 0.089 | 2.289 | 0 | 0 |
| 1.0 V, 1 us/V | 1.144 | 0.054 | 2.239 | 0 | 0 |
| 0 V, 1 us/V | 1.144 | 0.138 | 2.489 | 0 | 0 |

Every dip now asserts por_b at tt, where none of the 1 us/V dips did before. With 1 us/V edges
por_b is released on the way up, above the rising threshold, so its hold after 90 % is only 0.05
to 0.14 us. The 0.1 us minimum of the CI row belongs to the 0.1 us/V dip to 0 V and does not
apply to these cases. At slow only the 1.0 V dip with 0.1 us/V edges was rerun (`--corner slow --at low=1.0 --at
edge=0.1u`): por_b fired at 1.000 V and held 0.699 us, the first correct edge came at 3.200 us,
with no runt and no early edge. This is an artefact of the start. por_dip begins from an
operating point at the full VDD, which places mem at VDD, while a diode-charged mem lags VDD by
0.20 V at -40 C even 1 ms after VDD came up (por_alone with a 1 ms hold before the dip, a hand
run: mem 1.418 V, det at most 0.357 V, not fired). The other dips at slow and all of them at fast
were not rerun in the macro, because each dip costs 6 to 8 minutes of one thread.

## Attempts at the 1.0 V dip at slow

We ran mr_por alone on the por_alone bench of review/por.toml, which raises VDD in 20 us, lets
it settle for 20 us and then makes one 1 us dip (`make review-por-alone` runs its cases). The
check set was the 1.0 V dip at slow with 0.1 and 1 us/V edges, 0.4 V at slow, a step from 1.98 to
1.62 V in 0.1 us/V at fast and tt, 1.0 V at fast and tt with 1 us/V edges, and the release before
the dip at fast, 125 C. The attempts add up, each on top of the one before. mem and det in the table come from the 0.1 us/V dip with those nodes saved.

| attempt | change | slow, 1.0 V | mem before the dip (V) | det at most (V) |
|---|---|---|---|---|
| none (commit 0ad9c7c) | | not fired | 1.323 | 0.255 |
| 1 | xmc 1/0.5 and xfall 1/1 | not fired | 1.417 | 0.541 |
| 2 | xan 1.26/0.5, so that ok turns at a lower det | not fired | 1.417 | 0.484 |
| 3 | xmt, a pfet 0.42/8 from VDD to mem with its gate on pbias | not fired | 1.620 | 0.511 |

No attempt fired on the 1.98 to 1.62 V step, held por_b at fast, 125 C, or missed another dip of
the set, and the current of mr_por at fast rose from 0.221 to between 0.233 and 0.235 uA. In every attempt ok stayed at VDD
through the dip, because det reached its highest level only as VDD came back (41.12 us), and at
-40 C the lvt nfet needs more than 0.5 V on det. xmt charges mem to VDD, but in the fall it
conducts back into VDD, so mem fell to 1.24 V within the dip. None of the changes was kept.

The fall detector compares mem with VDD through a pfet threshold. A dip of 0.62 V must fire at
slow, where the lvt threshold is about 0.55 V and mem lags, while a step of 0.36 V must not fire
at fast, where mem follows VDD closely and the threshold is lower. A detector that catches this
dip needs a difference threshold that does not follow the pfet's, for example a comparator
between a divided VDD and a divided mem.
