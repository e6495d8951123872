# CLK glitch while VDD comes back from a dip

The rehearsal run of commit e5c3e7b gave por_dip_early = 1 at tt (0 at slow and fast): after
the 1 us dip to 0 V, CLK went high for about 10 ns while VDD came back through 0.8 to 0.92 V,
before READY. A hand rerun of that run's deck with the inner nets saved showed why:

- raw_clk was high when the dip began (a CLK rise 30 ns before it);
- on the return, raw_clk and the clock gate's output gclk came up high (0.52 and 0.66 V at
  VDD 0.81 V) while the clock buffer could already drive;
- the sequencer asserts the phase reset once por_b reaches it, and raw_clk fell 10 ns later.

The ladder precharge had moved the clock's phase at the dip's start; the run of commit 22eb7ef
gave 0 there.

Fix: an and2 between the gate's output and the clock buffer, its other input por_b, which is
low until VDD is back. phase_rst_b would not do: a watchdog reset comes while CLK may be high,
and the gate must hold that pulse whole (the timeout bench).

`signoff sim signoff/moonrise.toml por_dip por_ramp recover wake timeout power osc --corner C`
on commit a8d3439, with the extracted core:

| row | tt | slow | fast |
|---|---|---|---|
| por_dip early edges | 0 | 0 | 0 |
| por_dip hold (us) | 0.6174 | 1.3479 | 0.3654 |
| por_dip first correct edge (us) | 2.8407 | 3.801 | 2.4078 |
| por_ramp hold (us) | 0.8419 | 2.2429 | 0.2602 |
| wake (us) | 2.1822 | 2.3588 | 2.0335 |
| recover (us) | 2.7917 | 3.2191 | 2.3924 |
| duty (%) | 50.081 | 50.025 | 50.143 |
| first_period (%) | 0.0608 | 0.0965 | 0.1315 |

Every runt count is 0, the timeout rows are met at tt and fast (edge 1.3644 and 1.1807 us), and
idd_active at tt is 69.485 uA, idd_pd at fast 1.4469 uA. At slow, which is not a corner of the
timeout rows, the timeout post found fewer than four CLK periods between 2.69 and 8 us and gave
no figure.
