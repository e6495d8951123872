# moonrise-osc datasheet

moonrise-osc gives a 4 MHz clock, trimmed once at 27 C, from 1.62 to 1.98 V and -40 to 125 C. Two 2.98 pF MIM capacitors take turns, one per CLK half period, and the comparator delay cancels to first order. The core (ladder, mirror, charge return, switches, capacitors and comparators) is drawn, and every macro figure below is simulated with its extraction; the bias, ladder precharge, phase control, supply-detect reset and pin cells are transistor-level schematics.

## Operation

- EN high starts the bias. CLKREF times the wake-up: the phase control is released four CLKREF cycles after the bias starts, two clean half periods are counted, and the clock gate opens at a falling edge of the raw clock. READY rises with the gate, so CLK never starts with a short pulse.
- Every half period must hold exactly two comparator pulses from its own side and none from the other. A wrong count, a stopped clock (2 us without a change of the raw clock divided by 4) or a low bias flag closes the gate, resets the phase control and repeats the wake-up.
- EN low closes the gate at a falling edge of the raw clock, then drops READY, resets the phase control and stops the bias, about 2.4 us after EN.
- CLKREF must run whenever VDD is present, in power-down too, because the wake-up and the shutdown are timed by it.

## Characteristics

From the whole sign-off run of commit 57d3bae (`bash .ci/run`, which runs `signoff run signoff/moonrise.toml`); the bench of each line is named. Every line but the bias lines is from the macro with the extracted core.

| quantity | tt, 1.8 V, 27 C | slow (ss), 1.62 V, -40 C | fast (ff), 1.98 V, 125 C | bench |
|---|---|---|---|---|
| f at TRIM 32 (MHz) | 3.890 | 3.032 | 5.064 | osc |
| clean half periods after READY | 55 | 42 | 73 | osc |
| duty cycle (%) | 50.02 | 50.00 | 50.10 | osc |
| mean VH while running, TRIM 32 (V) | 0.4985 | 0.5202 | 0.4959 | osc |
| trim code chosen at 27 C | 29 | 3 | 57 | trim |
| f after trim, 27 C, 1.80 V (MHz) | 4.000 | 3.979 | 4.029 | supply |
| f deviation over 1.62 to 1.98 V (%) | 0.159 | 0.291 | 0.083 | supply |
| f deviation over -40 to 125 C (%) | 0.442 | 0.776 | 0.913 | temp |
| first-order temperature term (ppm/K) | +56.9 | -19.3 | +94.7 | temp |
| f shift at half comparator bias (%) | 0.406 | 0.746 | | cancel |
| EN to first correct CLK edge (us) | 2.173 | 2.326 | 2.033 | wake |
| VDD back to first correct edge after a 1 us dip to 0.8 V (us) | 2.783 | 3.186 | 2.392 | recover |
| supply-detect hold after a 1 us ramp from 0 V (us) | 0.842 | 2.243 | 0.260 | por_ramp |
| supply-detect hold after a dip to 0 V (us) | 0.617 | 1.348 | 0.365 | por_dip |
| active current, with the sequencer's share (uA) | 69.48 | | | power |
| power-down current, with the sequencer's leakage (uA) | | | 1.445 | power |
| bias start-up (us) | 0.145 | 0.596 | 0.451 | bias |
| bias loop gain | 0.460 | 0.460 | 0.461 | bias |

Mean VH while running lies 1.5 to 1.8 mV above the ladder's own tap voltage at tt, 2.1 to 2.9 mV at slow and -0.2 to +0.6 mV at fast over codes 0, 32 and 63 (`make review-vh-shift`, commit cac743e).

The sequencer's share of the active current (7.4 uA) is OpenSTA's estimate from the tt Liberty with CLKREF and the raw clock at 4 MHz, and its leakage (0.86 uA) is from the ff 100 C 1.95 V Liberty (`make all` writes both to build/seq/seq_power.txt).

## Trim

A higher code is slower. The ladder's 63 res_high_po segments give steps between 0.914 and 0.932 % at tt, slow and fast by design. Until the real-number model picks the code, the trim step picks it from f(32) and the designed ratios, which are tt values, so the trimmed frequency at slow and fast lies 0.5 % under and 0.7 % over 4.00 MHz in the run above. With nominal parts codes 0 and 63 reach 2.6 % beyond 4.00 MHz at slow and 2.7 % at fast (osc at 27 C on the schematic core, recorded with commit 6225728); the mismatch samples can need more than 63 steps under 0.95 % can span (the note "Trim range too narrow for the corners, and fine steps that did not track").

## Waveforms

![CLK and the two capacitor ramps at typical](figures/osc_tt.png)

CLK and the two capacitors at tt (osc bench). Each capacitor charges at 2Ic to VL, where its comparator fires and the current halves, and then at Ic to VH, where the second firing ends the half period.
