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
           |     raw_clk,    +-- vbp_l, vbp_c, vbpc, vbp_t                     |
           |     bias_ok                                                       |
        +--v-----------------------------------------------------------------v-+
        | mr_phase: pulse flops, raw-clock latch, switch drivers, clock gate    |
        +-----------------------------------+-----------------------------------+
                                            |
                                        CLK, READY
```

## Results

All figures below are from one whole run of `signoff run signoff/moonrise.toml` on a clean clone of commit 63408c7, as CI runs it (`bash .ci/run`; 54 minutes on 8 cores shared with other runs, 40 minutes alone in a second run of commit ff1e64d). Each comes from the bench named in its row, on transistor-level schematics with estimated wire loads; the core is not drawn yet, so none is from an extracted layout. The trimmed rows (supply, temp, cancel) use the code that the trim step picks from f(32) at 27 C and the ladder's designed tap ratios, because the real-number model is not built yet.

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| osc_freq_tt: f at TRIM 32 (MHz) | 3.8 to 4.2 at tt | 3.929 | 3.031 | 5.227 | osc | met |
| osc_halves: clean halves after READY | at least 40 | 61 | 46 | 83 | osc | met |
| osc_bad: bad halves after READY | 0 | 0 | 0 | 0 | osc | met |
| supply: largest deviation, 1.62 to 1.98 V (%) | 0.5 | 0.323 | 0.483 | 0.729 | supply | missed at fast |
| temp: largest deviation, -40 to 125 C (%) | 2.0 (stretch 1.0) | 0.972 | 1.827 | 0.416 | temp | met, stretch missed at slow |
| cancel: shift at half comparator bias (%) | 1.0 | 0.415 | 0.450 | | cancel | met |
| trim rows (model sweep, model-chosen code, agreement) | | | | | trim | open: no model yet |
| wake: EN to first correct edge (us) | 3.0 | 2.173 | 2.362 | 2.015 | wake | met |
| wake_runts | 0 | 0 | 0 | 0 | wake | met |
| recover: VDD back to first correct edge (us) | 6.0 | 2.032 | 2.222 | 1.874 | recover | met |
| recover_runts | 0 | 0 | 0 | 0 | recover | met |
| idd_active (uA) | 90 at tt | 66.7 | | | power | met |
| idd_pd (uA) | 2.0 at fast | | | 1.277 | power | met |
| bias_start (us) | 1.0 | 0.145 | 0.596 | 0.451 | bias | met |
| bias_loop | 0.8 | 0.460 | 0.460 | 0.461 | bias | met |
| duty (%), stretch | 47 to 53 | 50.31 | 50.35 | 50.23 | osc | met |
| sequencer bench, reset test and flow | | | | | seq, flow | open: not built yet |

With the designed-ratio trim, the trim bench gave 3.999 MHz at tt, 4.090 MHz at slow and 4.068 MHz at fast (trim.f_designed_mhz), and 3.987 to 4.007 MHz for the five mismatch samples at tt.

The rows that are not met, and every part not built yet, are listed in signoff/pending with their best figure and reason. CI prints that list at the end of every run.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the cells |
| EN | input | CMOS, asynchronous | high runs the macro, low is power-down |
| TRIM[5:0] | input | CMOS, static | frequency code; 32 is the untrimmed code, a higher code is slower |
| CLKREF | input | 4 MHz, CMOS | time base of the wake-up, the shutdown and the watchdog; it must run whenever VDD is present, in power-down too, or EN is never seen |
| CLK | output | CMOS | low until READY, never a runt |
| READY | output | CMOS | high while CLK is valid |

## Getting started

On a fresh machine of this kind (Debian with the SKY130 kit, ngspice, Verilator, Yosys and OpenSTA installed), `bash .ci/run` installs the remaining packages and runs the tests. Then:

- `make sim` runs the main job: the macro at typical, which prints the frequency, duty and active current, and writes build/sim/osc_tt.png with CLK and the two capacitor ramps (it needs gnuplot, from the Debian package gnuplot-nox).
- `make test` passes the tests, as CI runs them: the measurement tests, then `signoff run` on every configuration in signoff/, then the list of open rows.
- `make bench BENCH=wake CORNER=slow` runs one bench at one corner while designing.

The project needs `signoff`, the sign-off tool installed on these machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stay open the verdict is SIGNOFF OPEN.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block; mr_ladder.spice is generated by spice/gen_ladder.tcl |
| rtl/ | the sequencer (mr_seq.sv), its d_cosim wrapper and its power script |
| bench/ | ngspice decks and Tcl command benches, one per bench of the limits |
| meas/ | the Tcl period, duty and half-period measurement |
| signoff/ | the configuration, the locked limits (an equal copy) and the open rows |
| tests/ | the measurement tests and their cases, and the planted faults |
| doc/ | the design review table and the notes on design failures |
