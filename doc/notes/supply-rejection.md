# Supply row missed at fast: the first firing slows at low VDD

The whole sign-off run gave 0.729 % for the supply row at fast (limit 0.5 %), with f falling as
VDD rises (4.130, 4.100 and 4.081 MHz at 1.62, 1.80 and 1.98 V, code 60, 125 C), while f rises
with VDD at tt and slow.

Attempt 1, diagnosis only (the supply bench's deck at fast, run again with the core's nodes
saved). The main term does not move: (mean VH - VL/2) over the phase-two slope of c1 stays
within 0.06 % over the three levels, because VH, VL and Ic all move by about 2 % together. The
comparator delays do move. td1, at the VL crossing near 0.14 V, is 8.91, 7.56 and 6.62 ns at
1.62, 1.80 and 1.98 V, while td2, at VH near 0.59 V, stays at 7.2, 7.0 and 6.8 ns. So td2 - td1
changes by 1.15 ns between 1.62 and 1.80 V, about 0.5 % of the half period. The DC sweep of the comparator at fast, 1.62 V
(make review-cmp) holds its tail current within 3.6 % down to 0.10 V, so the tail stays
biased; the likely cause is the small headroom of the pair and its load at the bottom of the
range at 125 C, which a lower VDD shrinks further. That cause is not confirmed yet.

Fix not made yet: the comparator needs more room at the low end at fast, for example a lower VGS
in the mirror load (nfet_01v8_lvt or a wider device) or a higher VL, and then the supply, cancel
and osc rows at every corner again. The row stays in signoff/pending.

## Attempt 2: the cause confirmed, the comparator's load mended

Operating point of mr_cmp alone (ff models, 125 C, inputs at 0.14 V, tail fed by a 2.5 uA
diode as in the bias block): the regular-vt mirror load sat at 0.60 V, so the input pair's
drain was only 0.12 V below its source at 1.62 V and 0.15 V at 1.98 V, against a saturation
voltage of about 0.2 V. The pair ran in triode at VL, and its VSD moved with VDD through the
body effect of the n-well on VDD. That is the cause. A ramp bench of the comparator alone at the
same corner (2Ic/C ramp through 0.14 V, Ic/C ramp through 0.6 V, delays to the buffered
output) gave:

| comparator | td1 at 1.62 / 1.98 V (ns) | td2 at 1.62 / 1.98 V (ns) | td2 - td1 moves |
|---|---|---|---|
| regular-vt load and gain nfet | 10.39 / 7.83 | 7.82 / 7.69 | 2.42 ns |
| lvt load, regular gain nfet | 13.78 / 10.08 | 8.71 / 8.54 | 3.54 ns |
| lvt load and lvt gain nfet | 5.90 / 5.73 | 7.11 / 7.00 | 0.06 ns |
| lvt load, body on the tail | no firing at VL | | |

The lvt load alone moved the balance point of o1 under the gain nfet's threshold, so the gain
nfet is lvt too, at the load's current density. mr_cmp now has that pair of changes. The
whole macro then gave (supply bench, schematic core, one run each):

| corner | f at 1.62 / 1.80 / 1.98 V (MHz) | dev |
|---|---|---|
| fast, code 60 | 4.0087 / 4.0187 / 4.0253 | 0.25 % |
| tt, code 31 | 3.9824 / 3.9954 / 4.0043 | 0.33 % |

f now rises with VDD at every corner. The paths bench (`make review-paths`, whole macro at
code 32, side A, one transient for each supply) took the rest apart at fast:

| part (ns) | 1.62 V | 1.98 V |
|---|---|---|
| td1, VL crossing to the comparator's output | 5.350 | 5.025 |
| tlog1, firing to leg B off (buffer, ph1 flop, nor2) | 0.431 | 0.319 |
| td2, VH crossing to the output | 6.347 | 6.069 |
| tlog2, firing to c2's release (buffer, done flop, latch, delay cell, nand, or) | 1.023 | 0.751 |
| start of c1 at its release (mV) | 12.5 | 13.8 |

(td2 + tlog2) - (td1 + tlog1) falls 0.11 ns over the supply range, and the start voltage, which
the period loses as C Vstart / 2Ic, rises by 1.3 mV (0.2 ns). Both make f rise with VDD.

- The discharge switches went from W=1 to W=3, to cut the start voltage that both legs'
  current leaves across them. Measured at the middle of the release edge it fell only from
  12.5 to 10.3 mV at fast, 1.62 V, because the wider gate also releases more slowly.
- Leg B now leaves the capacitor through a replica of the release path's cells (inverter, nand,
  delay cell, buffer), so tlog1 grows with the same cells. At fast this moved tlog2 - tlog1 by
  0.09 ns over the supply range instead of 0.16 ns.

With both, the supply bench gave 0.297 % at tt (3.9778 / 3.9896 / 3.9988 MHz, code 31) and
0.182 % at fast (4.0112 / 4.0185 / 4.0236 MHz, code 60) on the schematic core. On the
extracted core slow gave 0.581 % (3.9631 / 3.9863 / 3.9950 MHz, code 5), missed. The paths
bench at slow with the extracted core showed why: tlog2 - tlog1 falls from 0.93 to 0.54 ns and
td2 - td1 from 2.29 to 2.02 ns between 1.62 and 1.98 V, 0.66 ns of a 163 ns half.

A longer replica (adding a nand and an or to the leg B path) balanced the logic at fast, but
the slow deck at 1.62 V then failed its operating point and crawled (over 25 CPU-minutes for
6 us), so it was taken out again; the circuit keeps the shorter replica.

The extracted core also shows a second start-voltage term: when a capacitor is released, it
rises about 50 mV in 2 ns, three times its ramp rate, because leg A still joins it to the
other capacitor, which is not yet empty (sa2 stays on until raw_d falls while dis2 has only
just turned on). This charge moves with VDD and temperature, and the next attempt is to empty
the old capacitor before leg A joins them. The supply row stays in signoff/pending.

## Attempt 3: leg A off the old capacitor at once, and a longer first logic path

Two changes to mr_phase:
- Leg A now follows the raw-clock latch's two outputs (sa1 from raw_b, sa2 from raw_clk, each
  through a buffer). The latch switches them one after the other, so leg A still reaches the
  new capacitor first, but it leaves the old one at once instead of a delay cell later. Each
  discharge switch lets go when the other side's leg A gate has fallen (dis1 = sa2 or reset,
  dis2 = sa1 or reset), so both releases pass the same three cells and the dlygate in the
  release path is gone.
- Leg B leaves the capacitor after two more delay cells (dlygate4sd3), so tlog1 grows toward
  tlog2 plus the comparator's extra delay at VH, with the same supply dependence.

Paths bench (`signoff sim signoff/moonrise.toml paths --corner slow --at vdd=1.62,1.98`, code
32, extracted core), E = (td2 + tlog2) - (td1 + tlog1):

| circuit | E at 1.62 V (ns) | E at 1.98 V (ns) | E moves | start of c1 / c2 at 1.62 V (mV) |
|---|---|---|---|---|
| attempt 2 | 3.223 | 2.559 | 0.66 | 12.8 / 7.3 |
| leg A from the latch, release through a delay cell | 3.244 | 2.562 | 0.68 | 5.2 / 7.5 |
| and two more dlygate4sd1 on leg B | 2.872 | 2.335 | 0.54 | 5.2 / 7.3 |
| with two dlygate4sd3 in their place | 2.687 | 2.197 | 0.49 | 5.2 / 7.3 |
| and release through buffer and or2 (this circuit) | 2.421 | 2.056 | 0.37 | 8.3 / 1.6 |

The start of a released capacitor no longer takes charge from the other one: 2 ns after its
release c1 stands at 15.7 mV at 1.62 V and 14.5 mV at 1.98 V at slow, where attempt 2 gave
19.9 and 22.3 mV with c1 and c2 starting 5.5 mV apart. With this circuit E moves by -0.08 ns
at tt and -0.22 ns at fast over the supply range (same bench), so the logic now slightly
over-corrects there. What is left at slow is the comparator: td2 falls 0.81 ns and td1 0.54 ns
from 1.62 to 1.98 V, because the tail loses headroom at VH at 1.62 V and -40 C.

The supply bench (`signoff sim signoff/moonrise.toml supply --corner C`, extracted core):

| corner | code | f at 1.62 / 1.80 / 1.98 V (MHz) | dev |
|---|---|---|---|
| tt | 32 | 3.9820 / 3.9830 / 3.9825 | 0.025 % |
| slow | 5 | 3.9753 / 3.9904 / 3.9886 | 0.379 % |
| fast | 60 | 4.0207 / 4.0221 / 4.0185 | 0.089 % |

The row is met at every corner. Slow stays above the 0.3 % aim until the comparator keeps its
tail current at VH at 1.62 V.

## The supply figure over the trim range

The supply bench trims first, so CI sees one code at each corner. `make review-supply-codes`
runs the same bench at fast with the code forced instead (`--at code=0,32,63`, which the bench
reads as SIGNOFF_CODE and then skips the trim step). Without `--at code` the bench is unchanged.
Run on commit 451d9cc, extracted core, fast (ff, 125 C, res and cap low):

| code | f at 1.62 V (MHz) | f at 1.80 V (MHz) | f at 1.98 V (MHz) | dev |
|---|---|---|---|---|
| 0 | 6.89586 | 6.88591 | 6.87043 | 0.2248 % |
| 32 | 5.19425 | 5.18861 | 5.18355 | 0.1087 % |
| 63 | 3.91422 | 3.91341 | 3.90724 | 0.1576 % |

Every code meets the 0.5 % row and the 0.3 % aim at fast. f falls slightly as VDD rises at every
code. This matches the over-correction of the logic paths at fast found in attempt 3. Code 0 has the
shortest period, so the fixed part of the delays weighs most there. Codes at tt and slow were
not run.

## The supply figure at slow depends on where its windows lie

To save CPU time, we tried a shorter supply transient: 1.62, 1.98 and then 1.80 V, 1.7 us each,
every window starting 0.3 us after its step (`signoff sim signoff/moonrise.toml supply --corner
slow`, commit 8fddf42 with that bench). It gave 3.9880, 3.9675 and 3.9995 MHz at 1.62, 1.98 and
1.80 V, which is 0.80 % and misses the row. The bench as it stands measures 1.80 V first, right
after READY, then 1.62 and 1.98 V after 0.6 us each, and gave 0.379 %. So at slow (-40 C, res and
cap high) the frequency is still moving for microseconds after READY or after a supply step,
and the row's figure depends on the window. The bench keeps its windows. The slow settling
(ladder, bias or reset release) is not found yet, and the row is listed as supply-settling.

### Where the settling lies (osc deck at slow, commit 3bdc394, run by hand for 5 us)

Per period after READY the frequency at slow (TRIM 32, extracted core) read 3.1224, 3.1086,
3.1034, 3.1014 and 3.1005 MHz and settled at 3.1000 MHz: the first period lies 0.72 % high and
the error decays with a time constant of about 0.4 us, still 0.1 % one microsecond after READY.
At tt the same deck went from 3.9886 to 3.9816 MHz within about 1 us, and at fast it rose from
5.1857 to 5.1913 MHz. The bench's windows start 0.1 us after READY, so the slow figure carries
about 0.25 % of this settling.

What was measured:
- IL, read by a sense source in the IL leg, stays at 4.75 uA within 0.04 % from 2.5 us on.
- The bias gates (vbp_l, vbp_c, nbias, nctat) are settled by 2.0 us.
- Between 2.5 and 5 us vl rises from 0.14475 to 0.15111 V and vh from 0.4908 to 0.5117 V
  (+4.3 %), while the drop from the ladder's top to vh stays at 0.147 V.
- The comparators' cascode bias vbpc creeps by 10 mV, but an ideal source in its place, or a
  ten times smaller filter capacitor on it, left the settling unchanged, so it is not the cause.
- The extracted wire capacitance on the ladder nodes is small (vh 139 fF, vl 88 fF, top 33 fF).
- At tt with the reference inputs idle, vh is settled by 2.5 us.

So the current into the ladder's lower part is short by about 0.2 uA at READY and recovers with
a time constant of about 0.45 us, while IL itself is settled. That run did not find the path
of the current. The next run follows.

### The cause: the ladder's own time constant

We ran the osc deck at slow by hand again (TRIM 32, extracted core of commit 451d9cc, 5.5 us),
with 0 V sense sources on each reference switch, on the vh decoupling capacitor and on the
tree's output, and with every ladder node saved. The bias starts near 1.25 us, phase_rst_b is released at 2.04 us and READY rises at
2.65 us. From READY on, the periods read 3.1225, 3.1087, 3.1033, 3.1015, 3.1006, 3.1003 and
3.1002 MHz. Over the same periods vh rose from 0.5062 to 0.5112 V and vl from 0.1491 to
0.1507 V, so VH - VL/2 rose by 0.97 %.

- The two reference inputs take 43 nA each from vh and return it to vl, the same in the first
  period after READY and 2 us later. They set the mean shift of vh, not its settling.
- The vh decoupling capacitor takes 9.5 nA in the first period and 0.7 nA at the end.
- The current in each ladder segment, from its voltage, rises between the first period and
  2 us later by 0.02 % at the top, 0.32 % just above tap 32, 0.63 % just below it, 0.93 % at
  tap 0 and 1.07 % below vl. The current is lost a little at every tap, not at one node.
- The loss at a tap follows the trim tree. It is smallest at odd taps, whose leaf switch is
  off, and grows with the number of tree levels that the tap drives through switches that are
  on. Against an odd tap, taps 2, 6, 10 and so on lose about twice as much, taps 4, 12, 20 and
  so on four times, taps 8, 24, 40 and 56 seven times and taps 16 and 48 eleven times. Tap 32,
  which drives the whole path and vh, loses most.

The missing current charges the capacitance of the trim tree, which hangs on the taps. The
ladder is fed at its top by a current source, so it settles with its whole resistance (about
140 kOhm at slow) against that capacitance. We checked this on the extracted mr_core alone at
slow, TRIM 32, with the reference inputs held on vl and IL stepped from 0 to 4.75 uA:

| core variant | time constant of vh | vh within 1 % after the step |
|---|---|---|
| as drawn, IL from an ideal source | 0.329 us | 1.54 us |
| as drawn, IL from the mirror (vbp_l stepped) | 0.329 us | |
| without the two 0.5 pF MIM decoupling capacitors | 0.263 us | |
| without the extracted wiring capacitance | 0.255 us | |
| without both | 0.188 us | |
| without the tree's 126 nfets (capacitors and wiring kept) | 0.06 to 0.07 us | |
| as drawn, tt (27 C, 1.8 V) | 0.285 us | 1.33 us |
| as drawn, fast (125 C, 1.62 V) | 0.246 us | 1.15 us |

The mirror plays no part, and the tree's devices are most of the capacitance, with the
decoupling capacitors and the wiring making up the rest. At slow READY comes 1.4 us after the
bias starts, before the ladder is within 1 %, which is the 0.72 % of the first period. The
tree's widths (4, 6, 8, 12, 16 and 20 um from the leaves to vh, note "Trim tree above 3 kOhm")
tripled its width for the sake of its resistance, and that note already found the
longer settling at tt.

Attempt at a mend, not taken. The schematic ladder alone at slow with the same step, and its
tree resistance at fast, 125 C, 1.62 V, code 63 with the tap at 0.655 V (1 uA drawn from vh
at the operating point):

| tree widths (um) | time constant of vh | tree resistance |
|---|---|---|
| 4, 6, 8, 12, 16, 20 (as built) | 0.253 us | 1.59 kOhm |
| 2, 3, 8, 12, 16, 20 | 0.204 us | 2.48 kOhm |
| 2, 3, 4, 6, 8, 10 | 0.169 us | 3.17 kOhm |
| 2 throughout | 0.141 us | 6.49 kOhm |
| as built, without the decoupling capacitors | 0.187 us | |

This way of measuring the resistance gives about two thirds of the figures in the tree note
(1.59 against 2.35 kOhm as built, 6.49 against 9.6 kOhm at W=2), so only the ratios compare. A
narrower tree buys 20 to 35 % of the time constant for 1.6 to 2 times its resistance, which
the tree note limits, and the decoupling capacitors filter the reference inputs' charge. Neither
ends the settling at slow. A mend needs the release to wait until the ladder has settled (about
1 us more at slow, so wake time grows) or the ladder's top to be precharged at the bias start
close to IL R, which nothing in the macro provides yet. Nothing was changed. The osc, supply and
cancel benches were not rerun for this item.
