# moonrise-osc datasheet

moonrise-osc is a 4.00 MHz relaxation-oscillator hard macro in SKY130 for a microcontroller, trimmed once at 27 C and specified from 1.62 to 1.98 V and -40 to 125 C. Two MIM capacitors take turns, one per CLK half period. Each charges from ground at 2Ic up to VL, where its comparator fires, its reference moves to VH and its current halves to Ic, and the second firing ends the half period. The overshoot gained during the comparator delay of the first phase is taken back in the second, so the half period is C (VH - VL/2) / Ic and the delay cancels to first order (the delay time cancellation paper, "Reliability Enhancement Methods for Relaxation Oscillator with Delay Time Cancellation", sections 2 to 4). VL and VH are taps of a resistor ladder that carries IL, and Ic = 2 IL, so the period depends on R, C and the mirror ratio. A 6-bit code picks the VH tap. A sequencer in SystemVerilog releases the bias, the phase control and the clock gate in order, counts the comparator pulses in every half period and restarts the macro on a wrong count, a stopped clock or a supply dip, so CLK stays low until READY and never carries a runt.

The core (ladder, mirror, charge return, switches, capacitors and comparators) is drawn in Magic and simulated from its extraction. The bias, the ladder precharge, the phase control, the supply-detect reset and the pin cells are transistor-level schematics, and the sequencer runs in ngspice through d_cosim.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the cells |
| EN | input | CMOS, asynchronous | high runs the macro, low is power-down |
| TRIM[5:0] | input | CMOS, static | frequency code; 32 is the untrimmed code, a higher code is slower |
| CLKREF | input | 4 MHz, CMOS | time base of the wake-up, the shutdown and the watchdog; it must run whenever VDD is present, in power-down too |
| CLK | output | CMOS | low until READY, never a runt |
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
- While VDD is under the supply-detect threshold, and for a short hold after it returns, por_b clears every sequencer flop, so a dip or a power-up with EN tied high starts the sequencer from its off state.
- EN low closes the gate at a falling edge of the raw clock, then drops READY, resets the phase control and stops the bias, about 2.4 us after EN.

## Characteristics

Every figure in this section is from one whole sign-off run: `bash .ci/run` on a clean clone of commit 3c39621, which runs `make test` and with it `signoff run` on signoff/moonrise.toml and signoff/core.toml. The sign-off tool labels every row of the macro configuration "schematic". In that run, though, mr_core was listed with its layout, so every macro-level bench simulated the drawn core's extraction (capacitance only, no wire resistance), with the bias, mr_pre, mr_phase, mr_por and the pin cells as schematics. The "from" column says what each figure really comes from:

- Extracted core: the whole macro with the extracted mr_core and the schematic cells around it.
- Model: the real-number model's 64-code sweep, fed by block decks on the extracted core at that corner and 27 C.
- Bias schematic: the bias block's own bench, with no core.
- Block deck: mr_phase's schematic driven from the extracted core, as the trim bench runs it for the model.

The trimmed rows (supply, temp, cancel, trim) run at the code that the model picked at 27 C: 29 at tt, 2 at slow and 57 at fast. Rows with "temp=27" in the limits run at 27 C and the corner's supply.

### Main function

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| osc_freq_tt | CLK frequency at TRIM 32 | 3.8 to 4.2 | 3.885816 | | | MHz | extracted core | met |
| core_freq_tt | the same, in the core configuration (signoff/core.toml) | 3.8 to 4.2 | 3.897012 | | | MHz | extracted core | met |
| osc_halves | clean half periods after READY | at least 40 | 43 | 42 | 43 | count | extracted core | met |
| osc_bad | half periods with a wrong pulse count or a runt | 0 | 0 | 0 | 0 | count | extracted core | met |
| first_period | first period after READY against the settled period, TRIM 32 | at most 0.25 | 0.0603 | 0.0988 | 0.1273 | % | extracted core | met |
| duty | CLK duty cycle at TRIM 32 (stretch) | 47 to 53 | 50.07364 | 50.01389 | 50.14044 | % | extracted core | met |

The core configuration also passed DRC, LVS and extraction of mr_core (area 0.1627 mm²) in the same run.

### Frequency after the 27 C trim

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| supply | largest \|f/f(1.80 V) - 1\| over 1.62 to 1.98 V, at the corner's temperature | at most 0.5 | 0.2477 | 0.3808 | 0.155 | % | extracted core | met |
| temp | largest \|f/f(27 C) - 1\| over -40 to 125 C, at the corner's supply | at most 2.0 | 0.6621 | 0.2901 | 0.9015 | % | extracted core | met |
| temp_stretch | the same figure against the stretch limit | at most 1.0 | 0.6621 | 0.2901 | 0.9015 | % | extracted core | met |
| cancel | \|f(half comparator bias)/f(full bias) - 1\| | at most 1.0 | 0.6252 | 0.6484 | | % | extracted core | met |

### Trim and model

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| trim_low | lowest f over the 64 codes, over f(32) | at most 0.80 | 0.75019 | 0.74874 | 0.75311 | | model | met |
| trim_high | highest f over the 64 codes, over f(32) | at least 1.20 | 1.33923 | 1.33991 | 1.33126 | | model | met |
| trim_step | largest step between adjacent codes | at most 1.0 | 0.9239 | 0.9306 | 0.9121 | % | model | met |
| trim_reach | f at the code that the model chose | 3.96 to 4.04 | 3.99416 | 4.00465 | 4.0174 | MHz | extracted core | met |
| trim_reach_mc | the same for each of 5 fixed-seed mismatch samples | 3.96 to 4.04 | 3.99073 to 4.01955 | 3.96898 to 4.00099 | 3.98899 to 4.01732 | MHz | extracted core | met |
| model_agree | \|T(model) - T(transistors)\| / T(transistors) at the chosen code | at most 0.5 | 0.097 | 0.3148 | 0.4063 | % | model and extracted core | met |
| model_logic | larger of the two sides' \|tlog2 - tlog1\| | at most 0.5 | 0.4198 | 0.2967 | 0.1005 | ns | block deck | met |
| trim_change_runts | runts after READY through the trim step's TRIM change | 0 | 0 | 0 | 0 | count | extracted core | met |
| trim_change_resets | READY falls after its first rise, through that change | 0 | 0 | 0 | 0 | count | extracted core | met |

In this run the rows trim_change_runts and trim_change_resets judged the nominal part alone, which keeps the model's code, so they saw no TRIM change; since then they judge the five mismatch samples. The 15 mismatch samples of trim_reach_mc did change code, 13 of them (by up to 9 codes, tt sample 2 from 17 to 26), and every one printed change_runts 0 and change_ready_falls 0 in its own run folder.

### Wake-up, recovery and supply-detect reset

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| wake | EN rising to the first correct CLK rising edge | at most 3.0 | 2.1821 | 2.3587 | 2.0334 | us | extracted core | met |
| wake_runts | CLK pulses before READY or shorter than 40 % of the period | 0 | 0 | 0 | 0 | count | extracted core | met |
| recover | VDD back above 90 % after 1 us at 0.8 V, to the first correct edge | at most 6.0 | 2.7917 | 3.2189 | 2.3923 | us | extracted core | met |
| recover_runts | runts once VDD is back | 0 | 0 | 0 | 0 | count | extracted core | met |
| por_ramp_hold | VDD ramp from 0 in 1 us: VDD above 90 % to the release of por_b | 0.1 to 2.5 | 0.8418 | 2.2428 | 0.2601 | us | extracted core | met |
| por_ramp_edge | the same ramp, to the first correct CLK edge | at most 6.0 | 3.0327 | 4.709 | 2.3839 | us | extracted core | met |
| por_ramp_runts | runts after that ramp | 0 | 0 | 0 | 0 | count | extracted core | met |
| por_ramp_early | CLK rising edges before READY after that ramp | 0 | 0 | 0 | 0 | count | extracted core | met |
| por_dip_hold | 1 us dip to 0 V: VDD back above 90 % to the release of por_b | 0.1 to 2.5 | 0.6173 | 1.3478 | 0.3653 | us | extracted core | met |
| por_dip_edge | the same dip, to the first correct CLK edge | at most 6.0 | 2.8406 | 3.8009 | 2.4077 | us | extracted core | met |
| por_dip_runts | runts after that dip | 0 | 0 | 0 | 0 | count | extracted core | met |
| por_dip_early | CLK rising edges from the start of that dip to READY | 0 | 1 | 0 | 0 | count | extracted core | missed at tt (open row) |
| timeout_edge | oscillator stopped past the watchdog's time-out: release to the first correct edge | at most 6.0 | 1.3643 | | | us | extracted core | met |
| timeout_runts | runts, and CLK rises before the first READY, in that run | 0 | 0 | | | count | extracted core | met |
| timeout_late | CLK rising edges from READY's fall at the time-out to its next rise | 0 | 0 | | | count | extracted core | met |

### Current and bias

| row | quantity | limit | tt | slow | fast | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| idd_active | mean VDD current after READY at TRIM 32, with the sequencer's share | at most 90 | 69.452 | | | uA | extracted core, and the sequencer from Liberty | met |
| idd_pd | power-down current, with the sequencer's leakage | at most 2.0 | | | 1.4458 | uA | extracted core, and the sequencer from Liberty | met |
| bias_start | bias enable to the reference current within 5 % of its final value | at most 1.0 | 0.1453 | 0.5957 | 0.4509 | us | bias schematic | met |
| bias_loop | DC gain around the beta multiplier's positive-feedback loop | at most 0.8 | 0.4603 | 0.4601 | 0.4614 | | bias schematic | met |

Since that run the sequencer gates CLKREF off every flop but the EN synchroniser's two in power-down. The own row idd_pd_clock holds the sequencer's switching and internal current in power-down with CLKREF at 4 MHz, from OpenSTA on the ff 100 C 1.95 V Liberty, to 0.3 uA: 0.2713 uA with the gate against 2.414 uA without it (`make all`). The gate's latch and AND raise the sequencer's leakage to 0.9241 uA and its active share to 8.014 uA, and `signoff sim` of the power bench on that commit gave idd_pd 1.5142 uA at fast and idd_active 70.13 uA at tt.

The sequencer's share of the active current (7.369 uA) is OpenSTA's estimate from the tt Liberty with CLKREF and the raw clock at 4 MHz, and its leakage (0.8568 uA) is from the ff 100 C 1.95 V Liberty. `make all` writes both to build/seq/seq_power.txt, and the power bench adds them.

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

These rows were not in the run of commit 3c39621. The figures are from `signoff sim
signoff/moonrise.toml seq` and `... flow` on commit 4a932bc. The seq bench makes 854 checks
over 82 cases and the reset test 4 more. Its first run found two faults of the sequencer, an EN
return early in a shutdown that woke 3.26 to 3.51 us after EN's second rise, and READY falling
inside a CLK pulse at a bias_ok reset; both are mended in the RTL (the note "Sequencer bench:
two misses and their mends").

### Changes since the run

- mr_phase: an and2 holds the clock buffer's input low with por_b, because CLK glitched high for
  about 10 ns at tt while VDD came back from the dip to 0 V (the por_dip_early miss above, and
  the note "CLK glitch while VDD comes back from a dip"). `signoff sim` of por_dip, por_ramp,
  recover, wake, timeout, power and osc at tt, slow and fast on commit a8d3439 gave por_dip_early
  0 at every corner and every runt count 0. The times of wake, recover, por_ramp and por_dip
  moved by at most 0.0002 us from the run above, duty by at most 0.012 points, and
  first_period read 0.0608, 0.0965 and 0.1315 % at tt, slow and fast.
- mr_seq: a return of EN seen during the shutdown goes to the reset state at once, and READY's
  clear waits for the raw clock to be low except after a time-out (commit 325533f).
- mr_seq: a clock gate stops CLKREF to every flop but the EN synchroniser's while the macro
  rests in power-down (row idd_pd_clock above). wake, recover, por_dip and timeout at tt, wake
  at slow and fast, and power at tt and fast gave the same times as before the gate.

## Figure of merit

We compare the macro with Table 1 (section 6) of the delay time cancellation paper, whose figure of merit is the product of the current efficiency in uA/MHz, the temperature sensitivity in ppm/C and the line sensitivity in %/V, in uA/(10^8 MHz C V). All three factors are taken at tt from the run of commit 3c39621:

| factor | value | how it was computed |
|---|---|---|
| current efficiency | 17.87 uA/MHz | idd_active (69.452 uA at TRIM 32) over osc_freq_tt (3.8858 MHz, the same code and corner) |
| temperature sensitivity | 52.3 ppm/C | (largest - smallest f) / f(27 C) over the temp bench's four points at tt (3.96773, 3.99418, 3.99732 and 4.00219 MHz at -40, 27, 85 and 125 C, code 29), divided by 165 C |
| line sensitivity | 1.364 %/V | (largest - smallest f) / f(1.80 V) over the supply bench's three points at tt (3.98429, 3.99418 and 4.00390 MHz at 1.62, 1.80 and 1.98 V, code 29), divided by 0.36 V |
| figure of merit | 1275 uA/(10^8 MHz C V) | 17.87 x 52.3 x 1.364 |

Note that:

- The paper gives no formula for its sensitivities, so we take the full spread of the bench points over the range (the box method). The rows supply and temp give the largest deviation from the 1.80 V and 27 C values instead.
- The current includes the sequencer's Liberty estimate of 7.369 uA. Without it the efficiency is 15.98 uA/MHz and the figure of merit 1139.
- The temperature sensitivity rests on four temperatures only. Its first-order term from the same bench is +67.0 ppm/K at tt.
- The macro is trimmed at 27 C only. Table 1 gives the paper's own 8 MHz design (40 nm, simulated) 3.6 uA/MHz, 48 ppm/C and 0.275 %/V, a figure of merit of 48, and lists 291 ppm/C beside its note for an oscillator trimmed at room temperature only.

At slow and fast the same method gives 17.6 and 76.7 ppm/C and 2.06 and 0.757 %/V.

## Curves

The figures below are drawn by `make datasheet-figures RUN=<run folder> RUN_NAME="commit 3c39621, bash .ci/run on a clean clone"` (tools/datasheet_figures.tcl) from that run's folder build/signoff/moonrise. Each title names the run, except that of osc_tt.png, which tools/plot_osc.tcl draws without a title and whose caption names the run. The PNGs in doc/figures, all but the layout, are generated files, committed with their generator.

![CLK frequency against VDD](figures/supply_f.png)

Frequency against VDD at each corner's temperature and 27 C code (supply bench). VDD steps 1.80, 1.62, 1.98 V in one transient, and each window opens once the ladder has settled.

![CLK frequency against temperature](figures/temp_f.png)

Frequency against temperature at each corner's supply and 27 C code (temp bench, one transient per temperature).

![CLK frequency over the 64 trim codes](figures/trim_f.png)

The model's frequency at every code at 27 C and each corner's supply, and the transistors' frequency at the code that the model chose (trim bench). The trim bench prints only the sweep's lowest and highest ratios and its largest step. The curve is read from the model's last pass in the run folder (model_4.log), which the script checks against the printed f at the chosen code and both ratios.

## Trim

A higher code is slower. The 63 res_high_po segments of the ladder give steps from 0.9121 to 0.9306 % at the three corners (trim_step, model). The model, fed by each corner's own block decks, picks the code, and the transistors at that code land 0.15, 0.12 and 0.44 % from 4.00 MHz at tt, slow and fast (trim_reach). With nominal parts the model puts code 0 at slow 2.3 % above 4.00 MHz (4.0913 MHz) and code 63 at fast 5.3 % under it (3.7873 MHz).

The mismatch samples move f by -2.4 to +2.1 %, about the same at both corners, which is more than 63 steps under 0.95 % can span with 2 % to spare at both ends (the note "Trim range too narrow for the corners, and fine steps that did not track"). In this run three of the five samples at slow trimmed to code 0, the end of the range, and the lowest of them ran at 3.96898 MHz, 0.78 % under 4.00 MHz. Every sample still met trim_reach_mc.

## Waveforms

![Wake-up and shutdown at tt](figures/wake_tt.png)

Wake-up at tt (wake bench). EN rises at 1 us from a settled power-down, READY rises with the clock gate, and the first correct CLK edge comes 2.1821 us after EN. EN falls at 5 us, and the gate closes at a falling edge of the raw clock.

![Recovery after a supply dip at tt](figures/recover_tt.png)

Recovery at tt (recover bench). VDD dips to 0.8 V for 1 us from 3.3 us, under the supply-detect threshold, so READY falls and the wake-up repeats. The first correct CLK edge comes 2.7917 us after VDD is back above 90 %.

![CLK and the two capacitor ramps at typical](figures/osc_tt.png)

CLK and the two capacitors at tt and TRIM 32 (osc bench of the run of commit 3c39621, `bash .ci/run` on a clean clone, two periods from 1 us before the end of the run). Each capacitor charges at 2Ic to VL, where its comparator fires and the current halves, and then at Ic to VH, where the second firing ends the half period.

## Layout

![The drawn core](figures/core_layout.png)

The drawn core: ladder, mirror, charge return, switches, the two capacitors and the two comparators (`make layout`). The capacitors (four 18.3 um MIM units each, 2.72 pF drawn, placed ABBA and BAAB) and the mirror legs share a common centroid. The MIM units and wiring capacitors on c1 and c2 of the extraction come to 2.927 and 2.947 pF at tt, and the ramps in the trim bench's block decks, which add the comparator's input, give the model 3.008 and 3.019 pF.

## Departures from the usual description

- The comparator is not a five-transistor amplifier followed directly by an inverter. An nfet common-source stage (lvt, loaded by one vbp_t unit) sits between them, because the amplifier's output o1 can rise only to the input level plus the VSG of the pair, about 0.6 V at fast and hot, too low to trip an inverter. The firing edge is the gain stage's strong pull-down, so only the recovery edge is slow.
- mr_refcomp in the core returns the charge that the reference inputs carry from vh to vl, so that VH while running stays within 3 mV of the ladder's own tap voltage. Mean VH while running lies 1.5 to 1.8 mV above the tap voltage at tt, 2.1 to 2.9 mV at slow and -0.2 to +0.6 mV at fast over codes 0, 32 and 63 (`make review-vh-shift`, commit cac743e).
- mr_pre holds the ladder top near its running level while the phase control is in reset, so that the ladder has settled when the oscillator starts (row first_period).
- mr_por, a supply-detect reset, clears the sequencer's flops while VDD is low and for a short hold after it returns.
