# BAOCEL

BAOCEL (Bias, Array and OTA-C ELements) is a Python layout-primitive library for SKY130 thick-oxide
devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`, used at 3.3 V), and the blocks built from it. Each primitive
is one Python function of its parameters that returns both views: an Hdl21 module (the schematic, written
to `netlists/`) and a geometry that Magic paints and writes as GDS. The first block to come is a 455 kHz
fourth-order Butterworth gm-C low-pass filter in leapfrog form, with its constant-gm bias and 5-bit trim.

What exists now:

- the sizing (`baocel/sizing/`, release 1): the multiple-loop-feedback theory of the paper "Structure
  Generation and Design of Multiple Loop Feedback OTA-Grounded Capacitor Filters" (Sun and Fidler) in
  code. It enumerates every canonical structure of orders 3 and 4, solves each for the Butterworth and
  reproduces Table I. It lists the paper's printed formulas that disagree with the determinant, and
  gives the 455 kHz design with its MIM unit counts. An AC proof runs ideal integrators in ngspice. Its report is
  `docs/sizing.md`, written by `python -m baocel size`;
- the guard rings for 5 V devices (a p-tap ring, and an n-tap ring in an n-well);
- the ABBA common-centroid differential pair with end dummies, split or common source;
- ratioed current-mirror arrays, NMOS and PMOS: a reference and N outputs of whole numbers of unit
  fingers in one common-centroid row with end dummies, inside a guard ring;
- the `res_high_po` resistor: straight 1.41 um segments in series by metal1, a dummy at each end, in a
  p-tap ring;
- the MIM unit-capacitor array: several capacitors of one unit size in one grid, each point-symmetric
  about the centre, a ring of dummy units, bottom plates on ground and shielded top-plate tracks;
- the geometric check, which reads the built GDS for centroid coincidence (of a pair's or a mirror's
  devices, and of each capacitor of a MIM array against the array's centre), guard-ring closure and the
  contacts along the ring. A MIM array must hold the capacitors and unit counts that `baocel/library.py`
  declares, on a full grid of sites with dummies on every edge. Nets come from the layout's own metal:
  a label that names two unconnected pieces is an open, two labels on one net are a short, and both
  fail, as does an unlabelled net on a device's gate or diffusion.

The sizes signed off (the OTA's input pair, its PMOS loads, the tail array, the trim's binary mirror set,
the filter's capacitor array, two small arrays of the filter's 12.06 um unit and of the OTA lead's 14.7 um
unit, the OTA's and the bias's resistors) are in `baocel/library.py`, each with its reason; the project's
own rows on them (offset, gm, mirror mismatch and ratio error, the value of each MIM unit, the
resistances) are in `signoff/primitives.toml`.

The first block cell is the degenerated OTA `ota_deg` (`baocel/blocks/ota.py`, release 3): the 60/2 pair,
a 22.5 kOhm degeneration with a 0.88 pF lead across it, and a cascoded 3/6 x 2 PMOS load. Its rows at the
specification's seven corners are in `signoff/filter.toml`, which also holds the specification's rows of
the filter; its study, which fixed the load, the lead, the resistor and
the current, is `docs/ota.md` (`study/`).

The second is the bias `bias_cgm` (`baocel/blocks/bias.py`): a weak-inversion beta multiplier on
`res_high_po` (K = 8), its start-up, a copy of the reference at the core's current density through a
second resistor, a 5-bit trim whose tail current goes as (62 + c) / (42 - c), the tail array of the four
OTAs and their cascode replica. The tail current that all eight tails share moves by 1.7 % (sigma) with
mismatch. Its rows are in `signoff/filter.toml`, and its trim law, mismatch, trim reach,
characterisation and start-up are in `docs/bias.md`.

The filter `lf4_filter` (`baocel/blocks/lf4_filter.py`) joins four `ota_deg` in the leapfrog
connection on `bias_cgm`, with C1..C4 of one MIM array whose unit counts hold each node's extracted total
to the design. It is laid out whole, 496 x 273 um: the array at the bottom, the four OTAs in a row over its
capacitor buses and the bias at the left; signoff judges its rows on the layout's extraction. Every
filter bench trims by one successive-approximation search, which `benches/filter_decks.py` writes into
the decks of `benches/lf4/`, the stretch rows' distortion, noise and supply rejection among them. Its
floorplan, node capacitances, rows, stretch rows with their noise, supply and linearity studies, the
spread of |H| with mismatch beside the Schoeffler prediction, the trim's yield, crossings and faults are
in `docs/filter.md`. The geometric check reads a block's sub-cells from the block's own GDS, so a block
built with a drifted copy of a cell fails.

`signoff/pending` lists every item of the specification that is not built or not met yet.

## Using the block

| view | file | notes |
|---|---|---|
| schematic netlist | `netlists/lf4_filter.spice` | `.subckt lf4_filter in out t0 t1 t2 t3 t4 vdd vss`, the kit's thick-oxide devices, `res_high_po_1p41` and `cap_mim_m3_1` |
| layout | `build/gds/lf4_filter.gds` (`make layout`) | 496.3 x 272.8 um; every port is a pin-purpose square at an edge |
| LEF | `lef/lf4_filter.lef` (`make lef`) | CLASS BLOCK, the nine pins with direction and use, metal5 obstructed over the whole block |
| symbol | `xschem/lf4_filter.sym` | pins in the netlist's order; its model is the schematic netlist |
| datasheet | `docs/datasheet.md` (`make datasheet` after a full sign-off) | every row over the corners, the trim code and supply at each, the model's errors, the curves |
| Verilog-A model | `models/lf4_filter.va` (`make models`), parameters per corner in `models/lf4_filter_params.csv` | four integrators on the bias's trim law; `docs/model.md` |
| test bench | `xschem/lf4_filter_tb.sch` | the `ac` bench: input at vdd/2 with AC 1, 0.5 pF on `out`, the trim bits on sources, the trim search and the fc measure |

Drive `in` at mid-supply and keep the load on `out` within 0 to 0.5 pF. `t0` (least significant) to `t4`
take the trim code from a register on the same 3.3 V supply; the code that lands fc at 455 kHz differs by
corner, temperature, supply and part, and the test bench finds it as a production trim would. Route
nothing on metal5 over the block: a minimum metal5 wire over a MIM unit adds about 3 fF to its integrator
node. The symbol and test bench are written by `benches/filter_decks.py` with the `ac` bench, and
`make xschem-netlist` netlists the test bench in batch with the kit's xschemrc.

## Commands

On a fresh machine, from the project's root:

    make          # set-up, sizing report, netlists, layouts, geometric check, sign-off of what exists
    make test     # the tests, then the same build and sign-off (what CI runs, through .ci/run)

`make setup` (which both call) makes `.venv` with Python 3.11, called by name (`python3.11`; `make
PYTHON=/path/to/python3.11` names another), from the pinned `requirements.txt`. It remakes `.venv` when
either the requirements or the interpreter's version differ from what it was made with, and stops with
one line when Python 3.11 or a tool is missing. Other targets: `size` (rewrites the committed
`docs/sizing.md`), `netlists` (rewrites the committed `netlists/*.spice`), `benches` (rewrites the
committed `benches/lf4/*.sp` and `xschem/`), `layout`, `lef` (rewrites the committed `lef/lf4_filter.lef`),
`xschem-netlist`, `models` (compiles the Verilog-A model), `geometry`, `signoff`, `datasheet` (rewrites the
committed `docs/datasheet.md` from the last full sign-off run), `release` (`signoff run --release` of both
configurations, recorded in `docs/releases.md`; refused while `signoff/pending` holds a row that is not out
of reach), `clean`. signoff's `[[rebuilt]]` fails a committed report, netlist or bench that differs from the one the code writes now.

## Tools it needs

Magic, Netgen, ngspice, KLayout, xschem (3.4.7) and OpenVAF on PATH, the `sky130A` kit under `$PDK_ROOT` (default `/opt/pdk`), and
`signoff`, the machine's sign-off command (`signoff help`). `signoff run signoff/primitives.toml` and
`signoff run signoff/filter.toml` judge DRC, LVS, extraction, the rows on the extracted netlists, and the
planted faults. Only a
last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what fails is on the pending list.

## Layout of the repository

    baocel/sizing/           mlf.py (F, A(s), cofactors), butterworth.py, solve.py (coefficient matching),
                             paper.py (the printed formulas, as printed), errata.py, design.py (455 kHz,
                             MIM unit counts), sensitivity.py, ac_proof.py, report.py
    baocel/pdk.py            kit names, Magic and GDS layers, rule values with their rule names, the MIM model
    baocel/spice.py          ngspice as signoff runs it, the kit's init in the run folder and one thread; every
                             study, calculation and test that simulates calls it
    baocel/layout/           geometry (integer nm) and the Magic Tcl writer
    baocel/primitives/       guard_ring.py, mos_row.py (the drawing of a finger row), pair_abba.py,
                             mirror_array.py, mim_array.py, ringed_device.py (each ring around one
                             device, as it is signed off)
    baocel/library.py        the cells signed off, with their sizes
    baocel/blocks/           ota.py (ota_deg) and bias.py (bias_cgm), both views, from the primitives;
                             lf4_filter.py, the filter, both views
    baocel/checks/           the geometric check (python -m baocel geometry): cell.py (the reading of a
                             built GDS), centroid.py, ring.py, mim.py, geometry.py (the driver); lef.py
                             (the LEF's pin access and metal5 keep-out)
    benches/                 ngspice decks of the project's own rows; margin.py and trim_sweep.py read their logs;
                             filter_decks.py writes the filter's decks, lf4/, around its trim search
    study/                   the OTA study: lf4_ota.py (candidates in the filter at seven corners),
                             network.py (the LF network in numpy), gm_span.py, crossings.py; the bias's:
                             bias_targets.py (and its table), trim_law.py, bias_curve.py, bias_crossings.py,
                             bias_mismatch.py, bias_reach.py; the filter's: filter_sweep.py (the trim by a
                             32-code sweep), filter_crossings.py (schematic or extraction), filter_nodes.py
                             (each node's total and couplings from the extraction), filter_assembled.py (the
                             extracted view joined from the extracted cells, before the layout), filter_noise.py,
                             filter_psrr.py and filter_linearity.py (the stretch rows' studies), filter_mc.py
                             (the Schoeffler prediction beside the Monte Carlo, the trim's yield)
    tools/                   step (CI step timer), extract_paper.py (the paper's printed numbers to fixtures),
                             layout_png.py (docs/lf4_filter.png from the built GDS), lef.tcl (Magic: the LEF),
                             fit_model.py (the model's parameters), datasheet.py, release.py
    lef/                     lf4_filter.lef (generated by `python -m baocel lef`)
    models/                  lf4_filter.va, the Verilog-A model, and lf4_filter_params.csv (generated by
                             tools/fit_model.py from the extracted OTA and bias)
    xschem/                  lf4_filter.sym and lf4_filter_tb.sch (generated by benches/filter_decks.py)
    netlists/                schematic views (generated; each header names its generator)
    signoff/                 configurations, the locked limits, pending
    tests/                   pytest; cases/ (inputs the project wrote), fixtures/ (Table I and the 455 kHz
                             design, extracted from the paper's text), faults/ (planted-bug patches)
    doc/design_review.rst    the design review's findings: failing case, severity, fix, the test or run
                             that covers each
    docs/                    sizing.md (generated), ota.md (the OTA study), bias.md, filter.md, misses.md, calc/, attempts/
                             (the records of rows out of reach), schoeffler_mc.png (written by study/filter_mc.py)
