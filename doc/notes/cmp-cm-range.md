# Comparator tail starved at the top of its input range at slow

The input range that the comparator must cover runs from the lowest VL less 50 mV to the
highest VH(63) plus the phase-two overshoot and 80 mV. The ladder_top bench (bias, mirror and
ladder at code 63, `make review-cmp`) gives VH(63) = 0.666 V at slow, -40 C and 0.683 V at
slow, 125 C, with VL at 0.150 V. VL is lowest at fast, -40 C (0.136 V). The window of the
cmp_dc bench is therefore 0.085 to 0.77 V, where it was 0.10 to 0.75 V.

## Cause

With the W=8 L=1 lvt pair, the pair's VSG at slow, -40 C and 1.62 V was about 0.80 V near the
top of the window. That left the tail 55 mV of VSD at 0.77 V against a saturation voltage of
0.154 V, and the comparator current fell 37 %. The tail's saturation voltage is set by the
vbp_t unit's current density, so it cannot be lowered while the tail stays four units. A wider
L=1 pair did not help enough: even W=128 left 5.7 % at 0.77 V.

## Fix

- The input pair is lvt W=32 L=0.5 in four fingers. The shorter channel lowers its threshold,
  and the gate area is twice the old pair's, so that the offset does not grow.
- The shorter pair also has a lower VSG at the bottom of the range at fast, 125 C, where it
  leaves less drain room above the mirror load. The load is lvt W=8 L=0.5 in two fingers (twice
  the W/L of W=4 L=1, same gate area), which gives back about 60 mV there.
- The gain nfet stays lvt at the load's current density and now has the load's length
  (W=4 L=0.5), so that it still trips where o1 balances.
- layout/mr_cmp.tcl draws the pair and the loads with their fingers.

## Tail current over the window at 1.62 V

Variation of the comparator's supply current against its value at 0.3 V, with the smallest
tail VSD in the window.

| corner | before, 0.10 to 0.75 V | before, 0.085 to 0.77 V | after, 0.085 to 0.77 V |
|---|---|---|---|
| tt, 27 C | 3.63 % (193 mV) | 4.72 % | 1.05 % (354 mV) |
| slow, -40 C | 31.65 % (65 mV) | 37.12 % (55 mV) | 4.05 % (169 mV) |
| fast, 125 C | 1.08 % (383 mV) | 1.18 % | 0.68 % (580 mV) |

The first column is `make review-cmp` on commit 107047c. The second is the cmp_dc deck with the
new window run on the same comparator. The third is `make review-cmp` on the commit that adds
this note.

## Delays and the macro

`make review-cmp` (cmp_delay, 1.8 V) gives td1 = 5.53 ns at slow (was 4.93 ns) and a residual
td2 - td1 of 1.41 ns (was 1.31 ns). The residual moves by 0.71 ns when the tails are halved,
where it moved by 0.45 ns, because the wider pair loads o1 and d1 more. The macro benches with
the extracted core gave:

Commands: `signoff run signoff/core.toml`, `signoff sim signoff/moonrise.toml supply --corner slow`
and `signoff sim signoff/moonrise.toml cancel --corner tt` (and slow), on the commit that adds
this note. The figures before are those of the whole run of commit d64ddbe.

| bench | corner | before | after |
|---|---|---|---|
| core_freq_tt (signoff/core.toml) | tt | 3.969 MHz | 3.988 MHz |
| supply | slow | 0.581 % | 0.4925 % |
| cancel | tt | 0.472 % | 0.78 % |
| cancel | slow | 0.692 % | 0.871 % |

The supply row at slow (3.9447, 3.9643 and 3.9679 MHz at 1.62, 1.80 and 1.98 V, code 6) is
now met, with little margin. At code 6 VH is near 0.42 V, well under the old pair's limit, so
the gain is not from the top of the range, and its share from the comparator is not separated
yet. The cancel rows stay met but lost about 0.3 % and 0.18 % of their margin to the slower
half-bias firing.

The trade left open is the bottom of the range at fast, 125 C: at 0.085 V the pair has about
55 mV of VSD there (the tail current still holds within 0.7 %), and at VL about 0.1 V. A ramp
bench of the comparator alone at that corner moved td2 - td1 by 0.20 ns between 1.62 and 1.98 V,
against 0.06 ns before, so the supply row at fast must be run again.
