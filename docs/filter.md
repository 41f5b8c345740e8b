# lf4_filter, the 455 kHz leapfrog filter

`lf4_filter` is the fourth-order Butterworth low-pass of the specification: four `ota_deg` in the
leapfrog (LF) connection of section V of "Structure Generation and Design of Multiple Loop Feedback
OTA-Grounded Capacitor Filters" (Sun and Fidler), F: f12 = f23 = f34 = f44 = 1, each integrator node
grounded through its capacitor of one MIM array, and `bias_cgm` feeding the eight tails and the cascode
gate. At DC every node follows the input, so no common-mode loop is needed, and the output offset is
that of OTA1 plus that of OTA3. The block has a schematic only (`baocel/blocks/lf4_filter.py`,
`netlists/lf4_filter.spice`); its layout is the next step, and until then signoff judges every row of
the filter on the schematic (the items `ROW/schematic`).

| port | direction | |
|---|---|---|
| `in` | in | signal, biased at vdd/2 by the source that drives it |
| `out` | out | V4, the unbuffered node of C4; load 0 to 0.5 pF |
| `t0` .. `t4` | in | trim code, `t4` the most significant; 0 V or vdd |
| `vdd`, `vss` | supply | 3.3 V; `vss` is the one ground net |

| instance | cell | connection |
|---|---|---|
| `ota1` | `ota_deg` | + `in`, - V2, out V1 |
| `ota2` | `ota_deg` | + V1, - V3, out V2 |
| `ota3` | `ota_deg` | + V2, - V4, out V3 |
| `ota4` | `ota_deg` | + V3, - V4, out V4 |
| `caps` | `mim_u12p06_50_50_34_10` | C1..C4 on V1..V4, bottom plates on `vss` |
| `bias` | `bias_cgm` | tails `ta1`/`tb1` .. `ta4`/`tb4`, `vcasc`, trim `t0` .. `t4` |

## Capacitors

Each node's total, with the array's wiring, the OTAs that hang on it, the block's wiring and the middle
of the output load, is held to the design's C_j (docs/sizing.md, section 4, which `baocel.sizing.design`
writes). C1..C4 are 50, 50, 34 and 10 units of 12.06 um (298.2 fF a unit at the nominal corner), 196
sites with the dummy ring. The array's wiring is the sizing's model, fitted to two extracted arrays; the
last column puts the extracted array of these counts (`signoff run signoff/primitives.toml`, 2026-12-24
10:25 UTC) in its place:

| node | C_j (pF) | units (pF) | array wiring (fF) | OTAs (fF) | block wiring and load (fF) | total / C_j | with the extracted array |
|---|---|---|---|---|---|---|---|
| V1 | 16.138 | 14.908 | 1045 | 281 (one output, one input) | 20 | 1.0072 | 1.0070 |
| V2 | 16.628 | 14.908 | 1099 | 481 (one output, two inputs) | 20 | 0.9928 | 0.9928 |
| V3 | 11.411 | 10.138 | 819 | 481 | 20 | 1.0040 | 1.0032 |
| V4 | 4.035 | 2.982 | 296 | 481 | 270 | 0.9984 | 0.9990 |

The OTA's input and output capacitance are the extracted cell's at tt (199.8 and 81.0 fF, rows
`ota_c_in` and `ota_c_out`). The common scale is 1.0000 and the worst node 0.72 % off, which is also the
least ratio error that 200 sites allow: the 0.3 % a node that design review R30 asks is not reached
(docs/misses.md). Over the seven corners the OTA's capacitance moves the ratio error from 0.70 % to
0.73 %, which costs at most 0.002 dB of trimmed deviation on the network of docs/calc/mim_parasitics.py
(0.055 to 0.056 dB). The block's wiring, 20 fF a node, is an estimate until the layout exists.

The schematic holds the units and the OTAs' schematic capacitance only, and sits light: totals of 0.938,
0.921, 0.924 and 0.901 C_j with the middle load, a common scale of 0.919 and a ratio error of 2.0 %. Its
fc lies about 8 %, 2 to 3 codes, above the extracted view's at every code (see the two views, below).

## Trim

Every bench that needs the trimmed filter runs one search, written into each deck by
`benches/filter_decks.py` (`make benches`; signoff's `[[rebuilt]]` holds the committed decks to it):

1. Five decisions, MSB first: bit k is set, an AC sweep from 10 kHz to 455 kHz at 10 points a decade
   (17 points) is run, and the bit is kept where fc is still below 455 kHz.
2. The code and code + 1 are swept on the fine grid, 455 Hz to 4.55 MHz at 50 points a decade, and the
   one whose fc lies nearer 455 kHz is kept. At code 31 this step is skipped.
3. The final run at the kept code.

fc is the first frequency above 10 kHz where the gain falls 3.01 dB below the gain at 10 kHz. It is
solved on the parabola in log f through the two points about the crossing and the one before: a straight
line reads a Butterworth's fc 0.1 % off on the fine grid and 1.5 % off on the coarse one, the parabola
0.002 % and 0.45 %. The offset bench makes only the five decisions. A run is one mismatch sample, kept
across the `alter` of the bit sources.

A second computation, the filter swept over all 32 codes at 200 points a decade with fc found in Python
(`PYTHONPATH=. .venv/bin/python -m study.filter_sweep --corners all`, 2026-12-24 10:45 UTC, 22 s),
picks the same code as the search at all seven corners:

| corner | code | fc error (%) | fc at code - 1 / code + 1 (kHz) |
|---|---|---|---|
| tt | 12 | +0.37 | 445.5 / 468.1 |
| tt_cold | 11 | -1.13 | 438.4 / 461.5 |
| tt_hot | 14 | +0.85 | 448.1 / 469.8 |
| ss_cold | 22 | +0.13 | 444.7 / 466.6 |
| ss_hot | 25 | +0.25 | 446.3 / 466.1 |
| ff_cold | 0 | +0.41 | none / 469.5 |
| ff_hot | 1 | +0.03 | 443.5 / 466.9 |

These are the schematic's codes with the 0.5 pF of the ac bench. On the extracted view each lies 2 to 3
codes higher.

## Benches

The decks are in `benches/lf4/`. Each drives `in` at vdd/2 and the bits from sources, and trims first.

| bench | load | after the trim | prints |
|---|---|---|---|
| `ac` | 0.5 pF | AC, 455 Hz to 4.55 MHz, 50 points a decade | `trim_code`, `fc_error_pct`, `gain_10k_db`, `atten_910k_db`, `deviation_db` |
| `deviation_loaded` | none | the same | the same; its row judges `deviation_db` |
| `supply` | none | operating point at the code, then at code 31 | `trim_code`, `idd_ua`, `bias_ua`, `idd_code31_ua` |
| `offset` | none | operating point, then the gain at 10 Hz | `trim_code`, `offset_mv` |
| `trim_span` | none | no search: fc at code 0 and at code 31 | `fc_code0_khz`, `fc_code31_khz`, `span_low_codes`, `span_high_codes` |

The deviation is the largest |H| against the Butterworth at 455 kHz from 1 kHz to 455 kHz, not
normalised. Its window ends at 455.5 kHz, between the 455 kHz point and the next (476.4 kHz), and the run
is void unless its last point is 455 kHz within 1 Hz: ngspice places that point at 455000.0000000049 Hz,
so a window that ended at 455e3 would stop one point short (design review R17). Spans count codes of
3 % between 455 kHz and fc at code 0 (below) and code 31 (above). The reach rows judge the `trim_span`
bench over 40 mismatch samples, `span_low_codes` at ff_cold and `span_high_codes` at ss_hot; each sample
runs both end codes, one AC run more than the reach needs, for one deck.

The measures are tested in CI on the ideal LF network, an `lf4_filter` of ideal integrators
(`tests/cases/lf4_ideal.py`, `tests/test_filter_benches.py`). With every tau scaled by 1/0.97 the ac
bench reads 0.561 dB of deviation and -3.00 % of fc error. The search lands on the nearer code when
455 kHz lies 0.2 % below or above the midpoint between two codes, skips code 32, takes the first of the
three crossings of a halved C2, and the offset bench keeps the coarse decision.

## Rows on the schematic

`signoff run signoff/filter.toml` (2026-12-24 10:39 UTC), each row on the schematic:

| row | limit | worst of seven corners | |
|---|---|---|---|
| `fc_error` | -4 to 4 % | -1.13 % (tt_cold) | |
| `gain_10k` | -0.3 to 0.3 dB | -0.019 dB (ss_hot) | |
| `atten_910k` | 21 dB or more | 23.34 dB (ss_hot) | |
| `deviation` | 0.5 dB at most | 0.258 dB (ss_hot) | 0.5 pF |
| `deviation_loaded` | 0.5 dB at most | 0.428 dB (ff_cold) | no load |
| `supply_current` | 150 uA at most | 57.8 uA (ss_hot) | |
| `offset` | -12 to 12 mV | -7.08 to 8.70 mV | tt, mean and 3 sigma of 40 samples |
| `trim_span_low` | 2 codes or more | -0.001 codes (ff_cold), 0.99 (ff_hot) | missed |
| `trim_span_high` | 2 codes or more | 4.50 codes (ss_hot) | |
| `trim_reach_low` | 1 code or more in every sample | -1.17 codes; 38 of 40 samples under 1 | ff_cold, missed |
| `trim_reach_high` | 1 code or more in every sample | 4.17 codes | ss_hot |

The low end misses only on the schematic, whose nodes lack the array's wiring (next section), and
stands open by name in `signoff/pending`. At ff_cold the schematic trims at code 0 and lands 0.41 % high
with the load, 0.00 % without it. `deviation_loaded`, with C4 6 % light, reads its worst at the fast
corners (0.428 dB at ff_cold, 0.371 dB at ff_hot), where the OTA's own share is also largest (0.27 dB at
ff_cold in the OTA study).

| corner | code | fc error (%) | deviation (dB) | deviation loaded (dB) | idd (uA) | idd at code 31 (uA) | reference (uA) |
|---|---|---|---|---|---|---|---|
| tt | 12 | +0.38 | 0.057 | 0.228 | 27.9 | 81.1 | 1.207 |
| tt_cold | 11 | -1.13 | 0.220 | 0.266 | 21.2 | 63.7 | 0.975 |
| tt_hot | 14 | +0.86 | 0.130 | 0.223 | 38.2 | 103.0 | 1.489 |
| ss_cold | 22 | +0.13 | 0.176 | 0.154 | 29.9 | 55.7 | 0.864 |
| ss_hot | 25 | +0.25 | 0.258 | 0.208 | 57.8 | 90.5 | 1.318 |
| ff_cold | 0 | +0.41 | 0.202 | 0.428 | 17.6 | 74.9 | 1.133 |
| ff_hot | 1 | +0.03 | 0.146 | 0.371 | 29.3 | 121.6 | 1.734 |

The supply current is the filter's and the bias's together at the corner's code (the row) and at code 31
(design review R10), which the trim never picks at ff_hot but which stays under 150 uA there too.

### Deviation against the OTA study

The OTA study predicted, for four `ota_deg` with ideal tails on the capacitors less the OTA's node
capacitance, 0.022 to 0.266 dB landed at 455 kHz and at most 0.352 dB landed 1.5 % off (docs/ota.md,
excess phase; the network computed from the OTA's own Gm(jf) agreed within 0.05 dB). The filter reads
0.057 to 0.258 dB with the load of 0.5 pF, inside the prediction with fc landed within 1.5 %. What
differs:

- the landing: the trim lands fc 1.13 % low (tt_cold) to 0.86 % high (tt_hot), where the study landed
  exactly; at ff_cold the filter cannot land and reads 0.41 % high with the load;
- the schematic's ratio error of 2.0 % (its nodes lack the array's wiring), about 0.06 dB trimmed, against
  0.72 % and 0.055 dB on the extracted totals;
- the output load: 0.25 pF off the middle costs 0.07 dB at the light end and 0.12 dB at the heavy end on
  the network of the extracted totals (docs/calc/mim_parasitics.py), and the light end adds to the fast
  corners' own deviation;
- the bias's tails and `vcasc` in place of ideal sources.

### Offset

Over the 40 samples at tt the offset's mean is +0.81 mV and its sigma 2.63 mV (trim codes 11 to 13).
The output offset is that of OTA1 plus OTA3 (tested on the ideal network with four unequal offsets), so
the OTA's 1.808 mV (`ota_offset_sigma`) with the tail array's 0.314 mV (`bias_tail_offset_sigma`)
predicts sqrt(2) x sqrt(1.808^2 + 0.314^2) = 2.60 mV, within 1 % of the filter's figure.

## The two views

The counts hold the extracted totals to C_j, so the schematic sits about 8 % light and reads fc 2 to 3
codes higher at every code. The trim's end margins are judged on both views: on the schematic by signoff,
and on an estimate of the extracted view assembled from the extracted cells: `ota_deg`
("rc"), `bias_cgm` ("c") and the array, with 20 fF from each node to ground for the block's wiring
(`PYTHONPATH=. .venv/bin/python -m study.filter_assembled`, 2026-12-24 10:45 UTC, 202 runs in 5 min, on
the kit's continuous models at the seven corners; seeds 1 to 40 for the reach). The study ran the
schematic too, on the same models, and read the figures of signoff's run to the digits shown.

| corner | code, schematic / assembled | fc error (%) | deviation (dB) | deviation loaded (dB) | span low (codes) | span high (codes) |
|---|---|---|---|---|---|---|
| tt | 12 / 14 | +0.38 / -1.16 | 0.057 / 0.232 | 0.228 / 0.309 | 10.47 / 12.70 | 14.89 / 12.63 |
| tt_cold | 11 / 14 | -1.13 / +0.00 | 0.220 / 0.069 | 0.266 / 0.243 | 10.38 / 12.61 | 15.74 / 13.47 |
| tt_hot | 14 / 16 | +0.86 / -1.03 | 0.130 / 0.206 | 0.223 / 0.249 | 11.64 / 13.90 | 12.96 / 10.69 |
| ss_cold | 22 / 24 | +0.13 / -0.88 | 0.176 / 0.215 | 0.154 / 0.148 | 19.32 / 21.30 | 7.19 / 5.18 |
| ss_hot | 25 / 28 | +0.25 / +0.83 | 0.258 / 0.274 | 0.208 / 0.215 | 20.39 / 22.41 | 4.50 / 2.49 |
| ff_cold | 0 / 3 | +0.41 / +1.16 | 0.202 / 0.325 | 0.428 / 0.523 | -0.00 / 2.53 | 25.55 / 22.96 |
| ff_hot | 1 / 4 | +0.03 / +0.16 | 0.146 / 0.225 | 0.371 / 0.434 | 0.99 / 3.55 | 22.74 / 20.16 |

| view | reach, 40 samples | least | mean | sigma | samples under one code |
|---|---|---|---|---|---|
| schematic | code 0 at ff_cold | -1.17 | 0.08 | 0.58 | 38 |
| assembled | code 0 at ff_cold | 1.70 | 2.56 | 0.49 | 0 |
| schematic | code 31 at ss_hot | 4.17 | 4.49 | 0.14 | 0 |
| assembled | code 31 at ss_hot | 2.23 | 2.50 | 0.11 | 0 |

The extracted view, the one that the rows will judge once the layout exists, holds both ends with about
half a code above the span rows (2.53 codes at ff_cold, 2.49 at ss_hot) and the reach in every sample.
The schematic runs out at the low end at ff_cold and ff_hot: its `trim_span_low` and `trim_reach_low`
items stand open by name. No law serves both: the schematic's ff_cold needs its code 0 about 2.9 codes
lower, and the extracted ss_hot then keeps under 2 codes at code 31.

The assembled view misses one row: `deviation_loaded` at ff_cold, 0.523 dB against 0.5, with the trim
landed 1.16 % high and C4 0.25 pF light. It is an estimate (the block's wiring is not drawn, and the
cells are joined without it); the layout issue judges it on the real extraction. On the assembled view
the ac bench at ff_cold reads 0.503, 0.483, 0.462 and 0.292 dB with 0.05, 0.1, 0.15 and 0.6 pF at `out`
(0.392 dB at ff_hot with 0.1 pF; a run of the assembled netlist with the bench's load changed,
2026-12-24 11:05 UTC), so a published range whose light end is 0.1 pF would hold it.

## Crossings

Once, outside CI (`PYTHONPATH=. .venv/bin/python -m study.filter_crossings`, 2026-12-24 10:45 UTC, 18 runs
in 11 s, schematic): the benches with their trim at the crossings that the specification's ranges allow.

| crossing | conditions | code | fc error (%) | deviation (dB) | deviation loaded (dB) | span low / high (codes) | rows missed |
|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | ss, R/C high, -40 C, 3.0 V | 23 | -0.70 | 0.211 | 0.155 | 21.04 / 6.42 | none |
| ff_hot_3v0 | ff, R/C low, 125 C, 3.0 V | 3 | +1.20 | 0.227 | 0.428 | 2.38 / 22.19 | none |
| ss_low_rc_cold | ss, R/C low, -40 C | 1 | +1.20 | 0.277 | 0.491 | 0.69 / 25.68 | trim_span_low |
| ss_low_rc_hot | ss, R/C low, 125 C | 2 | +0.41 | 0.185 | 0.411 | 1.79 / 22.89 | trim_span_low |
| ff_high_rc_cold | ff, R/C high, -40 C | 22 | +0.65 | 0.189 | 0.168 | 18.57 / 7.08 | none |
| ff_high_rc_hot | ff, R/C high, 125 C | 25 | +0.48 | 0.277 | 0.227 | 19.50 / 4.38 | none |

The filter works at every crossing: every specification row holds. The two crossings of low R/C with the
slow transistors miss the span row at the low end, as ff_cold and ff_hot do, on the light schematic;
`deviation_loaded` reads 0.491 dB at ss_low_rc_cold, where the trim lands 1.2 % high. They are listed
here and in the review table (R28), and are to be rerun on the extraction with the layout.

## Cost

On one core (`taskset` and `signoff sim ... --schematic -j 1`, 2026-12-24 11:20 UTC) a trimmed run of the
schematic takes 1.8 s, of which the search is about 1.5 s; the seven corners of `ac` take 12.7 s,
`deviation_loaded` 9.7 s, `supply` 11.6 s, `trim_span` with its 80 mismatch samples 82.8 s, and the 40
samples of `offset` 47.0 s. With the four fault entries, about 110 s more (the offset fault 50 s), the
filter adds about 4.6 core-minutes to CI. The clean-clone `.ci/run` pinned to two cores took 731.9 s,
against 526 s before the filter (2026-12-24 11:15 UTC). A trimmed run of the assembled extracted view
takes 13.9 s with the OTA's "rc" extraction; with "c" throughout, as the layout will be extracted
(design review R29: 5.2 to 5.5 s a run), the same rows and faults cost about 14 core-minutes.

## Faults

Each is a patch in `tests/faults/` that signoff applies to a copy; each build remakes the filter's
schematic. `signoff run signoff/filter.toml` (2026-12-24 10:39 UTC) catches all four entries:

| entry | patch | row | clean | faulty |
|---|---|---|---|---|
| `c2_half_units` | C2 from 25 units | `atten_910k/schematic` | 23.34 dB at worst | 4.12 to 8.48 dB |
| `c2_half_units_deviation` | the same | `deviation/schematic` | 0.258 dB at worst | 1.73 to 2.26 dB |
| `input_half_width` | the OTA's non-inverting input device at half width | `offset/schematic` | 8.70 mV | -82.5 mV |
| `trim_bits_reversed` | the bias's bits on the weights in reverse order | `fc_error/schematic` | -1.13 % at worst | -15.7 % to +13.6 % |
