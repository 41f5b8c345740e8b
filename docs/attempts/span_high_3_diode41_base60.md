# trim_span_high at ff_high_rc_hot, attempt 3: a diode of 41 fingers and a base of 60

The law (60 + c) / (41 - c) lowers the code-0 current by 0.9 % and raises the code-31 current by 7.6 %
against the built (62 + c) / (42 - c). Every row of `signoff/filter.toml` holds with it, the crossing
added as a corner (`signoff run signoff/filter.toml` on a copy, 2026-12-24 19:57 to 20:04 UTC, SIGNOFF
OPEN on `mirror_load_w3l6_mismatch` alone).

| figure | built law | (60 + c) / (41 - c) |
|---|---|---|
| `trim_span_high` at the crossing | 1.93 codes | 2.38 codes |
| `trim_span_high`, ss_hot | 2.20 codes | 2.66 codes |
| `trim_span_low`, ff_cold | 2.68 codes | 2.89 codes |
| `trim_reach_low`, ff_cold, 40 samples | 1.50 codes | 1.64 codes |
| `trim_reach_high`, ss_hot, 40 samples | 1.96 codes | 2.45 codes |
| `bias_step_max`, ss_cold | 2.89 % | 2.985 % |
| `deviation_loaded`, ff_cold | 0.479 dB | 0.463 dB |
| `deviation`, ss_hot | 0.350 dB | 0.369 dB |

The crossings on the same extraction (`study.filter_crossings --extracted`, 20:06 UTC) then miss
elsewhere: at ss transistors with low R and C at -40 C the search lands code 3 with fc 1.10 % low, and
`deviation_loaded` reads 0.563 dB against 0.5 (0.447 dB with the built law). Every other crossing holds.
The step row keeps 0.015 % of its 3 %. The law trades a margin row at one crossing for a deviation row
at another, and a base of 59 would take the step past 3 % by the trend of the three diodes of 41
fingers (2.93, 2.96 and 2.985 % at bases 62, 61 and 60; not run). Not kept: the built law stands, and the crossing's 1.93 codes stand as the row
`trim_span_high_crossing`, unmet.
