# moonrise-osc datasheet

moonrise-osc gives a 4 MHz clock, trimmed once at 27 C, from 1.62 to 1.98 V and -40 to 125 C. Two 2.98 pF MIM capacitors take turns, one per CLK half period, and the comparator delay cancels to first order. All figures are from transistor-level schematics with estimated wire loads; the core is not drawn yet.

## Operation

- EN high starts the bias. CLKREF times the wake-up: the phase control is released four CLKREF cycles after the bias starts, two clean half periods are counted, and the clock gate opens at a falling edge of the raw clock. READY rises with the gate, so CLK never starts with a short pulse.
- Every half period must hold exactly two comparator pulses from its own side and none from the other. A wrong count, a stopped clock (2 us without a change of the raw clock divided by 4) or a low bias flag closes the gate, resets the phase control and repeats the wake-up.
- EN low closes the gate at a falling edge of the raw clock, then drops READY, resets the phase control and stops the bias, about 2.4 us after EN.
- CLKREF must run whenever VDD is present, in power-down too, because the wake-up and the shutdown are timed by it.

## Characteristics

From the whole sign-off run of commit 63408c7 (`signoff run signoff/moonrise.toml`, as CI runs it); the bench of each line is named.

| quantity | tt, 1.8 V, 27 C | slow (ss), 1.62 V, -40 C | fast (ff), 1.98 V, 125 C | bench |
|---|---|---|---|---|
| f at TRIM 32 (MHz) | 3.929 | 3.031 | 5.227 | osc |
| clean half periods after READY | 61 | 46 | 83 | osc |
| duty cycle (%) | 50.31 | 50.35 | 50.23 | osc |
| mean VH in operation minus its value before release (mV) | -6.2 | +14.6 | -9.0 | osc |
| trim code chosen at 27 C | 30 | 2 | 60 | trim |
| f after trim, 27 C (MHz) | 3.999 | 4.090 | 4.068 | trim |
| f deviation over 1.62 to 1.98 V (%) | 0.32 | 0.48 | 0.73 | supply |
| f deviation over -40 to 125 C (%) | 0.97 | 1.83 | 0.42 | temp |
| first-order temperature term (ppm/K) | +122 | +229 | +50 | temp |
| f shift at half comparator bias (%) | 0.41 | 0.45 | | cancel |
| EN to first correct CLK edge (us) | 2.17 | 2.36 | 2.01 | wake |
| VDD back to first correct edge after a 1 us dip to 0.8 V (us) | 2.03 | 2.22 | 1.87 | recover |
| active current, with the sequencer's share (uA) | 66.7 | | 79.7 | power |
| power-down current, with the sequencer's leakage (uA) | 0.92 | | 1.28 | power |
| bias start-up (us) | 0.145 | 0.596 | 0.451 | bias |
| bias loop gain | 0.460 | 0.460 | 0.461 | bias |

The sequencer's share of the active current (7.4 uA) is OpenSTA's estimate from the tt Liberty with CLKREF and the raw clock at 4 MHz, and its leakage (0.86 uA) is from the ff 100 C 1.95 V Liberty (`make all` writes both to build/seq/seq_power.txt).

## Trim

A higher code is slower. The ladder's designed ratios give f(0) = 1.330 and f(63) = 0.758 of f(32), with every step between 0.82 and 0.98 %. At typical, f(32) = 3.929 MHz trims to code 30, which gave 3.999 MHz. At slow and fast the designed ratios alone leave the trimmed part 2.3 % and 1.7 % high, which the real-number model is to correct, and code 0 and code 63 leave only about 0.8 % and 0.9 % of range.

## Waveforms

![CLK and the two capacitor ramps at typical](figures/osc_tt.png)

CLK and the two capacitors at tt (osc bench). Each capacitor charges at 2Ic to VL, where its comparator fires and the current halves, and then at Ic to VH, where the second firing ends the half period.
