# trim_span_high at ff_high_rc_hot, attempt 2: a diode of 41 fingers and a base of 61

Attempt 1 raised the code-0 current by 2.4 %. With the base output cut from 62 fingers to 61 as well,
the law (61 + c) / (41 - c) raises the code-0 current by 0.8 % and the code-31 current by 8.8 % against
the built (62 + c) / (42 - c).

| figure | built law | (61 + c) / (41 - c) |
|---|---|---|
| `trim_span_high` at the crossing | 1.93 codes | 2.45 codes |
| `trim_span_high`, ss_hot | 2.20 codes | 2.73 codes |
| `trim_span_low`, ff_cold | 2.68 codes | 2.50 codes |
| `trim_reach_low`, ff_cold, 40 samples | 1.50 codes | 1.23 codes |
| `trim_reach_high`, ss_hot, 40 samples | 1.96 codes | 2.58 codes |
| `bias_step_max`, ss_cold | 2.89 % | 2.96 % |
| `deviation_loaded`, ff_cold | 0.479 dB | 0.517 dB, missed |

Runs: a copy of the tree at 101f571 with the two constants changed, `make netlists layout`, then
`signoff sim signoff/filter.toml` of `trim_span` (with its samples), `ac`, `deviation_loaded` and
`bias_trim` on the extraction (19:43 to 19:49 UTC), and the study's benches at the crossing on
signoff's extracted cells. The ends hold, but ff_cold now trims at code 3 with fc 0.91 % high on the
unloaded bench, where the response's peak near 300 kHz and the landing add up to 0.517 dB. Not kept.
