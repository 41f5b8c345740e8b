# Releases

Each release's commit, verdicts and rows out of reach, written by tools/release.py.

## c21463b, 2026-12-25 00:52 UTC

`make release` (`signoff run --release` of each configuration):

- `signoff/primitives.toml`: `SIGNOFF PASS primitives: 7 passed; not applicable: lef, goals`
- `signoff/filter.toml`: `SIGNOFF OPEN filter (not signed off): 7 passed; open: spec; not applicable: goals`

Rows out of reach, with their best figures:

- `mirror_load_w3l6_mismatch` (filter): unmet, out of reach: 1.578 % over 40 samples against 1.39 % (1.390 % over 300); a longer load, which would lower it, lowers the mirror's pole and costs the deviation row (docs/ota.md)
- `trim_span_high_crossing` (filter): unmet, out of reach: 1.93 codes against 2 at the crossing ff_high_rc_hot; the three diode-of-41 laws that reach it lose trim_reach_low or deviation_loaded at ff_cold, or deviation_loaded at the crossing ss_low_rc_cold (docs/attempts/span_high_*.md)
