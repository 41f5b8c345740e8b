# Listed misses

Test cases that fail and stay in, each an expected failure with its reason. None fails CI.
No test case of the project fails. With the bias `bias_cgm`, its benches' reader, layout and hand
calculation, `make test` runs 363 tests, all passing (local run, 2026-12-24). With the OTA `ota_deg`, its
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
