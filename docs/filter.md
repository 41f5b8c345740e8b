# lf4_filter, the 455 kHz leapfrog filter

`lf4_filter` is the fourth-order Butterworth low-pass of the specification: four `ota_deg` in the
leapfrog (LF) connection of section V of "Structure Generation and Design of Multiple Loop Feedback
OTA-Grounded Capacitor Filters" (Sun and Fidler), F: f12 = f23 = f34 = f44 = 1, each integrator node
grounded through its capacitor of one MIM array, and `bias_cgm` feeding the eight tails and the cascode
gate. At DC every node follows the input, so no common-mode loop is needed, and the output offset is
that of OTA1 plus that of OTA3. Both views are built by `baocel/blocks/lf4_filter.py`: the schematic
`netlists/lf4_filter.spice` and the layout `build/gds/lf4_filter.gds` (`make layout`). signoff judges
every row of the filter on the layout's extraction, with capacitance only (design review R29).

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

## Layout

![lf4_filter](lf4_filter.png)

The block is 496.4 x 272.8 um, 135,410 um2 (`lf4_filter.area_um2`, inside the stretch row's 150,000 um2),
DRC-clean in Magic's and KLayout's decks and LVS-clean with pins and device sizes
(`signoff run signoff/filter.toml`, 2026-12-24 14:50 UTC). The picture is drawn from the built GDS by
`tools/layout_png.py`. The top cell places the library cells as instances and adds wiring only; every
sub-cell keeps its own rings.

| part | where | size |
|---|---|---|
| `caps`, the C1..C4 array | bottom right, lower left corner at the origin | 285.6 x 196.3 um |
| `ota1` .. `ota4` | a row over the array's capacitor buses, in signal order from the left, 61.6 um apart (three array columns) | 46.9 x 68.4 um each |
| `bias` | at the left, its pull-up's top ring level with the OTAs' top rings | 200.0 x 161.4 um |

The array's capacitor buses, c1 lowest and c4 highest, run along its top edge, so they are the nodes'
horizontal wires. Each integrator node drops to its bus on metal3 from the OTA pins that it joins: an
output comes down the middle of its OTA on metal4, over the degeneration resistor where the OTA has no
metal4, and goes on to its bus on metal3; an input's stub is carried out on metal2 into the channel left
of its OTA, and drops from there. Every drop lands over a column of MIM units, where the array has no
tracks, so no drop passes beside a track of another capacitor. The row's place is the first that lands
all eleven drops so (`lf4_layout` searches it on the 5 nm grid); c4 is carried on to the block's right
edge, where `out` is labelled. In each channel the two inputs stand 3.5 um apart with the tail and `vcasc`
columns between them.

The eight tails and `vcasc` leave the bias downwards from its tail array's tracks, run under the bias on
metal2, climb a gap at the array's left edge on metal3 and run under the OTA row on metal2, `vcasc`
lowest, next to the buses, as a quiet line between them and the tails. `vss` is one metal3 spine in that
gap from the array's ground bus to a metal2 strap under the OTA row, which takes each OTA at its
resistor's ring; a strap along the bias's bottom takes the bias at its tail array's ring. `vdd` is one
metal2 strap, 0.935 um tall, along the OTAs' and the pull-up's top rings and up to the top edge. `in` is a
metal3 column from OTA1's non-inverting input to the block's top edge. Each trim bit leaves its switch's
gate pad on metal2, 1.5 um down and 1.15 um aside to where the bias's metal3 columns leave room for a
via stack, and climbs on metal4, 0.4 um wide, over the bias to the top edge. Only `vss` taps the
substrate.

### Pins

Every port is a label on the pin purpose of its metal (GDS datatype 16) over a square at the block's
edge, on the wire that reaches it. Magic reads them back from the GDS as ports in the schematic's order.

| port | metal | edge | square (um) |
|---|---|---|---|
| `in` | metal3 | top, x = 42.08 | 0.4 x 0.4 |
| `out` | metal4 | right, y = 195.94 | 0.8 x 0.8 |
| `t0` .. `t4` | metal4 | top, x = -142.85, -130.94, -119.03, -107.12, -95.21 | 0.4 x 0.4 |
| `vdd` | metal2 | top, x = -65.13 | 0.8 x 0.8 |
| `vss` | metal3 | bottom, x = -8.10 | 1.0 x 1.0 |

The supply straps carry the block's current with room: at most 120 uA (`supply.idd_code31_ua` at
ff_hot) on a 0.935 um metal2 strap and a 1 um metal3 spine.

### LEF and symbol

`python -m baocel lef` (`make lef`) runs `tools/lef.tcl` in Magic on the built GDS. The script reads the
ports back from their pin purpose and refuses them unless they stand in the schematic's order, gives
each its direction and use (`vdd` power, `vss` ground, `out` output, the rest input), paints Magic's
`obsm5` over the whole cell in that session only, so that the GDS stays as built, and writes `lef write
-hide`: CLASS BLOCK, SIZE 496.340 by 272.770 um from ORIGIN 210.720 0, the nine pins, obstructions on
li1, metal1 to metal4 and the wells, and one metal5 obstruction over the whole SIZE box. The GDS reaches
85 nm further left, by the thick-oxide marker that Magic grows on writing it (496.425 um); no metal or
pin lies beyond the SIZE box. `[[rebuilt]]` holds the committed LEF to the one written now, and
signoff's `lef` check judges its size, pins and cover (`signoff run signoff/filter.toml`, 2026-12-24
23:45 UTC). signoff does not judge pin access, so `baocel/checks/lef.py` does, in CI
(`tests/test_lef.py`): every PIN has a shape inside the SIZE box that reaches its edge, metal5 is
obstructed over the whole box, and the pins are the schematic's ports in its order.

`xschem/lf4_filter.sym` and `xschem/lf4_filter_tb.sch` are written by `benches/filter_decks.py` beside the
benches. The symbol's pins follow the netlist's port order and its model is `netlists/lf4_filter.spice`
(`spice_sym_def`). The test bench holds the `ac` bench's sources, its 0.5 pF load and its whole control
block, the trim search and the fc measure, so the two cannot drift (design review R37): at a fixed code
the schematic reads fc 7.62 % high at tt where the search lands it 0.05 % high. `make xschem-netlist`
netlists it with xschem 3.4.7 in batch and the kit's xschemrc (with xschem's own rc every device symbol
reads "IS MISSING"), and the bench `xschem_ac` of `signoff/filter.toml` runs the netlisted deck.
`tests/test_xschem.py` holds its circuit and control block to `benches/lf4/ac.sp` and runs both with
`signoff sim --schematic --corner tt`: both print code 12 and +0.0488 %.

### Integrator nodes

Each node's total, from the extraction (`PYTHONPATH=. .venv/bin/python -m study.filter_nodes`,
2026-12-24 14:52 UTC). The block's wiring is what the filter's extraction puts on the node beyond the
array's own extraction and the extracted OTA's pins, so that nothing is counted twice; the OTAs' share is
`ota_small`'s input and output capacitance at tt on the extracted OTA; couplings count in full at each
node, as the sizing counts them.

| node | C_j (pF) | units | units (pF) | OTAs (fF) | array wiring (fF) | block wiring (fF) | load (fF) | total (pF) | total / C_j |
|---|---|---|---|---|---|---|---|---|---|
| V1 | 16.138 | 50 x 298.2 fF | 14.908 | 280.9 (one input, one output) | 1042.1 | 12.6 | 0 | 16.244 | 1.0066 |
| V2 | 16.628 | 50 x 298.2 fF | 14.908 | 480.7 (two inputs, one output) | 1098.7 | 20.0 | 0 | 16.508 | 0.9928 |
| V3 | 11.411 | 34 x 298.2 fF | 10.138 | 480.7 | 809.3 | 20.2 | 0 | 11.448 | 1.0032 |
| V4 | 4.035 | 10 x 298.2 fF | 2.982 | 480.7 | 298.4 | 12.8 | 250 | 4.024 | 0.9973 |

The study reads capacitances only and runs no simulation, so the kit's ngspice init leaves the table
as it was. The common scale is 0.9997 and the worst ratio error 0.69 %. The block's own wiring is 12.6 to 20.2 fF a
node, where the schematic issue took 20 fF. With these values in `baocel.sizing.design.BLOCK_WIRING_F`
the sizing recounts the same 50, 50, 34, 10 units of 12.06 um (docs/sizing.md), so both views keep the
one array. The 0.3 % a node of design review R30 stays out of reach in 200 sites (docs/misses.md).

Couplings of more than 1 fF between two of V1..V4, `in` and `t0` .. `t4`, and what each costs: the
deviation of the LF network of these totals (docs/calc/mim_parasitics.py) with the coupling floating,
less with it counted as capacitance to ground at both nodes, each trimmed to 455 kHz.

| coupling | extracted (fF) | the array's own (fF) | deviation cost (dB) |
|---|---|---|---|
| V1-V2 | 38.3 | 32.2 | +0.0000 |
| V2-V3 | 36.8 | 30.6 | +0.0000 |
| V3-V4 | 25.4 | 16.8 | -0.0000 |
| V1-V3 | 13.2 | 11.9 | -0.0076 |
| V2-V4 | 9.5 | 8.1 | +0.0020 |
| V1-V4 | 6.4 | 5.9 | -0.0000 |

The block adds 0.5 to 8.6 fF to the array's couplings; no coupling costs 0.01 dB. `in` couples to V1 by
0.75 fF and to V2 by 0.99 fF. With the trim lines carried to the top edge (study rerun on the new
extraction, 2026-12-24 23:41 UTC) the node table and the couplings above read as before to the last
digit, and the extraction puts no coupling at all between a trim line and V1, V2, V3, `out` or `in`: each
trim line couples 5.0 to 6.1 fF to `vss`, 2.5 to 3.4 fF to `vdd` and at most 1.3 fF to the bias's
inner node `xbias_p`.

### The lead

On the first extraction every row held but `deviation_loaded`, 0.504 dB at ff_cold (0.485 at ff_hot):
with no load the response peaks about 0.5 dB near 300 kHz. The ff corners trim at codes 3 to 5, the
lowest tail currents, where the load mirror's lag is largest, and C4 is 6 % light there. The lead
capacitor across each OTA's degeneration answers the lag, and the trim's top end answers the lead at
ss_hot, whose response droops and whose fc falls. Runs of `signoff sim signoff/filter.toml` on the
extraction (2026-12-24):

| OTA lead | bias base | `deviation` (ss_hot) | `deviation_loaded` (ff_cold) | `trim_span_high` (ss_hot) | `trim_span_low` (ff_cold) | `ota_phase` (ff_hot) | run (UTC) |
|---|---|---|---|---|---|---|---|
| 2 x 14.09 um, 0.81 pF | 62 | 0.287 dB | 0.504 dB | 2.48 codes | 2.63 codes | -1.496 deg | 13:05 |
| 2 x 15.5 um, 0.98 pF | 62 | 0.441 dB | 0.443 dB | 1.80 codes | 2.75 codes | -1.308 deg | 14:23 |
| 2 x 15.5 um | 63 | 0.433 dB | 0.498 dB | 1.87 codes | 2.38 codes | | 14:27 |
| 2 x 14.7 um, 0.88 pF | 62 | 0.350 dB | 0.479 dB | 2.20 codes | 2.68 codes | -1.417 deg | 14:32 |

A larger bias base shifts the whole law up, and moved the top end little. The lead of 14.7 um units is
built: every row holds, with 0.021 dB of margin on `deviation_loaded` and 0.20 codes on
`trim_span_high`.

## Capacitors

Each node's total, with the array's wiring, the OTAs that hang on it, the block's wiring and the middle
of the output load, is held to the design's C_j (docs/sizing.md, section 4, which `baocel.sizing.design`
writes). C1..C4 are 50, 50, 34 and 10 units of 12.06 um (298.2 fF a unit at the nominal corner), 196
sites with the dummy ring. The sizing counts the array's wiring by its model, fitted to two extracted
arrays, and the block's wiring as measured on the layout (the node table above). Over the seven corners
the OTA's capacitance moves the ratio error from 0.70 % to 0.73 %, which costs at most 0.002 dB of
trimmed deviation on the network of docs/calc/mim_parasitics.py.

The schematic holds the units and the OTAs' schematic capacitance only, and sits light: totals of 0.938,
0.921, 0.924 and 0.901 C_j with the middle load, a common scale of 0.919 and a ratio error of 2.0 %. Its
fc lies about 8 % above the extraction's at every code.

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
(`PYTHONPATH=. .venv/bin/python -m study.filter_sweep --corners all`, 2026-12-24 20:28 UTC, 17 s),
picks the same code as the search at all seven corners:

| corner | code | fc error (%) | fc at code - 1 / code + 1 (kHz) |
|---|---|---|---|
| tt | 12 | +0.05 | 444.2 / 466.5 |
| tt_cold | 12 | +1.10 | 448.5 / 471.8 |
| tt_hot | 14 | +0.48 | 446.5 / 468.0 |
| ss_cold | 22 | -0.41 | 442.4 / 464.0 |
| ss_hot | 25 | -0.42 | 443.5 / 462.8 |
| ff_cold | 0 | +0.24 | none / 468.7 |
| ff_hot | 1 | -0.17 | 442.7 / 465.9 |

These are the schematic's codes with the 0.5 pF of the ac bench and the built lead; on the extraction
the search picks codes 2 to 5 higher (next section). The sweep runs with the kit's ngspice init, as
signoff does, and its fc errors differ from the search's by 0.006 % at most. The run of 10:45 UTC, with
the former lead and without the init, read tt_cold at code 11 and fc errors 0.3 to 1.2 % apart from
these.

## Benches

The decks are in `benches/lf4/`. Each drives `in` at vdd/2 and the bits from sources, and trims first.

| bench | load | after the trim | prints |
|---|---|---|---|
| `ac` | 0.5 pF | AC, 455 Hz to 4.55 MHz, 50 points a decade | `trim_code`, `fc_error_pct`, `gain_10k_db`, `atten_910k_db`, `deviation_db` |
| `deviation_loaded` | none | the same | the same; its row judges `deviation_db` |
| `supply` | none | operating point at the code, then at code 31 | `trim_code`, `idd_ua`, `bias_ua`, `idd_code31_ua` |
| `offset` | none | operating point, then the gain at 10 Hz | `trim_code`, `offset_mv` |
| `trim_span` | none | no search: fc at code 0 and at code 31 | `fc_code0_khz`, `fc_code31_khz`, `span_low_codes`, `span_high_codes` |
| `thd` | none | 200 mVpp at 100 kHz on vdd/2, two periods to settle, the third through `fourier` | `trim_code`, `thd_db` |
| `noise` | none | `.noise` at `out`, 1 kHz to 10 MHz, 20 points a decade, integrated | `trim_code`, `noise_uvrms` |
| `psrr` | none | AC at 100 kHz from `in`, then from the supply | `trim_code`, `psrr_db` |

The deviation is the largest |H| against the Butterworth at 455 kHz from 1 kHz to 455 kHz, not
normalised. Its window ends at 455.5 kHz, between the 455 kHz point and the next (476.4 kHz), and the run
is void unless its last point is 455 kHz within 1 Hz: ngspice places that point at 455000.0000000049 Hz,
so a window that ended at 455e3 would stop one point short (design review R17). Spans count codes of
3 % between 455 kHz and fc at code 0 (below) and code 31 (above). The reach rows judge the `trim_span`
bench over 40 mismatch samples, `span_low_codes` at ff_cold and `span_high_codes` at ss_hot; each sample
runs both end codes, one AC run more than the reach needs, for one deck.

The `ac` and `deviation_loaded` benches leave their final response in their run folder (`response.txt`),
`noise` its spectrum (`noise_spectrum.txt`) and `psrr` both gains from 1 kHz to 10 MHz (`psrr_input.txt`,
`psrr_supply.txt`); `tools/datasheet.py` draws the datasheet's curves from them.

The distortion counts the 2nd to the 5th harmonic, as the specification defines it: `fourier` runs with
`nfreqs` = 6, DC and the fundamental included. The supply bench drives the supply with 1 V of AC and
the input with none; the trim bits that are high hang on the supply as a register's outputs on it would,
so their sources carry the same ripple. The three measures are tested in CI on circuits whose answer is
known by hand (`tests/test_stretch_measures.py`): `fourier` on a source with 1 % of second harmonic reads
-40.00 dB, 1.1 % reads -39.17 dB and 0.9 % -40.92 dB, 1 % of fifth harmonic counts and 1 % of sixth does
not; the noise of an RC low-pass with its corner at 100 kHz reads sqrt(kT/C) within 2 % at 10 pF and at
40 pF, so the integral is in volts and not in volts squared; a divider with 1 kOhm to the input and
99 kOhm to the supply reads 39.91 dB, the reverse -39.91 dB, and 101 kOhm 40.09 dB. A deck that lacks the
transient, the input source or the supply source fails.

The measures of the trimmed benches are tested in CI on the ideal LF network, an `lf4_filter` of ideal integrators
(`tests/cases/lf4_ideal.py`, `tests/test_filter_benches.py`). With every tau scaled by 1/0.97 the ac
bench reads 0.561 dB of deviation and -3.00 % of fc error. The search lands on the nearer code when
455 kHz lies 0.2 % below or above the midpoint between two codes, skips code 32, takes the first of the
three crossings of a halved C2, and the offset bench keeps the coarse decision.

## Rows on the extraction

`signoff run signoff/filter.toml` (2026-12-24 20:45 UTC), every row on the layout's extraction at the
seven corners and at the crossing ff_high_rc_hot, beside the schematic's worst figure at the seven
corners with the former lead (10:39 UTC). The seven corners read as in the run of 14:50 UTC, to the last
digit. The stretch rows `thd`, `noise` and `psrr` come from the run of 22:51 UTC, whose other rows read as
in the run of 20:45 UTC. With the pins carried to the edges (the run of 23:45 UTC, 51.6 fF more wiring in
the extraction, the trim lines and the taller `vdd` strap) every worst figure reads as here within 0.0003
in its unit: `fc_error` +1.0357 %, `deviation` 0.39489 dB, `deviation_loaded` 0.47863 dB, `psrr`
45.339 dB, `trim_span_low` 2.6821 codes.

| row | limit | extraction, worst | margin | schematic, worst |
|---|---|---|---|---|
| `fc_error` | -4 to 4 % | +1.04 % (ff_hot) | 2.96 % | -1.13 % (tt_cold) |
| `gain_10k` | -0.3 to 0.3 dB | -0.020 dB (ss_hot) | 0.28 dB | -0.019 dB (ss_hot) |
| `atten_910k` | 21 dB or more | 23.08 dB (ss_hot) | 2.08 dB | 23.34 dB (ss_hot) |
| `deviation` | 0.5 dB at most | 0.395 dB (ff_high_rc_hot; ss_hot 0.350 dB) | 0.105 dB | 0.258 dB (ss_hot) |
| `deviation_loaded` | 0.5 dB at most | 0.479 dB (ff_cold) | 0.021 dB | 0.428 dB (ff_cold) |
| `supply_current` | 150 uA at most | 71.6 uA (ff_high_rc_hot; ss_hot 71.0 uA) | 78.4 uA | 57.8 uA (ss_hot) |
| `offset` | -12 to 12 mV | -8.04 to +7.85 mV (tt, mean and 3 sigma of 40 samples) | 3.96 mV | -7.08 to 8.70 mV |
| `trim_span_low` | 2 codes or more | 2.68 codes (ff_cold) | 0.68 codes | -0.001 codes (ff_cold), missed |
| `trim_span_high` | 2 codes or more, seven corners | 2.20 codes (ss_hot) | 0.20 codes | 4.50 codes (ss_hot) |
| `trim_span_high_crossing` | 2 codes or more at ff_high_rc_hot | 1.93 codes, unmet | -0.07 codes | |
| `trim_reach_low` | 1 code or more in every sample | 1.50 codes (ff_cold, sample 24) | 0.50 codes | -1.17 codes, missed |
| `trim_reach_high` | 1 code or more in every sample | 1.96 codes (ss_hot, sample 28) | 0.96 codes | 4.17 codes |
| `area` (stretch) | 150,000 um2 at most | 135,410 um2 | 14,590 um2 | |
| `thd` (stretch) | -40 dB at most | -46.76 dB (ff_cold) | 6.76 dB | |
| `noise` (stretch) | 150 uVrms at most | 96.79 uVrms (ff_hot) | 53.2 uVrms | |
| `psrr` (stretch) | 40 dB at least | 45.34 dB (ff_hot) | 5.34 dB | |

Every row holds on the extraction but `trim_span_high_crossing`, which stands open by name with its
three attempts (the trim's ends, below). The thinnest margins that hold are `deviation_loaded` at ff_cold
and `trim_span_high` at ss_hot, the two that the lead trades (above).

| corner | code | fc error (%) | deviation (dB) | deviation loaded (dB) | span low / high (codes) | idd (uA) | idd at code 31 (uA) | reference (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | +0.97 | 0.155 | 0.252 | 12.72 / 12.31 | 31.4 | 81.1 | 1.207 |
| tt_cold | 14 | -0.26 | 0.060 | 0.196 | 12.62 / 13.15 | 23.8 | 63.7 | 0.975 |
| tt_hot | 17 | +0.91 | 0.138 | 0.203 | 13.92 / 10.37 | 43.3 | 102.8 | 1.489 |
| ss_cold | 25 | +0.75 | 0.228 | 0.187 | 21.31 / 4.84 | 35.5 | 55.5 | 0.864 |
| ss_hot | 28 | +0.13 | 0.350 | 0.276 | 22.14 / 2.20 | 71.0 | 90.7 | 1.317 |
| ff_cold | 3 | +0.71 | 0.275 | 0.479 | 2.68 / 22.65 | 19.1 | 74.9 | 1.133 |
| ff_hot | 5 | +1.04 | 0.258 | 0.452 | 4.15 / 19.78 | 32.4 | 120.4 | 1.734 |
| ff_high_rc_hot | 28 | -0.56 | 0.395 | 0.305 | 22.20 / 1.93 | 71.6 | 91.7 | 1.301 |

The code and fc error are the ac bench's, with 0.5 pF on `out`. The supply current is the filter's and the
bias's together at the corner's code (the row) and at code 31 (design review R10), which the trim never
picks at ff_hot but which stays under 150 uA there too. On the schematic, with the former lead, the codes
were 12, 11, 14, 22, 25, 0 and 1.

### Offset

Over the 40 samples at tt the offset spans -8.04 to +7.85 mV as mean and 3 sigma. The output offset is
that of OTA1 plus OTA3 (tested on the ideal network with four unequal offsets), so it goes as sqrt(2)
times the OTA's own with the tail array's share: on the schematic, 2.63 mV against sqrt(2) x
sqrt(1.808^2 + 0.314^2) = 2.60 mV predicted.

### Deviation against the OTA study

The OTA study predicted, for four `ota_deg` with ideal tails on the capacitors less the OTA's node
capacitance, 0.022 to 0.266 dB landed at 455 kHz and at most 0.352 dB landed 1.5 % off (docs/ota.md,
excess phase). The extraction reads 0.060 to 0.350 dB with 0.5 pF on `out`, at the edge of that
prediction. What differs: the landing (fc within 1.04 %), the ratio error of 0.69 %, the output load
(0.25 pF off the middle costs 0.07 dB at the light end and 0.12 dB at the heavy end on the network), the
bias's tails and `vcasc` in place of ideal sources, and the larger lead, which trades the ss corners'
droop against the ff corners' peaking.

## Stretch rows

The specification's stretch rows are printed at every corner and gate nothing. `signoff run
signoff/filter.toml -j 3 -v` on the extraction (2026-12-24 22:51 UTC), each bench trimmed by the filter's
own search; `signoff sim signoff/filter.toml thd noise psrr -j 8` (22:30 UTC) read the same to the last
digit:

| corner | code | THD (dB) | noise (uVrms) | PSRR (dB) |
|---|---|---|---|---|
| tt | 15 | -52.95 | 80.94 | 46.52 |
| tt_cold | 14 | -50.46 | 70.85 | 46.60 |
| tt_hot | 17 | -54.48 | 94.03 | 46.16 |
| ss_cold | 25 | -53.29 | 70.35 | 47.80 |
| ss_hot | 28 | -55.42 | 92.61 | 46.52 |
| ff_cold | 3 | -46.76 | 72.63 | 45.62 |
| ff_hot | 5 | -53.32 | 96.79 | 45.34 |
| ff_high_rc_hot | 28 | -55.65 | 92.91 | 46.68 |
| limit | | -40 at most | 150 at most | 40 at least |

All three hold at every corner. The worst distortion is at ff_cold (6.76 dB of margin), the worst noise at
ff_hot (53 uVrms of margin) and the worst rejection at ff_hot (5.34 dB of margin). The area,
135,410 um2, holds with 14,590 um2 to spare (the rows on the extraction, above).

### Noise

The noise is that of the four OTAs and the bias's tails; no switch sits in its path. At tt and code 15
five devices conduct below saturation (`PYTHONPATH=. .venv/bin/python -m study.filter_noise`, on the
schematic, whose devices keep their names): the PMOS switch of bit 4 in the trim (V_DS 1 mV), three of
the four 0.5/20 PMOS pull-ups of the start-up, and the start-up's 4/1 x 4 NMOS `xms2`, which holds the
start-up device's gate low with 12 mV across it and V_GS 31 mV under V_T. None of them is a fully-on
`nfet_g5v0d10v5`, and none lies in the signal path: their shares of the output noise are 40 nV, 3 nV and
under 0.2 nV each. Every device's share in ngspice's integrated plot is positive and finite (the study
fails otherwise), and the shares of all 162 devices add up in quadrature to the total.

| block | share (uVrms) | share of the power | estimate (uVrms) |
|---|---|---|---|
| OTA1 | 29.51 | 12.4 % | 28.28 |
| OTA2 | 27.66 | 10.9 % | 28.09 |
| OTA3 | 34.46 | 16.9 % | 33.69 |
| OTA4 | 55.40 | 43.6 % | 56.35 |
| bias | 33.84 | 16.3 % | |
| total, schematic | 83.89 | | |

In each OTA the input pair and the four segments of the degeneration carry most of the noise, and in
the bias the two tail sinks of the OTA that drives `out`. The estimate takes the extracted `ota_deg`
alone with noiseless bench tails at the filter's 2.689 uA: 1.248 pA/rtHz into its held output at
100 kHz against gm_eff of 29.94 uS, an excess noise factor n = S_i / (4kT gm_eff) = 3.14. That current
into node j gives n K_j kT/C_j at `out`, K_j being 4 gm C_j times the integral of the squared
transimpedance from node j to `out` on the ideal LF network; K_j is 1.000, 1.002, 1.001 and 0.921, so each
node gives close to its own n kT/C. With the extracted node totals (16.25, 16.51, 11.46 and 3.77 pF, no
load on `out`) the four OTAs give 76.80 uVrms, against 74.06 uVrms for the extraction's 80.94 less the
bias's share: 3.7 % apart. C4, the smallest node, sets 44 % of the power. The plan's budget took n as 4
to 8 and 90 to 130 uVrms; the OTA reads 3.14.

### Supply rejection

The OTAs' own supply pins set the rejection: their loads and cascodes. `PYTHONPATH=. .venv/bin/python -m
study.filter_psrr` rewires the schematic with the bias and each OTA on a supply of its own, each OTA's
cascode gate kept at `vcasc`'s distance below its own supply, at each corner's trim code, 100 kHz:

| corner | extraction (dB) | schematic (dB) | OTA supplies alone (dB) | bias alone (dB) | wiring (dB) | bits (dB) |
|---|---|---|---|---|---|---|
| tt | 46.52 | 49.58 | 50.0 | 57.9 | 56.1 | 108.7 |
| tt_cold | 46.60 | 49.86 | 50.2 | 58.3 | 55.8 | 112.3 |
| tt_hot | 46.16 | 48.87 | 49.4 | 57.0 | 56.4 | 112.5 |
| ss_cold | 47.80 | 50.56 | 51.1 | 57.6 | 58.2 | 109.0 |
| ss_hot | 46.52 | 48.48 | 49.3 | 55.6 | 59.5 | 105.5 |
| ff_cold | 45.62 | 49.38 | 49.5 | 58.7 | 53.8 | 120.3 |
| ff_hot | 45.34 | 48.92 | 49.0 | 57.7 | 53.5 | 115.2 |

The rewired schematic reads as the schematic does, to the last digit, and the paths add up to the whole
as phasors. The extracted figures are the bench's own, to the last digit. The OTAs' four supplies
together leave about 50 dB, OTA1 the largest (58.4 dB alone at tt), and the bias's ripple, mostly at
about -46 deg against the OTAs' +20 to +90 deg, takes away little. The extraction loses a further 2 to
3.8 dB to what the table calls wiring, the extraction's output ripple less the schematic's: the
extraction couples the supply's wiring to the bias's inner nodes (325 fF to `xbias_g2`, 165 fF to
`xbias_xb`, 66 fF to `vcasc`), and only 0.65 fF to each integrator node, which alone would stay under
-80 dB. The substrate is ground in these benches, and no path runs through it. The trim bits on the
supply add nothing that matters.

### Linearity

The thd bench was run at 50 to 400 mVpp on the extraction, at tt and at ff_cold, the corner with the worst
distortion. Each run is trimmed by its own search, and the figures are the output's harmonics over its
fundamental. THD counts the 2nd to 5th harmonics, as the row does. At 200 mVpp the study gives signoff's
figures, -52.95 dB at tt and -46.76 dB at ff_cold.

| command | runs | time |
|---|---|---|
| `PYTHONPATH=. .venv/bin/python -m study.filter_linearity --jobs 2` (2026-12-24 22:39 UTC), writes build/study/filter/linearity/report.md | 10 filter runs, 18 OTA runs, two at a time | 48 s wall, 93 s of ngspice CPU |
| `PYTHONPATH=. .venv/bin/python -m pytest tests/test_filter_linearity.py` | 35 cases, 3 small ngspice runs | 2 s |

| input (mVpp) | tt THD (dB) | tt H2 (dB) | tt H3 (dB) | tt H3 expected (dB) | ff_cold THD (dB) | ff_cold H2 (dB) | ff_cold H3 (dB) | ff_cold H3 expected (dB) |
|---|---|---|---|---|---|---|---|---|
| 50 | -65.90 | -65.96 | -84.56 | -83.91 | -64.47 | -65.14 | -72.90 | -74.92 |
| 100 | -59.69 | -59.93 | -72.46 | -71.86 | -56.80 | -59.08 | -60.70 | -62.87 |
| 200 | -52.95 | -53.86 | -60.18 | -59.82 | -46.76 | -52.84 | -47.99 | -50.83 |
| 300 | -48.31 | -50.26 | -52.74 | -52.78 | -39.30 | -48.86 | -39.83 | -43.79 |
| 400 | -44.38 | -47.64 | -47.16 | -47.78 | -33.00 | -45.42 | -33.33 | -38.79 |

The trim codes are 15 at tt and 3 at ff_cold at every amplitude. H2 rises about 6 dB and H3 about 12 dB
for each doubling of the input, though at ff_cold H3 rises 14.7 dB from 200 to 400 mVpp. At tt the second
harmonic leads up to 300 mVpp, and THD stays below -44 dB up to 400 mVpp. At ff_cold the third harmonic
leads at every amplitude. There THD passes the row's -40 dB at about 290 mVpp, interpolated between the
200 and 300 mVpp runs, so the row's 200 mVpp keeps a margin of about 3 dB in amplitude.

Each OTA's differential input follows from the node gains: s tau_j V_j = V+ - V-. At 100 kHz every node
is within 1.1 % of the input in magnitude, so OTA j sees about (100/455) tau_j. The largest tau,
tau2 = 1.577, gives OTA2 (+V1, -V3) the largest input. tau1 = 1.531 puts OTA1 2.8 % below it. The hand
column solves the ideal LF network at s = j 100/455. The extraction's columns come from an AC run at the
trimmed code. All are per volt of input.

| node | hand | tt | ff_cold |
|---|---|---|---|
| V1 | 1.0107 at -8.3 deg | 1.0026 at -8.9 deg | 1.0041 at -9.2 deg |
| V2 | 1.0084 at -19.5 deg | 1.0056 at -19.4 deg | 1.0079 at -20.0 deg |
| V3 | 1.0035 at -28.3 deg | 0.9985 at -28.6 deg | 1.0011 at -29.5 deg |
| V4 | 1.0000 at -33.1 deg | 0.9946 at -32.9 deg | 0.9973 at -33.9 deg |

| OTA | input | hand | tt | ff_cold |
|---|---|---|---|---|
| OTA1 | in - V2 | 0.3400 at +81.7 deg | 0.3383 at +81.2 deg | 0.3494 at +81.3 deg |
| OTA2 | V1 - V3 | 0.3496 at +70.5 deg | 0.3425 at +70.6 deg | 0.3544 at +70.2 deg |
| OTA3 | V2 - V4 | 0.2387 at +61.7 deg | 0.2344 at +61.2 deg | 0.2430 at +60.5 deg |
| OTA4 | V3 - V4 | 0.0841 at +56.9 deg | 0.0740 at +56.3 deg | 0.0774 at +55.4 deg |

OTA2 has the largest input by hand and on the extraction at both corners. OTA1 to OTA3 agree with the
hand values within 2.8 %. OTA4's input reads 8 to 12 % low. The thd bench leaves `out` unloaded, while
C4's total counts 0.25 pF of load, so node 4 is about 6 % light in this bench. OTA4's input,
s tau_4 V_4, shrinks with it, which accounts for about half of the gap.

The third harmonic is predicted from the `ota_linear` chord. A chord that is c below gm_eff at 100 mV
gives the cubic i = gm (v - k v^3) with k = c / (0.1 V)^2. At the row's 2.7 uA a tail, the chord is
-5.74 % at tt and -8.62 % at ff_cold. In the filter, the tails run at the current that gives gm_eff its
trimmed value. That current is 2.72 uA at tt (chord -5.68 %) and 1.52 uA at ff_cold (chord -16.0 %).
At 200 mVpp, OTA2's input is 34.4 mV peak at tt and 36.1 mV peak at ff_cold. Open loop, the chord then
gives HD3 of -55.4 dB at tt, and -45.5 dB at ff_cold (-51.0 dB from the 2.7 uA chord). For the expected
H3 in the table, each OTA's cubic current at 300 kHz is injected into its node and carried to V4 by the
ideal network. It reads 4 to 7 dB below OTA2's open-loop figure. At tt it agrees with the extraction
within 0.7 dB at every amplitude. At ff_cold the extraction reads 2.0 dB higher at 50 mVpp, and the gap
grows to 5.5 dB at 400 mVpp. At ff_cold's low tail current, a cubic taken from one chord under-reads the
OTA, and more so at large inputs.

The prediction is first order in the cubic. On an ideal network with cubic OTAs at 50 mVpp, the tests
hold it within 0.1 dB of ngspice. It leaves out H2, which comes from asymmetries that the chord does not
measure. Mismatch, the output load and the other corners were not run.

### Spread of |H| with mismatch

The spread of |H| over mismatch samples is predicted from the sensitivities of the LF structure,
equation (41) of "Structure Generation and Design of Multiple Loop Feedback OTA-Grounded Capacitor
Filters" (Sun and Fidler), section V, on the design's taus (docs/sizing.md, section 6). Re S_tau_j(jw) is
d ln|H| / d ln tau_j, so the prediction in dB holds three terms:

| term | sigma of \|H\| (dB) | applies |
|---|---|---|
| independent | 8.686 sqrt(sum_j (Re S_tau_j)^2 sigma_j^2) | both curves |
| common tail current | 8.686 \|sum_j Re S_tau_j\| p sigma_I | at a fixed code |
| landing | 8.686 \|sum_j Re S_tau_j\| s / sqrt(12) | retrimmed |

The Monte Carlo runs the ac bench's circuit (0.5 pF on `out`) on the extraction at tt over 40 mismatch
samples, seeds 1 to 40 of the study's own draw with the kit's mismatch switch on. These are not
signoff's samples. Each sample is swept at code 15, the tt code without mismatch, and then retrimmed
by the bench's own search in the same run, so that both curves come from one draw. One run without
mismatch reads the ac bench's code 15, +0.97 % and 0.155 dB, as signoff does.

The sigma of each tau, and the common terms:

| figure | value | source |
|---|---|---|
| gm_eff, ideal tails | 0.343 % | `ota_small` on the extracted `ota_deg` at tt, 40 samples of the study's seeds 1 to 40 (no row holds samples of gm_eff); mean 29.988 uS |
| own tail pair, in gm_eff | 0.240 % | p times 0.450 %: signoff's 40 samples of `bias_tails` (row `bias_tail_offset_sigma`) read I_tb1 / I_ta1 to 1.039 %, and one OTA's pair against the mean of the eight tails keeps 1.039 % / sqrt(2) x sqrt(1/2 - 1/8) |
| C1..C4, their MIM units | 0.0059, 0.0058, 0.0069, 0.0106 % | `mim_unit` on the schematic array, 40 samples of seeds 1 to 40 (the row has none): 0.0455 % a unit, against 0.0385 % from the kit's `sw_mm_cmim`; 50, 50, 34 and 10 units |
| tau_j | 0.419 % | the three together |
| p | 0.534 | gm_eff of `ota_small` at 2.7 uA x 1.03^-3 to 1.03^3, tails and replica moved together; by hand, the pair's own exponent (`pair_gm`, 0.963) times gm_eff / gm gives 0.535 |
| sigma_I | 1.716 % | `bias_tail_mc_sigma`, signoff's 40 samples; p sigma_I = 0.917 % |
| s | 2.42 % | ln of fc's ratio from the search's code to the next, median of the 40 samples (2.41 % without mismatch); s / sqrt(12) = 0.699 % |

The primitives' row `mirror_tail_pair_ratio` reads 1.109 % for the same ratio, on the eight-output tail
array that the bias no longer uses. The MIM term is negligible.

![sigma of |H| over the mismatch samples against the Schoeffler prediction](schoeffler_mc.png)

| f / fc | MC, code 15 (dB) | MC, retrimmed (dB) | independent (dB) | common, code 15 (dB) | total, code 15 (dB) | MC / total | landing (dB) | total, retrimmed (dB) | MC / total |
|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 0.0011 | 0.0011 | 0.0013 | 0.0000 | 0.0013 | 0.85 | 0.0000 | 0.0013 | 0.86 |
| 0.5 | 0.0205 | 0.0211 | 0.0202 | 0.0012 | 0.0203 | 1.01 | 0.0009 | 0.0203 | 1.04 |
| 1 | 0.1492 | 0.1029 | 0.0648 | 0.1593 | 0.1720 | 0.87 | 0.1214 | 0.1376 | 0.75 |
| 2 | 0.3194 | 0.2338 | 0.0809 | 0.3173 | 0.3275 | 0.98 | 0.2419 | 0.2551 | 0.92 |

Prediction and Monte Carlo agree within 30 % at all four points. The common terms dominate from fc up,
as design review R31 found, but with the repaired bias (sigma_I 1.716 % where R31 took 7.2 %) they are
0.16 dB at fc and 0.32 dB at 2 fc at a fixed code. The independent term reads 0.065 and 0.081 dB there,
where R31 had 0.070 and 0.087 dB.

Three figures check the terms. The sensitivities sum to d ln H / d ln w of the design's H(jw) within
1e-6 at each point, -2.000 at fc and -3.984 at 2 fc, which is -4 w^8 / (1 + w^8) of the Butterworth.
Over the samples at code 15, ln fc spreads by 0.871 %, against 0.917 % from p sigma_I, and 8.686 x 3.984
x 0.871 % = 0.302 dB at 2 fc by hand, against 0.319 dB. The tests move each tau of the ideal network by
1 % in ngspice and hold the change of |H| to 8.686 Re S_tau_j x 0.01 within 5 %.

Retrimmed, the ratio at fc is 0.75, for two reasons that the three terms leave out. The trim puts fc
back, so it also takes out the fc shift that the independent taus make, and at fc that is all of their
effect. The landing errors do not fill a step evenly: the samples' fc at code 15 spreads by 0.87 %,
less than the 2.42 % step, and the landed fc spreads by 0.581 % where s / sqrt(12) is 0.699 %. With the
independent term's fc shift projected out and the measured landing, the prediction is 0.1009 dB at fc
and 0.2254 dB at 2 fc, which the Monte Carlo matches to 2 % and 4 %.

At 0.1 fc the agreement is partly a coincidence. Below about 40 kHz the Monte Carlo's spread is a floor
of 0.00125 dB that no tau sets (the taus give 7e-7 dB at 1 kHz): it is the spread of the DC gain, which
follows each OTA's finite gain (`gain_10k_db` spreads by 0.00121 dB). The tau term crosses that floor
near 40 kHz, where the spread dips to 0.0010 dB, so the two partly cancel there; from about 60 kHz up the
taus dominate. Above 2 fc the spread outgrows the prediction, 0.463 dB against 0.327 dB at 2 MHz at code
15: the extracted filter falls faster than the ideal network (d ln|H| / d ln w of the nominal response
reads -5.57 near 2 MHz, against -4.00), so a common shift of fc moves |H| further there.

### Trim yield with mismatch

The same study retrims 40 samples at each of tt, ff_cold and ss_hot (seeds 1 to 40 of its own draw; the
tt samples are those above) with the ac bench's search. fc is judged against +-1.5 % (the trim's landing)
and +-4 % (the `fc_error` row), the deviation against 0.5 dB. The worst sample is the one that comes
nearest either limit as a share of it.

| corner | samples | fc within 1.5 % | fc within 4 % | deviation met | worst seed | its code | its fc error | its deviation |
|---|---|---|---|---|---|---|---|---|
| tt | 40 | 40 | 40 | 40 | 22 | 15 | +1.20 % | 0.197 dB |
| ff_cold | 40 | 40 | 40 | 40 | 39 | 2 | +0.92 % | 0.403 dB |
| ss_hot | 40 | 40 | 40 | 40 | 28 | 28 | -0.62 % | 0.388 dB |

The samples use codes 14 and 15 at tt, 1 to 4 at ff_cold and code 28 alone at ss_hot, where fc moves
least with the tail current. Their fc errors span -0.96 to +1.20 %, -1.17 to +1.30 % and -0.62 to
+0.86 %. The runs without mismatch land as signoff's ac rows do (codes 15, 3 and 28).

In the same run each sample is searched again with the load taken off (`cload` set to 1 aF), the end of
the range that `deviation_loaded` judges. The runs without mismatch read that row's sign-off figures,
0.252, 0.479 and 0.276 dB.

| corner | samples | deviation met, no load | worst seed | its code | its fc error | its deviation |
|---|---|---|---|---|---|---|
| tt | 40 | 40 | 22 | 15 | +1.05 % | 0.300 dB |
| ff_cold | 40 | 24 | 36 | 4 | +1.46 % | 0.677 dB |
| ss_hot | 40 | 40 | 3 | 28 | +0.33 % | 0.304 dB |

At ff_cold without load, 16 of the 40 samples miss 0.5 dB (0.504 to 0.677 dB), though every one lands
within 1.5 %. `deviation_loaded` holds there with 0.021 dB at the nominal, and mismatch spreads it by more.

The figures of both sections come from one command, `PYTHONPATH=. .venv/bin/python -m study.filter_mc
--samples 40 --jobs 4 --plot` (2026-12-24 22:57 UTC), which writes its runs and report to
build/study/filter/mc/ and this plot. It took 3 min 22 s: 5 s for the per-tau runs and 191 s for the
filter's 123 runs (40 samples and one run without mismatch at each corner), 205 ngspice runs in 769
core-seconds on four jobs, while a sign-off run shared the machine. `--from-runs` remakes the report and
plot from those runs. `tests/test_filter_mc.py` (67 cases, 3 s with one short ngspice run) tests the
prediction, the counts and the readers in CI.

## Crossings

Once, outside CI, on the extraction (`PYTHONPATH=. .venv/bin/python -m study.filter_crossings
--extracted`, 2026-12-24 19:04 UTC, 18 runs in 30 s, with the kit's ngspice init): the benches with their
trim at the crossings that the specification's ranges allow.

| crossing | conditions | code | fc error (%) | deviation (dB) | deviation loaded (dB) | span low / high (codes) | rows missed |
|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | ss, R/C high, -40 C, 3.0 V | 26 | +0.11 | 0.250 | 0.192 | 23.11 / 4.07 | none |
| ff_hot_3v0 | ff, R/C low, 125 C, 3.0 V | 6 | +0.52 | 0.214 | 0.417 | 5.25 / 19.29 | none |
| ss_low_rc_cold | ss, R/C low, -40 C | 3 | -0.74 | 0.239 | 0.447 | 3.23 / 22.78 | none |
| ss_low_rc_hot | ss, R/C low, 125 C | 4 | -1.24 | 0.269 | 0.497 | 4.09 / 20.05 | none |
| ff_high_rc_cold | ff, R/C high, -40 C | 25 | +0.89 | 0.255 | 0.200 | 20.74 / 4.72 | none |
| ff_high_rc_hot | ff, R/C high, 125 C | 28 | -0.56 | 0.395 | 0.305 | 22.20 / 1.93 | `trim_span_high` |

The first run of this table (14:46 UTC) called ngspice without the kit's init, which moves the ss and ff
models, and read 2.02 codes at ff_high_rc_hot and 0.460 dB at ss_low_rc_hot, where the search then kept
code 5; every figure here is from the run with the init, which reads as `signoff sim` does
(`tests/test_spice.py`). ff_high_rc_hot is now a corner of `signoff/filter.toml`: every row without a
corners list of its own holds there in the sign-off, and its top end is judged by the row
`trim_span_high_crossing`, which stands unmet at 1.93 codes (next section). ss_low_rc_hot keeps 0.003 dB
of `deviation_loaded`, the thinnest figure that holds.

### The trim's ends

The law (62 + c) / (42 - c) sits between the three figures that its ends trade: `trim_span_low` at
ff_cold, `trim_span_high` at ss_hot and the crossing, and the step row `bias_step_max` at ss_cold. A
diode of 41 fingers at code 0 raises the top end by 0.45 to 0.58 codes, and the base output sets where the
bottom end goes (docs/attempts/span_high_1_diode41.md to span_high_3_diode41_base60.md, runs on copies of
the tree, 19:19 to 20:16 UTC):

| law | span high, crossing | span high, ss_hot | span low, ff_cold | reach low, ff_cold | step, ss_cold | deviation loaded, ff_cold | missed |
|---|---|---|---|---|---|---|---|
| (62 + c) / (42 - c), built | 1.93 codes | 2.20 codes | 2.68 codes | 1.50 codes | 2.89 % | 0.479 dB | the crossing's span |
| (62 + c) / (41 - c) | 2.51 | 2.79 | 2.13 | 0.82 | 2.93 | 0.433 | `trim_reach_low` |
| (61 + c) / (41 - c) | 2.45 | 2.73 | 2.50 | 1.23 | 2.96 | 0.517 | `deviation_loaded` |
| (60 + c) / (41 - c) | 2.38 | 2.66 | 2.89 | 1.64 | 2.985 | 0.463 | `deviation_loaded` at ss_low_rc_cold, 0.563 dB |

The unloaded deviation at the low codes moves by up to 0.05 dB with where the search lands, so the law
that holds every row of the sign-off, (60 + c) / (41 - c), loses the unloaded deviation row at another
crossing and keeps 0.015 % of the step row. The built law stays, and the crossing's top end is out of
reach by 0.07 codes with this law family. 1.93 codes of 3 % is 5.9 % of fc above 455 kHz at code 31;
if mismatch costs the crossing what it costs ss_hot (0.24 codes below the nominal in the worst of 40
samples, `trim_reach_high`), every sample keeps about 1.7 codes there. The reach at the crossing was not
run.

## Cost

Each bench on one core (`signoff sim signoff/filter.toml BENCH -j 1` on the extraction, 2026-12-24
14:50 to 15:00 UTC), and each fault entry as signoff ran it, one core each (the run of 14:50 UTC):

| part | runs | core time |
|---|---|---|
| `ac` | 7 trimmed | 47 s |
| `deviation_loaded` | 7 trimmed | 46 s |
| `supply` | 7 trimmed | 57 s |
| `offset` | 40 samples at tt, coarse trim | 188 s |
| `trim_span` | 7 corners and 80 samples, no trim | 237 s |
| `c2_half_units` | rebuild, extraction, 7 trimmed | 62 s |
| `c2_half_units_deviation` | the same | 58 s |
| `input_half_width` | rebuild, extraction, 40 samples | 191 s |
| `trim_bits_reversed` | rebuild, extraction, 7 trimmed | 66 s |
| `thd` | 8 trimmed, one transient each | 65 s |
| `noise` | 8 trimmed | 29 s |
| `psrr` | 8 trimmed | 31 s |

A trimmed run of the extraction takes about 6.5 s, of which the search is about 5 s; a run of
`trim_span` about 3 s. The filter's rows take 9.6 core-minutes and its fault entries 6.3, against 4.6
together on the schematic. On two cores (`taskset -c 0,1` on a clean clone, 2026-12-24 15:07 UTC) the
filter's sign-off took 636.6 s: DRC 30 s, extraction 32 s and LVS 32 s for its four cells, the rows of
all of them 368 s and the five fault entries 268 s; `make test` took 965.1 s, 16 of the 60 minutes.
With the crossing ff_high_rc_hot as an eighth corner, each bench without a corners list of its rows runs
once more: about 3 s each for `ac`, `deviation_loaded` and `supply`, 1 s for `trim_span`, 10 s for the
bias's start-up ramps and under 1 s for the OTA's and the bias's operating points, and the fault entries
on `atten_910k`, `deviation`, `fc_error` and `bias_start_supply` one run each, about 45 core-seconds in
all (the run folders' times). The clean clone pinned to two cores (2026-12-24 21:01 UTC) took 526.9 s for
the filter's sign-off and 856.9 s for `make test`.

The stretch benches run at all eight corners: `signoff sim signoff/filter.toml BENCH -j 1` took 67.6 s for
`thd`, 30.6 s for `noise` and 33.5 s for `psrr` (2026-12-24 22:33 UTC, with one extraction each), 2.2
core-minutes in all. A trimmed transient of 30 us at 10 ns steps costs about 8 s, of which the search is
5 s. With them the clean clone pinned to two cores (at 4079d42, 2026-12-24 23:08 UTC) took 567.0 s for the
filter's sign-off and 913.3 s for `make test`, of which pytest took 144.7 s.

## Faults

Each is a patch in `tests/faults/` that signoff applies to a copy; each build remakes the filter's
schematic and layout (`make netlists layout CELLS=lf4_filter`), and the row is judged on the copy's
extraction. `signoff run signoff/filter.toml` (2026-12-24 14:50 UTC) catches all four entries:

| entry | patch | row | clean | faulty |
|---|---|---|---|---|
| `c2_half_units` | C2 from 25 units, both views; the narrower array takes the OTA row to its edge | `atten_910k` | 23.08 dB at worst | 4.96 to 11.12 dB |
| `c2_half_units_deviation` | the same | `deviation` | 0.350 dB at worst | 1.72 to 2.43 dB |
| `input_half_width` | half the fingers of the OTA's non-inverting input device drawn as dummies, both views | `offset` | -8.04 to +7.85 mV | -78.7 to -61.9 mV |
| `trim_bits_reversed` | the bias's bits on the weights in reverse order, both views | `fc_error` | +1.04 % at worst | -17.2 % to +14.8 % |
