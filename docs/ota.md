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
the lead); the figures below that name no later run are those of the 14.09 um lead.

## Operating point

At tt and 2.7 uA a tail the sources sit at 0.65 V, `vcasc` at 1.63 V, the load at V_SG 1.40 V and
V_SD 0.59 V against a V_DSsat of 0.34 V (study subcircuit, ngspice `show`). The load's V_DSsat runs from
0.19 V (1.2 uA, ff_cold) to 0.75 V (8.6 uA, ss_hot), so no fixed cascode voltage serves; the replica's
V_SG follows the load's. Its length
sets the split of the stack between the load and the output cascode: at 3 times the load's length the
output cascode kept 0.034 V of margin at ff, 125 C, 3.0 V and 8.6 uA (study/crossings.py); at 2.5 times
the least margin is 0.163 V over the seven corners and every crossing, at the load at 1.2 uA (ss_cold)
and at the output cascode at 8.6 uA (ff, 3.0 V). A 2/6 load held at most 0.086 V at the two ends of the range over the
replicas (1.6 to 3.5 times) and cascodes (4/0.5 to 24/0.7) tried in a grid at the seven corners, whose
scripts were not kept; 3/6 with 8/0.5 cascodes held 0.163 V in the same grid.

## Rows

`signoff/filter.toml`, tails fed by ideal sinks, at the specification's seven corners; figures of the run
`signoff run signoff/filter.toml` on the extracted cell.

| row | figure | limit | measured (worst corner) |
|---|---|---|---|
| `ota_gm_eff_design` | gm_eff at 1 kHz, 2.7 uA, tt | 28.63 to 31.65 uS | 30.00 uS |
| `ota_gm_eff` | gm_eff at 1 kHz, 2.7 uA | 21.7 to 41.3 uS | 23.77 (ss_hot) to 37.21 uS (ff_cold) |
| `ota_margin` | least V_SD - V_DSsat, 1.2 and 8.6 uA | at least 0.1 V | 0.163 V (ss_cold) |
| `ota_a0` | gm_eff / g_out | at least 54 dB | 58.3 dB (ff_hot) |
| `ota_phase` | phase of Gm at 455 kHz | -1.5 to +1.25 deg | -1.496 deg (ff_hot) to +0.17 deg |
| `ota_linear` | chord Gm at +-100 mV against gm_eff | at least -20 % | -8.6 % (ff_cold) |
| `ota_c_in` | one input at 455 kHz | 120 to 240 fF | 192.8 to 204.4 fF |
| `ota_c_out` | output at 455 kHz | 20 to 120 fF | 78.3 to 83.7 fF |
| `ota_offset_sigma` | offset, 40 samples, tt | at most 1.75 mV | 1.808 mV, unmet |
| `ota_offset_mean` | the same samples' mean | -1.0 to +1.0 mV | -0.208 mV |
| `mirror_load_w3l6_mismatch` | the load mirror's current mismatch, 40 samples | at most 1.39 % | 1.578 %, unmet |

The two unmet rows stand open by name in `signoff/pending`, with their attempts in docs/attempts/. The
phase row meets its limit by 0.004 deg at ff_hot: the extracted wiring adds lag there, where the
schematic read -1.13 deg.

## Deviation and offset together

Four OTAs in the LF connection (study/lf4_ota.py): ideal tail sinks, one replica, the sizing's capacitors
of 40, 41, 28 and 10 units less each node's OTA capacitance (179 fF an input, 45 fF the output, from the
same schematic at tt), junction areas as the netlist generator writes them. The tail current is searched
at each corner until fc is 455 kHz, then until fc lands 1.5 % high and 1.5 % low; the figure is the worst
deviation of the three landings. The extracted view has the totals C_j; the schematic view's capacitors
are 7.5 % light, as the unit counts leave the wiring to the layout. Offset: 200 samples at tt, 2.7 uA,
seeds 1 to 200 (`--offset 200`).

| load | lead (pF) | worst deviation, extracted view (dB) | schematic view (dB) | offset sigma (mV) | offset mean (mV) |
|---|---|---|---|---|---|
| 20/8 x 4 (first plan) | 0.40 / 0.81 / 1.2 | 0.867 / 0.760 / 0.659 | 0.947 / 0.849 / 0.753 | 1.417 | 0.362 |
| 2/10 x 2 | 0.40 / 0.81 / 1.2 | 0.813 / 0.690 / 0.583 | 0.879 / 0.764 / 0.659 | 1.274 | 0.040 |
| 3/8 x 2 | 0.40 / 0.81 / 1.2 | 0.628 / 0.530 / 0.446 | 0.678 / 0.589 / 0.503 | 1.384 | 0.181 |
| 2/6 x 2 (review) | 0.40 / 0.81 / 1.2 | 0.425 / 0.341 / 0.566 | 0.464 / 0.382 / 0.476 | 1.607 | 0.155 |
| 3/6 x 2 (built) | 0.40 / 0.81 / 1.2 | 0.439 / 0.353 / 0.553 | 0.480 / 0.397 / 0.468 | 1.620 | 0.222 |
| 3/7 x 2 | 0.81 / 1.0 | 0.435 / 0.393 | 0.486 / 0.446 | 1.478 | 0.203 |
| 2.5/7 x 2 (replica 2 times, cascodes 16/0.5) | 0.81 / 1.0 | 0.442 / 0.400 | 0.494 / 0.454 | 1.473 | 0.171 |
| 2.5/6.5 x 2 (replica 2.3 times, cascodes 16/0.5) | 0.81 / 1.0 | 0.400 / 0.400 | 0.448 / 0.409 | 1.536 | 0.182 |

Runs: `PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates
review_20l8x4,load_2l10,load_3l8,review_2l6,load_3l6` (three leads, both views, seven corners: 210 points,
about 3 minutes on five processes), then `--candidates load_3l7,load_2p5l7,load_2p5l6p5 --leads 0.81,1.0`,
and each with `--offset 200`. The first five used a replica of 3 times the load's length for 3/6, 2 times
for 2/10 and 2.5 times for the others; the built design with 2.5 times reads:

| corner | tail current, extracted view (uA): low, centre, high landing | worst deviation (dB) | schematic view (uA) | worst deviation (dB) |
|---|---|---|---|---|
| tt | 2.604, 2.684, 2.765 | 0.298 | 2.250, 2.312, 2.376 | 0.296 |
| tt_cold | 1.981, 2.039, 2.099 | 0.295 | 1.720, 1.766, 1.812 | 0.300 |
| tt_hot | 3.668, 3.789, 3.916 | 0.287 | 3.129, 3.224, 3.322 | 0.296 |
| ss_cold | 2.985, 3.115, 3.251 | 0.272 | 2.464, 2.556, 2.652 | 0.278 |
| ss_hot | 6.128, 6.469, 6.844 | 0.321 | 4.826, 5.045, 5.279 | 0.277 |
| ff_cold | 1.452, 1.486, 1.519 | 0.354 | 1.294, 1.322, 1.351 | 0.398 |
| ff_hot | 2.569, 2.632, 2.697 | 0.318 | 2.268, 2.321, 2.376 | 0.359 |

The short loads meet 0.40 dB only with a lead near 0.8 pF; the long loads, whose offset is lower, do not
meet it with any lead, since the mirror's lag goes as 1/I (4.6 : 1 over the corners) and the lead as R C:
a lead that mends ff_cold overcompensates ss_hot. The loads of 6.5 and 7 um that bring the offset
under 1.55 mV miss 0.40 dB on the schematic view. 3/6 x 2 is chosen over 2/6 x 2 for the saturation
margin; the two read alike in deviation and offset. Between the two budgets the deviation is kept: the
filter's deviation row has 0.10 dB beside the OTA's 0.40 dB, while its offset, with the measured terms,
reads 8.2 mV against 12 mV. The lead stays at two units of the filter's MIM unit.
The tail current that each corner needs with this lead, 1.45 to 6.84 uA on the extracted view and 1.29
to 5.28 uA on the schematic view, is the bias's span target; `tests/test_ota_study.py` holds the
deviation at tt with fc landed 1.5 % either side.

The offset row is not met: the load mirror's share is the larger term, and lengthening the load, the
one thing that lowers it, fails the deviation row. The attempts are in docs/attempts/
(`offset_1_load_3l6.md` to `offset_5_feedforward.md`; the fifth, a capacitor on the mirror's diode
node to let a longer load through, made the deviation worse at every size).

## gm_eff against current, and the trim span

gm_eff at 1 kHz against the tail current, 0.5 to 20 uA, at each corner, for three degeneration values
(study/gm_span.py, 1.7 s). The target is 30.14 uS x C(corner)/C(tt), C the MIM capacitance of the
corner's cap model (0.878 at low, 1.130 at high). The span with margins adds two codes of 3 % in gm_eff
at each end, turned into current with the local exponent p = d ln gm_eff / d ln I; the constant-gm
reference's current goes as T/R.

| degeneration | needed current (uA) | span | with margins | against T/R, with margins | top step a code | p at ss_hot |
|---|---|---|---|---|---|---|
| 3 x 23.2 um, 16.9 kOhm | 1.36 (ff_cold) to 4.18 (ss_hot) | 3.08 | 3.75 | 3.14 | 6.0 % | 0.51 |
| 4 x 23.2 um, 22.5 kOhm | 1.52 (ff_cold) to 5.97 (ss_hot) | 3.93 | 5.08 | 4.25 | 8.8 % | 0.35 |
| 5 x 23.2 um, 28.1 kOhm | 1.73 (ff_cold) to 10.57 (ss_hot) | 6.11 | 9.16 | 7.67 | 16.5 % | 0.19 |

Four segments are kept: five need 14 uA and a 16.5 % current step at the top. Three lower the top
current by a third, but need twice the lead (1.6 pF) for the same deviation, put ff_cold's low landing at
1.17 uA, below the range, and did not lower the offset (docs/attempts/offset_2_three_segments.md). The nominal current is 2.7 uA a tail at tt, where the filter landed at 2.684 uA.
At the filter level ss_hot needs 8 % more current than the gm_eff law gives (6.47 against 5.97 uA): its
gm_eff departs from C(corner)/C(tt) by +3.4 %, and ff_cold's by -0.9 %. Against a T/R reference the trim
must span 4.25 : 1 with margins (1.50 to 6.38 uA referred to tt); at ff_hot the top code then reaches about
9.3 uA, above the 8.6 uA end of the margin bench, which the bias's law must keep in view.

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
input admittances, measured at the corner's landed current, and the same MIM capacitors
(`study.lf4_ota.network_check`). At the centre landing:

| corner | transistor level (dB) | network (dB) | network, worst with 1.5 % landing (dB) |
|---|---|---|---|
| tt | 0.063 | 0.035 | 0.289 |
| tt_cold | 0.077 | 0.049 | 0.288 |
| tt_hot | 0.022 | 0.021 | 0.289 |
| ss_cold | 0.163 | 0.180 | 0.283 |
| ss_hot | 0.257 | 0.272 | 0.352 |
| ff_cold | 0.266 | 0.219 | 0.309 |
| ff_hot | 0.228 | 0.182 | 0.313 |

They agree within 0.05 dB at every corner and within 0.03 dB at tt (a pytest case holds 0.1 dB).

## Offset budget

Input-referred sigma at tt, 2.7 uA a tail; I/gm_eff = 89.6 mV.

| term | by hand | 40 samples | 300 samples |
|---|---|---|---|
| input pair, 8.2 mV um / sqrt(120 um2) x sqrt(2) | 1.059 mV | 1.227 mV (`pair_offset_sigma`) | 1.084 mV |
| load mirror, gm/I 4.61 /V x 12.0 mV um / sqrt(36 um2) x sqrt(2) = 1.30 % | 1.17 mV | 1.578 %, 1.41 mV | 1.390 %, 1.25 mV |
| tails (bias), dI_t R/2 = 1.2 % x 2.7 uA x 11.24 kOhm | 0.36 mV | 1.11 % (`mirror_tail_pair_ratio`) | 1.199 %, 0.36 mV |
| mirror's V_DS difference, systematic | 0.21 mV (schematic, no mismatch) | mean -0.208 mV | |
| OTA with ideal tails | 1.58 mV | 1.808 mV (`ota_offset_sigma`) | 1.622 mV, mean +0.220 mV |

The 300-sample figures are `signoff sim signoff/primitives.toml pair_offset --samples 300` and
`mirror_tail`, and `signoff sim signoff/filter.toml ota_offset --samples 300` and `mirror_load_w3l6`,
all on the extracted cells. Over 300 samples the OTA meets 1.75 mV; its 40 samples read 11.5 % higher, one
standard error of a 40-sample sigma, and the row judges those 40. Split over 200
samples of the study's schematic, the pair alone reads 1.098 mV, the load mirror alone 1.297 mV and the
cascodes 0.013 mV. At the filter, with the measured terms, 3 sqrt(2) sqrt(1.808^2 + 0.36^2) + 2 x 0.21 =
8.2 mV against the 12 mV limit; R15's 1.75 mV share stays the OTA's row.

## Crossings

Once, outside CI (`PYTHONPATH=. .venv/bin/python -m study.crossings`, on netlists/ota_deg.spice): gm_eff at 2.7 uA and the
least margin at 1.2 and 8.6 uA at the crossings that the specification's ranges allow.

| crossing | gm_eff (uS) | needed current (uA) | least margin (V) | where |
|---|---|---|---|---|
| ss, R/C high, -40 C, 3.0 V | 32.08 | 3.10 | 0.163 | load, 1.2 uA |
| ff, R/C low, 125 C, 3.0 V | 26.31 | 2.73 | 0.163 | output cascode, 8.6 uA |
| ss, R/C low, -40 C | 37.38 | 1.52 | 0.163 | load, 1.2 uA |
| ss, R/C low, 125 C | 26.60 | 2.68 | 0.207 | load, 1.2 uA |
| ff, R/C high, -40 C | 32.32 | 3.05 | 0.189 | load, 1.2 uA |
| ff, R/C high, 125 C | 23.73 | 6.06 | 0.230 | load, 1.2 uA |

Every crossing holds 0.1 V. ff with R/C high at 125 C needs 6.06 uA against ss_hot's 5.97 uA, less than one
code more. Between split tails the degeneration carries no bias current, so the margins follow process,
temperature and supply alone.
