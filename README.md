# BAOCEL

BAOCEL (Bias, Array and OTA-C ELements) is a Python layout-primitive library for SKY130 thick-oxide
devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`, used at 3.3 V), and the blocks built from it. Each primitive
is one Python function of its parameters that returns both views: an Hdl21 module (the schematic, written
to `netlists/`) and a geometry that Magic paints and writes as GDS. The first block to come is a 455 kHz
fourth-order Butterworth gm-C low-pass filter in leapfrog form, with its constant-gm bias and 5-bit trim.

What exists now: the guard rings for 5 V devices (a p-tap ring, and an n-tap ring in an n-well), the ABBA
common-centroid differential pair with end dummies (split or common source; the OTA's input pair is
40/2 um a device), and the geometric check
that reads the built GDS for centroid coincidence and guard-ring closure. `signoff/pending` lists every
item of the specification that is not built or not met yet.

## Commands

On a fresh machine, from the project's root:

    make          # set-up, netlists, layouts, geometric check, sign-off of what exists
    make test     # the tests, then the same build and sign-off (what CI runs, through .ci/run)

`make setup` (which both call) makes `.venv` from the pinned `requirements.txt` and stops with a message
when a tool is missing. Other targets: `netlists` (rewrites the committed `netlists/*.spice`), `layout`,
`geometry`, `signoff`, `clean`.

## Tools it needs

Magic, Netgen, ngspice and KLayout on PATH, the `sky130A` kit under `$PDK_ROOT` (default `/opt/pdk`), and
`signoff`, the machine's sign-off command (`signoff help`). `signoff run signoff/primitives.toml` judges
DRC, LVS, extraction, the project's own rows on the extracted netlists, and the planted faults. Only a
last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what fails is on the pending list.

## Layout of the repository

    baocel/pdk.py            kit names, Magic and GDS layers, rule values with their rule names
    baocel/layout/           geometry (integer nm) and the Magic Tcl writer
    baocel/primitives/       guard_ring.py, mos_row.py (the drawing of a finger row), pair_abba.py,
                             ringed_device.py (each ring around one device, as it is signed off)
    baocel/library.py        the cells signed off, with their sizes
    baocel/checks/           the geometric check (python -m baocel geometry)
    benches/                 ngspice decks of the project's own rows
    netlists/                schematic views (generated; each header names its generator)
    signoff/                 configurations, the locked limits, pending
    tests/                   pytest; cases/ (inputs the project wrote), faults/ (planted-bug patches)
    docs/                    design-review.md (the review's findings and what answers them), misses.md
