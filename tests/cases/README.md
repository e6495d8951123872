# Clock measurement cases

These files are the inputs of `tests/test_meas.tcl`, which checks `meas/clock.tcl`. Every file here apart from this note, the generators and the `por_*` and `model_*` files is written by that generator. We rerun it from the project root after changing a case:

```
tclsh tests/cases/gen_cases.tcl
```

A rerun gives the same bytes, because the uneven time steps come from a fixed-seed sequence. The files are in the text layout of ngspice `wrdata` with `wr_vecnames` and `wr_singlescale`. The format has no comment lines, so the cases are described here and in the generator.

## How the waves are built

Each signal is piecewise linear, and its supply (1.8 V unless stated) scales it. All times sit on a 10 ps grid, and both ends of every ramp are samples. Each crossing of half the supply therefore lies on a straight segment between two samples, at the time the case sets, and the expected figures follow from those times alone. The remaining samples fall at uneven steps of a few nanoseconds. CLK rises in 6 ns and falls in 4 ns unless stated, and the comparator pulses are 8 ns wide with 1 ns edges.

Every clock file starts and ends inside a pulse that is shorter than any whole pulse. A measurement that counts partial pulses at the file or window edges will report a wrong minimum.

## Files

| File | Content | Expected |
|------|---------|----------|
| `square.txt` | CLK, 250 ns period, 105 ns high, rises at 187.3 + 250 k ns (k = 0 .. 30), in the exact `%.8e` layout of ngspice | 30 periods, 4 MHz, 42 % duty, high 105 ns, low 145 ns |
| `square_inverted.txt` | the same wave inverted | 31 periods, 58 % duty, high 145 ns, low 105 ns |
| `halves_clean.txt` | CLK at 250 ns and 50 %, with cmp1 pulsing twice in every low half and cmp2 twice in every high half | 22 periods, 45 good halves, 0 bad |
| `halves_missing.txt` | as clean, with the second cmp1 pulse of one low half left out | 44 good, 1 bad |
| `halves_extra.txt` | as clean, plus cmp1 in a high half, cmp2 in a low half and a third cmp1 pulse in a low half | 42 good, 3 bad |
| `halves_runt_swing.txt` | as clean, with one high half peaking at 1.35 V | 1 runt, 44 good, 1 bad |
| `halves_runt_short.txt` | as clean, with a 10 ns high glitch that splits a low half into 70, 10 and 45 ns | 23 periods, 3 runts, 44 good, 3 bad |
| `worst_early.txt` | 25 periods with unequal high widths, the shortest high (101.5 ns) and shortest low (128.5 ns) near the start, one weak high (1.35 V) and one weak low (0.45 V) | 44.048 % duty, 2 runts |
| `worst_late.txt` | the same widths in another order, with the extremes and the weak pulses near the end | as `worst_early.txt` |
| `vdd_steps.txt` | CLK with 110 ns high, 40 ns rise and 10 ns fall, swinging on a `v(vdd)` column that steps from 1.8 V to 1.5, 2.0 and 1.7 V | with `--vdd v(vdd)`, 44 % duty, high 110 ns, no runts |
| `garble_base.txt` | a clean CLK of 22 periods at 50 % | 22 periods |
| `garbled_text.txt` | the base with `1.8O` in one field | error |
| `garbled_nan.txt` | the base with `nan` in one field | error |
| `garbled_inf.txt` | the base with `inf` in one field | error |
| `garbled_extra_field.txt` | the base with a third field on one row | error |
| `garbled_truncated.txt` | the base with its last row cut to one field | error |
| `no_header.txt` | the base without its header line | error |
| `one_row.txt` | header and a single row | error |
| `empty.txt` | no bytes | error |

The runner also builds its window, option and missing-file cases from these files, so they need no files of their own.

## Supply-dip cases

`tests/test_por_post.tcl` checks `bench/por_post.tcl` on the `por_*.txt` files, which `gen_por_cases.tcl` writes in the layout of the por_dip bench (`v(clk)`, `v(ready)`, `v(vdd)`, `v(xdut.por_b)`, nominal VDD 1.8 V). Every corner of every ramp is a sample, so each crossing is exact. In the base case VDD falls at 3.5 us with 0.1 us/V edges, stays at 0 V for 1 us and is back above 90 % at 4.842 us. por_b is low from 3.55 us and crosses 0.9 V at 5.305 us, READY rises at 7.005 us and CLK at 7.105 us with a 250 ns period.

| File | Content | Expected |
|------|---------|----------|
| `por_known.txt` | the base case | hold 0.463 us, low 1.755 us, fired at 1.3 V, edge 2.263 us, READY 2.163 us, no runt, no early edge |
| `por_runt.txt` | one high pulse after READY cut to 60 ns | as known, 1 runt |
| `por_early.txt` | a whole CLK pulse at 6.005 us, before READY | edge 1.163 us, 1 early edge |
| `por_shallow.txt` | a dip to 1.0 V, por_b high throughout | not fired, edge 2.463 us, READY 2.363 us |
| `por_stuck.txt` | por_b never released | error |
| `por_no_return.txt` | VDD never comes back | error |
| `por_ready_low.txt` | READY low before the dip | error |
| `por_garbled.txt` | a VDD field spelled with the letter O | error |
| `por_truncated.txt` | last row cut to two fields | error |
| `por_no_por_column.txt` | no por_b column | error |

The runner also asks for a file that does not exist, which must fail.

## Model parameter cases

`tests/test_model.tcl` runs the model's all-codes sweep (`make model`) on the `model_*.txt` files, which `gen_model_cases.tcl` writes in the model's parameter format (`tclsh tests/cases/gen_model_cases.tcl` from the project root). In the plain case both sides have C 3 pF, Ic 10 uA, m 2 and VL 0.15 V, VH rises 5 mV a code to 0.5 V at code 32, and every delay, offset and start voltage is zero. The other cases change it as listed. The expected frequencies are computed by hand in the runner.

| File | Content | Expected |
|------|---------|----------|
| `model_plain.txt` | the plain case | 6.289308, 3.921569 and 2.873563 MHz at codes 0, 32 and 63 |
| `model_terms.txt` | equal sides with m 3, VosL 10 mV, Vstart 30 mV, dVH 4 mV, VosH 6 mV, td1 4 ns, tlog1 1 ns, td2 6 ns and tlog2 2 ns | 116 ns a half, 4.310345 MHz at code 32 |
| `model_sides_ab.txt` | side 2 with C 2 pF, Ic 8 uA, m 4, VosL 10 mV, Vstart 20 mV, VosH 5 mV, td1 2 ns, tlog1 1 ns, td2 4 ns and tlog2 3 ns | halves of 127.5 and 93 ns, 4.535147 MHz at code 32 |
| `model_sides_ba.txt` | the same with the sides swapped | as `model_sides_ab.txt` |
| `model_missing_key.txt` | no tlog2_2 | error |
| `model_missing_code.txt` | no vosh2 at code 40 | error |
| `model_duplicate.txt` | vl given twice | error |
| `model_unknown_key.txt` | an unknown key, vlow | error |
| `model_garbled_number.txt` | ic1 spelled with the letter O | error |
| `model_garbled_nan.txt` | vh at code 32 is nan | error |
| `model_bad_code.txt` | a td2_1 line for code 64 | error |
| `model_extra_field.txt` | m2 with two values | error |
| `model_truncated.txt` | a dvh line cut after its code | error |

The runner also runs the plain case with `+periods=9`, asks for a file that does not exist and runs without `+params`, and the last two must fail.
