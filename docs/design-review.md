# Design review: findings and what answers them

The plan's review (shared/design-review.md, findings R1 to R10) and the second review of the plan (issue
"Cases from a second review of the plan", cases 1 and 2). A finding is closed only by the test or run named
here. 'Open' means that the part it bears on is not built; the pending list names that part.

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | a linear 5-bit trim cannot meet the step or the range | the bias issue: trim characterisation at 7 corners | open: built in Release 3 (`unbuilt:cell:bias_cgm`) |
| R2 | the successive approximation rounds one way | the filter bench issue: trim test on the ideal network | open: built in Release 3 (`unbuilt:trim:per_corner`) |
| R3 | the deviation bench never evaluates 455 kHz | the filter bench issue | open: built in Release 3 (`filter:spec:deviation`) |
| R4 | the degenerated OTA needs a pair with two sources | `pair_abba_w60l2_split` (the OTA input pair), `_w20l2_split`, `_w120l2_split`: ports `sa`, `sb`; signoff's LVS matches them (`signoff run signoff/primitives.toml`); diffusion is shared only within one device (`mos_row.islands`, tests/test_primitives.py); the AB/AB fault is planted on the split pairs and caught by the geometric check (fault `pair_ab_ab`) | closed by the CI run of `signoff run signoff/primitives.toml` |
| R5 | the offset budget had no room for the mean | the pair's own row `pair_offset_sigma` (40 samples at tt, at most 1.5 mV) and its hand calculation (tests/test_pair_offset_hand.py). The plan's 20/2 pair missed it: 1.866 mV over 40 samples on its extracted layout (`signoff run signoff/primitives.toml --only spec`, 2026-12-23 21:03 UTC), 1.834 mV by hand (11.6 mV um / sqrt(40 um2)). The review's "1.3 mV (pair)" is one device's sigma; the pair's difference is sqrt(2) larger. A 40/2 pair, 1.297 mV by hand, read 1.648 mV over the row's 40 samples and 1.374 mV over 300 (`signoff sim signoff/primitives.toml pair_offset --samples 300`, same day): a 40-sample sigma reads 11 % high at one standard error, so the pair is sized with that margin. The OTA pair is now 60/2 a device (six fingers of 10/2): 1.059 mV by hand, 1.227 mV over the 40 samples (`signoff run signoff/primitives.toml`, 2026-12-23 21:18 UTC). The OTA's offset table and Monte Carlo come with the OTA | input pair: met, the row in the CI run; the OTA's part open: built in Release 3 (`unbuilt:cell:ota_deg`) |
| R6 | start-up tested only where it cannot fail | the bias issue | open: built in Release 3 (`unbuilt:cell:bias_cgm`) |
| R7 | the C2 fault was mispredicted | the filter fault issue | open: built in Release 3 (`unbuilt:fault:c2_half_units`) |
| R8 | the CI budget held only on 8 cores | every step of `make test` prints its wall time (`tools/step`); each primitive's sign-off time is in signoff's log lines | answered for Release 2's first cells; the 2-core release run is open |
| R9 | a locked wildcard hides a met row that is missed again | `signoff/pending` names each open item, none with a `*` (`signoff lock` passes; tests/test_pending.py) | closed |
| R10 | supply current at code 31 left no margin | the filter bench issue | open: built in Release 3 (`filter:spec:supply_current`) |
| S1 | the centroid check cannot see a badly placed mirror or capacitor array: a mirror's reference and output share one gate net, so grouping by gate net finds one group and passes; a MIM array has no gates | the check groups each gate by all its terminal nets (gate and both diffusions), leaves out dummies (all terminals on one net), and fails a matched set of fewer than two groups; tests/test_geometry.py has an AABB mirror case (fails) beside ABBA (passes). MIM units by top-plate net, and one planted misplaced mirror and one misplaced capacitor array, come with those parts | mirror grouping fixed; the MIM rule and both plants open: built with the mirror and MIM arrays (their rows `unbuilt:cell:mirror_array` and `unbuilt:cell:mim_array` in signoff/pending say so) |
| S2 | `out` is an unbuffered 4 pF integrator node and no load is defined: 2 pF more at `out` raises tau4 from 0.383 to 0.572 and puts the gain at 364 kHz 0.66 dB below the Butterworth, while the -3 dB point does not move, so the trim cannot see it | held on the ideal LF network: `python docs/calc/output_load.py` (run 2026-12-23) gives a largest deviation from 1 kHz to 455 kHz of 0.331 dB at 1 pF and 0.657 dB at 2 pF, and -3.011 dB at fc in both. Rule for the filter: publish a load range for `out`, count its middle in C4's total, run the ac bench at both ends, and add a buffer if the range needs one | open: built in Release 3 (`filter:spec:deviation_loaded`) |
