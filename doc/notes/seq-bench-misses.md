# Sequencer bench misses

The seq bench runs rtl/mr_seq.sv in Icarus around the oscillator model with nominal parameters (trim 32, halves of about 134.8 ns, t_bias 0.1 us, CLKREF at 250 ns). It makes 846 checks over 82 cases, and the reset test 4 more. On the present RTL 5 checks fail, in two cases. Both are kept as listed misses, and the RTL is not changed here, because a change to it needs every macro bench rerun.

| case | check | result |
|---|---|---|
| en_return_250ns | READY rises again within 3 us of EN's second rise | 3.512 us |
| en_return_500ns | the same | 3.262 us |
| bias_drop_4, bias_drop_6, bias_drop_9 | no CLK falling edge after READY's fall | one each |

## EN rising again early in a shutdown

When EN returns while the state machine is still in STOP, the shutdown runs to its end before the wake starts again. STOP waits for 3 CLKREF cycles and the closed gate, CLOSED and ABORT take one cycle each, and then the bias wait (4 cycles) and the two clean halves follow. READY then comes 3.26 to 3.51 us after EN's second rise, and the first CLK edge comes half a period later, past the specification's 3 us wake-up. A return that is first seen in CLOSED or later (gaps of 1 us and more) wakes within 3 us. The locked wake row covers a wake from a settled power-down only, so no row of the macro shows this.

A mend would leave STOP for ABORT once en_sync is high again and gate_sync shows the gate closed, without the dwell.

## READY while raw_clk is high at a bias_ok reset

When bias_ok falls, the state machine enters ABORT and clears gate_keep and ready_keep at a CLKREF edge. If raw_clk is high at that edge, READY falls at once while CLK is still high, and CLK's last falling edge comes after READY. The clock gate's latch holds CLK, so the pulse stays whole and no runt is seen. The architecture has READY fall at raw_clk's falling edge in this case. Three of the four points of the bench hit a high raw_clk.

A mend would let ready_keep act through the ready flop's input, which is clocked on raw_clk's falling edge, and keep the asynchronous clear for por_b and for the watchdog's time-out, where raw_clk may never fall.

## Limits of the bench

- Icarus 13 has no inside operator, so the bench compiles a copy of rtl/mr_seq.sv in its run folder in which each set test is written out as equalities.
- The random states of the dip cases load the state register with one of its six named codes only, because Icarus has no cast into an enum. The two unused codes are not loaded.
- The RTL has no delays, so the sweep of the second pulse's lead from -1 to +1 ns checks the edge that reads each count, not a gate-level race.
