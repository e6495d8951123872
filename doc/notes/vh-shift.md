# VH while running

The osc bench compares the mean of vh while the oscillator runs with its mean over the 200 ns
before phase_rst_b is released. That reference is not a DC value. At tt the ladder is still
settling at the release (bias start near 1.1 us, release at 2.04 us), and vh rises from 0.4717 V
at 1.95 us to 0.4899 V at 3.5 us, so the bench's +25.9 mV at tt is mostly settling.

We ran the osc deck at tt (TRIM 32, extracted core, commit ffd3f9f) twice to 10 us: once as it
stands, and once with the four reference-select cells of mr_phase replaced by sources that hold
both reference inputs on vl, so that no reference ever switches.

| node | references idle (V) | running (V) | running - idle (mV) |
|---|---|---|---|
| top | 0.6381 | 0.6308 | -7.3 |
| vh | 0.4972 | 0.4897 | -7.5 |
| vl | 0.1465 | 0.1465 | 0.0 |

vh and the ladder's top fall by the same amount while vl stays. That is the signature of a mean
current taken from vh and returned at vl: the mirror feeds the top with a fixed IL, so the
voltage of every node above vh drops by I times the resistance from vh to vl (about 70 kOhm),
and nothing below vl moves. Each reference input is charged from VL to VH by vh at the VL
crossing and handed back to vl at the end of its half, so I = 2 C_ref (VH - VL) f. The 7.5 mV
gives I = 0.11 uA and C_ref about 38 fF (the comparator's gate, the switch and the wire).

The relative error of VH - VL is 2 C_ref f (VH - VL) / IL, about 2 % at tt. It depends on the
code through VH - VL, so it cannot be held under 1 mV of spread over codes 0, 32 and 63 by a
decoupling capacitor (that changes the ripple, not the mean). A smaller C_ref, a precharge of
the reference input close to VH from a second tap, a larger IL, or a current that returns the
charge are the choices.

## Return of the charge

mr_refcomp puts the charge back. A pfet source on vbp_c feeds vh, and an equal one feeds an
nfet diode whose mirror sinks the same current from vl, so the mean current of the reference
inputs flows back from vl to vh and the ladder carries IL alone again. The disturbance is
2 C_ref (VH - VL) f, and f is Ic / (2 C (VH - VL/2)), so the return is a fixed fraction of Ic.
Its code dependence, (VH - VL) / (VH - VL/2), is 0.76, 0.82 and 0.87 at codes 0, 32 and 63.

`make review-vh-shift` runs the macro to 6 us at each corner and code (extracted core, mean
over 4 to 6 us) twice: running, and with the reference drives held on vl and the last device of
each return source cut off, which leaves the ladder's own tap voltage. The shift is the
difference. The rows without the return are hand runs of the osc deck of commit 30d20de, before
mr_refcomp, with the reference drives held the same way.

| corner | code 0 (mV) | code 32 (mV) | code 63 (mV) | spread (mV) |
|---|---|---|---|---|
| tt, no return | -4.60 | -7.17 | -10.58 | 5.98 |
| slow, no return | -4.07 | -6.51 | -10.07 | 6.00 |
| fast, no return | -5.84 | -8.78 | -12.62 | 6.78 |
| tt, mr_refcomp | +1.54 | +1.58 | +1.83 | 0.29 |
| slow, mr_refcomp | +2.12 | +2.54 | +2.92 | 0.80 |
| fast, mr_refcomp | +0.60 | +0.32 | -0.16 | 0.76 |

The mr_refcomp rows are from `make review-vh-shift` at commit cac743e.

Over the supply, hand runs of the osc deck of commit dd92546 (the same return) at tt and code 32
gave +1.46 mV at 1.62 V and +1.64 mV at 1.98 V, against the held ladder of commit 30d20de at
the same supply.

## Why the shift is not under 1 mV at every corner

The return follows Ic, while the disturbance follows C_ref / C, the ratio of gate and junction
capacitance to MIM capacitance, which moves over the corners. Fitting each corner on its own,
the current that flattens the codes is about 0.93 of the six-device W=0.5 source at slow, 1.1 at
tt and 1.3 at fast. No single fraction of Ic can hold every corner under 1 mV, so we chose the
one that keeps the spread over codes 0, 32 and 63 under 1 mV at all three. What is left is an
offset of VH that the trim takes up and that the model reads from the running macro.

## Attempts

| source | tt spread | slow spread | fast spread | run |
|---|---|---|---|---|
| ideal 0.104 uA | +0.25 mV at code 32 | | | osc deck at 30d20de with a current source |
| six W=0.5 L=2 in series, cascode | 0.51 | 0.43 | 1.59 | osc deck at 30d20de with the devices added |
| one W=0.5 L=11.5 | 0.14 | 1.78 | 1.06 | osc deck with that source in place of the built one (not committed) |
| six W=0.65 L=2 in series | 0.29 | 0.80 | 0.76 | make review-vh-shift at cac743e |
| four W=0.86 L=6 in series on the one bias line (built) | 0.39 | 0.45 | 1.50 | make review-vh-shift at 5987f78 |

A single long device carried about 10 % more at slow than at tt against the mirror's unit, and the
narrow L=2 stack tracks the unit better, so the built source is the stack. A return that follows
C_ref f itself (a switched replica of the reference input) was not tried.

## With the one bias line

Since the bias feeds the mirror's legs and mr_refcomp from one line, vbp, the return's sources
are four W=0.86 L=6 devices in series, 1/21 of the new W=8 L=6 unit. The first `make
review-vh-shift` on this circuit (commit 7c93b7b) gave the held vh 22 to 45 mV under the
running one, with vl 5 % low as well. A rerun of the tt, code 32 deck with the nodes saved
showed why: held, the oscillator cannot run, and the watchdog reset the macro 2 us after the
release, at about 4.3 us, so the bias restarted inside the 4 to 6 us window (vh 0.335 V at
4.5 us). The deck now holds the bias enable and the phase release high as well. `make
review-vh-shift` at commit 5987f78 then gave, running less held:

| corner | code 0 (mV) | code 32 (mV) | code 63 (mV) | spread (mV) |
|---|---|---|---|---|
| tt | +0.84 | +0.74 | +0.45 | 0.39 |
| slow | +1.44 | +1.53 | +1.89 | 0.45 |
| fast | -0.11 | -0.72 | -1.61 | 1.50 |

At fast the spread over the codes is 1.50 mV, over the 1 mV that the six-device source held;
the return is a little too large there, as the fit above expects of a fixed fraction of Ic. What
is left is an offset of VH that the trim takes up and that the model reads from the running
macro (model_agree).
