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
