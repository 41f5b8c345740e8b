# ota_deg, the degenerated OTA

`ota_deg` is the filter's one transconductor, used four times. An NMOS input pair with split sources
drives a cascoded PMOS mirror; a `res_high_po` resistor between the two sources sets gm_eff, and two MIM
units across the resistor put a lead into Gm that cancels most of the mirror's lag. The two tails are
sinks of the bias's tail array, and the cascode gates come from the bias's replica, shared by the four
OTAs. The output is single-ended.

| port | direction | |
|---|---|---|
| `inp`, `inn` | in | inputs, at vdd/2 in the filter |
| `out` | out | current output into the integrating capacitor |
| `ta`, `tb` | in | tail current sinks, one on each source |
| `vcasc` | in | cascode gate, from the replica |
| `vdd`, `vss` | supply | `vss` is the one ground net and taps the substrate |

| part | cell or device | size |
|---|---|---|
| input pair | `pair_abba_w60l2_split` | 60/2 um a device, six fingers of 10/2, ABBA |
| degeneration | `res_hpo_w1p41l23p2_x4` | four segments of res_high_po_1p41, 1.41 x 23.2 um, 22.48 kOhm at tt |
| lead | two `cap_mim_m3_1` units, anti-parallel | 14.7 um, 441.0 fF each, 0.88 pF (14.09 um and 0.81 pF until the filter's layout) |
| load | `mirror_pfet_w3l6_2to2` | 3/6 um x 2 fingers a device, reference gate on its cascode's drain |
| cascodes | `cascode_pfet_w16l0p5` | 8/0.5 um x 2 fingers a device, ABBA, gates on `vcasc` |
| replica (in the bias; bench element here) | pfet_g5v0d10v5 diode | 3/15 um x 2, the load's width and 2.5 times its length |

The cell is 46.9 x 68.4 um (3208 um2), DRC- and LVS-clean, with 228 fF of wiring in its rc extraction
(`signoff run signoff/filter.toml`, 2026-12-24 14:50 UTC). The lead grew from two units of 14.09 um to
two of 14.7 um once the filter was laid out, so that the filter's ff corners, which trim at low codes
where the load mirror lags most, stay inside the deviation row with no load on `out` (docs/filter.md,
the lead). The study's figures below are of the built lead and the built capacitor array, rerun with the
kit's ngspice init (2026-12-24, each run named at its table). The Rows table and the signoff columns of
the offset budget come from signoff and are not rerun here; the Rows table names no time, and its phase
and offset rows are those of the 14.09 um lead.

## Operating point

At tt and 2.7 uA a tail the sources sit at 0.65 V, `vcasc` at 1.63 V, the load at V_SG 1.40 V and
V_SD 0.59 V against a V_DSsat of 0.34 V (the study's subcircuit, ngspice `show`, at each corner and
1.2, 2.7 and 8.6 uA, 2026-12-24 19:42 UTC). The load's V_DSsat runs from 0.19 V (1.2 uA, ff_cold) to
0.75 V (8.6 uA, ss_hot), so no fixed cascode voltage serves; the replica's V_SG follows the load's. Its
length sets the split of the stack between the load and the output cascode: at 3 times the load's length
the output cascode keeps 0.036 V of margin at ff, 125 C, 3.0 V and 8.6 uA (study.crossings with that
replica, 19:42 UTC; 0.034 V before the init); at 2.5 times the least margin is 0.163 V over the seven
corners and every crossing, at the load at 1.2 uA (ss_cold), and the output cascode keeps 0.164 V at
8.6 uA (ff, 3.0 V). A 2/6 load held at most 0.086 V at the two ends of the range over the replicas (1.6 to 3.5 times)
and cascodes (4/0.5 to 24/0.7) tried in a grid at the seven corners, whose scripts were not kept; 3/6
with 8/0.5 cascodes held 0.163 V in the same grid. That grid ran before the init and is not rerun.

## Rows

`signoff/filter.toml`, tails fed by ideal sinks, at the specification's seven corners and the crossing
ff_high_rc_hot; figures of the run `signoff run signoff/filter.toml` on the extracted cell (2026-12-24
20:45 UTC).

| row | figure | limit | measured (worst corner) |
|---|---|---|---|
| `ota_gm_eff_design` | gm_eff at 1 kHz, 2.7 uA, tt | 28.63 to 31.65 uS | 30.00 uS |
| `ota_gm_eff` | gm_eff at 1 kHz, 2.7 uA | 21.7 to 41.3 uS | 23.71 (ff_high_rc_hot) to 37.21 uS (ff_cold) |
| `ota_margin` | least V_SD - V_DSsat, 1.2 and 8.6 uA | at least 0.1 V | 0.163 V (ss_cold) |
| `ota_a0` | gm_eff / g_out | at least 54 dB | 58.3 dB (ff_high_rc_hot) |
| `ota_phase` | phase of Gm at 455 kHz | -1.5 to +1.25 deg | -1.417 deg (ff_hot) to +0.35 deg |
| `ota_linear` | chord Gm at +-100 mV against gm_eff | at least -20 % | -8.6 % (ff_cold) |
| `ota_c_in` | one input at 455 kHz | 120 to 240 fF | 192.9 to 204.4 fF |
| `ota_c_out` | output at 455 kHz | 20 to 120 fF | 78.3 to 83.7 fF |
| `ota_offset_sigma` | offset, 40 samples, tt | at most 1.75 mV | 1.695 mV |
| `ota_offset_mean` | the same samples' mean | -1.0 to +1.0 mV | -0.183 mV |
| `mirror_load_w3l6_mismatch` | the load mirror's current mismatch, 40 samples | at most 1.39 % | 1.578 %, unmet |

The unmet row stands open by name in `signoff/pending`, with its attempts in docs/attempts/. The phase
row meets its limit by 0.083 deg at ff_hot with the lead of 14.7 um units; with the former 14.09 um lead
it kept 0.004 deg there, where the extracted wiring adds lag.

## Deviation and offset together

Four OTAs in the LF connection (study/lf4_ota.py): ideal tail sinks, one replica, junction areas as the
netlist generator writes them, and at each node a MIM device of the node's total less the OTA capacitance
on it (179 fF an input, 45 fF the output, from the same schematic at tt). The tail current is searched
at each corner until fc is 455 kHz, then until fc lands 1.5 % high and 1.5 % low; the figure is the worst
deviation of the three landings. Offset: 200 samples at tt, 2.7 uA, seeds 1 to 200 (`--offset 200`).

The loads were compared on the first sizing's 40, 41, 28 and 10 units of 14.09 um. There the extracted
view takes the units as each node's total, and the schematic view's capacitors are 7.5 % light, as the
unit counts left the wiring to the layout.

| load | lead (pF) | worst deviation, extracted view (dB) | schematic view (dB) | offset sigma (mV) | offset mean (mV) |
|---|---|---|---|---|---|
| 20/8 x 4 (first plan) | 0.40 / 0.81 / 1.2 | 0.867 / 0.760 / 0.660 | 0.947 / 0.849 / 0.753 | 1.593 | 0.229 |
| 2/10 x 2 | 0.40 / 0.81 / 1.2 | 0.813 / 0.690 / 0.584 | 0.879 / 0.764 / 0.660 | 1.440 | -0.083 |
| 3/8 x 2 | 0.40 / 0.81 / 1.2 | 0.627 / 0.530 / 0.446 | 0.677 / 0.588 / 0.502 | 1.559 | 0.051 |
| 2/6 x 2 (review) | 0.40 / 0.81 / 1.2 | 0.425 / 0.341 / 0.566 | 0.464 / 0.383 / 0.476 | 1.793 | 0.013 |
| 3/6 x 2 (built load) | 0.40 / 0.81 / 1.2 | 0.440 / 0.354 / 0.553 | 0.480 / 0.397 / 0.467 | 1.804 | 0.081 |
| 3/7 x 2 | 0.81 / 1.0 | 0.434 / 0.393 | 0.485 / 0.445 | 1.658 | 0.067 |
| 2.5/7 x 2 (replica 2 times, cascodes 16/0.5) | 0.81 / 1.0 | 0.442 / 0.400 | 0.494 / 0.454 | 1.654 | 0.036 |
| 2.5/6.5 x 2 (replica 2.3 times, cascodes 16/0.5) | 0.81 / 1.0 | 0.400 / 0.400 | 0.448 / 0.409 | 1.719 | 0.044 |

Runs, three processes each: `PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates
review_20l8x4,load_2l10,load_3l8,review_2l6,load_3l6_first --leads 0.4,0.81,1.2 --jobs 3` (210 points,
2026-12-24 19:20 UTC, 2.0 minutes), then `--candidates load_3l7,load_2p5l7,load_2p5l6p5 --leads 0.81,1.0`
(19:22 UTC, 48 s) and `--candidates load_3l6,review_20l8x4,load_2l10,load_3l8,review_2l6,load_3l7,load_2p5l7,load_2p5l6p5
--offset 200` (19:23 UTC, 56 s). The replica is 2 times the load's length for 2/10 and 2.5/7, 2.3 times for
2.5/6.5 and 2.5 times for the others; 3/6 ran with 3 times before. The deviations moved with the init by
one in the last digit at most. The offsets moved further, since the init draws other values from the same
seeds: over seeds 1 to 200 every load reads 11 to 13 % above the run without it (3/6 x 2: 1.620 mV, mean
+0.222 mV), while over seeds 1001 to 3000 3/6 x 2 reads 1.607 mV with the init and 1.627 mV without
(scratch runs of the same deck, 19:43 UTC). The rise is that of these 200 draws, not of the model.

The built design, `load_3l6`, is the 3/6 x 2 load with the built lead (two units of 14.7 um, 0.882 pF) on
the built array, 50, 50, 34 and 10 units of 12.06 um. Its extracted view has each node's total as the
sizing counts it (the units, the array's wiring, the extracted OTAs, the block's wiring and, on V4, the
middle 0.25 pF of the output load); its schematic view has the units and that load alone, the OTAs adding
their own. `--candidates load_3l6 --jobs 3` (19:18 UTC, 14 s) reads:

| corner | tail current, extracted view (uA): low, centre, high landing | worst deviation (dB) | schematic view (uA) | worst deviation (dB) |
|---|---|---|---|---|
| tt | 2.599, 2.679, 2.760 | 0.298 | 2.270, 2.333, 2.399 | 0.298 |
| tt_cold | 1.977, 2.035, 2.094 | 0.297 | 1.733, 1.780, 1.830 | 0.308 |
| tt_hot | 3.662, 3.785, 3.912 | 0.290 | 3.161, 3.258, 3.358 | 0.295 |
| ss_cold | 2.994, 3.128, 3.267 | 0.275 | 2.502, 2.598, 2.700 | 0.274 |
| ss_hot | 6.184, 6.538, 6.928 | 0.360 | 4.932, 5.163, 5.411 | 0.299 |
| ff_cold | 1.447, 1.480, 1.514 | 0.366 | 1.300, 1.329, 1.358 | 0.396 |
| ff_hot | 2.559, 2.623, 2.688 | 0.329 | 2.282, 2.336, 2.391 | 0.355 |

This table stood on the 0.81 pF lead and the first counts before (ss_hot 0.321 dB and ff_cold 0.354 dB on
the extracted view, the centre landing at tt 2.684 uA); that design with the init, the `load_3l6_first`
rows of the first run above, reads within 0.001 dB and 0.002 uA of it, so what moved here is the lead
and the array. On the first counts the built lead raises ss_hot's worst deviation from 0.321 to
0.361 dB on the extracted view and lowers ff_cold's from 0.354 to 0.340 dB (a scratch run, 20:02 UTC);
the built array then raises ff_cold to 0.366 dB, and to 0.396 dB on the schematic view, 0.004 dB inside
the OTA's 0.40 dB.

The short loads meet 0.40 dB only with a lead near 0.8 pF; the long loads, whose offset is lower, do not
meet it with any lead, since the mirror's lag goes as 1/I (4.6 : 1 over the corners) and the lead as R C:
a lead that mends ff_cold overcompensates ss_hot. The loads of 6.5 and 7 um, whose offset reads 5 to 8 %
under that of 3/6, miss 0.40 dB on the schematic view. 3/6 x 2 is chosen over 2/6 x 2 for the saturation
margin; the two read alike in deviation and offset. Between the two budgets the deviation is kept: the
filter's deviation row has 0.10 dB beside the OTA's 0.40 dB, while its offset, with the measured terms,
reads 7.8 mV against 12 mV. The tail current that the built design needs, from the low landing at
ff_cold to the high one at ss_hot, is 1.45 to 6.93 uA on the extracted view and 1.30 to 5.41 uA on the
schematic view; `tests/test_ota_study.py` holds the deviation of the built design at tt with fc landed
1.5 % either side.

The load mirror's mismatch row is not met: its share is the larger term of the offset, and lengthening
the load, the one thing that lowers it, fails the deviation row. The OTA's offset row holds on its 40
samples (1.695 mV). The attempts are in docs/attempts/
(`offset_1_load_3l6.md` to `offset_5_feedforward.md`; the fifth, a capacitor on the mirror's diode
node to let a longer load through, made the deviation worse at every size).

## gm_eff against current, and the trim span

gm_eff at 1 kHz against the tail current, 0.5 to 20 uA, at each corner, for three degeneration values
(`PYTHONPATH=. .venv/bin/python -m study.gm_span`, 2026-12-24 19:37 UTC, 4.4 s). The target is
30.14 uS x C(corner)/C(tt), C the built array's 12.06 um unit at the corner's cap model (0.876 at low,
1.132 at high; 0.878 and 1.130 for the 14.09 um unit before). The needs moved with that ratio, by up to
1 % at ss_hot; the init moves gm_eff by under 0.01 %. The span with margins adds two codes of 3 % in gm_eff
at each end, turned into current with the local exponent p = d ln gm_eff / d ln I; the constant-gm
reference's current goes as T/R.

| degeneration | needed current (uA) | span | with margins | against T/R, with margins | top step a code | p at ss_hot |
|---|---|---|---|---|---|---|
| 3 x 23.2 um, 16.9 kOhm | 1.35 (ff_cold) to 4.20 (ss_hot) | 3.11 | 3.78 | 3.16 | 6.0 % | 0.50 |
| 4 x 23.2 um, 22.5 kOhm | 1.52 (ff_cold) to 6.01 (ss_hot) | 3.97 | 5.13 | 4.30 | 8.9 % | 0.35 |
| 5 x 23.2 um, 28.1 kOhm | 1.72 (ff_cold) to 10.68 (ss_hot) | 6.20 | 9.32 | 7.81 | 16.6 % | 0.19 |

Four segments are kept: five need 14.5 uA and a 16.6 % current step at the top. Three lower the top
current by a third, but need twice the lead (1.6 pF) for the same deviation, put ff_cold's low landing at
1.17 uA, below the range, and did not lower the offset (docs/attempts/offset_2_three_segments.md, not
rerun). The nominal current is 2.7 uA a tail at tt, where the built filter lands at 2.679 uA.
At the filter level ss_hot needs 9 % more current than the gm_eff law gives (6.54 against 6.01 uA): its
gm_eff departs from C(corner)/C(tt) by +3.6 %, and ff_cold's by -0.8 %. Against a T/R reference the trim
must span 4.30 : 1 with margins (1.49 to 6.42 uA referred to tt); at ff_hot the top code then reaches about
9.4 uA, above the 8.6 uA end of the margin bench, which the bias's law must keep in view. The study reads
the landed currents from `build/study/ota/landed.csv`, the output of the built design's run above.

## Excess phase and finite gain

On the LF network of the unit counts, each integrator's gm replaced by gm exp(j phi f / 455 kHz) and an
output conductance gm / A0, fc retrimmed to 455 kHz and to 1.5 % either side, worst of the three
(docs/calc/ota_excess_phase.py; the unit counts' own 0.083 dB is inside every figure):

| phase at 455 kHz | A0 300 | A0 500 | A0 1000 | A0 infinite |
|---|---|---|---|---|
| -2.00 deg | 0.404 | 0.437 | 0.461 | 0.485 |
| -1.75 deg | 0.363 | 0.378 | 0.402 | 0.426 |
| -1.50 deg | 0.356 | 0.333 | 0.347 | 0.370 |
| -1.00 deg | 0.343 | 0.319 | 0.302 | 0.284 |
| 0 | 0.316 | 0.293 | 0.276 | 0.259 |
| +1.00 deg | 0.385 | 0.357 | 0.336 | 0.315 |
| +1.25 deg | | 0.396 | 0.374 | |
| +1.50 deg | | 0.435 | 0.413 | |

The rows take A0 at least 500 (54 dB) and the phase from -1.5 to +1.25 deg, inside which the deviation
stays at or under 0.40 dB.

The second computation of the transistor runs: the same network with the OTA's own Gm(jf), output and
input admittances, measured at the corner's landed current, and the same MIM capacitors, of the built
design's extracted view (`PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates load_3l6 --network
--jobs 3`, 2026-12-24 19:23 UTC, 11 s). At the centre landing:

| corner | transistor level (dB) | network (dB) | network, worst with 1.5 % landing (dB) |
|---|---|---|---|
| tt | 0.052 | 0.038 | 0.291 |
| tt_cold | 0.063 | 0.030 | 0.291 |
| tt_hot | 0.073 | 0.066 | 0.291 |
| ss_cold | 0.221 | 0.232 | 0.300 |
| ss_hot | 0.323 | 0.333 | 0.392 |
| ff_cold | 0.264 | 0.212 | 0.319 |
| ff_hot | 0.222 | 0.171 | 0.317 |

They agree within 0.06 dB at every corner and within 0.02 dB at tt (a pytest case holds 0.1 dB). On the
0.81 pF lead and the first counts they read 0.022 to 0.266 dB at the transistor level, ss_hot 0.257 dB;
the built lead and array raise tt_hot and the two ss corners.

## Offset budget

Input-referred sigma at tt, 2.7 uA a tail; I/gm_eff = 89.6 mV.

| term | by hand | 40 samples | 300 samples |
|---|---|---|---|
| input pair, 8.2 mV um / sqrt(120 um2) x sqrt(2) | 1.059 mV | 1.227 mV (`pair_offset_sigma`) | 1.084 mV |
| load mirror, gm/I 4.61 /V x 12.0 mV um / sqrt(36 um2) x sqrt(2) = 1.30 % | 1.17 mV | 1.578 %, 1.41 mV | 1.390 %, 1.25 mV |
| tails (bias), dI_t R/2 = 1.2 % x 2.7 uA x 11.24 kOhm | 0.36 mV | 1.11 % (`mirror_tail_pair_ratio`) | 1.199 %, 0.36 mV |
| mirror's V_DS difference, systematic | 0.21 mV (schematic, no mismatch) | mean -0.183 mV | mean +0.182 mV |
| OTA with ideal tails | 1.58 mV | 1.695 mV (`ota_offset_sigma`) | 1.565 mV |

The 300-sample figures are `signoff sim signoff/primitives.toml pair_offset --samples 300` and
`mirror_tail`, and `signoff sim signoff/filter.toml ota_offset --samples 300` and `mirror_load_w3l6`,
all on the extracted cells; the OTA's two columns are of the built lead (the 40 samples of `signoff run
signoff/filter.toml`, 2026-12-24 20:45 UTC, and `ota_offset --samples 300` at 20:58 UTC, 27 s on five
cores), and read 1.808 and 1.622 mV with the former 14.09 um lead. Its 40 samples read 8.3 % above its
300, inside one standard error of a 40-sample sigma. Split over 200 samples of the study's
schematic (seeds 1 to 200, every other group's mismatch removed by mult = 1e6, a scratch run with the
init, 2026-12-24 19:37 UTC), the pair alone reads 1.200 mV, the load mirror alone 1.324 mV and the
cascodes 0.013 mV, against 1.804 mV with all three; the split before the init read 1.098 and 1.297 mV,
the change of draws described above. At the filter, with the measured terms,
3 sqrt(2) sqrt(1.695^2 + 0.36^2) + 2 x 0.21 = 7.8 mV against the 12 mV limit; R15's 1.75 mV share stays
the OTA's row.

## Crossings

Outside CI (`PYTHONPATH=. .venv/bin/python -m study.crossings`, on netlists/ota_deg.spice, 2026-12-24
19:37 UTC, 7.5 s): gm_eff at 2.7 uA and the least margin at 1.2 and 8.6 uA at the crossings that the
specification's ranges allow. The needed currents take the built array's unit, as in the span above.

| crossing | gm_eff (uS) | needed current (uA) | least margin (V) | where |
|---|---|---|---|---|
| ss, R/C high, -40 C, 3.0 V | 32.08 | 3.12 | 0.163 | load, 1.2 uA |
| ff, R/C low, 125 C, 3.0 V | 26.31 | 2.72 | 0.164 | output cascode, 8.6 uA |
| ss, R/C low, -40 C | 37.38 | 1.51 | 0.163 | load, 1.2 uA |
| ss, R/C low, 125 C | 26.60 | 2.67 | 0.207 | load, 1.2 uA |
| ff, R/C high, -40 C | 32.32 | 3.07 | 0.188 | load, 1.2 uA |
| ff, R/C high, 125 C | 23.73 | 6.10 | 0.230 | load, 1.2 uA |

Every crossing holds 0.1 V. ff with R/C high at 125 C needs 6.10 uA against ss_hot's 6.01 uA, less than one
code more. Between split tails the degeneration carries no bias current, so the margins follow process,
temperature and supply alone.
