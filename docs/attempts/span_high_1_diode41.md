# trim_span_high at ff_high_rc_hot, attempt 1: a diode of 41 fingers

With the kit's init, the crossing of ff transistors with high R and C at 125 C keeps 1.93 codes of 3 %
above 455 kHz at code 31 (`PYTHONPATH=. .venv/bin/python -m study.filter_crossings --extracted`,
2026-12-24 19:04 UTC), against the two codes that `trim_span_high` holds at the seven corners. The ratio
stage's fixed diode was cut from 11 fingers to 10 (`BIAS_FIXED`), so the law becomes
(62 + c) / (41 - c): the code-31 current rises by 10.0 % and the code-0 current by 2.4 %.

| figure | built law (62 + c) / (42 - c) | (62 + c) / (41 - c) |
|---|---|---|
| `trim_span_high` at the crossing | 1.93 codes | 2.51 codes |
| `trim_span_high`, ss_hot | 2.20 codes | 2.79 codes |
| `trim_span_low`, ff_cold | 2.68 codes | 2.13 codes |
| `trim_reach_low`, ff_cold, 40 samples | 1.50 codes | 0.82 codes, missed |
| `bias_step_max`, ss_cold | 2.89 % | 2.93 % |
| `deviation_loaded`, ff_cold | 0.479 dB | 0.433 dB |

Runs: a copy of the tree at 101f571 with the one constant changed, `make netlists layout`, then
`signoff sim signoff/filter.toml` of `trim_span`, `ac`, `deviation_loaded` and `bias_trim` on the
extraction (19:19 to 19:25 UTC), `trim_span` with its 40 samples at ff_cold (20:16 UTC), and the
study's benches at the crossing on signoff's extracted cells. The top end is mended, but the code-0
current rises with it and the mismatch samples at ff_cold then lose their reach: one of 40 keeps 0.82
codes where the row asks one. Not kept.
