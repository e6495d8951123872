# Precharge of the ladder top

The ladder is fed at its top by the current source IL, so its taps settle with the whole
string's resistance against the trim tree's device capacitance (0.33 us at slow, the note "The
ladder at READY"). At slow the first whole period after READY ran 0.68 % fast at TRIM 32.

## The circuit

mr_pre (spice/mr_pre.spice, a schematic block like mr_bias) works while phase_rst_b is low:

- a boost leg of four mirror units on vbp_l and vbpc, 2 IL, into the top through an nfet
  (on vbp, with twice the bias block's ladder-top share, since the one-line bias);
- a shunt of R/2 from the top to VSS, built from the ladder's own mix (4 of its 8
  res_generic_po pieces, 32 segments of w=2.85, 13 narrow units) so that it tracks R.

The top then sits at (3 IL)(R/3) = IL R, the level it keeps once the oscillator runs, and a tap
that sat behind R_below now sits behind R_below || (R_above + R/2), about half at code 32. Both
parts leave together at the release. mr_core brings the ladder top out as the port top; the
macro routes it to mr_pre as ladder_top. In power-down the mirror line is at VDD, so the block draws
nothing.

A study with ideal sources on the schematic ladder at slow (IL stepped at 0.1 us, released at
0.9 us) put vh at the release 5.35 % low without a precharge, and 0.66, 0.18 and 0.10 % low for
a boost of 1, 2 and 3 IL with shunts of R, R/2 and R/3. Two IL is where more boost stops
paying, because the taps still charge through the string itself.

## Design failures on the way

Hand decks: the extracted mr_core and the bias of the rehearsal run folder of commit d8cfc31,
EN at 0.1 us, TRIM 32, the legs held at 0.3 V, mr_pre's phase_rst_b from a bench source. The
level is vh after 2.9 us of precharge against vh 4 us after the release.

1. Shunt of 26 narrow units and 4 generic pieces (63.4 kOhm): the level read 1.91 % low at
   slow, 1.24 % at tt and 0.46 % at fast. With sense sources in the boost leg and the shunt, the
   boost was 2 IL within 0.5 %, but the shunt was 2.9 % under R/2 at slow and 1.9 % at tt: the
   ladder's R is 129.7 kOhm at tt, not the 127.9 kOhm of the tap table, and the narrow units
   move less with the corner than the segments. Fix: the ladder's own mix, with the segments'
   length set so that the level matched (+0.11, +0.04 and -0.04 % at slow, tt and fast).
2. Switch at the shunt's foot: after the release vh went from 0.30 % high to 0.11 % low 0.7 us
   later at tt. The shunt's nodes, left floating, charged up to the top's voltage from the top
   at each release. Fix: the switch sits at the top of the shunt, so the shunt empties into VSS.
   At W=10 the level was +0.44, +0.02 and -0.13 % at slow, tt and fast (27 C), the switch's
   resistance making the spread; W=20 with the segments at 6.09 um gives +0.24, +0.01 and
   -0.11 %, and -0.15 to +0.42 % at -40 and 125 C.
3. Precharge to the running level (commit 73d34d8, by then with the settled check on
   vh - vl/2): once the oscillator runs, the reference inputs' charge takes vh's mean 5 to 9 mV
   under the idle level, so the shunt was made 2.3 % short of R/2 to put the ladder 1.5 % under
   IL R. The trim bench's nominal runs (`signoff sim ... trim --samples 0`) then waited longer
   for a settled ladder after READY, not shorter: 0.87, 1.12 and 0.87 us at tt, slow and fast
   against 0.62, 1.12 and 0.87 us at the idle level. Per-period means of vh showed it rising
   after the release in both cases, by about 6 and 2.4 mV at tt: vh fell at the release
   whatever the level, which item 4 traces to the precharge's own switching. The level went
   back to IL R.
4. The release itself took the ladder down. In a hand deck at tt with the release at 1.8 us
   (the legs held, no oscillation), vh fell by 13 mV (2.5 %) within 50 ns of the release and
   came back with the ladder's time constant. Two causes, in that deck:
   - the switches' channel charge and their gates' falling edge through the overlap, about
     15 fC onto the top: half-size dummies with drain and source on the top, driven by
     phase_rst_b, took vh's fall to 1.7 %;
   - the boost leg, turned off at its drain, kicked vbp_l by 22 mV (and vbpc by 34 mV) through
     its units' gate-drain capacitance as their drains rose, and IL fell by about 0.6 % for tens
     of nanoseconds. Fix: the leg's gates are joined to vbp_l and vbpc through nfet pass
     switches while pre is high and pulled to VDD otherwise, so it turns off at its gates.
   With both, vh after the release stays within 0.17 % at tt (0.03 % 0.4 us later), 0.05 % at
   slow and 0.50 % at fast (0.11 % 0.4 us later), and neither bias line moves.

## Results

osc and the trim bench's nominal part with the extracted core, `signoff sim
signoff/moonrise.toml osc trim --corner C --samples 0` on commit b32e79c; the first column from
the rehearsal run of commit d8cfc31, before the precharge. The wait is from READY until the
first window may open (trim.ready_wait_us: vh's mean over a period still moving by 0.28 mV or
more, and from commit 73d34d8 that of vh - vl/2).

| corner | first_period before | first_period now | ready_wait before | ready_wait now |
|---|---|---|---|---|
| tt | 0.1657 % | 0.0603 % | 0.87 us | 0.88 us |
| slow | 0.6785 % | 0.0988 % | 1.62 us | 0.62 us |
| fast | 0.1072 % | 0.1273 % | 0.37 us | 0.62 us |

wake at c77b84f (the first precharge): 2.1768, 2.3537 and 2.0276 us at tt, slow and fast.

What the wait still holds is the running shift of vh and vl that the reference inputs' charge
sets up once the oscillator runs, with the ladder's own time constant: per-period means of
vh - vl/2 at tt fell by 1.18, 0.59 and 0.29 mV after the release, and at slow rose by 0.64,
0.31 and 0.14 mV. Its sign differs between the corners, so no one precharge level takes it
away; the wait is about a third shorter summed over the three corners, not gone.
