# Sequencer bench: two misses and their mends

The seq bench runs rtl/mr_seq.sv in Icarus around the oscillator model with nominal parameters
(trim 32, halves of about 134.8 ns, t_bias 0.1 us, CLKREF at 250 ns). It makes 846 checks over
82 cases, and the reset test 4 more. Its first run, on the RTL of commit e81a33b, failed 5
checks in two cases.

| case | check | result at e81a33b |
|---|---|---|
| en_return_250ns | READY rises again within 3 us of EN's second rise | 3.512 us |
| en_return_500ns | the same | 3.262 us |
| bias_drop_4, bias_drop_6, bias_drop_9 | no CLK falling edge after READY's fall | one each |

## EN rising again early in a shutdown

When EN returned while the state machine was still in STOP, the shutdown ran to its end before
the wake started again: STOP waited for 3 CLKREF cycles and the closed gate, CLOSED and ABORT
took one cycle each, and then came the bias wait (4 cycles) and the two clean halves. READY came
3.26 to 3.51 us after EN's second rise, past the specification's 3 us wake-up. A return first
seen in CLOSED or later (gaps of 1 us and more) woke in time.

Fix: STOP goes to ABORT as soon as the synchronised EN is high again. ABORT closes the gate
through its asynchronous clear, as it does for a reset while running, and the clock gate's
latch holds a pulse that has begun. A first try that left STOP only once the closed gate had
been synchronised gave 3.012 us for the 0.25 us gap.

## READY while raw_clk is high at a bias_ok reset

When bias_ok fell, ABORT cleared READY at a CLKREF edge. If raw_clk was high at that edge,
READY fell while CLK was still high, and CLK's last falling edge came after READY. There was no
runt, because the clock gate's latch holds CLK. The architecture has READY fall at once if
raw_clk is low, else at its falling edge or at the time-out.

Fix: READY's asynchronous clear is taken only while raw_clk is low, except after a time-out, for
which a flop (stalled) is set on entering ABORT, since raw_clk may then stand still high. If the
oscillator stops high without a time-out, READY falls when the phase reset pulls raw_clk low.

## Result

`signoff sim signoff/moonrise.toml seq` on the mended RTL: 850 checks, 0 failures, 0 unknown
outputs. The EN-return cases give READY 2.01 to 2.51 us after EN's second rise. With the planted
watchdog slip (tests/faults/watchdog_idle_short.patch) on a copy, 4 checks fail (the stopped
oscillator's READY falls 2.40 to 2.44 us after the last divided-clock toggle, against 2.5 to
2.75 us).

## Limits of the bench

- The random states of the dip cases load the state register with one of its six named codes
  only, because Icarus has no cast into an enum. The two unused codes are not loaded.
- The RTL has no delays, so the sweep of the second pulse's advance on its edge from -1 to +1 ns checks the
  edge that reads each count, not a gate-level race.
