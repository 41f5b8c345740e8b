# Listed misses

Test cases that fail and stay in, each an expected failure with its reason. None fails CI.
With the filter laid out whole (its layout, the block's geometric check on its own GDS, the node study)
`make test` runs 471 tests: 469 pass and the two expected failures below remain (clean-clone `.ci/run`
pinned to two cores, 2026-12-24 15:07 UTC). `ota_offset_sigma` now passes; one
row, `mirror_load_w3l6_mismatch`, stands open by name with its attempts.
With the filter `lf4_filter` on its schematic (its block, benches, trim search, capacitor counts, faults
and studies) `make test` runs 451 tests: 449 pass and two are expected failures, listed below
(clean-clone `.ci/run` pinned to two cores, 2026-12-24 11:15 UTC).
With the repair of the bias's common tail mismatch (its shares by hand and by gate shift, the trim reach
study's reader, the copies of R_B in the benches), `make test` runs 392 tests: 391 pass and one is an
expected failure, listed below (clean-clone `.ci/run` pinned to two cores, 2026-12-24). With the bias
`bias_cgm`, its benches' reader, layout, hand calculation and mismatch sweep, it ran 366: 365 passed and
the same one was an expected failure (local run, 2026-12-24). With the OTA `ota_deg`, its
resistor, benches and study, it ran 302, all passing (clean-clone `.ci/run` pinned to two cores, 2026-12-24). Two rows of
`signoff/filter.toml` are unmet and stand open by name in `signoff/pending`, with their attempts
(`ota_offset_sigma`, `mirror_load_w3l6_mismatch`; docs/attempts/); they are rows, not test cases.
With the geometric check's cases of design review G2 (shorts, the
declared capacitors, empty sites) `make test` ran 232 tests, all passing (clean-clone `.ci/run` pinned to
two cores, ended 2026-12-24 02:15 UTC). Before the mend, the parent commit's check passed every case
of a short or an empty site that must fail, and passed the dummies of the row half a pitch off (its
centroid failed); the cases of the declared counts could not run there, since that check took no
declaration (doc/design_review.rst, G2). All fail now as they must, so none is listed.
With G1's cases it ran 205, with the mirror and MIM arrays 199, at the sizing's landing 138, at the
commit that added this file 57.

| test | what fails | why it stays |
|---|---|---|
| tests/test_bias_mismatch.py::test_every_step_at_most_3_pct_in_every_sample | With mismatch (tt, seeds 1 to 10, schematics) the trim's largest gm_eff step exceeds 3 % in five samples, at most 3.42 %, at the binary transitions of the ratio stage; over seeds 1 to 40 in 26, at most 3.96 %. The rows, without mismatch, read 2.89 % at worst. The first drawing read seven of ten, at most 3.75 %. | The bias repair of issue 23 quadrupled the ratio stage's fingers (16/2), which halved the transitions' sigma, but the law that keeps 2.5 codes at both ends takes 2.4 % to 2.9 % of the 3 %. Thermometer-coded upper bits, or the transitions' sigma halved again, remain; not attempted (docs/bias.md, D6). |
| tests/test_sizing.py::test_every_filter_node_within_0p3_pct | Design review R30 asks each node's extracted total within 0.3 % of C_j. Within the 200-site budget no counts come closer than 0.72 % at the worst node, since no ratio error there is under 0.5 % (40, 41, 28, 10 with no parasitics; 0.60 % with 300 sites). The counts 50, 50, 34, 10 of 12.06 um hold the common scale at 1.0000 and every node within 0.72 %. | The 0.3 % is reached only with a larger array or a finer unit of a second size; the ratio error costs 0.055 dB of trimmed deviation (docs/sizing.md, docs/filter.md). Not attempted. |
