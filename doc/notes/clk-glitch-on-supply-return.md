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
and the gate must hold that pulse whole (the timeout bench). `signoff sim signoff/moonrise.toml
por_dip timeout --corner tt` on this change: por_dip_early 0, edge 2.8407 us, hold 0.6174 us;
timeout_runts 0, timeout_late 0, edge 1.3644 us. The other corners and benches were not rerun.
