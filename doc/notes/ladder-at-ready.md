# The ladder at READY

The ladder top is fed by IL and settles against the trim tree's device capacitance with a time
constant of about one period (0.29 us at tt, 0.33 us at slow). READY comes 1.4 us after the bias
starts, before vh has settled, so a window that opens at READY reads the clock fast.

The trim bench at slow (`signoff sim signoff/moonrise.toml trim --corner slow --samples 0`,
working tree of commit d8cfc31, code 2) saved vh and raw_clk. The mean of vh over each period of
raw_clk, and the period, were:

| end of period (us) | period (ns) | mean vh (mV) | change (mV) |
|---|---|---|---|
| 2.139 | 237.31 | 388.93 | |
| 2.383 | 243.87 | 403.00 | 14.07 |
| 2.630 | 247.01 | 409.78 | 6.78 |
| 2.878 | 248.46 | 412.95 | 3.17 |
| 3.127 | 249.13 | 414.41 | 1.46 |
| 3.377 | 249.44 | 415.08 | 0.67 |
| 3.626 | 249.61 | 415.38 | 0.30 |
| 3.876 | 249.67 | 415.52 | 0.14 |

READY rose at 2.260 us. The first whole period after it ran 1.1 % fast, and vh was still 26 mV under its
running level when the oscillator was released. Each period takes away about half of what is
left, as the time constant says, so a window opened 0.1 us after READY, as the trimmed benches
did until now, read f about 0.5 % high at slow over four periods.

## What the benches do now

Every window of the trim, supply, temp and cancel benches opens at a rise of raw_clk once vh's
mean over the last period has moved by less than 0.28 mV from the period before, which leaves
vh within 0.5 mV of its settled value for a time constant of about a period. The same check
follows every supply step of the supply bench. After a TRIM change the wait comes from the
ladder's own block deck for that step (ladder_settle in bench/lib.tcl). In the run above the
window opened 1.615 us after READY, and the model then agreed with the transistors within
0.0969 % (code 2, 4.00430 MHz).

## The mend

mr_pre precharges the ladder top to IL R while the phase control is in reset (the note
"Precharge of the ladder top"). The first whole period after READY at TRIM 32 is now within
0.0603, 0.0988 and 0.1273 % of the settled period at tt, slow and fast (osc, commit b32e79c),
held by the row first_period (0.25 %). The settled-ladder check before each window stays, on
vh - vl/2: what it waits for now is the running shift of vh and vl, which starts at the
release.
