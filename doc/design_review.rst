Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported sixteen faults, each with its failing case. The plan now
carries their fixes. A second review of the plan added six cases (R1 to R6). This table keeps
each case, its severity, the fix or the reason for none, the test or run that covers it, and its
status in this project. Figures name their run: a bench, a corner and the command that ran it
(``signoff sim signoff/moonrise.toml BENCH --corner C``, or a ``make`` target that does so).
Where no run is named, the figure is from the whole sign-off run of commit 63408c7 on a
clean clone (``bash .ci/run``).

Severity is *blocks* (a row of the specification cannot be met without the fix) or *margin*
(the fix restores margin that a budget assumed).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 24 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Equal VH steps cannot reach 0.80 of f(32) with every step under 1 %, and the untrimmed
       code missed code 32.
     - blocks trim_low, trim_reach, osc_freq_tt
     - Taps at integer counts of one fine unit, spaced for an equal frequency ratio of 0.9 %
       per code (spice/gen_ladder.tcl). The designed ratios give 1.330 at code 0 and 0.758 at
       code 63, with every step between 0.82 and 0.98 %.
     - The model's 64-code sweep (not built); osc at code 32.
     - Ladder built; the sweep waits for the model.
   * - 2
     - The res_high_po heads move +-12.5 % with the corner, so RC is 1.26 at slow and 0.77 at
       fast.
     - margin
     - The span of #1 covers them.
     - trim at slow and fast.
     - Covered with less spare than planned: osc gave f(32) of 3.031 MHz at slow (0.771 of tt) and 5.227 MHz at fast (1.330); see R5.
   * - 3
     - A pfet_01v8 input pair leaves the comparator's common-mode range below VH at 1.62 V.
     - blocks supply, cancel, osc_bad
     - pfet_01v8_lvt pair with its n-well on VDD.
     - cmp_dc at 1.62 V: tail current over 0.10 to 0.75 V.
     - ``make review-cmp`` at 1.62 V: the tail current stays within 3.9 % from 0.10 to 0.75 V at tt and within 3.6 % at fast, met. At slow it falls 33 % near 0.75 V (tail VSD 62 mV), so the top of the window is missed there; slow trims near code 0 with VH about 0.40 V. Listed as cmp-cm-range.
   * - 4
     - IL R from a beta multiplier alone rises 1.33 to 1.67 times at fast, 125 C.
     - blocks supply at fast
     - CTAT reference in mr_bias; IL takes a mix that holds IL R.
     - bias at every corner; crossing runs.
     - Met in the bias bench: IL R on a 100 kOhm res_high_po is 0.501, 0.510 and 0.510 V at tt, slow and fast, and 0.497 to 0.517 V from -40 to 125 C at tt. At the crossings IL R moves from 0.423 V (sf, -40 C) to 0.572 V (fs, 125 C) and the thresholds with it (section Crossings).
   * - 5
     - The comparator's delay follows the slope, so td2 - td1 is 0.41 td1, and halving the bias
       moves it.
     - blocks cancel at slow
     - One budget for the residual's move, td1 at most 6 ns at slow.
     - cmp_delay at tt and slow; cancel.
     - ``make review-cmp``, cmp_delay at tt: td1 5.69 ns and td2 7.10 ns at full bias, 7.79 and 9.76 ns at half bias, so td2 - td1 moves 0.56 ns. At slow: td1 5.42 ns (limit 6), td2 6.92 ns, half bias 7.42 and 9.45 ns, a move of 0.52 ns. The planned estimate 0.41 (td1 half - td1 full) gives 0.82 ns, inside its 1.0 ns budget. cancel: 0.41 % at tt and 0.45 % at slow, -40 C, 1.62 V (limit 1).
   * - 6
     - Four supply terms at 0.15 % add to 0.60 %, and the firing level's move with VDD was
       missing.
     - blocks supply
     - Five signed terms at most 0.4 %, open-loop gain at least 100, tap tree under 3 kOhm.
     - supply at every corner.
     - supply: 0.32 % at tt and 0.48 % at slow, met; 0.73 % at fast, missed (listed in signoff/pending). At fast f falls as VDD rises, at tt and slow it rises. A first diagnosis found td1 at the VL crossing growing from 7.6 to 8.9 ns at 1.62 V at fast (doc/notes/supply-rejection.md).
   * - 7
     - Each reference move takes charge from vh, so mean VH sits under its DC value (f about
       0.9 % high), and a model fed from DC taps is about 1.2 % off.
     - blocks model_agree, trim_reach
     - VH' and Vstart terms in the period equation; the model takes mean tap voltages from the
       oscillating macro.
     - osc prints mean(vh) minus its value before phase_rst_b is released.
     - osc: mean VH is 6.2 mV under its value before release at tt, as predicted (f about 1.2 % above a model fed with DC taps). At fast it is 9.0 mV under. At slow it is 14.6 mV above, which the plan did not foresee; listed as vh-shift-slow. The model must take mean tap voltages from the oscillating macro, as planned.
   * - 8
     - Temperature: no mix of the two resistors nulls first order; tc2 alone costs about 1 %
       at 125 C.
     - blocks temp
     - Ic/IL rises with temperature (Ic takes more of the PTAT share).
     - temp at -40, 27, 85 and 125 C at each corner, with fitted terms.
     - temp: 0.97 % at tt (+122 ppm/K), 1.83 % at slow (+229 ppm/K) and 0.42 % at fast (+50 ppm/K), against 2 %, so the row is met; the 1 % stretch row is missed at slow.
   * - 9
     - The phase control had no reset, so a wake after EN fell in phase two began with a
       one-pulse half.
     - blocks wake
     - phase_rst_b forces side A, phase one, references on VL and both capacitors discharged.
     - ``make review-wake``: wake after EN falls at eight points of a half period, and from an
       .op start.
     - ``make review-wake`` at tt (transmission-gate tree): with EN falling at each of the eight points the second wake took 2.173 us, with no runt over the whole run. wake_op at tt: 2.17 us from the operating point, no runt.
   * - 10
     - After the 0.8 V dip, VH recovers slowly while READY stays high, so short halves reach
       CLK.
     - blocks recover_runts
     - Tap time constants under 0.1 us (0.5 pF on vl and vh), bias_ok resets the sequencer.
     - ``make review-dip``: the dip at eight points of a half period; recover in CI.
     - recover: 2.03, 2.22 and 1.87 us at tt, slow and fast, no runt. ``make review-dip`` at tt (transmission-gate tree): with the dip at each of the eight points the first correct edge came 1.97 to 2.20 us after VDD returned, with no runt.
   * - 11
     - A watchdog that samples raw_clk at 4 MHz sees a 4.000 MHz clock as stopped.
     - blocks wake and recover
     - raw_clk divided by 4, synchronised into CLKREF, 8 cycles without a change.
     - ``make review-lock``: CLKREF at raw_clk's own frequency, in the full transient.
     - ``make review-lock`` at tt (transmission-gate tree) with CLKREF at 254.5 ns, the clock's own period: 197 periods (50 us) after READY with 395 clean halves, no bad half, no runt and READY never dropped. One CLKREF phase was run (its first edge 37 ns after time zero); other phases were not swept. The seq bench (Icarus, RTL and the oscillator model, commit e81a33b) runs raw_clk at exactly CLKREF's 250 ns for 50 us at five phases, one with its edges on CLKREF's: no reset in any.
   * - 12
     - A count checked at the edge that its own second pulse makes reads 1 in silicon.
     - blocks wake in silicon
     - Each side's count is checked at the edge that ends the other side's half.
     - Sequencer bench with the second pulse's advance on the edge swept, gate-level wake.
     - Built in rtl/mr_seq.sv. The seq bench (commit e81a33b) sweeps the second pulse's advance on
       the raw_clk edge from -1 to +1 ns in 0.25 ns steps: wake at the first release and no
       reset at every step. The RTL has no delays, so this checks which edge reads each count,
       not the gate-level race; a gate-level wake is not run.
   * - 13
     - The sequencer's leakage share covered only about 16 flops.
     - margin
     - Budget re-split: analog 0.6, phase control 0.4, sequencer 0.7 uA.
     - power at fast.
     - power at fast: 1.28 uA (0.42 analog from a settled transient, 0.86 sequencer leakage from the ff 100 C Liberty), met. Note the own finding P4 on CLKREF clocking in power-down.
   * - 14
     - The shutdown order was not given, so a runt on EN falling could not be judged.
     - margin
     - gate_en at raw_clk's falling edge, then READY, phase_rst_b and bias_en.
     - wake ends with EN falling and counts runts.
     - wake at tt, slow and fast ends with EN falling at 6 us; no runt in any (wake_runts 0).
       The seq bench (commit e81a33b) drops EN at eight points of a period: gate_en falls at a
       raw_clk fall, then READY, phase_rst_b and bias_en, with no CLK fall after READY. EN rising
       again 0.25 and 0.5 us after it fell gives READY 3.51 and 3.26 us later, past the 3 us
       wake-up (listed miss on seq_bench).
   * - 15
     - CI time: the supply and temperature benches could not fit their targets.
     - margin
     - Supply in one transient with VDD stepped; temp target 12 minutes.
     - CI prints each check's time.
     - The whole sign-off run took 54 minutes on 8 cores (325 CPU-minutes) while other runs shared the machine, and 40 minutes (294 CPU-minutes) alone in a second run of commit ff1e64d. The trim row's 18 runs are the largest part. The aim is 30 minutes, so this stays open.
   * - 16
     - Kind models runs no DRC, LVS or extraction, so a drawn core with errors would pass.
     - blocks layout rows
     - Own configuration of kind analog once the core is drawn.
     - signoff run on that configuration.
     - Open until the core is drawn (listed in signoff/pending).
   * - R1
     - In the dip the sequencer's cells can return in any state, and nothing resets them; the
       d_cosim model keeps its state, so the recover bench cannot show it.
     - blocks recover in silicon
     - por_b input that clears every flop (built); the supply-detect circuit that drives it
       (built, mr_por), and random states loaded during the dip.
     - recover and seq benches with random states.
     - The seq bench (commit e81a33b) loads random flop states as por_b falls, with 8 fixed
       seeds: every flop is cleared and the wake that follows is clean. The state register is
       loaded with its six named codes only (Icarus has no cast into an enum). The recover
       bench still runs d_cosim, which keeps its state at any VDD (seq-dip-states).
   * - R2
     - The binding rows can all pass on the schematic core, although they bind on the
       extracted one.
     - blocks the binding rows
     - Run every macro-level binding row with the extracted mr_core once it is drawn.
     - The configuration of the drawn core.
     - Not built yet (listed as extracted-rows).
   * - R3
     - The comparator bias could not be halved in an extracted core, because the tails shared
       vbp_c and the tail width was a parameter of the drawn block.
     - blocks cancel on the extracted core
     - The tails have their own line vbp_t from mr_bias, and cmp_scale halves it inside the
       bias block, which stays schematic.
     - cancel; bias prints tail_half (0.503 at tt).
     - Fixed.
   * - R4
     - An asynchronous reset could cut a CLK pulse into a runt.
     - blocks recover_runts
     - CLK is gated by sky130_fd_sc_hd__dlclkp in mr_phase, which holds its enable while
       raw_clk is high.
     - recover, wake; ``make review-timeout``; timeout in CI.
     - Fixed. ``make review-timeout`` at tt stopped the oscillator at 24 points of one raw_clk
       period with no runt (section Time-out phase sweep).
   * - R5
     - With f(32) at 4.00 MHz the trim range has about 1.2 % to spare at fast, so a mismatched
       part cannot reach 4 MHz.
     - blocks trim_reach_mc
     - C sized for f(32) near 3.92 MHz at typical.
     - osc at tt, slow and fast.
     - Open: osc gave f(32) = 3.929 MHz at tt, 3.031 MHz at slow and 5.227 MHz at fast. The corners spread wider than the plan assumed (0.79 and 1.30), so by the designed ratios codes 0 and 63 leave only 0.8 and 0.9 % instead of 3 %. Listed as trim-span.
   * - R6
     - CLKREF was described as the watchdog's time base only, yet the wake-up and shutdown
       need it.
     - blocks wake for a user who stops CLKREF
     - The README's pin table says that CLKREF must run whenever VDD is present.
     - Documentation.
     - Fixed in the README and the datasheet; the pin table of the moonrise-osc architecture (section Pins) still calls CLKREF the watchdog time base only.

Findings of this project
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - READY never rose: inner nets named ready and trim5 to trim0 shared the pins' names, and
       SPICE node names ignore case.
     - blocks every row
     - Inner nets renamed (doc/notes/pin-name-case.md).
     - osc at tt.
     - Fixed.
   * - P2
     - The bias bench passed a bias that never started, because it measured settling to the
       final value of a block stuck at zero.
     - blocks bias_start
     - A final IL under a quarter of its design value counts as never started. The planted
       fault startup_enable_polarity now fails bias_start.
     - bias; the faults check.
     - Fixed.
   * - P3
     - The power-down window opened before the shutdown had ended (11.5 uA at tt).
     - blocks idd_pd
     - Window 4.2 us after EN falls.
     - power at tt and fast.
     - Fixed.
   * - P4
     - In power-down CLKREF still clocks about 25 sequencer flops: about 2.1 uA at tt and 3.4 uA
       at fast from the Liberty. The idd_pd row counts leakage only, as the specification
       defines it, so it does not see this current.
     - margin for the user
     - Gate CLKREF off everything but the EN synchroniser in power-down: a latch and an AND in
       rtl/mr_seq.sv, open while the state machine is out of OFF or the synchronised EN is high.
     - OpenSTA power of the sequencer in power-down (rtl/seq_power.tcl, row idd_pd_clock at
       fast, at most 0.3 uA).
     - 2.414 uA at ff before the gate, 0.271 uA with it (``make all`` on commits 325533f and 4a932bc). The seq bench checks that the gated clock stands still for 2 us in
       power-down after each of its eight EN falls.
   * - P5
     - The trim step by the ladder's designed ratios misses at slow: f(32) = 3.056 MHz at 27 C
       picked code 2, which ran at 4.090 MHz (temp bench, slow, 27 C), 2.4 % above the
       prediction, while at tt code 30 ran at 4.000 MHz.
     - blocks trim_reach until the model exists
     - The model, with the residual terms of the period equation from this corner's benches.
     - trim, temp and supply at slow.
     - Open until the model is built (trim rows in signoff/pending).
   * - P6
     - CI time: the trimmed benches run two or more whole-macro transients of about 10 us each,
       and the trim row takes 18 of them (5 samples at 3 corners).
     - margin
     - The tap tree is nfet pass gates, because its pfets never conduct below 0.8 V; this
       removed 126 of about 700 transistors from every run.
     - CI time.
     - About 10 % less time per run (osc at tt: 7.2 to 6.4 minutes on a loaded machine), with f(32) moved by 0.01 %.
   * - P7
     - The trim range left 0.8 and 0.9 % beyond the corners, a fast mismatch sample needed more
       than code 63, and the res_generic_po fine steps grew 7 % at slow and made the drift
       follow the code.
     - blocks trim_reach_mc
     - Ladder regenerated: 63 res_high_po w=2.85 segments at 0.93 % per code over 27 narrow
       res_high_po units and a fixed res_generic_po w=1 drift string (spice/gen_ladder.tcl,
       doc/notes/ladder-trim-span.md). Steps from the kit's values: 0.928 to 0.932 % at tt and
       slow, 0.914 to 0.921 % at fast.
     - osc at slow and fast, 27 C, codes 0, 32 and 63; ``make review-trim-span``; temp at tt
       and fast.
     - Nominal parts met: osc gave f(0) = 4.105 MHz at slow (2.6 % above 4.00) and f(63) =
       3.891 MHz at fast (2.7 % below), with f(32) = 3.933 MHz at tt. ``make review-trim-span``
       (run on commit 0c72067 with this ladder, its reader and the target): code 0 at slow gave 4.009, 4.189, 4.190,
       4.006 and 4.184 MHz for samples 1 to 5, and code 63 at fast 3.792, 3.947, 3.975, 3.794 and
       3.966 MHz, so every sample reaches 4.00 MHz but five of the ten ends miss the 2 % margin
       (worst 0.1 % at slow, sample 4). A sample moves about the same at both corners (samples
       1 and 4 about -2.4 %, 2, 3 and 5 up to +2.1 %), so the range would have to grow by about
       3.5 %, which steps under 0.95 % cannot give. Open. temp: 0.61 % at tt (+74 ppm/K, code
       30) and 0.90 % at fast (+112 ppm/K, code 60).
   * - P8
     - The trim tree's six W=2 nfets measured 9.6 kOhm at fast, 125 C, 1.62 V with the tap at
       0.645 V, against 3 kOhm.
     - margin for supply
     - Widths 4, 6, 8, 12, 16 and 20 um from the leaves to vh (doc/notes/ladder-tree-resistance.md).
     - DC run of the ladder at fast, 125 C, 1.62 V; osc at tt.
     - 2.35 kOhm at 0.65 V (code 63 at fast, 125 C), 4.0 kOhm at 0.74 V. The taps now settle
       twice as slowly (1 % after 1.02 us from an IL step, was 0.55 us), so vh_shift_mv in osc
       at tt reads +9.5 where it read -6.2 while the running mean of vh is unchanged. Wake and
       recover not run again.
   * - P9
     - Mismatch moved f(32) 4.8 % (1 sigma); 7 of 30 samples at slow missed 4.00 MHz +-1 %.
     - blocks trim_reach_mc
     - One mirror line, Ic/IL's drift from a ladder-top share, larger units, range centred.
     - spread; ``make review-trim-mc``.
     - spread_dc 0.73 % at slow, 0.68 % at fast; trim_room 4.85 and 4.89 %; ``make
       review-trim-mc`` 31 of 31 met at slow (3.982 to 4.018 MHz) and at fast (3.981 to 4.017 MHz).
   * - P10
     - A dip to 0 V with CLK still high as VDD falls can pass CLK and READY pulses on the return.
     - margin
     - No row sets such a dip; README and datasheet narrow the claim.
     - por_dip, run of 7c93b7b: no pulse on the return at any corner.
     - Claim narrowed.
   * - P11
     - A CLK pulse high when por_b falls is cut short: 52.7 of 97.8 ns at fast in the dip to
       0.8 V.
     - blocks no runt ever
     - Not mended; claims narrowed (note "CLK pulse cut short as VDD falls into a dip").
     - recover, run of 7c93b7b.
     - Open (signoff/pending).

Supply-detect reset
-------------------

mr_por now drives por_b in place of the tie, which answers the circuit half of R1 (random
sequencer states loaded during the dip are still not built). The design, its bench figures and
its open weakness are in doc/notes/por-supply-detect.md.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Check
     - Run
     - Result
   * - State-loss level of a sky130_fd_sc_hd__dfrtp_1 (100 us dips)
     - ``make review-por`` (por_flop at slow and fast, 100 us holds, 0.1 and 1 us/V edges)
     - Lost at 0.15 V and below at fast, kept from 0.2 V up. At slow the state was kept at
       every level, a result that depends on the integration (see the note).
   * - Threshold, hysteresis and current
     - ``signoff sim signoff/moonrise.toml por_trip --corner tt,slow,fast``
     - Rising 1.208, 1.222 and 1.188 V, falling 1.060, 1.031 and 1.078 V, 0.138, 0.087 and
       0.211 uA at tt, slow and fast (commit 158ee61). At ss, 125 C: 1.153 and 0.976 V; at
       ff, -40 C: 1.244 and 1.119 V.
   * - VDD from 0 in 1 us, EN tied high (CI)
     - por_ramp at tt, slow and fast
     - por_b held 0.84, 2.24 and 0.26 us after VDD reached 90 %, first correct edge 3.02, 4.68
       and 2.38 us, no runt, no edge before READY (commit 158ee61).
   * - 1 us dip to 0 V, 0.1 us/V edges (CI)
     - por_dip at tt, slow and fast
     - por_b held 0.62, 1.35 and 0.37 us, first correct edge 2.83, 3.77 and 2.41 us, no runt,
       no edge before READY (commit 158ee61).
   * - CLK while VDD comes back from the 1 us dip to 0 V (CI)
     - por_dip at tt, slow and fast (``signoff sim signoff/moonrise.toml por_dip --corner C``,
       commit a8d3439)
     - The rehearsal of commit e5c3e7b gave a 10 ns CLK pulse at tt before READY (early_edges
       1), from raw_clk and the clock gate coming up high (the note "CLK glitch while VDD comes
       back from a dip"). With por_b gating the clock buffer's input: early_edges 0 at every
       corner, por_b held 0.62, 1.35 and 0.37 us, first correct edge 2.84, 3.80 and 2.41 us.
   * - The recover bench's dip to 0.8 V
     - ``signoff sim signoff/moonrise.toml por_dip --at low=0.8 --at edge=0.05u``; recover
     - por_b does not fire at any corner, although the falling threshold lies above 0.8 V,
       because the detector has almost no current at 0.8 V. recover: 2.028, 2.200 and 1.879 us,
       no runt, as with por_b tied high.
   * - idd_pd with the reset
     - power at fast
     - 1.447 uA (1.277 uA with por_b tied high).
   * - Dips to 0.4 and 1.0 V (0.1 and 1 us/V), to 0 V (1 us/V), and a 100 us ramp
     - ``make review-por`` at tt, slow and fast
     - No runt and no CLK edge before READY in any case, first correct edge within 3.1 us of VDD
       back above 90 %. por_b fired only in the dip to 0.4 V with fast edges at tt and fast, and
       in the slow-edge dips to 0.4 and 0 V at fast, so 1 us dips are mostly missed. In the
       100 us ramps at tt and fast READY fell at 1.67 and 1.63 V with por_b released and did not
       come back within 13 and 24 us, a fault outside mr_por. On commit 57d3bae (fall
       detector, crossing margins and mr_refcomp in) the same ramp held READY from 69.8 and
       61.9 us to the end at tt and fast (``signoff sim review/por.toml por_ramp_pins --at ramp=100u``, the
       note "READY lost on the 100 us supply ramp"). The short dips stay open.

Time-out phase sweep
--------------------

The oscillator is stopped by a bench pfet that holds the comparator tail line vbp_t at VDD for
3.1 us, so the watchdog resets the macro while raw_clk stands still, and the bias wait that
follows the reset ends after the release. The deck runs to 3.2 us, predicts the next rise of
raw_clk from the last two, and point p stops p/8 of a period after a moment 6 ns before that rise.
The figures come from ``make review-timeout`` at tt (bench timeout_points, TRIM 32, the drawn
core extracted). The period was 228.9 ns, and the edges of raw_clk near the stops were a rise at
3.3036 us and a fall at 3.4186 us. Runts count whole CLK pulses under 40 % of the period or short
of full swing over the whole run, and CLK rises before the first READY. The last column is taken
from the release.

.. list-table::
   :header-rows: 1
   :widths: 6 9 14 14 11 7 12 13

   * - Point
     - Stop (us)
     - Stop against raw_clk
     - raw_clk at the stop, at the time-out
     - Time-out after the stop (us)
     - Runts
     - CLK rises, falls while READY is low
     - First correct edge after the release (us)
   * - 0
     - 3.2980
     - rise -5.6 ns
     - low, low
     - 2.240
     - 0
     - 0, 0
     - 0.978
   * - 0.05
     - 3.2994
     - rise -4.2 ns
     - low, low
     - 2.238
     - 0
     - 0, 0
     - 0.976
   * - 0.06
     - 3.2997
     - rise -3.9 ns
     - low, high
     - 2.738
     - 0
     - 0, 1
     - 1.478
   * - 0.07
     - 3.3000
     - rise -3.6 ns
     - low, high
     - 2.738
     - 0
     - 0, 1
     - 1.477
   * - 0.08
     - 3.3003
     - rise -3.3 ns
     - low, high
     - 2.738
     - 0
     - 0, 1
     - 1.477
   * - 0.09
     - 3.3006
     - rise -3.0 ns
     - low, high
     - 2.737
     - 0
     - 0, 1
     - 1.477
   * - 0.1
     - 3.3008
     - rise -2.8 ns
     - low, high
     - 2.737
     - 0
     - 0, 1
     - 1.476
   * - 0.15
     - 3.3023
     - rise -1.3 ns
     - low, high
     - 2.736
     - 0
     - 0, 1
     - 1.475
   * - 0.2
     - 3.3037
     - rise +0.1 ns
     - high, high
     - 2.734
     - 0
     - 0, 1
     - 1.474
   * - 1
     - 3.3265
     - rise +23 ns
     - high, high
     - 2.711
     - 0
     - 0, 1
     - 1.451
   * - 2
     - 3.3551
     - rise +52 ns
     - high, high
     - 2.683
     - 0
     - 0, 1
     - 1.422
   * - 3
     - 3.3836
     - rise +80 ns
     - high, high
     - 2.654
     - 0
     - 0, 1
     - 1.394
   * - 4
     - 3.4122
     - fall -6.4 ns
     - high, high
     - 2.626
     - 0
     - 0, 1
     - 1.365
   * - 4.02
     - 3.4127
     - fall -5.9 ns
     - high, high
     - 2.625
     - 0
     - 0, 1
     - 1.364
   * - 4.04
     - 3.4133
     - fall -5.3 ns
     - high, high
     - 2.624
     - 0
     - 0, 1
     - 1.364
   * - 4.06
     - 3.4139
     - fall -4.7 ns
     - high, high
     - 2.624
     - 0
     - 0, 1
     - 1.363
   * - 4.08
     - 3.4145
     - fall -4.1 ns
     - high, high
     - 2.623
     - 0
     - 0, 1
     - 1.363
   * - 4.1
     - 3.4150
     - fall -3.6 ns
     - high, low
     - 2.623
     - 0
     - 0, 0
     - 1.362
   * - 4.15
     - 3.4165
     - fall -2.1 ns
     - high, low
     - 2.621
     - 0
     - 0, 0
     - 1.361
   * - 4.2
     - 3.4179
     - fall -0.7 ns
     - high, low
     - 2.620
     - 0
     - 0, 0
     - 1.359
   * - 4.25
     - 3.4193
     - fall +0.7 ns
     - low, low
     - 2.619
     - 0
     - 0, 0
     - 1.358
   * - 5
     - 3.4407
     - fall +22 ns
     - low, low
     - 2.597
     - 0
     - 0, 0
     - 1.336
   * - 6
     - 3.4693
     - fall +51 ns
     - low, low
     - 2.569
     - 0
     - 0, 0
     - 1.308
   * - 7
     - 3.4978
     - fall +79 ns
     - low, low
     - 2.540
     - 0
     - 0, 0
     - 1.279

No runt appeared and no CLK rise came while READY was low. A stop up to 4.2 ns before a rise of
raw_clk, or 4.1 ns before a fall, suppresses that edge. From 3.9 ns before a rise or 3.6 ns
before a fall the comparator has decided, and the edge comes through whole. Where raw_clk is high
at the time-out, the clock gate holds CLK high through the stop and READY falls first, so CLK
falls 250 ns after READY, when phase_rst_b forces raw_clk low. This full-swing fall is the one CLK
edge while READY is low.

The time-out is a CLKREF event that comes while raw_clk stands still, so its own phase against
CLKREF decides only when it lands. The stops of points 0 to 7 lie 11, 40, 68, 97, 125, 154, 182
and 211 ns after a CLKREF source edge, which leaves one gap of 50 ns in the CLKREF period.

Without a release (point 9, one period after point 1, ``hold=100u``) the time-out came 2.483 us
after the stop, CLK made its one fall 250 ns later, and the macro stayed quiet to the end of the
run at 9.5 us, through the bias wait and 2.2 us of RUN with phase_rst_b high. CI runs the bench
timeout at tt, the phase of point 1 two periods earlier (stop at 2.8693 us, 22.6 ns after a rise):
time-out 2.669 us after the stop, first correct edge 1.408 us after the release, no runt and no
CLK rise while READY was low. The design and its remaining hazard are in the note "Watchdog
time-out against the phase of raw_clk".

Crossings
---------

Each block's shortest bench ran once at the crossings of the specification's ranges, eight
corners that review/crossings.toml adds to the project's configuration, which it includes. The
figures come from ``make review-crossings`` at commit decd69d (TRIM 32, the drawn core extracted).
The target's exit status was made to follow signoff's after that run, and its simulations did
not change. The sf and fs cases keep nominal passives. The passive cases are the slow and fast
corners with the passives flipped, so that they differ from a CI corner in one respect only.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 12

   * - Case
     - Process
     - VDD (V)
     - Temp (C)
     - res, cap
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.62
     - -40, 125
     - nominal
   * - fs_cold, fs_hot
     - fs
     - 1.62
     - -40, 125
     - nominal
   * - ss_rclo
     - ss
     - 1.62
     - -40
     - low
   * - ff_rchi
     - ff
     - 1.98
     - 125
     - high

In the kit's models sf has the fast nfet and the slow pfet, and fs the reverse. Their
pfet_01v8_lvt threshold moves by 0.15 V, against 0.09 V at ss and ff, so the comparator's lvt
input pair meets its widest spread in the skewed cases.

.. list-table::
   :header-rows: 1
   :widths: 12 16 44 28

   * - Block
     - Bench
     - Figures
     - Verdict
   * - mr_bias
     - bias
     - start 0.26 to 0.58 us (sf_cold), loop gain 0.443 to 0.480. IL R 0.423 (sf_cold), 0.452
       (sf_hot), 0.527 (ss_hot), 0.484 (ff_cold), 0.546 (fs_cold), 0.572 (fs_hot), 0.522
       (ss_rclo), 0.495 V (ff_rchi). Mirror saturation margin at least 89 mV (ss_rclo).
     - bias_start and bias_loop met in every case. IL R follows the nfet threshold through the
       CTAT reference, and no row reads it.
   * - mr_cmp
     - cmp_dc
     - Tail current change over 0.10 to 0.75 V: 46.5 % at sf_cold (tail VSD 40 mV at 0.75 V,
       -9 % at 0.60 V), 31.7 % at ss_rclo, 4.6 % at sf_hot, 2.7 % at ss_hot, under 2 % in the
       others. At fs_hot the current rises to 2.13 times at 0.10 V, where the output is wrong
       with 50 mV of overdrive (undecided at 0.12 V, decided at 0.15 V).
     - Top of the window missed at sf_cold and ss_rclo (as at slow, cmp-cm-range), bottom missed
       at fs_hot. In the macro the taps scale with IL R, so VH ran near 0.41 V at sf_cold.
   * - mr_cmp
     - cmp_delay
     - td1 at full bias 9.96 ns at fs_hot and 6.07 ns at ss_hot, 4.39 to 5.49 ns in the others.
       td2 - td1 at full bias -2.53 ns at fs_hot, 1.07 to 1.44 ns in the others, and its move
       at half bias 2.13 ns at fs_hot, 0.40 to 0.57 ns in the others. With VL at 0.168 V, as
       IL R gives it at fs_hot, td1 is still 9.32 ns.
     - The 6 ns td1 budget and the 1.0 ns move budget are missed at fs_hot, where the input pair
       runs in triode at VL (load VGS 0.54 V). ss_hot misses td1 by 0.07 ns.
   * - mr_por
     - por_trip
     - Commit 158ee61: rising 1.153 (ss_hot) to 1.271 V (sf_cold), falling 0.976 (ss_hot) to
       1.134 V, 0.08 to 0.21 uA. With xfall at L=1 (c756f59) fs_hot gave 1.390 V rising.
     - The margins in the note "Supply-detect reset" (falling 0.8 V above the 0.15 V state-loss
       level, rising 0.2 V under 1.5 V) are met, by 26 mV at ss_hot and 29 mV at sf_cold (note
       "Supply-detect thresholds at the crossings").
   * - macro
     - osc
     - f(32) 3.116 (ss_hot), 5.121 (ff_cold), 3.927 (sf_cold), 3.985 (sf_hot), 3.916
       (fs_cold), 4.035 (fs_hot), 5.091 MHz (ss_rclo). Duty 50.09 to 50.24 %, 43 to 74 good
       halves, no bad half, no runt. vh_shift_mv from 0.2 (ff_cold) to 89.6 (ss_hot).
       ff_rchi at commit 907eb27: four one-pulse halves in 40, READY rose at 4.93 us and fell
       at 8.20 us. The same deck with a 0.3 ns step: 3.142 MHz, 43 good halves, no bad half.
     - osc_halves, osc_bad and duty met in seven cases, missed at ff_rchi with the decks' 0.6 ns
       step.
   * - macro
     - wake
     - First correct edge 2.02 (ss_rclo) to 2.31 us (ss_hot), no runt. ff_rchi: READY never
       rose at decd69d. At commit 907eb27 the first correct edge came at 2.33 us, with no runt.
     - wake and wake_runts met in seven cases. Met at ff_rchi at 907eb27 and missed at decd69d.

ff_rchi fails because a done flop (ffa2 at decd69d, ffb2 at 907eb27) switches on the falling
edge of its comparator's pulse after the VL pulse, so a half ends after one pulse and the
sequencer resets. This is a simulator artefact. The flop's master changes state within one
0.13 ns step while both its transfer gates are still off, and a done flop flipped the same way with
its D held low by a latch. The whole osc deck at ff_rchi ran clean with a 0.3 ns step, and with
reltol 1e-4 at 0.6 ns. At this corner k1 is a full 6.6 ns pulse, and ffa2's hold margin is
0.14 ns. mr_phase is unchanged, and the decks' step is still open. The runs are in the note
"Pulse flop at ff, 125 C, high passives".

At fs the comparator's delay residual moves the frequency with temperature. osc at fs, 27 C,
1.62 V (``signoff sim review/crossings.toml osc --corner fs_cold --at temp=27``) gave 3.953 MHz,
so at TRIM 32 the frequency lies 0.93 % below it at -40 C and 2.06 % above it at 125 C, against
the 2 % of the temperature row. The change of td2 - td1 from fs_cold to fs_hot (-3.7 ns per half)
accounts for the 3.0 % between the two ends. ss_hot and ff_cold lie inside the ranges that the
temp bench sweeps at slow and fast. With the one-line bias (P9) the same three osc runs gave
3.8943, 3.9261 and 3.9924 MHz at -40, 27 and 125 C: -0.81 and +1.69 % from the 27 C value.
The comparator at fs_hot is unchanged: cmp_delay of review/crossings.toml on the same tree gave
td1 9.96 ns and a residual move of 2.13 ns.

Cases from the review of the first cut
--------------------------------------

Each case found when the first cut was reviewed, with the run that now covers it. The supply
figures are single runs of the supply bench on the extracted core with the circuit of commit
ffd3f9f (``signoff sim signoff/moonrise.toml supply --corner C``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - Fix and run
     - Status
   * - 1
     - Supply at fast: the comparator's delay at VL moved with VDD, the logic delays behind the
       two firings were not matched, and the start voltages differed between the sides.
     - lvt comparator load and gain nfet. Leg A takes its gates from the raw-clock latch
       outputs, so a released capacitor never takes charge from the other one. Leg B goes
       through a delay chain that matches the second firing's logic path. The paths bench and
       the note "Supply row missed at fast" hold the tables. Supply: 0.025 % at tt, 0.379 %
       at slow, 0.089 % at fast. ``make review-supply-codes`` at fast (commit 451d9cc), with
       the code forced: 0.225, 0.109 and 0.158 % at codes 0, 32 and 63.
     - Met. The bias currents' own supply rejection and the 0.3 % aim at slow are open.
   * - 2
     - CI time on a two-core machine.
     - One transient per trim run, windows cut by period count, KLU with Gear and a 0.6 ns
       step, a ladder of 98 resistors. Totals in the README and the note "CI time on a two-core machine".
     - See the README's results section.
   * - 3
     - The trim range at slow and fast, and steps under 1 % at every corner.
     - Ladder of 63 sized res_high_po segments, steps 0.914 to 0.932 % from the kit's values.
       ``make review-trim-span`` (case P7).
     - Nominal parts met; five of ten sample ends miss the 2 % margin (trim-span).
   * - 4
     - A dip or power-up that leaves the sequencer's flops in any state was reset by nothing
       on the circuit.
     - mr_por drives por_b. por_ramp and por_dip run in CI at every corner.
     - The 100 us ramp holds READY at tt and fast on 57d3bae. The 1 us dip to 1.0 V at slow
       is missed after three attempts (por-short-dips).
   * - 5
     - The ladder's device count, for simulation time and layout.
     - 618 units and 126 pass gates became 98 resistors and the nfet tree.
     - Done.
   * - 6
     - Fine steps of res_generic_po over a res_high_po bulk grew 7 % at slow and made the
       drift follow the code.
     - Trim taps of one material (res_high_po), with res_generic_po kept only in the drift
       string (case P7).
     - Done. temp: 0.476, 0.251 and 0.838 % in the whole run of d64ddbe.
   * - 7
     - The designed ratios cannot pick a code within 1 % at slow and fast.
     - The reach rows wait for the model.
     - Open (trim_reach, trim_reach_mc).
   * - 8
     - VH's shift while running, against a 1 mV budget.
     - Cause measured: each reference input carries C (VH - VL) from vh to vl twice a period
       (the note "VH while running", osc deck at tt with the references held idle). mr_refcomp
       returns a fixed fraction of Ic from vl to vh. ``make review-vh-shift`` at commit
       5987f78, codes 0, 32 and 63, against the held ladder: +0.45 to +0.84 mV at tt, +1.44 to
       +1.89 at slow, -1.61 to -0.11 at fast, where it was -4.1 to -12.6 mV without the return.
     - Spread over codes 0.39, 0.45 and 1.50 mV: over 1 mV at fast, because C_ref / C moves
       over the corners while the return follows Ic.
   * - 9
     - The supply-detect sweeps and the crossings do not fit in CI.
     - ``make review-por`` and ``make review-crossings``, with one short case of each reset
       bench in CI.
     - Crossings run once (section "Crossings"). Three crossing rows are open; the supply-detect margins are met (the note "Supply-detect thresholds at the crossings").
   * - 10
     - ``make sim`` failed on a clean clone.
     - The report step reads the sign-off tool's one-line output, .ci/run installs gnuplot,
       and CI runs ``make sim-report`` on the sign-off run's osc and power runs.
     - Done, run by every CI run.

The real-number model
---------------------

The model (model/mr_osc.sv) is fed at each corner by block decks of the drawn core, run by the
trim, supply, temp, cancel and model benches themselves (the note "Model parameters from the
drawn core"). Each case below names its run. "The rehearsal" is ``bash .ci/run`` on a clean
clone of commit d8cfc31 with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - Fix and run
     - Status
   * - M1
     - The capacitor's voltage when the comparator switches already holds the delay, so offsets
       read there and delays added to them count it twice.
     - VosL and VosH are the drawn comparator's static trip points from DC sweeps with its inputs
       forced (comparator_dc), and d1 and d2 run from the ideal ramp's crossing of that trip level
       (comparator_tran) plus tlog1 and tlog2 from mr_phase's deck. Model bench at tt, commit
       e20552a: VosL 1.845 mV, VosH 1.443 mV at code 32, td1 7.02 ns, td2 8.80 ns. Read at the
       switching, VosL would have been 1.85 + 6.66 mV/ns x 7.02 ns = 48.6 mV.
     - Done.
   * - M2
     - model_agree from a model fitted in the run that it is judged against cannot fail.
     - The model takes only the block decks of its own run. A mismatch sample's measured f at
       the model's code calibrates the sweep, and the ratio is printed as trim.calibration, apart
       from trim.model_err_pct. The rehearsal: model_err_pct 0.3230, 0.0969 and 0.6161 % for
       the nominal parts at tt, slow and fast (codes 28, 2 and 57); the samples' calibration
       ratios 0.977 to 1.089, and their f after the second pick 3.977 to 4.017 MHz. A hand run of
       the trim deck at fast took a half apart term by term (the note "Model parameters from the
       drawn core"): vstart was read in mr_phase's deck with the old capacitor at 0.33 V, not near
       VH as in the macro. With the deck's VH firing 90 ns after its VL firing, the nominal parts
       gave 0.0970, 0.3148 and 0.4063 % (codes 29, 2 and 57; `signoff sim` of trim with no
       samples, commit b32e79c).
     - model_agree met at tt, slow and fast.
   * - M3
     - The ladder still settles after a TRIM change, and when READY rises at slow.
     - After a TRIM change the window waits for the ladder's block deck to bring vh within
       0.5 mV (trim.settle_us). mr_pre precharges the ladder top to IL R while the phase control
       is in reset (2 IL of boost into a shunt of R/2 in the ladder's own mix), and turns off at
       its gates with dummies on its switches, so that the release moves neither the ladder nor
       the bias lines (the note "Precharge of the ladder top"). first_period went from 0.1657,
       0.6785 and 0.1072 % (commit d8cfc31) to 0.0603, 0.0988 and 0.1273 % at tt, slow and fast
       (osc by `signoff sim`, commit b32e79c). After READY and after each supply step a window
       still opens only once the mean of vh - vl/2 over a period has moved by less than 0.28 mV,
       since the reference inputs' running shift starts at the release: 0.88, 0.62 and 0.62 us
       after READY for the nominal trim runs, against 0.87, 1.62 and 0.37 us before.
     - Done; the wait for the running shift stays.
   * - M4
     - A circuit fault inside the drawn core is not simulated, since the extraction is.
     - Three planted slips in mr_phase, a schematic block, are judged by model_logic from the
       model bench, which runs the block decks alone. On commit c3ca4c3 the cells left out fail
       it (0.5654 ns at fast); the chain bypassed fails it at tt and slow (0.7871 ns) but stops
       the model at fast; the longer delay cell gives 0.4262 ns at tt against 0.5.
     - One caught; two open (signoff/pending).
   * - M5
     - The model's error over the whole code range and across the tree's carries, not only at
       the corners' codes.
     - ``make review-model-codes``: codes 32, 31, 47, 48, 63 and 0 in one transient at tt,
       slow and fast, each window opened on a settled ladder. Run of commit d8cfc31 (working tree), model against transistors at codes 32, 31, 47,
       48, 63 and 0: tt +0.308, +0.312, +0.417, +0.391, +0.344, +0.135 %; slow +0.002, +0.005,
       +0.087, +0.045, -0.776, -0.138 %; fast +0.536, +0.545, +0.668, +0.633, +0.607, +0.385 %
       (transistors over model, less one). Steps 31/32, model against transistors: 0.919 and
       0.923 % at tt, 0.920 and 0.923 % at slow, 0.904 and 0.913 % at fast; steps 47/48: 0.929
       and 0.956 %, 0.935 and 0.978 %, 0.917 and 0.951 %.
     - Recorded. Over the 0.3 % aim at tt and fast and at code 63 at slow, and the 47/48 step over 0.95 % on transistors at every corner (model-range, trim-step-carry).
   * - M6
     - Simulated microseconds against a two-core CI.
     - The table of whole-macro microseconds in the note "CI time on a two-core machine".
       Whole-macro microseconds went from 359.3 (commit 6e8b1f9) to 369.8 in the rehearsal of
       d8cfc31, with the settled-ladder waits, and to 358.5 in the rehearsal of e5c3e7b with the
       ladder precharge (the wait after READY shorter at slow, not at tt).
     - Not met (ci-time).

The sequencer's bench
---------------------

The seq bench runs rtl/mr_seq.sv in Icarus around the oscillator model, with the nominal
parameters that the bench states (code 32, halves of about 135 ns, CLKREF at 250 ns), and a
reset test as a second top. It takes about 1.4 s. The flow bench takes mr_seq through Yosys and
the kit's stock OpenROAD flow for sky130hd and times the routed block at the slow and fast
Liberty. Figures from ``signoff sim signoff/moonrise.toml seq`` and ``... flow``, commit
325533f, and for S5 commit 4a932bc, which adds 8 checks (858).

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - Fix and run
     - Status
   * - S1
     - The logic needs a self-checking bench around the model, with cases that move the model
       where they test something: wake, EN falling and returning, missing and extra pulses,
       a stopped oscillator, bias_ok falling, por_b in a dip, random states, raw_clk at
       CLKREF's rate and the second pulse's advance on its edge.
     - 82 cases, 846 checks. A case that never reaches its check counts as a failure, and every
       case checks that CLK never rises while READY is low. The first run (commit e81a33b)
       failed 5 checks: EN rising again within 0.5 us of its fall woke 3.26 to 3.51 us later,
       and bias_ok falling while raw_clk was high dropped READY inside a CLK pulse. The RTL was
       mended (the note "Sequencer bench: two misses and their mends").
     - 0 failures (seq_bench and seq_checks met).
   * - S2
     - Every flop and input of mr_seq starts unknown, and por_b must clear them.
     - Reset test: 10 samples, outputs checked for X or Z during por_b low, at the release, after
       each of the first four CLKREF edges and up to 5 us after READY.
     - unknown_outputs 0 (seq_reset met).
   * - S3
     - A logic slip must be caught by the seq bench.
     - The patch watchdog_idle_short compares the watchdog's idle count with 6, so it resets one
       CLKREF cycle early. On a patched copy 4 checks fail (the stopped oscillator's READY falls
       2.40 to 2.44 us after the last divided-clock toggle, against 2.5 to 2.75 us).
     - Caught; a [[fault]] of the sign-off run.
   * - S4
     - The sequencer must route without violations and meet setup and hold at the slow and
       fast Liberty with a 5 % derate, with every clock named (clkref, raw_clk, cmp1, cmp2) and
       the synchronisers' crossings asynchronous.
     - flow/config.mk with CORNERS = slow fast (ss_n40C_1v60 and ff_100C_1v95) and a hold margin
       of 0.1 ns; raw_clk at 138 ns, which covers code 63 at fast; each comparator's phase-one
       firing as a clock of its own, added after the clock tree, since OpenSTA times only the
       first edge pair of a four-edge waveform. About 3 CPU-minutes.
     - 0 route violations; setup 54.86 and 56.39 ns, hold 0.692 and 0.221 ns at slow and fast.
       The routed netlist holds 44 flops (37 dfrtp_1, 7 dfrtn_1), 25 of them on CLKREF. With the
       CLKREF gate (S5): 0 route violations, setup 54.86 and 56.39 ns, hold 0.668 and 0.211 ns,
       and OpenSTA's clock-gating check on the gate's AND is met.
   * - S5
     - In power-down CLKREF clocked 25 sequencer flops (finding P4).
     - The CLKREF gate: every CLKREF flop but the two of the EN synchroniser runs on the gated
       clock, whose enable (state not OFF, or EN seen high) is latched while CLKREF is low.
       Leaving OFF takes the same CLKREF edge as before, since the enable comes from the EN
       synchroniser one edge ahead.
     - idd_pd_clock 0.271 uA at ff (at most 0.3); seq bench 858 checks, 0 failures (commit
       4a932bc).
