"""The geometric check of built GDS (python -m baocel geometry). A device cell is held to centroid.py
and ring.py, a MIM array to mim.py, a resistor to ring.py alone. A block is held to its list of sub-cells,
and every library cell placed in it is checked again as drawn in the block's own file, so that a block
built from a drifted copy of a cell fails. A cell that cannot be read fails every check it was meant to
pass.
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


CHECKS = {"mim": ("capacitors", "centroid", "dummies"), "resistor": ("resistor", "ring", "ring contacts"),
          "block": ("parts",)}


def checks_of(devices: str) -> tuple[str, ...]:
    return CHECKS.get(devices, ("centroid", "ring", "ring contacts"))


def parts_placed(top: db.Cell, parts: dict[str, int]) -> Finding:
    """The cell places each declared sub-cell as often as declared, and no other cell."""
    placed = Counter()
    for inst in top.each_inst():
        placed[inst.cell.name] += inst.size()
    wrong = [f"{sub} {placed.get(sub, 0)} times, not {n}" for sub, n in parts.items() if placed.get(sub, 0) != n]
    wrong += [f"{sub} {n} times, not listed" for sub, n in placed.items() if sub not in parts]
    if wrong:
        return Finding(False, f"parts: {'; '.join(wrong)}")
    return Finding(True, f"parts ok: {', '.join(f'{sub} x {n}' for sub, n in parts.items())}")


def placed_under(top: db.Cell) -> dict[str, str]:
    """Every cell placed under `top`, at any depth, by the path of cell names that first reaches it,
    breadth first and by name."""
    layout = top.layout()
    paths: dict[str, str] = {}
    queue = [(top, "")]
    while queue:
        cell, path = queue.pop(0)
        for child in sorted((layout.cell(i) for i in cell.each_child_cell()), key=lambda c: c.name):
            if child.name not in paths:
                paths[child.name] = path + child.name
                queue.append((child, paths[child.name] + "/"))
    return paths


def declared_under(parts: dict[str, int], library: dict[str, tuple]) -> dict[str, str]:
    """The library cells that the declared parts bring, at any depth, by their path of declared names."""
    paths: dict[str, str] = {}
    queue = [(parts, "")]
    while queue:
        below, path = queue.pop(0)
        for sub in sorted(below):
            if sub in library and sub not in paths:
                paths[sub] = path + sub
                queue.append((library[sub][2] or {}, paths[sub] + "/"))
    return paths


def library_declarations() -> dict[str, tuple]:
    """(devices, counts, parts) of each library cell as baocel.library declares it. `counts` is the
    function that gives a MIM array's capacitors, called only for an array that is placed, since the
    filter's counts come from the sizing and take seconds."""
    from baocel.library import DEVICES, PARTS, capacitors

    return {name: (kind, capacitors if kind == "mim" else None, PARTS.get(name) if kind == "block" else None)
            for name, kind in DEVICES.items()}


def sub_cell(sub: str, gds: Path, top: db.Cell, declaration: tuple) -> list[Finding]:
    """The findings of a library cell placed in a block, read from the block's GDS with `sub` as the top."""
    devices, counts, parts = declaration
    if devices not in DEVICE_KINDS:
        return [Finding(False, f"{check}: not checked: the library declares {sub} as {devices!r}, not one of "
                               f"{DEVICE_KINDS}") for check in checks_of(devices)]
    if devices == "block":
        if not parts:
            return [Finding(False, f"parts: not checked: the library lists no parts for {sub}")]
        return [parts_placed(top.layout().cell(sub), parts)]
    capacitors = None
    if devices == "mim":
        # a sizing that cannot run leaves the array without its counts: that fails, it does not skip
        try:
            capacitors = counts(sub)
        except Exception as err:
            return [Finding(False, f"{check}: not checked: no declared capacitors for {sub}: {err}")
                    for check in checks_of(devices)]
    return drawn(sub, gds, devices, capacitors, cell=sub)


def block(name: str, gds: Path, parts: dict[str, int]) -> list[Finding]:
    """The parts finding of the block's top cell, then the findings of every library cell placed under it
    (or declared under it and missing), each read from the block's own GDS. A sub-cell placed several
    times is one cell definition and is checked once."""
    library = library_declarations()
    expected = declared_under(parts, library)

    def not_checked(subs: dict[str, str], reason: str) -> list[Finding]:
        return [Finding(False, f"{check}: not checked: {reason}", path) for sub, path in subs.items()
                for check in checks_of(library[sub][0])]

    if not gds.is_file():
        reason = f"no GDS at {gds}"
        return [Finding(False, f"parts: not checked: {reason}"), *not_checked(expected, reason)]
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        reason = f"{gds.name} is not readable GDS: {str(err).splitlines()[0]}"
        return [Finding(False, f"parts: not checked: {reason}"), *not_checked(expected, reason)]
    top = layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        found = [Finding(False, f"parts: {gds.name} holds top cells {[t.name for t in tops]}, not {name} alone")]
    else:
        found = [parts_placed(top, parts)]
    if top is None:
        return found + not_checked(expected, f"{gds.name} holds no cell {name}")

    placed = {sub: path for sub, path in placed_under(top).items() if sub in library}
    for sub, path in placed.items():
        found += [Finding(f.ok, f.text, path) for f in sub_cell(sub, gds, top, library[sub])]
    for sub, path in expected.items():
        if sub not in placed:
            found += not_checked({sub: path}, f"{name} in {gds.name} places no cell {sub}")
    return found


def drawn(name: str, gds: Path, devices: str, capacitors: dict[str, int] | None,
          cell: str | None = None) -> list[Finding]:
    """The findings of a cell that is drawn, not assembled: the file's top cell, or the cell `cell` in it."""
    try:
        geometry = read_cell(name, gds, cell)
    except UnreadableCell as err:
        return [Finding(False, f"{check}: not checked: {err}") for check in checks_of(devices)]
    if devices == "mim":
        return mim.check(geometry, capacitors)
    if devices == "resistor":
        return [resistor(geometry), *ring.check(geometry)]
    return [centroid.check(geometry, devices), *ring.check(geometry)]


def check_cell(name: str, gds_dir: Path, devices: str, capacitors: dict[str, int] | None = None,
               parts: dict[str, int] | None = None) -> list[Finding]:
    """The findings of <gds_dir>/<name>.gds, by what the cell is meant to hold (`devices`):

    "none" (a ring alone), "single" (one device besides dummies) or "matched" (a matched set of two or
    more devices that share one centroid) give the centroid, ring and ring-contact findings. "resistor"
    (poly resistors in a ring) gives the resistor, ring and ring-contact findings. "mim" (an array of MIM
    units, with `capacitors`, each capacitor's net and unit count) gives the capacitors, centroid and
    dummies findings; its ring is one of dummy units, so no guard ring is checked. "block" (with `parts`,
    its sub-cells and how often each is placed) gives the parts finding of the top cell, then the findings
    of each library cell placed under it, read from the block's own file and named by Finding.cell.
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
        return block(name, gds_dir / f"{name}.gds", parts)
    return drawn(name, gds_dir / f"{name}.gds", devices, capacitors)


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
            where = f"{name}: {finding.cell}" if finding.cell else name
            print(f"{where}: {finding.text}" if finding.ok else f"{where}: FAIL {finding.text}")
            failed += not finding.ok
    return 1 if failed else 0
