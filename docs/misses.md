# Listed misses

Test cases that fail and stay in, each an expected failure with its reason. None fails CI. `make test`
runs 740 tests: 737 pass and the three below are expected failures (clean-clone `.ci/run` pinned to two cores at
c21463b, 2026-12-25 00:42 UTC).

Two rows of `signoff/filter.toml` are unmet and stand open by name in `signoff/pending` with their
attempts, `mirror_load_w3l6_mismatch` and `trim_span_high_crossing` (docs/attempts/); they are rows, not
test cases.

| test | what fails | why it stays |
|---|---|---|
| tests/test_bias_mismatch.py::test_every_step_at_most_3_pct_in_every_sample | With mismatch (tt, seeds 1 to 10, schematics) the trim's largest gm_eff step exceeds 3 % in five samples, at most 3.42 %, at the binary transitions of the ratio stage; over seeds 1 to 40 in 26, at most 3.96 %. The rows, without mismatch, read 2.89 % at worst. The first drawing read seven of ten, at most 3.75 %. | The bias repair of issue 23 quadrupled the ratio stage's fingers (16/2), which halved the transitions' sigma, but the law that keeps 2.5 codes at both ends takes 2.4 % to 2.9 % of the 3 %. Thermometer-coded upper bits, or the transitions' sigma halved again, remain; not attempted (docs/bias.md, D6). |
| tests/test_sizing.py::test_every_filter_node_within_0p3_pct | Design review R30 asks each node's extracted total within 0.3 % of C_j. Within the 200-site budget no counts come closer than 0.72 % at the worst node, since no ratio error there is under 0.5 % (40, 41, 28, 10 with no parasitics; 0.60 % with 300 sites). The counts 50, 50, 34, 10 of 12.06 um hold the common scale at 1.0000 and every node within 0.72 %. | The 0.3 % is reached only with a larger array or a finer unit of a second size; the ratio error costs 0.055 dB of trimmed deviation (docs/sizing.md, docs/filter.md). Not attempted. |
| tests/test_filter_mismatch.py::test_deviation_loaded_at_ff_cold_with_mismatch | `deviation_loaded` (no load on `out`) at ff_cold reads 0.479 dB without mismatch, 0.021 dB inside its 0.5 dB. Over the study's seeds 1 to 40 on the extraction, each sample retrimmed, 16 of 40 exceed 0.5 dB; seed 36 lands fc 1.46 % high at code 4 and reads 0.677 dB, on signoff's own extraction as well. The loaded `deviation` row holds in all 40. | The row is judged without mismatch, as the specification's binding rows are, and holds there. A margin against mismatch at the light end of the load range means more lead at ff_cold or a finer landing there, which the lead's trade against ss_hot and the trim's step leave no room for yet (design review D8). Not attempted. |
