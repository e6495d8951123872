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
the reference input close to VH from a second tap, or a larger IL are the choices. None is made
yet.
