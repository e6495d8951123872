# Mismatch spread of f(32) against the trim range

The specification's trim row asks that a code chosen on the model reach 4.00 MHz +-1 % at 27 C
at every process corner and mismatch sample. At slow a nominal part already trims to code 2,
and code 0 lies only 3.2 % above 3.96 MHz, so a sample whose f(32) runs more than about 3 %
slow cannot be trimmed however the code is chosen.

## The fault on the project's own benches

`make review-trim-mc` (the trim bench on the nominal part and 30 fixed-seed samples at slow, on
commit 6894512 with this target added) gave:

| runs | met | missed | lowest f of a miss | codes of the misses |
|---|---|---|---|---|
| 31 | 24 | 7 (samples 6, 10, 13, 21, 24, 26, 28) | 3.683 MHz (sample 28) | 0 |

The model's calibration (measured f over the model's f at the starting code) ran from 0.903 to
1.105 over the samples. The CI's five samples had moved f(32) by only -2.4 to +2.1 %, and so
passed.

The spread bench (bench/spread.sp: the bias, the mirror, the ladder at code 32 and the charge
return, settled from power-down at 27 C) gives sigma/mean of Ic/(VH - VL/2) over the same 30
seeds of 4.79 % at slow and 4.55 % at fast (`signoff sim signoff/moonrise.toml spread --corner
slow,fast --at temp=27`). That figure carries every term of f(32) but the comparator's offsets
and delays.

## Cause

Ic/IL moved against VH - VL/2. A first-order sensitivity of f_index = Ic/(VH - VL/2) to a 1 mV
gate offset on each transistor, scaled by the kit's threshold mismatch for its area, gives at
slow, 27 C (DC deck of this design, hand run):

| device | block | share of sigma(f) |
|---|---|---|
| xcp1, xlp1: the pfet diodes of the Ic and IL lines | mr_bias | 1.96 and 1.94 % |
| xml1, xml2: the mirror's IL leg units (W=4 L=2) | mr_mirror | 0.98 % each |
| xm3, xm4: the beta multiplier's lvt pfet pair (W=2 L=4) | mr_bias | 0.97 and 0.91 % |
| xlnc, xcnc, xcnp, xlnp: the lines' CTAT and PTAT fingers | mr_bias | 0.68, 0.61, 0.54, 0.44 % |
| xma1 to xma4: leg A units | mr_mirror | 0.51 % each |
| all transistors, summed in quadrature | | 3.80 % |

- IL and Ic came from two bias lines (vbp_l and vbp_c), each with its own pfet diode and its own
  mix of PTAT and CTAT fingers at weak inversion, so every mismatch between the two lines moved
  Ic/IL at full weight.
- Ic/IL must rise by about 550 ppm/K against the ladder's drift, so it is a different mix of the
  beta multiplier's current P and the CTAT current C. Any error in P against C moves it by 0.14
  of that error, and the multiplier's pfet pair moved P by 7 % (1 sigma).
- The mirror units themselves (W=4 L=2 at 2.5 uA) left 1.7 % between the IL leg and leg A.

## Fix

The structure that the specification names stays: a beta-multiplier bias with its start-up
branch, the ladder that carries the mirrored current, and the wide-swing cascoded mirror. What
moved is where Ic/IL is made and how well the parts that make it match.

- One mirror line. mr_bias has one pfet line, vbp, for the mirror's IL leg and both Ic legs,
  so the line's diode and its PTAT and CTAT fingers no longer enter Ic/IL. The difference that
  the two lines made is injected at the ladder top instead: two CTAT copies in and two PTAT
  copies out, IL = 2 I_unit + 2 (C - P), which keeps Ic/IL rising by about 550 ppm/K.
- The PTAT copies are copies of half of M2, each with its own copy of the multiplier's
  resistor, so that the 57 mV across it divides their threshold mismatch; the CTAT copies are
  W=1 L=6 lvt pfets on the CTAT loop's own line. The multiplier runs at twice the finger
  current (M1 two fingers, pfet pair W=4 L=4), which also cut the pair's share.
- Mirror units W=8 L=6 under the same W=4 L=1 cascode (drawn core, layout/mr_mirror.tcl), one
  gate line in the drawn mirror. The charge return's sources became four W=0.86 L=6 devices,
  so that they keep their 1/21 of a unit with the new unit length.
- Start-up: two units carry the mirror line, and a pull-down leg helps until a half-unit
  replica sees 56 % of a unit's current. mr_pre carries twice the ladder top share, so that the
  precharge still puts the top at IL R, and keeps those copies saturated at the release.
- The ladder's x_mid went from 85000 to 83170 ohm (spice/gen_ladder.tcl), which lifts every code
  by 2.2 % and centres the nominal part's code at slow and at fast in the range.

First-order shares of sigma(f_index) at slow, 27 C, after the fix (hand run of the same DC deck
as above):

| device | share of sigma(f) |
|---|---|
| xml1, xml2: IL leg units (W=8 L=6) | 0.34 % each |
| xm3, xm4: multiplier pfet pair | 0.32 and 0.28 % |
| xdc1, xdc2, xm6a, xm6b: CTAT copies and their diode | 0.20 % each |
| xm1; xma1 to xma4 | 0.18 %; 0.17 % each |
| xdp1, xdp2: degenerated PTAT copies | 0.04 % each |
| all transistors, in quadrature | 0.85 % |

## Design failures on the way

Each was seen on the bias bench (`signoff sim signoff/moonrise.toml bias`), the spread bench,
or the osc bench at tt, slow and fast, on the working tree of the fix.

1. Strongly inverted references (multiplier pair W=4 L=20, CTAT copies W=4 L=16, PTAT copies
   through a W=1 L=20 nfet pair): sigma/mean 0.78 %, but the bias took 0.9 to 1.3 us to bring
   IL within 5 % (bias_start 1.0 us), and with the mirror line's 4 pF the precharge was 10 %
   off at the release, first_period 0.47 % at tt.
2. A start-gated pull-down on the mirror and CTAT lines: the start node stays high up to 0.8 us
   at slow, and IL overshot to three times its value; a replica that trips at 56 % of a unit
   replaced it.
3. The charge return left at six W=0.65 L=2 devices carried 1.6 times its share of a W=8 L=6
   unit, and f(32) at tt fell to 3.78 MHz (osc_freq_tt 3.8).
4. PTAT copies of the ladder top from pbias loaded the multiplier and slowed it, and
   undegenerated copies on nbias left 1.36 %. The degenerated copies on nbias loaded it too (IL
   1.9 % off 1 us after the enable) until the multiplier ran at twice the finger current (0.4 %).
5. mr_pre's PTAT copies were dropped to VSS at the release. Their gate charge took nbias down by
   10 mV and IL by about 1 % for 0.5 us: first_period 0.44, 0.54 and 0.64 % at tt, slow and
   fast. Kept saturated from VDD, 0.15, 0.15 and 0.20 %.
6. The model's ladder_dc block deck lost its operating point at fast, and the temp deck its
   power-down operating point at tt, -40 C: the power-down state leaves the mirror's and the
   charge return's inner nodes held by leakage alone. 1 TOhm from every node to ground (0.15 nA
   in all) in the configurations' spice options mends it; more gmin and source steps as well
   chose ngspice's older gmin stepping, which then failed at fs, -40 C.

## Result

Spread bench (`signoff sim signoff/moonrise.toml spread --corner slow,fast --at temp=27`, same
30 seeds, on the fix's tree): sigma/mean of f_index 0.73 % at slow and 0.68 % at fast, against
4.79 and 4.55 % before; the row spread_dc asks 1.2 %.

Trim bench, nominal part, 27 C: code 4 at slow (4.001 MHz) and code 59 at fast (4.011 MHz);
the room the code range leaves is 4.849 % at slow (below the part) and 4.890 % at fast (above
it), against trim_room's 4.0 %.

`make review-trim-mc` at slow and with TRIM_MC_CORNER=fast, on the fix's tree with the spice
options "klu method=gear gminsteps=50 srcsteps=50 rshunt=1e12" (the configurations now keep
rshunt alone, design failure 6):

| corner | runs | met | f of the runs | codes | calibration of the samples |
|---|---|---|---|---|---|
| slow | 31 | 31 | 3.982 to 4.018 MHz | 2 to 7 | 0.961 to 1.030 |
| fast | 31 | 31 | 3.981 to 4.017 MHz | 58 to 62 | 0.981 to 1.033 |

The samples' own room is smaller than the nominal part's: at least 3.37 % at slow (sample 20)
and 3.30 % at fast (sample 16). Those samples still trimmed to codes 4 and 60.

Cost: idd_active at tt is 77.393 uA (`bash .ci/run` on a clean clone of commit 7c93b7b,
extracted core), where the run of commit c1d68ba gave 70.13 uA; the added current is the
ladder-top copies, the multiplier's doubled fingers and the start-up replica. The specification
allows 90 uA at tt. In the same run bias_start rose to 0.523, 0.653 and 0.620 us at tt, slow and
fast (0.145, 0.596 and 0.451 us in the run of c1d68ba), against 1.0 us.
first_period rose to 0.1471, 0.1474 and 0.1962 % (0.0608, 0.0965 and 0.1315 %), against 0.25 %.
