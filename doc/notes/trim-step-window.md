# Trim step too short for slow parts with mismatch

In the first whole sign-off run, two of the five mismatch samples at slow stopped in the trim
step: their f(32) near 3.0 MHz gave only 19 whole periods between READY and the end of the
9.5 us run, and the measurement needs 20 (trim bench, slow, samples 2 and 4). The nominal slow
part runs at 3.056 MHz and just fitted.

Fix: the trim step runs 10.5 us, which leaves 21 periods after READY at 3.0 MHz.
