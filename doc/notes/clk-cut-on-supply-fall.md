# CLK pulse cut short as VDD falls into a dip

The recover bench of `bash .ci/run` on a clean clone of commit 7c93b7b, at fast (ff, 125 C,
1.98 V, TRIM 32): VDD falls from 1.98 to 0.8 V in 50 ns from 3.30 us. CLK rose at 3.3044 us,
with VDD at 1.875 V and READY high. READY fell at 3.352 us and CLK at 3.357 us, with VDD at
0.8 V. CLK was high for 52.7 ns, against 97.8 ns in the halves before: 27 % of the 195.6 ns
period, a runt by the benches' own 40 % measure. At tt and slow no CLK rise fell inside the
supply's fall in that run, and the row recover_runts was 0 at every corner, because the recover
post counts runts only once VDD is back.

The por_dip bench of the same run shows the same at fast with its slower edges: CLK rose at
3.5655 us with VDD at 1.33 V, already under the supply range, and fell at 3.604 us as por_b
fell with VDD near 0.95 V.

## Cause

por_b falls once VDD is under mr_por's threshold, and it holds CLK low through the and2 at the
clock buffer's input (the note "CLK glitch while VDD comes back from a dip"). A CLK pulse that
is high at that moment ends there, whatever the raw clock does. The specification says that no
runt pulse ever reaches CLK; this pulse starts with VDD inside the supply range and ends with
VDD at 0.8 V, under it.

## Not mended

No circuit change is made for it yet, and the README and the datasheet say that such a pulse is
cut short; signoff/pending lists it. A mend that keeps the and2's work on the return would let
por_b take hold only while the clock gate's output is low (a latch on por_b, open while the
gate's output is low), so that a pulse in progress ends with the raw clock or with VDD. Not
tried. A bench for it would vary the dip's phase against the clock, as the timeout sweep does
for the stop.
