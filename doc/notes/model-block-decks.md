# Model parameters from the drawn core

The real-number model (model/mr_osc.sv) takes its parameters from block decks that the trim,
supply, temp, cancel and model benches run at their own corner (bench/blocks.tcl). The first
version of those decks simulated the core's blocks as schematics (mr_cmp, mr_mirror, mr_switch,
mr_ladder) with the extracted MIM and wiring capacitors on c1 and c2. It read 2.69 % fast at tt.

## What was seen

The trim bench at tt on commit 0ae0d56 (`signoff sim signoff/moonrise.toml trim --corner tt`)
gave 3.99977 MHz from the model at code 32 and 3.89206 MHz from the transistors, a period
7 ns longer than the model's. We then ran that run's macro deck by hand at code 32 for 4.6 us,
saving c1, c2, ref1, ref2, vh, vl, the ladder top and the comparator outputs, and once more with
the reference switches held (r1l and r2l at VDD, r1h and r2h at ground through 1 Ohm). Each term
of the half-period equation was read from the ramps and crossings of the last three periods:

| term | schematic blocks | macro (extracted core) |
|---|---|---|
| td1, VL crossing to the first firing | 4.89 ns | 7.08 and 7.10 ns |
| td2 at code 32 | 6.03 ns | 9.00 and 9.03 ns |
| phase-two slope | 3.413 V/us | 3.352 and 3.340 V/us |
| phase-one over phase-two slope | 2.000 (DC mirror ratio) | 1.985 and 1.983 |
| vl at the VL crossing | 146.7 mV (DC) | 149.3 and 149.5 mV |
| vh at the VH crossing | 500.3 mV (DC less the charge shift) | 501.2 and 500.8 mV |
| vh, vl and ladder top with the references held | 505.96, 146.66, 646.8 mV (DC) | 506.11, 146.74, 646.9 mV |

The DC ladder agreed, so the taps were right. The comparator in the drawn core is slower than
its schematic by about 2.2 ns at VL and 3 ns at VH, which is the extracted wiring on its high
impedance nodes o1 and o2. The current seen by each capacitor was 1.8 % lower and its phase-one
current only 1.983 times it, against the DC ratio of 2.000, and the running shifts of vl and vh
at the crossings were not those of the mean charge alone. The mean of vh while running
(497.7 mV) also holds the dip at each connection of a reference input (17 mV, recovering over
tens of nanoseconds), so a mean of vh is no measure of vh at the crossing.

## Fix

Every block deck now instantiates the sign-off netlist's mr_core, which is the extraction
whenever the configuration lists the core's layout, and reaches the core's own nets (c1, c2,
ref1, ref2, vh, vl, leg_a, leg_b) through sources on xcore.NET:

- the comparator's trip points and delays force c1, c2, ref1 and ref2, so the drawn comparators
  with their wiring and loads are the ones measured;
- mr_phase's deck drives the drawn core, and each capacitor's C is the DC leg current over its
  own phase-two slope, with the mirror ratio the ratio of its two slopes (the extracted MIM and
  wiring capacitance is printed beside it);
- the reference charge is read with vh and vl held at their DC values, and a shift deck then
  reads vh and vl at the crossings with the ladder free. A bench source draws the mean current
  Q f out of vh into vl until the transient starts, so the ladder starts at its running level
  instead of building it with its own time constant. The model takes vh's and vl's shifts at
  the crossings (dvh, and the new table dvl) from that deck.

## Attempts at tt

| decks | model f(32) | transistors f(32) | error |
|---|---|---|---|
| schematic blocks, extracted capacitors (commit 0ae0d56, trim bench) | 3.99977 MHz | 3.89206 MHz | +2.77 % |
| drawn core; vh shift from the mean charge plus its ripple about a free period's mean (model bench, a version not kept) | 3.8686 MHz | 3.89206 MHz | -0.60 % |
| drawn core; shift deck pre-drawn at the mean current (model bench, commit e20552a) | 3.8782 MHz | 3.89206 MHz | -0.36 % |

The trim bench at tt with the last decks (commit e20552a before side B's delay cell changed)
picked code 29 and measured 4.00168 MHz there, a model_err_pct of 0.3905.

The block decks now take about two minutes of one thread for each run at tt, against about one
minute for the schematic blocks, most of it the two DC sweeps of the drawn core.

## The model at fast, term by term

model_agree stayed at 0.62 to 0.65 % at fast (the model's period long). A hand run of the trim
deck at fast, code 57 (run folder of `signoff sim signoff/moonrise.toml trim --corner fast
--samples 0` on commit c77b84f, the same deck in batch with c1, cmp1, vh, vl, dis1 and dis2
saved, 4.4 us), took one of side 1's halves apart against the same run's model parameters:

| term | macro | model | effect on the half (model less macro) |
|---|---|---|---|
| vstart, phase-one line at the release | 6.29 mV | 4.18 mV | +0.25 ns |
| VL trip (vl at the firing plus VosL) | 150.53 mV | 148.77 mV | -0.21 ns |
| td1 + tlog1 | 7.011 ns | 6.808 ns | -0.20 ns |
| td2 + tlog2 | 8.562 ns | 8.315 ns | +0.25 ns |
| VH trip (vh before the firing plus VosH) | 591.03 mV | 592.02 mV | -0.24 ns |
| phase-one and phase-two slopes | 8.298, 4.191 V/us | 8.303, 4.184 V/us | under 0.05 ns |

The half read 124.31 ns against the model's 124.96 ns. The largest single term that the block
decks measure under other conditions than the macro's is vstart: at each release leg A still
joins the new capacitor to the old one, whose voltage was about 0.33 V in mr_phase's deck (its
VH firing 30 ns after the VL firing) and 0.59 V in the macro. The deck's VH firing now comes
90 ns after the VL firing, so that the old capacitor stands near VH at the trimmed codes (0.45 V
at slow, 0.58 V at fast). Model bench at fast on the same commit with that deck: vstart 6.83 and
6.21 mV, f(57) 4.00114 MHz against 3.99115 before; with the transistors' 4.01702 MHz at code 57
from the trim run above, model_err_pct would read 0.397 %. vstart still follows the code through
the old capacitor's voltage (about 8 mV per volt at fast), which a single figure leaves out.

With that deck, the trim bench's nominal parts (`signoff sim signoff/moonrise.toml trim
--corner C --samples 0`, commit b32e79c) gave model_err_pct 0.0970, 0.3148 and 0.4063 % at tt,
slow and fast (codes 29, 2 and 57), against 0.3499, 0.0611 and 0.6548 % with the VH firing 30 ns
after the VL firing (commit 73d34d8). model_agree (0.5 %) is met at the three corners. Slow moved
the other way: its trimmed code is 2, where VH (0.41 V) lies under the 0.45 V that the deck's
old capacitor reaches there, so vstart now reads high for that code; a vstart that follows the
code is the next term.
