# Watchdog time-out against the phase of raw_clk

When the oscillator stops, the watchdog resets the macro about 2 us later: raw_clk divided by 4
is synchronised into CLKREF, and 8 CLKREF cycles without a change of it take the sequencer from
RUN to ABORT. At that CLKREF edge gate_keep and ready_keep clear gate_en and READY, and one
cycle later phase_rst_b falls and the wake sequence starts again from the bias wait. The clock
gate (sky130_fd_sc_hd__dlclkp_1) holds its enable while raw_clk is high, so a reset that comes
while raw_clk is high must not cut the CLK pulse. The timeout_points bench checks this at every
phase of raw_clk.

## Bench

- The macro wakes at TRIM 32 with EN rising at 0.3 us. A bench pfet (W=1 L=0.15, gate through
  1 kOhm with 1 ns edges) pulls the comparator tail line vbp_t to VDD from the stop. vbp_t passes
  1.4 V about 2 ns after the gate crosses VDD/2, both tails and gain-stage loads turn off, and
  each comparator output holds its level. bias_ok does not read vbp_t, so the watchdog alone
  resets the macro.
- The stop is placed during the run, because raw_clk's edges move whenever the circuit does. The
  deck stops the transient at 3.2 us, predicts the next rise of raw_clk from the last two
  (within 0.1 ns at tt), sets the delay of the pfet's gate source with `alter`, and resumes.
  Point p stops p/8 of a period after a moment 6 ns before that rise.
- The pfet lets go 3.1 us after the stop. At tt the time-out lands 2.2 to 2.7 us after the
  stop, so the release always falls in the 1 us bias wait that follows it, and vbp_t is back at
  0.6 V about 190 ns later, before phase_rst_b rises.
- timeout_post.tcl counts with the helpers of bench/pulses.tcl: runts over the whole run (whole
  pulses under 40 % of the median period or short of full swing, and CLK rises before the first
  READY), CLK edges from READY's fall at the time-out to its next rise, and the first correct
  rising edge after the release.

The time-out itself is a CLKREF event, and raw_clk has stood still for over 2 us when it comes,
so its phase against CLKREF sets only when the reset lands, and no sweep of the CLKREF phase was
run. The eighths of a raw_clk period still place the stop at eight phases of CLKREF, 29 ns
apart with one gap of 50 ns.

## Results

`make review-timeout` at tt found no runt and no CLK rise while READY was low at any of the 24
stop points, and the first correct edge came 0.98 to 1.48 us after the release, against the
specification's 6 us. The table is in the design review (section "Time-out phase sweep").

- A stop up to 4.2 ns before a raw_clk rise, or 4.1 ns before a fall, suppresses that edge. From
  3.9 ns before a rise or 3.6 ns before a fall the comparator has decided, and raw_clk makes the
  edge whole. Every point gave either a full edge or none.
- When raw_clk is high at the time-out, READY falls while CLK is high, and CLK falls one CLKREF
  cycle (250 ns) later, when phase_rst_b forces raw_clk low. This falling edge is the one CLK
  edge seen while READY is low. It ends a full-swing pulse held high for about 3 us, which is
  not a runt, and no rising edge follows it before READY rises again. A user that stops counting
  CLK at READY's fall will see this one extra falling edge.
- Without a release the macro stayed quiet through the bias wait and 2.2 us of RUN.
- A stop just before a raw_clk rise gives the shortest time-out (2.24 us), because the
  suppressed rise would have toggled the divider. Every other stop of the sweep waits for the
  same CLKREF edge, two cycles later.

## Held comparator levels

With its tail and gain-stage load both off, a comparator's gain node floats, so a stop in the
last few nanoseconds before a decision holds the output at whatever level it had reached. cmp1
stayed at 0.07 V at point 0.05 and at 1.68 V at point 0.06, 0.3 ns later, and cmp2 held 0.07 V
at point 4.08. None of the sweep's points held an output at the switching point of the buffer
that follows. A stop within a few picoseconds of that point would give the pulse flop a
mid-level clock, a window of the same kind as a synchroniser's metastability, and we did not
resolve it. A raw_clk edge that comes late in the stop cannot make a runt, though. Before the
time-out it ends or starts a pulse that is already long, and after it the gate's latch is closed
while raw_clk is low and holds CLK high for the 250 ns to the phase reset while it is high.

The CI bench timeout repeats point 1 (23 ns into a high half of raw_clk, where the gate must hold
CLK high across the reset) two periods earlier, and runs 8 us. Its first correct edge came
1.408 us after the release at tt.
