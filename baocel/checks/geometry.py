"""The geometric check of built GDS (python -m baocel geometry). A device cell is held to centroid.py
and ring.py, a MIM array to mim.py, a resistor to ring.py alone, a block to its list of sub-cells. A cell
that cannot be read fails every check it was meant to pass.
"""

from __future__ import annotations

from collections import Counter
from pathlib import Path

import klayout.db as db

from baocel.checks import centroid, mim, ring
from baocel.checks.cell import CellGeometry, Finding, UnreadableCell, read_cell

__all__ = ["CellGeometry", "Finding", "UnreadableCell", "check_cell", "main", "read_cell"]

DEVICE_KINDS = ("none", "single", "matched", "mim", "resistor", "block")


def resistor(cell: CellGeometry) -> Finding:
    """A resistor cell holds poly and no gate, and its poly stands inside the ring's hole. A resistor has no
    matched set, so no centroid is compared; an open ring leaves no hole, which fails here and in ring.py."""
    if not cell.gates.is_empty():
        return Finding(False, f"resistor: a resistor cell holds {cell.gates.merged().count()} gates")
    if cell.poly.is_empty():
        return Finding(False, "resistor: no poly (66/20) in a resistor cell")
    holes = db.Region([db.Polygon(list(p.each_point_hole(k))) for p in cell.tap.merged().each()
                       for k in range(p.holes())])
    if holes.is_empty():
        return Finding(False, "resistor: no ring's hole to hold the resistor")
    outside = cell.poly.merged().not_inside(holes)
    pieces = cell.poly.merged().count()
    if not outside.is_empty():
        return Finding(False, f"resistor: {outside.count()} of {pieces} poly pieces lie outside the ring's hole")
    return Finding(True, f"resistor ok: {pieces} poly pieces inside the ring, no gate; centroid n/a")


def block(name: str, gds: Path, parts: dict[str, int]) -> Finding:
    """The top cell places each declared sub-cell as often as declared, and no other cell."""
    if not gds.is_file():
        return Finding(False, f"parts: not checked: no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        return Finding(False, f"parts: not checked: {gds.name} is not readable GDS: {str(err).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        return Finding(False, f"parts: {gds.name} holds top cells {[t.name for t in tops]}, not {name} alone")
    placed = Counter()
    for inst in tops[0].each_inst():
        placed[inst.cell.name] += inst.size()
    wrong = [f"{sub} {placed.get(sub, 0)} times, not {n}" for sub, n in parts.items() if placed.get(sub, 0) != n]
    wrong += [f"{sub} {n} times, not listed" for sub, n in placed.items() if sub not in parts]
    if wrong:
        return Finding(False, f"parts: {'; '.join(wrong)}")
    return Finding(True, f"parts ok: {', '.join(f'{sub} x {n}' for sub, n in parts.items())}")


def check_cell(name: str, gds_dir: Path, devices: str, capacitors: dict[str, int] | None = None,
               parts: dict[str, int] | None = None) -> list[Finding]:
    """The centroid, ring and ring-contact findings of <gds_dir>/<name>.gds, in that order; for a MIM
    array, the capacitors, centroid and dummies findings of baocel.checks.mim.

    `devices` says what the cell is meant to hold: "none" (a ring alone), "single" (one device besides
    dummies), "matched" (a matched set of two or more devices that share one centroid), "mim" (an
    array of MIM units) or "resistor" (poly resistors in a ring, whose first finding is `resistor`
    in place of the centroid). A MIM array also needs `capacitors`, each capacitor's net and unit count. It
    has no guard ring, so no ring is checked for it; its ring is one of dummy units. A "block" needs
    `parts`, its sub-cells and how often each is placed, and has the one finding `parts`.
    """
    if devices not in DEVICE_KINDS:
        raise ValueError(f"devices must be one of {DEVICE_KINDS}, not {devices!r}")
    if (devices == "mim") != bool(capacitors):
        raise ValueError(f"a {devices!r} cell {'needs' if devices == 'mim' else 'takes no'} declared capacitors, "
                         f"given {capacitors!r}")
    if (devices == "block") != bool(parts):
        raise ValueError(f"a {devices!r} cell {'needs' if devices == 'block' else 'takes no'} declared parts, "
                         f"given {parts!r}")
    if devices == "block":
        return [block(name, gds_dir / f"{name}.gds", parts)]
    checks = {"mim": ("capacitors", "centroid", "dummies"),
              "resistor": ("resistor", "ring", "ring contacts")}.get(devices, ("centroid", "ring", "ring contacts"))
    try:
        cell = read_cell(name, gds_dir / f"{name}.gds")
    except UnreadableCell as err:
        return [Finding(False, f"{check}: not checked: {err}") for check in checks]
    if devices == "mim":
        return mim.check(cell, capacitors)
    if devices == "resistor":
        return [resistor(cell), *ring.check(cell)]
    return [centroid.check(cell, devices), *ring.check(cell)]


def main(names: list[str], gds_dir: Path) -> int:
    """Checks each named library cell as baocel.library.DEVICES declares it; an unknown name fails."""
    from baocel.library import DEVICES, PARTS, capacitors

    failed = 0
    for name in names:
        if name not in DEVICES:
            print(f"{name}: FAIL centroid: not a library cell, so nothing says what it should hold")
            failed += 1
            continue
        declared = capacitors(name) if DEVICES[name] == "mim" else None
        for finding in check_cell(name, gds_dir, DEVICES[name], declared, PARTS.get(name)):
            print(f"{name}: {finding.text}" if finding.ok else f"{name}: FAIL {finding.text}")
            failed += not finding.ok
    return 1 if failed else 0
