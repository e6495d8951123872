# CI time on a two-core machine

The whole of `make test` must stay under 180 CPU-minutes (user plus system, as the time line of
.ci/run prints it), aiming at 150, because CI may run on two cores and stops at 120 minutes.
The first whole runs took 294 to 376 CPU-minutes.

## Where the time went

Almost all of it is whole-macro transients. The osc, power and wake decks at tt, run alone with
`signoff sim` on commit 0c72067, took 282, 277 and 180 s of CPU for 10.5, 11.5 and 7.5 us, about
0.45 CPU-minutes for each microsecond simulated. The decks of that commit simulate:

| bench | runs at each corner | us at each corner | corners | us in all |
|---|---|---|---|---|
| osc | 1 | 10.5 | 3 | 31.5 |
| wake | 1 | 7.5 | 3 | 22.5 |
| recover | 1 | 13.0 | 3 | 39.0 |
| power | 1 | 11.5 | tt, fast | 23.0 |
| supply | trim (2 transients), then 20.2 us | 30.7 | 3 | 92.1 |
| temp | trim, then 4 runs of 8.2 us | 43.3 | 3 | 129.9 |
| cancel | trim, then 2 runs of 8.2 us | 26.9 | tt, slow | 53.8 |
| trim | nominal and 5 samples, 18.7 us each | 112.2 | 3 | 336.6 |
| total | | | | 728 |

At 0.45 CPU-minutes per us that is about 330 CPU-minutes, and the trim row alone is nearly
half of it.

## What was cut

- One transient per trim. The trim step runs ngspice in pipe mode: it stops after READY and
  4 periods, picks the code from f(32), alters the six TRIM sources and resumes; 0.4 us later
  it measures f(code) over 10 periods. A TRIM change that leaves a runt or drops READY is
  printed (trim.change_runts, trim.change_ready_falls) and held at zero by the configuration.
  A trim run now ends near 7 us instead of 18.7 us.
- Windows as long as their measurement. Every trimmed measurement takes 10 periods after READY
  (the osc bench keeps 20 for its halves), stopped by count of periods, not by a fixed time.
  The temp and cancel benches take their 27 C full-bias point from the trim step's own window
  where the corner is at 27 C or the point is the 27 C one. The supply levels hold 3.4 us each.
  The recover dip starts 1 us earlier and the run ends at 9.5 us; the wake run ends at 6.5 us.
- Solver and step. KLU, Gear integration and a 0.6 ns maximum step (the configuration's spice
  options and every deck's tran line). The runs behind that choice, and the pulse-flop fault
  that trapezoidal integration caused, are in doc/notes/transient-step.md.
- The ladder has 98 resistors instead of 618.

No row, corner or sample was dropped. The dip matrix of the supply-detect reset, the time-out
phase sweep and the long supply ramps are make targets whose results are recorded in
doc/design_review.rst, with one short case of each in CI.

## Profile of the whole run of bd7c55e

`bash .ci/run` on a clean clone of bd7c55e with an empty HOME took 1909 s wall on 8 cores and
197.6 CPU-minutes (11808 s user, 47 s system), which is over the 180 limit. Minutes of each bench,
taken from the first and last file times of its run folders (each run is one ngspice thread):

| bench | runs | minutes |
|---|---|---|
| trim | 18 | 54.5 |
| temp | 3 | 24.8 |
| supply | 3 | 24.3 |
| osc | 3 | 17.0 |
| por_dip | 3 | 15.4 |
| power | 2 | 11.7 |
| cancel | 2 | 11.1 |
| recover | 3 | 10.5 |
| por_ramp | 3 | 10.2 |
| wake | 3 | 8.8 |
| core (core.toml) | 1 | 5.2 |
| timeout | 1 | 2.7 |
| bias | 3 | 0.2 |
| total | | 196.4 |

A whole-macro microsecond now costs about 0.6 CPU-minutes, against 0.45 before the core was
extracted. Commit 849b18d takes 4 periods for every trimmed figure, 2 for the code pick and 8 for
the active current. A shorter supply transient was tried and taken out again, because it
moved the supply figure at slow (see the note on the supply row).

The whole run of 849b18d (same command) took 2284 s wall and 232 CPU-minutes. Every bench took
longer than in the run of bd7c55e, the unchanged ones too (osc 17.0 to 21.0 minutes, recover
10.5 to 16.1, wake 8.8 to 12.6), while trim went from 54.5 to 57.0 minutes with 3 fewer periods
in each of its 18 runs. The machine's own speed moved by 15 to 50 % between the two runs, so
one run cannot show the cut, and the total stays over the limit in both.

## What a microsecond costs

We ran the osc deck of the sign-off tool's tt run (commit 3bdc394, extracted core, TRIM 32) by
hand with `rusage all`, alone on the machine, for 3 us. The circuit has 3978 equations and 688
MOSFETs, about 430 of them in the standard cells of the phase control, the sequencer's pin
buffers and the output loads.

| figure | value |
|---|---|
| CPU time | 154 s |
| accepted and rejected timepoints | 7585 and 1311 |
| Newton iterations | 30529 |
| device load time | 115 s (76 %) |
| factor and solve time | 14 and 3.5 s |

Once the oscillator runs, each microsecond takes about 3900 timepoints and 20000 iterations. The
start-up to READY (2.0 to 2.7 us in every whole-macro run) is about 40 % of the timepoints of a
short run, and the benches of the whole run hold about 56 such starts.

## Solver settings tried

Runs of the same deck for 5 us at each corner, up to eight side by side, frequency over 3 to 5 us:

| corner | setting | f (MHz) | change | iterations | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.6 ns step (decks as they stand) | 3.98171 | | 71315 | 230 |
| tt | 1.2 ns step | 3.98191 | +0.005 % | 64871 | 202 |
| tt | 0.6 ns, reltol 2e-3 | 3.98081 | -0.023 % | 55177 | 146 |
| tt | 1.2 ns, reltol 1.5e-3 | 3.98199 | +0.007 % | 55826 | 184 |
| tt | 0.6 ns, vntol 1e-5 | 3.98169 | 0.000 % | 70027 | 209 |
| tt | 0.6 ns, trtol 2 | 3.98171 | 0.000 % | 71315 | 207 |
| tt | 0.6 ns, abstol 1e-10, chgtol 1e-13 | no CLK | | 20260 | 66 |
| slow | 0.6 ns | 3.10285 | | 63065 | 197 |
| slow | 1.2 ns | 3.10294 | +0.003 % | 56682 | 183 |
| slow | 1.2 ns, reltol 1.5e-3 | 3.10347 | +0.020 % | 50030 | 174 |
| fast | 0.6 ns | 5.19124 | | 79754 | 274 |
| fast | 1.2 ns | 5.19165 | +0.008 % | 75864 | 260 |
| fast | 1.2 ns, reltol 1.5e-3 | no CLK | | 55392 | 187 |

Runs of 7 us at tt and slow gave the same frequency within 0.003 % at 0.6 and 1.5 ns, while 3 ns
moved it by 0.3 % at tt and 10 ns never started the oscillator. ngspice holds trtol at 1 once
XSPICE devices are present, so trtol 2 changed nothing. The same deck alone took 207 s of CPU
against 230 s with six runs beside it, so sharing the cores costs about 10 %.

A 1.2 ns step keeps the period within 0.01 % at every corner and saves 5 to 12 % of the CPU time
of a run. It is not taken. The saving leaves the whole run over the limit, and the fast corner
lost its clock when one more tolerance was loosened, as the ff high-RC crossing lost READY to a
pulse flop at 0.6 ns, so the phase control's flops sit close to a solver artefact at this step.
Looser tolerances are not taken either, because they broke the start at fast and moved the
frequency by 0.02 %.

The time is spent in the devices of a circuit that runs, not in the solver's settings. What is
left to cut is the number of simulated microseconds: about 56 whole-macro starts, 18 of them in
the trim bench's nominal part and its five mismatch samples at each corner.

## Whole runs of 57d3bae and 7e095c7

`bash .ci/run` on a clean clone with an empty HOME:

| commit | wall (s) | CPU-minutes | beside it |
|---|---|---|---|
| 57d3bae | 2954 | 245 (14644 s user, 59 s system) | two 106 us review simulations of the supply ramp |
| 7e095c7 | 2711 | 273 (16311 s user, 56 s system) | nothing of ours |

The two commits simulate the same circuits and gave the same figures, yet the run alone took
more CPU time than the run that shared its cores, so the machine's own speed moves more than
anything added since 849b18d (mr_refcomp's 16 devices, the fall detector of mr_por). Both runs
are over the 180 limit.

## Simulated microseconds

CPU-minutes move 15 to 50 % with the machine, so the whole-macro transient that each bench
simulates is counted instead: for a plain deck its stop time, for a command bench the session
ends that it prints as sim_us. Block decks of the model's parameters are not in the count (about
two minutes of one thread for each trimmed run at tt, see the note "Model parameters from the
drawn core"). Before is commit 6e8b1f9, counted from its decks and windows; after is the
rehearsal run of commit d8cfc31 (`bash .ci/run` on a clean clone with an empty HOME), with osc, supply and trim at slow from `signoff sim` on the benches as fixed after it (commit c8a16a5).

| bench | corners | before, each corner | after, each corner | before | after |
|---|---|---|---|---|---|
| osc | tt, slow, fast | 9.8 | 7.95, 9.65, 6.54 | 29.4 | 24.1 |
| core (core.toml) | tt | 9.8 | 7.94 | 9.8 | 7.9 |
| wake | tt, slow, fast | 6.5 | 6.5 | 19.5 | 19.5 |
| recover | tt, slow, fast | 9.0 | 9.0 | 27.0 | 27.0 |
| power | tt, fast | 10.5 | 10.5 | 21.0 | 21.0 |
| timeout | tt | 8.0 | 8.0 | 8.0 | 8.0 |
| por_ramp | tt, slow, fast | 7.1 | 7.1 | 21.3 | 21.3 |
| por_dip | tt, slow, fast | 10.9 | 10.9 | 32.6 | 32.6 |
| trim, nominal and 5 samples | tt, slow, fast | about 27.6 | 36.6, 36.0, 32.6 | 82.8 | 105.2 |
| supply | tt, slow, fast | about 14.1 | 10.5, 11.0, 9.8 | 42.3 | 31.3 |
| temp, 4 temperatures | tt, slow, fast | about 15.3 | 17.7, 20.1, 15.7 | 45.8 | 53.5 |
| cancel, 2 runs | tt, slow | about 9.9 | 8.6, 9.8 | 19.9 | 18.4 |
| total | | | | 359.3 | 369.8 |

The osc and core decks now stop 22 periods after READY instead of at 9.8 us, a nominal trim run
needs no pick window and no second window, and the supply bench trims and steps VDD in one
session. Those cuts came to about 35 us. They are outweighed by the waits for a settled
ladder (the note "The ladder at READY"): a window opens 0.4 to 1.6 us after READY instead of
0.1 us, a supply step waits 1.8 to 2.1 us instead of 0.5 us, and a mismatch sample whose
calibrated code differs waits 0.5 to 1.0 us for the ladder after the TRIM change. The total
did not fall by a fifth; it rose by 10.5 us (2.9 %). The mend is the precharge of the ladder top at the
bias start (ladder-precharge on signoff/pending), which would remove the wait after READY
from all 37 trimmed runs.


## With the ladder precharge

Rehearsal `bash .ci/run` on a clean clone of commit e5c3e7b with an empty HOME, on this
machine with its eight threads free: make test took 5217 s of wall time and 34475 s user plus
141 s system CPU (577 CPU-minutes). The CPU-minutes of a run that has eight threads to itself
are not comparable with the runs pinned to two cores above: the same work counted 219 and 273
CPU-minutes there. The microseconds, counted as above from that run's folders (por_dip at fast
wrote no waveform and is counted at its stop time):

| bench | corners | after (d8cfc31) | now, each corner | now |
|---|---|---|---|---|
| osc | tt, slow, fast | 24.1 | 7.97, 9.70, 6.54 | 24.2 |
| core (core.toml) | tt | 7.9 | 7.97 | 8.0 |
| wake | tt, slow, fast | 19.5 | 6.5 | 19.5 |
| recover | tt, slow, fast | 27.0 | 9.0 | 27.0 |
| power | tt, fast | 21.0 | 10.5 | 21.0 |
| timeout | tt | 8.0 | 8.0 | 8.0 |
| por_ramp | tt, slow, fast | 21.3 | 7.1 | 21.3 |
| por_dip | tt, slow, fast | 32.6 | 10.86, 10.82, 10.9 | 32.6 |
| trim, nominal and 5 samples | tt, slow, fast | 105.2 | 36.06, 29.37, 34.08 | 99.5 |
| supply | tt, slow, fast | 31.3 | 10.60, 10.31, 10.52 | 31.4 |
| temp, 4 temperatures | tt, slow, fast | 53.5 | 17.02, 15.74, 16.24 | 49.0 |
| cancel, 2 runs | tt, slow | 18.4 | 8.64, 8.38 | 17.0 |
| total | | 369.8 | | 358.5 |

The precharge took the nominal trim runs' wait after READY from 0.87, 1.62 and 0.37 us to
0.88, 0.62 and 0.62 us (the note "Precharge of the ladder top"); what is left is the running
shift of vh and vl that the reference inputs set up after the release, with the ladder's own
time constant. The total, 358.5 us, is back at the 359.3 us of commit 6e8b1f9, not the 287 us
that a fifth less would be.

## With the sequencer's bench, its flow and the CLKREF gate

Rehearsal `bash .ci/run` on a clean clone of commit c1d68ba with an empty HOME, on this machine
with its eight threads free: make test took 5241 s of wall time and 34385 s user plus 155 s
system CPU (576 CPU-minutes). The seq bench adds about 2 s and the flow bench about 3
CPU-minutes of one thread, and neither simulates the macro. The whole-macro microseconds of that
run, counted as above: osc 24.2, core 8.0, wake 19.5, recover 27.0, power 21.0, timeout 8.0,
por_ramp 21.3, por_dip 32.6, trim 97.6 (36.06, 29.37 and 32.16 at tt, slow and fast), supply
31.4, temp 49.0 and cancel 17.0, in all 356.6 us against the 287 us that a fifth under the 359.3
us of commit 6e8b1f9 would be. The trim samples differ from the run of e5c3e7b by the codes
that their calibration picks.

## With the one-line bias and the spread bench

`bash .ci/run` on a clean clone of commit 7c93b7b with an empty HOME, on this machine with its
eight threads: make test took 2665.68 s of wall time and 16205.65 s user plus 131.33 s system
CPU (272 CPU-minutes); the same on commit dbaa920, which simulates the same circuits, took
2479.74 s and 15606.17 s user plus 140.39 s system (262 CPU-minutes). Beside the macro
transients they run the spread bench's 60 DC samples and five planted faults (the faults check
took 141 and 187 s; its runs are block decks and the Icarus bench, no macro transient). Neither
is comparable with the two-core runs above, and the row ci-time stays open. The microseconds,
counted as above from the folders of the run of dbaa920:

| bench | corners | c1d68ba | now, each corner | now |
|---|---|---|---|---|
| osc | tt, slow, fast | 24.2 | 7.87, 9.56, 6.47 | 23.9 |
| core (core.toml) | tt | 8.0 | 7.85 | 7.9 |
| wake | tt, slow, fast | 19.5 | 6.5 | 19.5 |
| recover | tt, slow, fast | 27.0 | 9.0 | 27.0 |
| power | tt, fast | 21.0 | 10.5 | 21.0 |
| timeout | tt | 8.0 | 8.0 | 8.0 |
| por_ramp | tt, slow, fast | 21.3 | 7.1 | 21.3 |
| por_dip | tt, slow, fast | 32.6 | 10.86, 10.82, 10.90 | 32.6 |
| trim, nominal and 5 samples | tt, slow, fast | 97.6 | 35.70, 33.38, 32.46 | 101.5 |
| supply | tt, slow, fast | 31.4 | 11.11, 10.08, 10.79 | 32.0 |
| temp, 4 temperatures | tt, slow, fast | 49.0 | 18.03, 16.72, 15.24 | 50.0 |
| cancel, 2 runs | tt, slow | 17.0 | 9.15, 8.37 | 17.5 |
| total | | 356.6 | | 362.2 |

Most of the 5.6 us more is in the trim runs at slow (29.37 to 33.38 us), where four of the
five samples now calibrate to a code other than the model's first pick and wait for the ladder
after the TRIM change. The total stays about 75 us over the 287 us wanted.
