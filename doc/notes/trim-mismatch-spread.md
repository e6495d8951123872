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
