# moonrise-osc datasheet

moonrise-osc is a 4.00 MHz relaxation-oscillator hard macro in SKY130 for a microcontroller, trimmed once at 27 C and specified from 1.62 to 1.98 V and -40 to 125 C. Two MIM capacitors take turns, one per CLK half period. Each charges from ground at 2Ic up to VL, where its comparator fires, its reference moves to VH and its current halves to Ic, and the second firing ends the half period. The overshoot gained during the comparator delay of the first phase is taken back in the second, so the half period is C (VH - VL/2) / Ic and the delay cancels to first order (the delay time cancellation paper, "Reliability Enhancement Methods for Relaxation Oscillator with Delay Time Cancellation", sections 2 to 4). VL and VH are taps of a resistor ladder that carries IL, and Ic = 2 IL, so the period depends on R, C and the mirror ratio. A 6-bit code picks the VH tap. A sequencer in SystemVerilog releases the bias, the phase control and the clock gate in order, counts the comparator pulses in every half period and restarts the macro on a wrong count, a stopped clock or a supply dip, so CLK stays low until READY and carries no runt while VDD stays in its range. A CLK pulse that is high when VDD falls under the supply-detect threshold is cut short.

The core (ladder, mirror, charge return, switches, capacitors and comparators) is drawn in Magic and simulated from its extraction. The bias, the ladder precharge, the phase control, the supply-detect reset and the pin cells are transistor-level schematics, and the sequencer runs in ngspice through d_cosim.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the cells |
| EN | input | CMOS, asynchronous | high runs the macro, low is power-down |
| TRIM[5:0] | input | CMOS, static | frequency code; 32 is the untrimmed code, a higher code is slower |
| CLKREF | input | 4 MHz, CMOS | time base of the wake-up, the shutdown and the watchdog; it must run whenever VDD is present, in power-down too |
| CLK | output | CMOS | low until READY, from a power-up and through the 1 us dip to 0.8 V; no runt while VDD stays in the supply range, but a pulse that is high when VDD falls under the supply-detect threshold is cut short (signoff/pending) |
| READY | output | CMOS | high while CLK is valid |

## Operating conditions

| quantity | range |
|---|---|
| VDD | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| TRIM | static, set once at 27 C to the code nearest 4.00 MHz |
| CLKREF | 4 MHz, running whenever VDD is present |

The benches drive EN, TRIM and CLKREF through 1 kOhm with 1 ns edges and load CLK and READY with a sky130_fd_sc_hd__clkbuf_4 input and 20 fF. The corners of every row are these:

| corner | process | VDD | temperature | resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 125 C | low |

## Operation

- EN high starts the bias. CLKREF times the wake-up: the phase control is released four CLKREF cycles after the bias starts, two clean half periods are counted, and the clock gate opens at a falling edge of the raw clock. READY rises with the gate, so CLK never starts with a short pulse.
- Every half period must hold exactly two comparator pulses from its own side and none from the other. A wrong count, a stopped clock (2 us without a change of the raw clock divided by 4) or a low bias flag closes the gate, resets the phase control and repeats the wake-up.
- While VDD is under the supply-detect threshold, and for a short hold after it returns, por_b clears every sequencer flop, so a dip or a power-up with EN tied high starts the sequencer from its off state. After a dip to 0 V, por_b follows VDD for a short time as it returns, before mr_por holds it low. por_b also holds CLK low at the clock buffer's input, so a CLK pulse that is high when por_b falls is cut short.
- EN low closes the gate at a falling edge of the raw clock, then drops READY, resets the phase control and stops the bias, about 2.4 us after EN.
- EN rising again before the shutdown has closed resets the phase control at once and repeats the wake-up from the bias wait (READY 2.0 to 2.5 us after EN's second rise in the sequencer's bench).
- In power-down CLKREF clocks only the EN synchroniser. A reset from the bias flag or a wrong count drops READY only while the raw clock is low, so READY never falls inside a CLK pulse.

## Characteristics

Every figure in this section is from one whole sign-off run: `bash .ci/run` on a clean clone of commit 7c93b7b, which runs `make test` and with it `signoff run` on signoff/moonrise.toml and signoff/core.toml. signoff/core.toml ended with SIGNOFF PASS. signoff/moonrise.toml passed all 46 rows of its spec check, but its faults check misses two of the five planted faults in mr_phase (signoff/pending), so the macro is not signed off (SIGNOFF OPEN). The sign-off tool labels every row of the macro configuration "schematic". In that run, though, mr_core was listed with its layout, so every macro-level bench simulated the drawn core's extraction (capacitance only, no wire resistance), with the bias, mr_pre, mr_phase, mr_por and the pin cells as schematics. The "from" column says what each figure really comes from:

- Extracted core: the whole macro with the extracted mr_core and the schematic cells around it.
- Model: the real-number model's 64-code sweep, fed by block decks on the extracted core at that corner and 27 C.
- DC deck: the bias, mirror, ladder and charge return schematics at DC over 30 fixed-seed mismatch samples (row spread_dc).
- Bias schematic: the bias block's own bench, with no core.
- Block deck: mr_phase's schematic driven from the extracted core, as the trim bench runs it for the model.

The trimmed rows (supply, temp, cancel, trim) run at the code that the model picked at 27 C: 31 at tt, 4 at slow and 59 at fast. Rows with "temp=27" in the limits run at 27 C and the corner's supply.

### Main function

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| osc_freq_tt | CLK frequency at TRIM 32 | 3.8 to 4.2 | 3.9502 | | | MHz | extracted core | met |
| core_freq_tt | the same, in the core configuration (signoff/core.toml) | 3.8 to 4.2 | 3.9607 | | | MHz | extracted core | met |
| osc_halves | clean half periods after READY | at least 40 | 43 | 42 | 43 | count | extracted core | met |
| osc_bad | half periods with a wrong pulse count or a runt | 0 | 0 | 0 | 0 | count | extracted core | met |
| first_period | first period after READY against the settled period, TRIM 32 | at most 0.25 | 0.1471 | 0.1474 | 0.1962 | % | extracted core | met |
| duty | CLK duty cycle at TRIM 32 (stretch) | 47 to 53 | 50.094 | 50.041 | 50.153 | % | extracted core | met |

The core configuration also passed DRC, LVS and extraction of mr_core (area 0.1722 mm²) in the same run.

### Frequency after the 27 C trim

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| supply | largest \|f/f(1.80 V) - 1\| over 1.62 to 1.98 V, at the corner's temperature | at most 0.5 | 0.1278 | 0.3131 | 0.0397 | % | extracted core | met |
| temp | largest \|f/f(27 C) - 1\| over -40 to 125 C, at the corner's supply | at most 2.0 | 0.6392 | 0.2645 | 0.8633 | % | extracted core | met |
| temp_stretch | the same figure against the stretch limit | at most 1.0 | 0.6392 | 0.2645 | 0.8633 | % | extracted core | met |
| cancel | \|f(half comparator bias)/f(full bias) - 1\| | at most 1.0 | 0.6217 | 0.6549 | | % | extracted core | met |

### Trim and model

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| trim_low | lowest f over the 64 codes, over f(32) | at most 0.80 | 0.75006 | 0.7484 | 0.75298 | | model | met |
| trim_high | highest f over the 64 codes, over f(32) | at least 1.20 | 1.33945 | 1.34048 | 1.33157 | | model | met |
| trim_step | largest step between adjacent codes | at most 1.0 | 0.9243 | 0.9321 | 0.9125 | % | model | met |
| trim_reach | f at the code that the model chose | 3.96 to 4.04 | 3.98783 | 4.00079 | 4.01146 | MHz | extracted core | met |
| trim_reach_mc | the same for each of 5 fixed-seed mismatch samples | 3.96 to 4.04 | 3.98998 to 4.01396 | 3.98615 to 4.01597 | 3.98146 to 4.01232 | MHz | extracted core | met |
| model_agree | \|T(model) - T(transistors)\| / T(transistors) at the chosen code | at most 0.5 | 0.1193 | 0.2906 | 0.4014 | % | model and extracted core | met |
| model_logic | larger of the two sides' \|tlog2 - tlog1\| | at most 0.5 | 0.2157 | 0.1320 | 0.2069 | ns | block deck | met |
| trim_room | smaller of the two rooms that the code range leaves beyond the nominal part's code (own row) | at least 4.0 | 25.091 | 4.849 | 4.890 | % | model | met |
| spread_dc | sigma/mean of Ic/(VH - VL/2) at TRIM 32 over 30 fixed-seed samples (own row) | at most 1.2 | | 0.7319 | 0.6785 | % | DC deck | met |
| trim_change_runts | runts after READY through the trim step's TRIM change, 5 mismatch samples | 0 | 0 | 0 | 0 | count | extracted core | met |
| trim_change_resets | READY falls after its first rise, through that change, 5 mismatch samples | 0 | 0 | 0 | 0 | count | extracted core | met |

The rows trim_change_runts and trim_change_resets judge the five mismatch samples, since a nominal part keeps the model's code and never moves TRIM. In this run every sample printed change_runts 0 and change_ready_falls 0 at each corner, and the samples finished at codes 31 to 33 at tt, 4 to 7 at slow and 59 to 62 at fast.

### Wake-up, recovery and supply-detect reset

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| wake | EN rising to the first correct CLK rising edge, at TRIM 32 with EN about 36 ns before a CLKREF rising edge; EN just after an edge waits up to one more CLKREF period, and a slower code lengthens the counted half periods | at most 3.0 | 2.1698 | 2.3368 | 2.0238 | us | extracted core | met |
| wake_runts | CLK pulses before READY or shorter than 40 % of the period | 0 | 0 | 0 | 0 | count | extracted core | met |
| recover | VDD back above 90 % after 1 us at 0.8 V, to the first correct edge | at most 6.0 | 2.7791 | 3.1979 | 2.3826 | us | extracted core | met |
| recover_runts | runts once VDD is back (a pulse that is high as VDD falls is cut short, which this row does not count: at fast one lasted 52.7 ns of its 97.8 ns; signoff/pending) | 0 | 0 | 0 | 0 | count | extracted core | met |
| por_ramp_hold | VDD ramp from 0 in 1 us: VDD above 90 % to the release of por_b | 0.1 to 2.5 | 0.842 | 2.2433 | 0.2602 | us | extracted core | met |
| por_ramp_edge | the same ramp, to the first correct CLK edge | at most 6.0 | 3.0205 | 4.6884 | 2.3744 | us | extracted core | met |
| por_ramp_runts | runts after that ramp | 0 | 0 | 0 | 0 | count | extracted core | met |
| por_ramp_early | CLK rising edges before READY after that ramp | 0 | 0 | 0 | 0 | count | extracted core | met |
| por_dip_hold | 1 us dip to 0 V: VDD back above 90 % to the release of por_b | 0.1 to 2.5 | 0.6173 | 1.3482 | 0.3654 | us | extracted core | met |
| por_dip_edge | the same dip, to the first correct CLK edge | at most 6.0 | 2.8284 | 3.7802 | 2.3981 | us | extracted core | met |
| por_dip_runts | runts after that dip | 0 | 0 | 0 | 0 | count | extracted core | met |
| por_dip_early | CLK rising edges from the start of that dip to READY; met at the bench's phase, not at every phase: when CLK is still high as VDD falls, CLK and READY can each pass a short pulse on the return before mr_por holds por_b low | 0 | 0 | 0 | 0 | count | extracted core | met |
| timeout_edge | oscillator stopped past the watchdog's time-out: release to the first correct edge | at most 6.0 | 1.3677 | | | us | extracted core | met |
| timeout_runts | runts, and CLK rises before the first READY, in that run | 0 | 0 | | | count | extracted core | met |
| timeout_late | CLK rising edges from READY's fall at the time-out to its next rise | 0 | 0 | | | count | extracted core | met |

### Current and bias

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| idd_active | mean VDD current after READY at TRIM 32, with the sequencer's share | at most 90 | 77.393 | | | uA | extracted core, and the sequencer from Liberty | met |
| idd_pd | power-down current, with the sequencer's leakage | at most 2.0 | | | 1.5266 | uA | extracted core, and the sequencer from Liberty | met |
| idd_pd_clock | the sequencer's switching and internal current in power-down, CLKREF at 4 MHz (own row) | at most 0.3 | | | 0.2713 | uA | sequencer from the ff 100 C Liberty (OpenSTA) | met |
| bias_start | bias enable to the reference current within 5 % of its final value | at most 1.0 | 0.52326 | 0.65339 | 0.62023 | us | bias schematic | met |
| bias_loop | DC gain around the beta multiplier's positive-feedback loop | at most 0.8 | 0.46548 | 0.46635 | 0.46751 | | bias schematic | met |

In power-down the sequencer gates CLKREF off every flop but the two of the EN synchroniser, and idd_pd_clock holds what CLKREF still switches there: 0.2713 uA, against 2.414 uA without the gate (`make all` on commit 325533f). The sequencer's share of the active current (8.014 uA) is OpenSTA's estimate from the tt Liberty with CLKREF and the raw clock at 4 MHz, and its leakage (0.9241 uA) is from the ff 100 C 1.95 V Liberty. `make all` writes the three figures to build/seq/seq_power.txt, and the power bench adds them.

### Logic

| row | quantity | limit | unit | figure | from |
|---|---|---|---|---|---|
| seq_bench | failed checks of the sequencer's bench around the model | 0 | count | 0 | RTL and model in Icarus |
| seq_checks | checks that the bench made | at least 50 | count | 858 | RTL and model in Icarus |
| seq_reset | outputs that are X or Z after reset in the Icarus reset test | 0 | count | 0 | RTL in Icarus |
| flow_drc | detailed-route violations in the kit's OpenROAD flow | 0 | count | 0 | routed sequencer |
| flow_setup_slow | worst setup slack at the slow Liberty, 5 % derate | at least 0 | ns | 54.863 | routed sequencer, OpenSTA |
| flow_hold_slow | worst hold slack at the slow Liberty, 5 % derate | at least 0 | ns | 0.6678 | routed sequencer, OpenSTA |
| flow_setup_fast | worst setup slack at the fast Liberty, 5 % derate | at least 0 | ns | 56.389 | routed sequencer, OpenSTA |
| flow_hold_fast | worst hold slack at the fast Liberty, 5 % derate | at least 0 | ns | 0.2112 | routed sequencer, OpenSTA |

The seq bench makes 854 checks over 82 cases and the reset test 4 more. Its first run found two
faults of the sequencer, an EN return early in a shutdown that woke 3.26 to 3.51 us after EN's
second rise, and READY falling inside a CLK pulse at a bias_ok reset. Both are mended in the RTL
(the note "Sequencer bench: two misses and their mends").

## Figure of merit

We compare the macro with Table 1 (section 6) of the delay time cancellation paper, whose figure of merit is the product of the current efficiency in uA/MHz, the temperature sensitivity in ppm/C and the line sensitivity in %/V, in uA/(10^8 MHz C V). All three factors are taken at tt from the run of commit 7c93b7b:

| factor | value | how it was computed |
|---|---|---|
| current efficiency | 19.59 uA/MHz | idd_active (77.393 uA at TRIM 32) over osc_freq_tt (3.9502 MHz, the same code and corner) |
| temperature sensitivity | 38.8 ppm/C | (largest - smallest f) / f(27 C) over the temp bench's four points at tt (3.96232, 3.98782, 3.98767 and 3.98778 MHz at -40, 27, 85 and 125 C, code 31), divided by 165 C |
| line sensitivity | 0.624 %/V | (largest - smallest f) / f(1.80 V) over the supply bench's three points at tt (3.98272, 3.98782 and 3.99168 MHz at 1.62, 1.80 and 1.98 V, code 31), divided by 0.36 V |
| figure of merit | 474 uA/(10^8 MHz C V) | 19.59 x 38.8 x 0.624 |

Note that:

- The paper gives no formula for its sensitivities, so we take the full spread of the bench points over the range (the box method). The rows supply and temp give the largest deviation from the 1.80 V and 27 C values instead.
- The current includes the sequencer's Liberty estimate of 8.014 uA. Without it the efficiency is 17.56 uA/MHz and the figure of merit 425.
- The temperature sensitivity rests on four temperatures only. Its first-order term from the same bench (least-squares slope) is +36.7 ppm/C at tt.
- The macro is trimmed at 27 C only. Table 1 gives the paper's own 8 MHz design (40 nm, simulated) 3.6 uA/MHz, 48 ppm/C and 0.275 %/V, a figure of merit of 48, and lists 291 ppm/C beside its note for an oscillator trimmed at room temperature only.

At slow and fast the same method gives 16.0 and 58.8 ppm/C and 1.525 and 0.110 %/V.

## Curves

The figures below are drawn by `make datasheet-figures RUN=<run folder> RUN_NAME="commit 7c93b7b, bash .ci/run on a clean clone"` (tools/datasheet_figures.tcl) from that run's folder build/signoff/moonrise. Each title names the run, except that of osc_tt.png, which tools/plot_osc.tcl draws without a title and whose caption names the run. The PNGs in doc/figures, all but the layout, are generated files, committed with their generator.

![CLK frequency against VDD](figures/supply_f.png)

Frequency against VDD at each corner's temperature and 27 C code (supply bench). VDD steps 1.80, 1.62, 1.98 V in one transient, and each window opens once the ladder has settled.

![CLK frequency against temperature](figures/temp_f.png)

Frequency against temperature at each corner's supply and 27 C code (temp bench, one transient per temperature).

![CLK frequency over the 64 trim codes](figures/trim_f.png)

The model's frequency at every code at 27 C and each corner's supply, and the transistors' frequency at the code that the model chose (trim bench). The trim bench prints only the sweep's lowest and highest ratios and its largest step. The curve is read from the model's last pass in the run folder (model_4.log), which the script checks against the printed f at the chosen code and both ratios.

## Trim

A higher code is slower. The 63 res_high_po segments of the ladder give steps from 0.9125 to 0.9321 % at the three corners (trim_step, model). The model, fed by each corner's own block decks, picks the code, and the transistors at that code land 0.30, 0.02 and 0.29 % from 4.00 MHz at tt, slow and fast (trim_reach). With nominal parts the model puts code 0 at slow 4.0 % above 4.00 MHz (4.1618 MHz) and code 63 at fast 3.7 % under it (3.8516 MHz), so the range leaves f(32) room to fall 4.849 % at slow and to rise 4.890 % at fast before the model's code stops reaching 3.96 or 4.04 MHz (trim_room).

Mismatch moves f(32) mainly through Ic/IL and VH - VL/2. Both mirror legs and the ladder's current come from one bias line, so over 30 fixed-seed samples at DC, sigma/mean of Ic/(VH - VL/2) is 0.732 % at slow and 0.678 % at fast (spread_dc). In this run the five samples trimmed to codes 4 to 7 at slow and 59 to 62 at fast, and every one met trim_reach_mc. `make review-trim-mc`, the trim bench over 30 samples and the nominal part at one corner, met 4.00 MHz +-1 % in 31 of 31 runs at slow (3.982 to 4.018 MHz, codes 2 to 7) and at fast (3.981 to 4.017 MHz, codes 58 to 62), on the tree of commit 2edb904 (the note "Mismatch spread of f(32) against the trim range"). The range has less than 2 % to spare beyond 4.00 MHz for one of the ten range ends of the five samples: code 63 of one sample at fast gives 3.945 MHz (signoff/pending).

## Waveforms

![Wake-up and shutdown at tt](figures/wake_tt.png)

Wake-up at tt (wake bench). EN rises at 1 us from a settled power-down, READY rises with the clock gate, and the first correct CLK edge comes 2.1698 us after EN. EN falls at 5 us, and the gate closes at a falling edge of the raw clock.

![Recovery after a supply dip at tt](figures/recover_tt.png)

Recovery at tt (recover bench). VDD dips to 0.8 V for 1 us from 3.3 us, under the supply-detect threshold, so READY falls and the wake-up repeats. The first correct CLK edge comes 2.7791 us after VDD is back above 90 %.

![CLK and the two capacitor ramps at typical](figures/osc_tt.png)

CLK and the two capacitors at tt and TRIM 32 (osc bench of the run of commit 7c93b7b, `bash .ci/run` on a clean clone, two periods from 1 us before the end of the run). Each capacitor charges at 2Ic to VL, where its comparator fires and the current halves, and then at Ic to VH, where the second firing ends the half period.

## Layout

![The drawn core](figures/core_layout.png)

The drawn core: ladder, mirror, charge return, switches, the two capacitors and the two comparators (`make layout`). The capacitors (four 18.3 um MIM units each, 2.72 pF drawn, placed ABBA and BAAB) and the mirror legs share a common centroid. The MIM units and wiring capacitors on c1 and c2 of the extraction come to 2.927 and 2.947 pF at tt, and the ramps in the trim bench's block decks, which add the comparator's input, give the model 3.025 and 3.036 pF (run of commit 7c93b7b).

## Departures from the usual description

- The comparator is not a five-transistor amplifier followed directly by an inverter. An nfet common-source stage (lvt, loaded by one vbp_t unit) sits between them, because the amplifier's output o1 can rise only to the input level plus the VSG of the pair, about 0.6 V at fast and hot, too low to trip an inverter. The firing edge is the gain stage's strong pull-down, so only the recovery edge is slow.
- mr_refcomp in the core returns the charge that the reference inputs carry from vh to vl, so that VH while running stays within 2 mV of the ladder's own tap voltage. Mean VH while running lies 0.45 to 0.84 mV above the tap voltage at tt, 1.44 to 1.89 mV above it at slow and 0.11 to 1.61 mV under it at fast over codes 0, 32 and 63 (`make review-vh-shift`, commit 5987f78).
- mr_pre holds the ladder top near its running level while the phase control is in reset, so that the ladder has settled when the oscillator starts (row first_period).
- mr_por, a supply-detect reset, clears the sequencer's flops while VDD is low and for a short hold after it returns.
