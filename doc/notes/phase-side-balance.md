# Logic paths of the two sides

The architecture holds the logic that halves the current (tlog1) and the logic that ends the
half (tlog2) to within 0.5 ns of each other on each side. The model bench prints both from
mr_phase's block deck on the drawn core (bench/phase_blocks.sp), and the row model_logic
holds the larger |tlog2 - tlog1| of the two sides to 0.5 ns.

With two dlygate4sd3 cells in each side's leg B path, the model bench at commit e20552a's parent
(by hand, `signoff sim signoff/moonrise.toml model`) gave:

| corner | tlog1 A | tlog2 A | tlog1 B | tlog2 B | larger gap |
|---|---|---|---|---|---|
| tt | 1.329 ns | 0.906 ns | 1.495 ns | 0.936 ns | 0.560 ns |
| slow | 1.750 ns | 1.477 ns | 1.898 ns | 1.503 ns | 0.395 ns |
| fast | 0.743 ns | 0.622 ns | 0.882 ns | 0.641 ns | 0.241 ns |

Side B's first path ran 0.14 to 0.17 ns longer than side A's at every corner. The schematic
blocks showed the same (1.763 against 1.903 ns at tt), and so did the macro at tt (1.445
against 1.600 ns, read from the capacitor ramps), so it lies in the phase control and not in the
core's wiring. Side B's second delay cell is now a dlygate4sd2, about 0.3 ns shorter. The model
bench at tt then gave tlog1 B 1.209 ns and a larger gap of 0.423 ns (side A).

## With the one-line bias

The bias that feeds both mirror legs from one line changed how fast leg B leaves the
capacitor, and with it tlog1. `signoff run signoff/moonrise.toml --only spec
--items=model_logic` on commit c3ca4c3 gave:

| corner | tlog1 A | tlog2 A | tlog1 B | tlog2 B | larger gap |
|---|---|---|---|---|---|
| tt | 1.118 ns | 0.902 ns | 1.007 ns | 0.929 ns | 0.216 ns |
| slow | 1.597 ns | 1.465 ns | 1.610 ns | 1.496 ns | 0.132 ns |
| fast | 0.491 ns | 0.620 ns | 0.432 ns | 0.639 ns | 0.207 ns |

The sides are closer than before, and that moved which planted slips the row catches. The
same command on copies with each patch in tests/faults gave, as the larger gap at tt, slow
and fast:

| patch | tt | slow | fast | caught |
|---|---|---|---|---|
| phase_delay_cell_size (longer first cell) | 0.4262 | 0.2366 | 0.1918 | no |
| phase_delay_cells_left_out | 0.4578 | 0.5494 | 0.5654 | at slow and fast |
| phase_delay_chain_bypassed | 0.6084 | 0.7871 | no value: tlog1 A is -0.059 ns and the model stops on it | fails at tt and slow |

The longer cell adds 0.21 ns to a gap of 0.216 ns and stays under the 0.5 ns of the
architecture. The row's bound is not tightened for it, and the sides are not set apart again
for it; the fault stays planted and open in signoff/pending. The two shortening slips are
now planted faults of the same row. The faults check of `bash .ci/run` on a clean clone of
commit 7c93b7b counts the cells left out as caught, but not the chain bypassed: its run at fast
gives the row no value, an error and not a fail, so that fault is open as well.
