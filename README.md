# moonrise-osc

moonrise-osc is a 4 MHz relaxation-oscillator hard macro in SKY130 for a microcontroller. The core of the MCU runs from its clock between deep-sleep periods, so the macro has a power-down pin, a wake-up with a guaranteed first edge, and a watchdog that restores the clock after a supply dip. The period is set by comparator delay cancellation: each capacitor charges at 2Ic up to VL, its comparator fires, the reference moves to VH and the current halves, and the second firing ends the half period. The overshoot of the first phase is taken back in the second, so the half period is C (VH - VL/2) / Ic and the comparator delay cancels to first order.

```
            EN   CLKREF                 TRIM[5:0]
             |     |                        |
        +----v-----v-----+   bias_en   +----v-------------------- mr_core ----------------+
        | sequencer      |------------>| mr_ladder --vl, vh--> mr_switch --ref1, ref2--+   |
        | (mr_seq, RTL   |   +-------->|     ^ IL                 ^  | c1, c2          |   |
        |  via d_cosim)  |   | mr_bias |  mr_mirror --Ic legs-----+  v                 v   |
        +--+----------^--+   | (beta   |                          mr_cap      2 x mr_cmp  |
 phase_rst_b, gate_en |      | mult.,  +----------------------------------------+---------+
           |     cmp1, cmp2, |  CTAT)                                          | cmp1, cmp2
           |     raw_clk,    +-- vbp, vbpc, vbp_t, ladder top share            |
           |     bias_ok                                                       |
        +--v-----------------------------------------------------------------v-+
        | mr_phase: pulse flops, raw-clock latch, switch drivers, clock gate    |
        +-----------------------------------+-----------------------------------+
                                            |
                                        CLK, READY
```

mr_bias feeds the mirror's IL leg and both Ic legs from one gate line, so that the mismatch of
the bias itself hardly reaches Ic/IL, and adds at the ladder top two CTAT copies in and two PTAT
copies out, which make Ic/IL rise against the ladder's drift (the note "Mismatch spread of f(32)
against the trim range"). Inside mr_core, mr_refcomp returns the charge that the reference
inputs carry from vh to vl, a fixed fraction of Ic, so that VH while running stays within 2
mV of the ladder's own tap voltage (the note "VH while running"). Beside the core, mr_pre holds the
ladder's top at its running level while the phase control is in reset, so that the ladder has
settled when the oscillator starts (the note "Precharge of the ladder top").

## Results

The figures below are from the whole sign-off run `bash .ci/run` on a clean clone of commit
7c93b7b with an empty HOME. In that run signoff/core.toml ended with SIGNOFF PASS (DRC, LVS and
core_freq_tt, 3.9607 MHz). signoff/moonrise.toml passed every row of its spec check, 46 of 46,
but its faults check misses two of the five planted faults in mr_phase (signoff/pending), so the
macro's configuration is SIGNOFF OPEN: not signed off. Every macro-level row runs with the drawn
and extracted core. The bias, ladder precharge, phase control, supply-detect reset and pin cells
are schematics, the bias rows are from the bias block's own schematic bench, and spread_dc from
a DC deck of the bias, mirror, ladder and charge return schematics. The trimmed rows use the
code that the real-number model picks from its own run's block decks (31, 4 and 59 at tt, slow
and fast), and every window opens once the ladder has settled. The sequencer rows come from the
RTL and the model in Icarus, the flow rows from the routed sequencer, and idd_pd_clock from
OpenSTA on the ff 100 C Liberty.

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| osc_freq_tt (MHz) | 3.8 to 4.2 | 3.9502 | | | extracted core | met |
| osc_halves | at least 40 | 43 | 42 | 43 | extracted core | met |
| first_period (%), own row | 0.25 | 0.1471 | 0.1474 | 0.1962 | extracted core | met |
| trim_low | 0.80 | 0.75006 | 0.7484 | 0.75298 | model | met |
| trim_high | 1.20 | 1.33945 | 1.34048 | 1.33157 | model | met |
| trim_step (%) | 1.0 | 0.9243 | 0.9321 | 0.9125 | model | met |
| trim_reach (MHz) | 3.96 to 4.04 | 3.98783 | 4.00079 | 4.01146 | extracted core | met |
| trim_reach_mc (MHz), 5 samples | 3.96 to 4.04 | 3.98998 to 4.01396 | 3.98615 to 4.01597 | 3.98146 to 4.01232 | extracted core | met |
| trim_room (%), own row: the code range's room beyond the nominal part | at least 4.0 | 25.091 | 4.849 | 4.890 | model | met |
| spread_dc (%), own row: sigma/mean of Ic/(VH - VL/2) at TRIM 32, 30 samples | at most 1.2 | | 0.7319 | 0.6785 | schematic DC deck | met |
| model_agree (%) | 0.5 | 0.1193 | 0.2906 | 0.4014 | model and extracted core | met |
| model_logic (ns), own row | 0.5 | 0.2157 | 0.1320 | 0.2069 | drawn core, block decks | met |
| supply (%) | 0.5 | 0.1278 | 0.3131 | 0.0397 | extracted core | met |
| temp (%) | 2.0 (stretch 1.0) | 0.6392 | 0.2645 | 0.8633 | extracted core | met, stretch met |
| cancel (%) | 1.0 | 0.6217 | 0.6549 | | extracted core | met |
| wake (us), at TRIM 32 with EN about 36 ns before a CLKREF rising edge; EN just after an edge waits up to one more CLKREF period, and a slower code lengthens the counted half periods | 3.0 | 2.1698 | 2.3368 | 2.0238 | extracted core | met |
| recover (us) | 6.0 | 2.7791 | 3.1979 | 2.3826 | extracted core | met |
| recover runts (count), once VDD is back | 0 | 0 | 0 | 0 | extracted core | met; a pulse that is high as VDD falls is cut short and not counted: at fast one lasted 52.7 ns of its 97.8 ns (signoff/pending) |
| idd_active (uA) | 90 at tt | 77.393 | | | extracted core | met |
| idd_pd (uA) | 2.0 at fast | | | 1.5266 | extracted core | met |
| idd_pd_clock (uA), own row: the sequencer's CLKREF switching in power-down | 0.3 at fast | | | 0.2713 | sequencer from Liberty (OpenSTA) | met |
| duty (%), stretch | 47 to 53 | 50.094 | 50.041 | 50.153 | extracted core | met |
| por_ramp hold (us) | 0.1 to 2.5 | 0.842 | 2.2433 | 0.2602 | extracted core | met |
| por_ramp edge (us) | 6.0 | 3.0205 | 4.6884 | 2.3744 | extracted core | met |
| por_dip hold (us) | 0.1 to 2.5 | 0.6173 | 1.3482 | 0.3654 | extracted core | met |
| por_dip edge (us) | 6.0 | 2.8284 | 3.7802 | 2.3981 | extracted core | met |
| por_dip early edges (count), CLK rising edges from the dip's start to READY | 0 | 0 | 0 | 0 | extracted core | met at the bench's phase; not at every phase: when CLK is still high as VDD falls, CLK and READY can each pass a short pulse on the return before mr_por holds por_b low |
| bias start (us) | 1.0 | 0.5233 | 0.6534 | 0.6202 | schematic | met |
| timeout_edge (us) | 6.0 | 1.3677 | | | extracted core | met |
| seq_bench, seq_checks, seq_reset (count) | 0; at least 50; 0 | 0 failed of 858; 0 unknown | | | RTL and model in Icarus | met |
| flow rows: route violations; setup and hold slack at slow and fast (ns) | 0; at least 0 | 0; setup 54.86 and 56.39, hold 0.668 and 0.211 | | | routed sequencer, OpenSTA | met |

In the por_dip run of that CI the dip began while CLK was high at tt (CLK fell at the end of its
half, with VDD at 1.32 V) and while CLK was low at slow and fast. At fast CLK rose once more as
VDD fell through 1.33 V and was cut as por_b fell near 0.95 V. On the return CLK stayed under
20 mV at each corner until READY.

The recovery after the 1 us dip to 0.8 V is handled by the supply-detect reset, whose falling
threshold lies above 0.8 V. The CI's recover deck at tt, rerun with por_b saved (commit
57d3bae), showed por_b low from 3.37 to 4.85 us.

The rows that are not met, and every part not built yet, are listed in signoff/pending with
their best figure and reason. CI prints that list at the end of every run.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the cells |
| EN | input | CMOS, asynchronous | high runs the macro, low is power-down |
| TRIM[5:0] | input | CMOS, static | frequency code; 32 is the untrimmed code, a higher code is slower |
| CLKREF | input | 4 MHz, CMOS | time base of the wake-up, the shutdown and the watchdog; it must run whenever VDD is present, in power-down too, or EN is never seen |
| CLK | output | CMOS | low until READY, from a power-up and through the 1 us dip to 0.8 V; no runt while VDD stays in the supply range, but a pulse that is high when VDD falls under the supply-detect threshold is cut short (signoff/pending) |
| READY | output | CMOS | high while CLK is valid |

## Getting started

On a fresh machine of this kind (Debian with the SKY130 kit, ngspice, Verilator, Icarus Verilog, Yosys, OpenSTA, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME installed), `bash .ci/run` installs the remaining packages and runs the tests. Then:

- `make sim` runs the main job: the osc and power benches of the macro at typical side by side (about 5 minutes), then prints the frequency, duty, clean halves, READY time and active current with their units, and writes build/sim/osc_tt.png with CLK and the two capacitor ramps. `bash .ci/run` installs gnuplot-nox, which the plot needs, and `make test` runs the same printing and plotting on the sign-off run's osc and power runs.
- `make test` passes the tests, as CI runs them: the measurement and model tests, then `signoff run` on every configuration in signoff/, then the list of open rows.
- `make bench BENCH=wake CORNER=slow` runs one bench at one corner while designing.
- `make bench BENCH=model CORNER=tt` runs the model's block decks on the drawn core and its 64-code sweep with no macro transient, and prints every parameter that the trimmed benches give the model. `make review-model-codes` compares the model with the transistors at codes 0, 31, 32, 47, 48 and 63 at tt, slow and fast.
- `make bench BENCH=seq` runs the sequencer's self-checking bench around the model and its reset test in Icarus (about 2 s), and `make bench BENCH=flow` takes the sequencer through Yosys and the kit's stock OpenROAD flow and times it at the slow and fast Liberty (about 3 CPU-minutes); `make flow` runs the flow by hand in build/flow.
- `make datasheet-figures RUN=FOLDER RUN_NAME=TEXT` draws the datasheet's curves and waveforms into doc/figures from a sign-off run folder (build/signoff/moonrise after `make test`).
- `make model` compiles the real-number model of the oscillator and its all-codes sweep in Icarus. `vvp -n build/model/mr_osc_sweep.vvp +params=FILE` prints the frequency at every trim code (`+periods=N` sets the number of measured periods, 4 by default). The parameter file has one `name value` or `name code value` line per item in SI units, and the model stops on a missing, repeated, unknown or unreadable item.

The project needs `signoff`, the sign-off tool installed on these machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stay open the verdict is SIGNOFF OPEN.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block; mr_ladder.spice is generated by spice/gen_ladder.tcl |
| layout/ | the Magic Tcl scripts of the drawn core, one per block and one that places and wires them (`make layout`) |
| rtl/ | the sequencer (mr_seq.sv), its d_cosim wrapper and its power script |
| flow/ | the sequencer's OpenROAD flow: design configuration, SDC, timing script and the bench script |
| model/ | the real-number model of the oscillator (mr_osc.sv) and its all-codes sweep (mr_osc_sweep.sv) |
| bench/ | ngspice decks and Tcl command benches, one per bench of the limits |
| meas/ | the Tcl period, duty and half-period measurement |
| signoff/ | the configuration, the locked limits (an equal copy) and the open rows |
| tests/ | the measurement and model tests and their cases, and the planted faults |
| doc/ | the design review table and the notes on design failures |
