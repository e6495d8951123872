# Supply-detect thresholds at the crossings

The note "Supply-detect reset" sets two margins for mr_por. The falling threshold must stay 0.8 V above
the flop's state-loss level of 0.15 V (at least 0.95 V), and the rising one 0.2 V under 1.5 V (at
most 1.30 V). The crossing run at commit decd69d gave a rising threshold of 1.196 to 1.321 V and
a falling one of 0.934 to 1.172 V, short by 21 mV at sf, -40 C and 16 mV at fs, -40 C. That run
came before the fall detector.

## Rerun with the fall detector

We reran por_trip on commit c756f59 (mr_por as on main at 57ce772) at tt, slow, fast and the eight
cases of review/crossings.toml (`signoff sim signoff/moonrise.toml por_trip --corner C` and
`signoff sim review/crossings.toml por_trip --corner C`). The falling margin is now met in every
case (lowest 1.024 V at ss_hot), but the rising one is missed in two.

- fs_hot: 1.390 V. xfall (pfet_01v8_lvt 0.42/1) sits with mem about 50 mV under VDD, and with
  fast pfets at 125 C its leakage into det adds to the detector's load of a few nanoamperes. The
  sense nfet then needs a step of 0.275 V above the diode, against 0.227 V at ss_hot.
- sf_cold: 1.319 V. The sense nfet runs in moderate inversion near the threshold, so its step
  grows with the string current. A fast nfet lowers the diode's VGS (0.705 V against 0.799 V at
  slow), which raises the string current and the step (0.203 V against 0.144 V) by more than the
  ratio of three can take back.

## Attempt 1 (commit 158ee61)

- xfall is 0.42/4, like the other lvt pull-ups that are off while VDD is good. With L=2 fs_hot
  gave 1.309 V, with L=4 1.270 V.
- The lowest string segment (xrb4) is 1.4 MOhm, so the string ratio falls from 3 to 2.82. A
  1.5 MOhm segment left the falling threshold at ss_hot 15 mV over its margin, and a top segment
  of 0.5 MOhm left sf_cold 6 mV under the ceiling.

| case | rising before (V) | falling before (V) | rising, attempt 1 (V) | falling, attempt 1 (V) | current, attempt 1 (uA) |
|---|---|---|---|---|---|
| tt | 1.247 | 1.099 | 1.208 | 1.060 | 0.138 |
| slow | 1.248 | 1.064 | 1.222 | 1.031 | 0.087 |
| fast | 1.279 | 1.186 | 1.188 | 1.078 | 0.211 |
| ss_hot | 1.199 | 1.024 | 1.153 | 0.976 | 0.104 |
| ff_cold | 1.282 | 1.154 | 1.244 | 1.119 | 0.209 |
| sf_cold | 1.319 | 1.174 | 1.271 | 1.134 | 0.174 |
| sf_hot | 1.276 | 1.127 | 1.212 | 1.067 | 0.160 |
| fs_cold | 1.258 | 1.047 | 1.236 | 1.023 | 0.080 |
| fs_hot | 1.390 | 1.310 | 1.230 | 1.103 | 0.113 |
| ss_rclo | 1.250 | 1.105 | 1.221 | 1.075 | 0.113 |
| ff_rchi | 1.260 | 1.160 | 1.170 | 1.042 | 0.162 |

With attempt 1 the rising threshold lies between 1.153 and 1.271 V (29 mV under the ceiling at
sf_cold) and the falling one between 0.976 and 1.134 V (26 mV over the floor at ss_hot). The
threshold still falls with temperature, and a lower ratio widens that slightly.

The check set of `make review-por-alone` gave the same outcomes as before. The 1.98 to 1.62 V step
fires at neither tt nor fast, the 1.0 V dips at slow are still missed, and the 1.0 V dip with
1 us/V edges fires at tt (at 1.032 V, against 1.121 V before, because xfall is weaker) and at fast
(1.000 V).

## Checks in the macro

Attempt 1 is kept. On commit 158ee61, one corner at a time:

| bench, corner | result |
|---|---|
| por_ramp, tt, slow, fast | por_b held 0.842, 2.243 and 0.260 us, first correct edge 3.024, 4.677 and 2.383 us, no runt, no early edge |
| por_dip, tt, slow, fast | por_b held 0.617, 1.348 and 0.365 us, first correct edge 2.832, 3.768 and 2.407 us, no runt, no early edge |
| power, fast | idd_pd = 1.445 uA (limit 2.0), idd_active = 84.617 uA |

`make meas-test` passed (11 of 11). The hold after the ramp at slow rose from 2.031 to 2.243 us,
against its 2.5 us limit. At slow the falling threshold is now 1.031 V, so the 1.0 V dip that
the fall detector misses there lies only 31 mV under it. The 100 us ramp was not rerun on
158ee61.
