# READY lost on the 100 us supply ramp

At commit 107047c the review ramp (VDD from 0 in 100 us, EN tied high) lost READY at 1.67 V at tt
and at 1.63 V at fast with por_b high, and the clock did not come back before the end of the run.
That run saved CLK, READY, VDD and por_b only, so the cause could not be read from it.

## Rerun with the sequencer's pins

We reran the ramp at tt on commit 30d20de with a copy of bench/por_ramp.sp that also saves
bias_en, bias_ok, phase_rst_b, gate_en, raw_clk, cmp1, cmp2 and the sequencer's ready
(`signoff sim` of the copy with `--corner tt --at ramp=100u`, 106.1 us). The loss did not occur.

| event | time (us) | VDD (V) |
|---|---|---|
| por_b released | 69.32 | 1.25 |
| bias_en high | 70.04 | 1.26 |
| bias_ok high | 70.68 | 1.27 |
| phase_rst_b high | 71.29 | 1.28 |
| READY high | 71.74 | 1.29 |
| end of run, READY still high | 106.1 | 1.80 |

bias_ok, phase_rst_b and gate_en did not fall again, and raw_clk ran to the end with periods of
228 to 253 ns, so the watchdog and the pulse checks never tripped. cmp1 and cmp2 gave two pulses a
half throughout. The post step of por_ramp gives edge_us = 0.017, runts = 0 and early_edges = 0 on
this run (hold_us and ready_us are negative, because on a 100 us ramp VDD reaches 90 % after
READY).

Below 0.5 V the hook's outputs follow VDD at levels that mean nothing (bias_en read high at 0.18 V
against a threshold of half of VDD), and the adc reads every input as low there. This is not
a fault of the circuit, so the hook was left as it is.

## Cause

Between 107047c and 30d20de the macro changed in two blocks: mr_phase's leg A steering and the
longer leg B path (commit ffd3f9f), and the fall detector in mr_por (commit 672c47f). Neither the
sequencer nor the hook changed. We did not rerun 107047c, because the ramp costs about 35 minutes
of one thread at each corner, so which change removed the loss is not shown. The old leg A
steering held the new capacitor through a delay cell whose delay moves with VDD, and it is the
first place to look if the loss comes back.

The same rerun at fast on 30d20de stopped at signoff's 30-minute limit for a bench before it ended.

## Rerun at fast

review/por.toml holds the ramp deck as a bench of its own, por_ramp_pins, with a 90-minute limit,
so CI's benches keep theirs. The runs below used a copy of por_ramp.sp with the sequencer's pins
saved and a 100 us ramp. The CI deck now saves the same pins, so the copy is gone and the bench
is run with `--at ramp=100u`. We ran it once at fast on commit c756f59, whose circuit is that of main at
57ce772 (`signoff sim review/por.toml por_ramp_pins --corner fast`, 106.1 us, 34 minutes of wall
time while one other ngspice ran). READY held to the end.

| event | time (us) | VDD (V) |
|---|---|---|
| por_b released | 64.57 | 1.28 |
| bias_en high | 65.29 | 1.29 |
| bias_ok high | 65.59 | 1.30 |
| phase_rst_b high | 66.29 | 1.31 |
| READY high | 66.67 | 1.32 |
| end of run, READY still high | 106.1 | 1.98 |

None of bias_en, bias_ok, phase_rst_b, gate_en and READY fell again. raw_clk ran to the end with
periods of 196.4 to 198.6 ns, and every half of raw_clk after READY held exactly one pulse of cmp1
and one of cmp2. The post step gives edge_us = 0.141, runts = 0 and early_edges = 0.

## Rerun on the present circuit

We ran both corners again on commit 57d3bae, which holds the mr_por of 158ee61 and mr_refcomp
(`signoff sim review/por.toml por_ramp_pins -j 2 --corner tt,fast` with the copy, beside a whole
CI run).
READY rose once and held to the end of the run at 106.1 us at both corners.

| corner | READY high (us) | edge_us of the post step | runts | CLK before READY |
|---|---|---|---|---|
| tt | 69.78 | 0.080 | 0 | 0 |
| fast | 61.90 | 0.160 | 0 | 0 |

The loss seen at 107047c is not reproduced on the present circuit. Between 107047c and 30d20de
only mr_phase's leg A steering (ffd3f9f) and the fall detector of mr_por changed, and which of
the two removed it was not run.
