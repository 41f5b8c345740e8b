# Design review: findings and what answers them

The plan's review (shared/design-review.md: findings R1 to R10, and R11 to R16 found after the first
landing), the second review of the plan (issue "Cases from a second review of the plan", cases 1 and 2,
rows S1 and S2), findings of the project's own work on the design (rows D1 and on) and on the geometric
check (rows G1 and on). A finding is closed only by the
test or run named here. 'Open' means that the part it bears on is not built; the pending list names that
part.

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | a linear 5-bit trim cannot meet the step or the range | the bias issue: trim characterisation at 7 corners | open: built in Release 3 (`unbuilt:cell:bias_cgm`) |
| R2 | the successive approximation rounds one way | the filter bench issue: trim test on the ideal network | open: built in Release 3 (`unbuilt:trim:per_corner`) |
| R3 | the deviation bench never evaluates 455 kHz | the filter bench issue. The sizing's ideal-network measure (`baocel.sizing.design.deviation_db`, 1 kHz to 455 kHz with 455 kHz a grid point) reads 0.56 dB with every tau scaled by 1/0.97, as the plan asks of the bench (tests/test_sizing.py) | open: the bench is built in Release 3 (`filter:spec:deviation`) |
| R4 | the degenerated OTA needs a pair with two sources | `pair_abba_w60l2_split` (the OTA input pair), `_w20l2_split`, `_w120l2_split`: ports `sa`, `sb`; signoff's LVS matches them (`signoff run signoff/primitives.toml`); diffusion is shared only within one device (`mos_row.islands`, tests/test_primitives.py); the AB/AB fault is planted on the split pairs and caught by the geometric check (fault `pair_ab_ab`) | closed by the CI run of `signoff run signoff/primitives.toml` |
| R5 | the offset budget had no room for the mean | the pair's own row `pair_offset_sigma` (40 samples at tt, at most 1.5 mV) and its hand calculation (tests/test_pair_offset_hand.py). The plan's 20/2 pair missed it: 1.866 mV over 40 samples on its extracted layout (`signoff run signoff/primitives.toml --only spec`, 2026-12-23 21:03 UTC), 1.834 mV by hand (11.6 mV um / sqrt(40 um2)). The review's "1.3 mV (pair)" is one device's sigma; the pair's difference is sqrt(2) larger. A 40/2 pair, 1.297 mV by hand, read 1.648 mV over the row's 40 samples and 1.374 mV over 300 (`signoff sim signoff/primitives.toml pair_offset --samples 300`, same day): a 40-sample sigma reads 11 % high at one standard error, so the pair is sized with that margin. The OTA pair is now 60/2 a device (six fingers of 10/2): 1.059 mV by hand, 1.227 mV over the 40 samples (`signoff run signoff/primitives.toml`, 2026-12-23 21:18 UTC). The OTA's load and tails have rows of their own on their mirror arrays, each budget derived in the row's `about`: `mirror_load_mismatch` (the PMOS load, 20/8 a device, at most 1.5 %: the 1.25 mV left to the load beside the pair's 1.227 mV, over I/gm_eff = 83 mV) read 1.43 % over 40 samples on the extracted layout (`signoff run signoff/primitives.toml --only drc,lvs,pex,spec`, 2026-12-23 23:31 UTC) and 1.17 % over 300 (`signoff sim signoff/primitives.toml mirror_load --samples 300`, same hour); `mirror_tail_pair_ratio` (two outputs of the tail array, at most 2.0 %: R15's 0.70 mV over I_t R/2 = 34.9 mV) read 1.11 % over 40 and 1.20 % over 300 (same runs). The OTA's offset table and Monte Carlo come with the OTA | input pair, load and tail mirrors: met, their rows in the CI run; the OTA's part open: built in Release 3 (`unbuilt:cell:ota_deg`) |
| R6 | start-up tested only where it cannot fail | the bias issue | open: built in Release 3 (`unbuilt:cell:bias_cgm`) |
| R7 | the C2 fault was mispredicted | the filter fault issue | open: built in Release 3 (`unbuilt:fault:c2_half_units`) |
| R8 | the CI budget held only on 8 cores | every step of `make test` prints its wall time (`tools/step`). Each cell's own times stand in CI's log: `python -m baocel layout` prints each cell's build time and `python -m baocel geometry` each cell's check time. signoff times its checks, not its cells: its DRC runs on one placement of all eleven primitives, its LVS, extraction and rows on all of them together, and the log gives each check's time (for the eleven cells on two cores, clean-clone `.ci/run` pinned with `taskset -c 0,1`, 2026-12-23 23:44 UTC: DRC 21 s, LVS 10 s, extraction 10 s, rows 30 s, faults 43 s; signoff 73.5 s and `make test` 203.3 s in all, against 25.6 s and 156.0 s for the six cells before, same pinning and day) | answered for Release 2's cells; the 2-core release run is open |
| R9 | a locked wildcard hides a met row that is missed again | `signoff/pending` names each open item, none with a `*` (`signoff lock` passes; tests/test_pending.py) | closed |
| R10 | supply current at code 31 left no margin | the filter bench issue | open: built in Release 3 (`filter:spec:supply_current`) |
| R11 | the OTA's excess phase had no budget | the OTA issue: its study and rows | open: built in Release 3 (`unbuilt:cell:ota_deg`) |
| R12 | a simple mirror load cannot meet both the mean offset and the deviation row | the OTA issue | open: built in Release 3 (`unbuilt:cell:ota_deg`) |
| R13 | the trim step bound of 2.5 % left no room for the span | the bias issue: trim sweep at seven corners | open: built in Release 3 (`unbuilt:cell:bias_cgm`) |
| R14 | CI outgrew 60 minutes on 2 cores | every issue that adds rows states their core-minutes; the release run pinned to 2 cores | open until the release run |
| R15 | the offset sigma budget was spent twice | the OTA and bias issues: their rows | open: built in Release 3 (`unbuilt:cell:ota_deg`, `unbuilt:cell:bias_cgm`) |
| R16 | no legal trim switch works on an NMOS mirror node | the bias issue | open: built in Release 3 (`unbuilt:cell:bias_cgm`) |
| S1 | the centroid check cannot see a badly placed mirror or capacitor array: a mirror's reference and output share one gate net, so grouping by gate net finds one group and passes; a MIM array has no gates | the check groups each gate by all its terminal nets (gate and both diffusions), leaves out dummies (all terminals on one net), and fails a matched set of fewer than two groups; tests/test_geometry.py has an AABB mirror case (fails) beside ABBA (passes). A MIM array's units are grouped by top-plate net (baocel/checks/mim.py): each capacitor's area-weighted centroid against the array's centre within 5 nm, and dummies on every edge; its cases in tests/test_geometry.py. Two planted faults: `mirror_aabb` (every mirror's fingers grouped AABB) and `mim_off_centre` (a unit of the first capacitor and one of the last trade sites), each caught by `make geometry` in signoff's fault run | closed by the CI run of `signoff run signoff/primitives.toml` |
| S2 | `out` is an unbuffered 4 pF integrator node and no load is defined: 2 pF more at `out` raises tau4 from 0.383 to 0.572 and puts the gain at 364 kHz 0.66 dB below the Butterworth, while the -3 dB point does not move, so the trim cannot see it | held on the ideal LF network: `.venv/bin/python docs/calc/output_load.py` (run 2026-12-23, on the design of `baocel.sizing.design`; the first run, on C1..C4 rounded to the paper's printed digits, read 0.331 dB and -3.011 dB) gives a largest deviation from 1 kHz to 455 kHz of 0.330 dB at 1 pF and 0.657 dB at 2 pF, and -3.010 dB at fc in both; tests/test_sizing.py holds the 1 pF figure. Rule for the filter: publish a load range for `out`, count its middle in C4's total, run the ac bench at both ends, and add a buffer if the range needs one | open: built in Release 3 (`unbuilt:bench:deviation_loaded`) |
| D1 | the MIM unit counts that minimise the worst ratio error are not the ones that cost the least deviation: the worst ratio error weighs C1..C4 alike, the response does not | `python -m baocel size` (docs/sizing.md, section 4): counts 40, 41, 28, 10 (0.505 %) cost 0.083 dB on the ideal network with the sizing's common scale (r_max + r_min)/2, counts 48, 49, 34, 12 cost 0.042 dB. That scale is not the trim's: trimmed so that \|H\| is -3.01 dB at 455 kHz, both sets cost 0.042 and 0.043 dB (docs/calc/mim_parasitics.py). The array is laid out with 40, 41, 28, 10. Its extraction (`signoff run signoff/primitives.toml --only drc,lvs,pex,spec`, 2026-12-23 23:32 UTC; `.venv/bin/python docs/calc/mim_parasitics.py`, same hour) adds 26 to 35 fF a unit of wiring to ground and couplings between the capacitors' nets of 7 to 45 fF; with all of it the trimmed deviation is 0.026 dB (0.176 dB with the sizing's scale), within the 0.10 dB that the plan leaves for capacitor ratios, wiring and load. The first drawing ran the four capacitors' tracks side by side: couplings of 84 to 180 fF, 0.036 dB trimmed (0.192 dB with the sizing's scale; same calc on that drawing's extraction of 2026-12-23 23:31 UTC). A vss track now stands between any two capacitors' tracks (baocel/primitives/mim_array.py), for 8 % more area (56,341 to 61,054 um2) | array: answered; the OTA's node parasitics are still to be subtracted from the counts in Release 3 (`unbuilt:cell:ota_deg`) |
| D2 | the 40/4 PMOS load that R5 and R11 assume (160 um2) reads 2.0 % of current mismatch in the kit, over the 1.5 % that the offset budget leaves the load; at 160 um2 a longer device meets it but lowers the mirror's pole, which R11's excess-phase budget wants far above fc | `.venv/bin/python docs/calc/load_mirror.py` (2026-12-23 23:35 UTC; 100 Monte Carlo copies a size at tt, seed 11, beside a hand figure from the kit's 12 mV um): 40/4 2.01 % and 28.3 fc; 27/6 (three 9/6) 1.31 % and 20.6 fc; 20/8 1.22 % and 15.1 fc; 10/16 0.47 % and 6.5 fc. The plan's study costs a pole pair at 20 fc 0.33 dB of deviation. The mirror is not one pole: its phase at fc is 21 to 26 % more than one pole at its -3 dB frequency gives. The primitive signed off is 20/8 (its row `mirror_load_mismatch`); only 27/6 meets both 1.5 % and 20 fc, narrowly on both, as R12 foresaw | open: the OTA issue chooses its load (`unbuilt:cell:ota_deg`) |
| G1 | the geometric check's three weaknesses named when it was first built: (1) two unconnected pieces of metal that carry one label were grouped as one net, so a device group or a capacitor could be formed across an open; (2) a diffusion net that no label names was not reported (only an unlabelled gate net was); (3) the ring's contact gaps were measured along a line half the narrowest side's width from the hole, so on a ring with one wider side a missing contact beside that side's corner read as a 340 nm gap, not 680 nm | each is a case (tests/cases/make_cases.py) and a test (tests/test_geometry.py), and each test passes now; all but `test_ring_of_one_wide_side_reads_the_pitch`, which passed before too, failed before the check was mended: (1) `test_open_under_one_label_fails` (`open_same_label`) and `test_mim_open_under_one_label_fails` (`mim_open_top`): `baocel.checks.cell.opens` fails any label that names two or more unconnected nets, in the centroid check and the MIM check. The cases had relied on the name joining a net's pieces; they are now wired in metal (a metal2 bus a net, metal1 stubs), as a built cell is; (2) `test_unlabelled_diffusion_fails` (`unlabelled_diffusion`, B's drain wired but unlabelled): the centroid check fails a gate whose diffusion net carries no label; (3) `test_ring_of_one_wide_side_missing_contact_fails` (`ring_wide_side_missing`, 680 nm) beside `test_ring_of_one_wide_side_reads_the_pitch` (`ring_wide_side`, 340 nm): the centre line is the rectangle through the middle of each side. A ring that is not a rectangular frame has no such line and its contacts are not checked, which fails (`test_ring_that_is_not_a_rectangular_frame_is_not_checked`, `ring_tab`); every built ring is a rectangular frame. All eleven built cells still pass (`make geometry`), and none of their labels names two nets | closed by the CI run of `make test` |
