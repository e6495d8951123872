# moonrise-osc datasheet

moonrise-osc gives a 4.00 MHz clock, after a one-time trim at 27 C, from 1.62 to 1.98 V and -40 to 125 C. Two 2.98 pF MIM capacitors take turns, one per CLK half period, and the comparator delay cancels to first order. All figures are from transistor-level schematics with estimated wire loads; the core is not drawn yet. Each figure names its bench and corner, run with `signoff sim signoff/moonrise.toml BENCH --corner C`.

## Operation

- EN high starts the bias. CLKREF times the wake-up: the phase control is released four CLKREF cycles after the bias starts, two clean half periods are counted, and the clock gate opens at a falling edge of the raw clock. READY rises with the gate, so CLK never starts with a short pulse.
- Every half period must hold exactly two comparator pulses from its own side and none from the other. A wrong count, a stopped clock (2 us without a change of the raw clock divided by 4) or a low bias flag closes the gate, resets the phase control and repeats the wake-up.
- EN low closes the gate at a falling edge of the raw clock, then drops READY, resets the phase control and stops the bias, about 2.4 us after EN.
- CLKREF must run whenever VDD is present, in power-down too, because the wake-up and the shutdown are timed by it.

## Characteristics

| quantity | tt, 1.8 V, 27 C | slow (ss), 1.62 V, -40 C | fast (ff), 1.98 V, 125 C | bench |
|---|---|---|---|---|
| f at TRIM 32 (MHz) | 3.929 | 3.031 | 5.226 | osc |
| clean half periods after READY | 61 | 46 | 83 | osc |
| duty cycle (%) | 50.31 | 50.35 | 50.23 | osc |
| mean VH in operation minus its value before release (mV) | -6.0 | +18.6 | -9.5 | osc |
| EN to first correct CLK edge (us) | 2.16 | 2.36 | 2.01 | wake |
| VDD back to first correct edge after a 1 us dip to 0.8 V (us) | 2.03 | 2.22 | 1.87 | recover |
| active current, with the sequencer's share (uA) | 66.7 | | 79.7 | power |
| power-down current, with the sequencer's leakage (uA) | 0.92 | | 1.28 | power |
| bias start-up (us) | 0.145 | 0.596 | 0.451 | bias |
| bias loop gain | 0.460 | 0.460 | 0.461 | bias |

The sequencer's share of the active current (7.4 uA) is OpenSTA's estimate from the tt Liberty with CLKREF and the raw clock at 4 MHz, and its leakage (0.86 uA) is from the ff 100 C 1.95 V Liberty (`make all` writes both to build/seq/seq_power.txt).

## Trim

A higher code is slower. The ladder's designed ratios give f(0) = 1.330 and f(63) = 0.758 of f(32), with every step between 0.82 and 0.98 %. At typical, f(32) = 3.929 MHz trims to code 30, which gave 4.000 MHz in the cancel bench.

## Waveforms

![CLK and the two capacitor ramps at typical](figures/osc_tt.png)

CLK and the two capacitors at tt (osc bench). Each capacitor charges at 2Ic to VL, where its comparator fires and the current halves, and then at Ic to VH, where the second firing ends the half period.
