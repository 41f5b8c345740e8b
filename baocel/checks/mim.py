"""MIM array: the capacitors that the library declares, each centroid at the array's centre, and a full
grid of units inside a ring of dummies.

A unit is one merged capm (89/44) polygon. Its top net is the net of its capm, which via3 over capm
joins to metal4; its bottom net is the net of the metal3 under it. Both must carry a label, and exactly
one metal3 net must lie under a unit. A unit whose top net is its bottom net is a dummy: its plates are
joined in the layout itself, so it stores no charge. Two nets that only share a label's name are not
one net (cell.opens), and one net that carries two names is a short (cell.shorts): a capacitor whose top
plate touches vss would otherwise read as dummies and drop out of the list. The other units group by
top net, one capacitor a net.

capacitors: the capacitors' nets and unit counts are those that the library declares for the cell, no
more, no fewer.

centroid: each capacitor's area-weighted centroid stands within centroid.TOLERANCE_NM (5 nm, a distance)
of the centre of the bounding box of all units, dummies included.

dummies: every capacitor unit sees the same neighbours. The units stand on a regular grid of at least
3 x 3 sites (one pitch in x, one in y, read from the nearest rows and columns), every site holds one
unit, inner sites too, and every unit of the outermost rows and columns is a dummy.

A MIM array has no guard ring (no tap), so geometry.check_cell checks no ring for it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction
from typing import TYPE_CHECKING

import klayout.db as db

from baocel.checks.centroid import TOLERANCE_NM, centroids
from baocel.checks.cell import Finding, opens, shorts

if TYPE_CHECKING:
    from baocel.checks.cell import CellGeometry


@dataclass(frozen=True)
class Unit:
    polygon: db.Polygon
    top: str
    bottom: str
    dummy: bool

    @property
    def x2(self) -> int:
        """Twice the x of the bounding box's centre, nm: exact on a box of odd width."""
        b = self.polygon.bbox()
        return b.left + b.right

    @property
    def y2(self) -> int:
        b = self.polygon.bbox()
        return b.bottom + b.top


@dataclass(frozen=True)
class Capacitor:
    net: str
    units: int
    area_nm2: Fraction
    x_nm: Fraction
    y_nm: Fraction


def _um(v: Fraction | int | float) -> str:
    return f"{float(v) / 1000:.4f} um"


def _where(polygon: db.Polygon) -> str:
    b = polygon.bbox()
    return f"({_um(Fraction(b.left + b.right, 2))}, {_um(Fraction(b.bottom + b.top, 2))})"


def _nets_under(alone: db.Region, shapes_of: list[tuple[db.Net, db.Region]]) -> list[db.Net]:
    return [n for n, shapes in shapes_of if not alone.overlapping(shapes).is_empty()]


def units(cell: CellGeometry) -> tuple[list[Unit], list[str]]:
    """The units of the array, and what went wrong in naming their plates."""
    capm_of = [(n, cell.l2n.shapes_of_net(n, cell.capm, True)) for n in cell.nets]
    capm_of = [(n, r) for n, r in capm_of if not r.is_empty()]
    m3_of = [(n, cell.l2n.shapes_of_net(n, cell.m3, True)) for n in cell.nets]
    m3_of = [(n, r) for n, r in m3_of if not r.is_empty()]
    found: list[Unit] = []
    problems: list[str] = []
    for polygon in cell.capm.merged().each():
        alone = db.Region(polygon)
        where = _where(polygon)
        tops = _nets_under(alone, capm_of)
        if len(tops) != 1:
            problems.append(f"unit at {where}: its capm lies on {len(tops)} nets, not one")
            continue
        top = tops[0]
        if not top.name:
            problems.append(f"unit at {where}: top plate on net {cell.net_name(top)}, which no label names")
            continue
        bottoms = _nets_under(alone, m3_of)
        if not bottoms:
            problems.append(f"unit at {where}: no metal3 (70/20) under it, so no bottom plate")
            continue
        if len(bottoms) > 1:
            names = ", ".join(sorted(cell.net_name(n) for n in bottoms))
            problems.append(f"unit at {where}: {len(bottoms)} metal3 nets under it ({names}), not one")
            continue
        bottom = bottoms[0]
        if not bottom.name:
            problems.append(f"unit at {where}: bottom plate on net {cell.net_name(bottom)}, which no label names")
            continue
        same = top.cluster_id == bottom.cluster_id
        if not same and top.name == bottom.name:
            # one label name on two nets: the layout does not join the plates, the label only claims it
            problems.append(f"unit at {where}: top and bottom plate both labelled {top.name}, "
                            f"but the layout does not join them")
            continue
        found.append(Unit(polygon, cell.net_name(top), cell.net_name(bottom), same))
    return found, problems


def capacitors(found: list[Unit]) -> list[Capacitor]:
    """The capacitors of the non-dummy units, by top net, each with its exact area-weighted centroid."""
    return [Capacitor(net, n, area, x, y)
            for net, n, area, x, y in centroids((u.top, u.polygon) for u in found if not u.dummy)]


def _centroid(found: list[Unit]) -> Finding:
    caps = capacitors(found)
    dummies = sum(u.dummy for u in found)
    if not caps:
        return Finding(False, f"centroid: no capacitor: all {len(found)} units are dummies (top plate on the "
                              f"bottom plate's net)")
    box = db.Box()
    for u in found:
        box += u.polygon.bbox()
    cx, cy = Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)
    d2, worst = max((((c.x_nm - cx) ** 2 + (c.y_nm - cy) ** 2, c) for c in caps), key=lambda pair: pair[0])
    listed = ", ".join(f"{c.net} {c.units} unit{'s' if c.units != 1 else ''} ({_um(c.x_nm)}, {_um(c.y_nm)})"
                       for c in caps)
    facts = f"{listed}; array centre ({_um(cx)}, {_um(cy)}); {dummies} dummies"
    offset = f"offset {math.sqrt(d2):.1f} nm"
    if d2 > TOLERANCE_NM ** 2:
        return Finding(False, f"centroid: {worst.net} {offset} from the array's centre, over {TOLERANCE_NM} nm: "
                              f"{facts}")
    return Finding(True, f"centroid ok: worst {worst.net} {offset} (limit {TOLERANCE_NM} nm): {facts}")


def _a(n: int) -> str:
    """The article before a number read aloud below 100: an 8, an 11, an 18, an 80; a 5."""
    return "an" if str(n)[0] == "8" or n in (11, 18) else "a"


def _lines(values: list[int], gap: int) -> list[list[int]]:
    """Sorted values split where neighbours stand more than `gap` apart."""
    out: list[list[int]] = []
    for v in sorted(values):
        if out and v - out[-1][-1] <= gap:
            out[-1].append(v)
        else:
            out.append([v])
    return out


def _grid(values: list[int], gap: int) -> tuple[dict[int, int], list[Fraction]] | None:
    """Each value's line on a regular grid, and each line's place, both from the lines of `values`
    (see _lines). The pitch is the least distance between neighbouring lines; a line with no value
    between two others is a line of empty sites. None when a line stands off the grid by a quarter pitch
    or more."""
    lines = _lines(values, gap)
    centres = [Fraction(sum(line), len(line)) for line in lines]
    if len(lines) == 1:
        return {v: 0 for v in lines[0]}, centres
    pitch = min(b - a for a, b in zip(centres, centres[1:]))
    index = [round((c - centres[0]) / pitch) for c in centres]
    if any(abs(c - centres[0] - k * pitch) * 4 >= pitch for c, k in zip(centres, index)):
        return None
    places = [centres[0] + k * pitch for k in range(index[-1] + 1)]
    return {v: k for k, line in zip(index, lines) for v in line}, places


def _dummies(found: list[Unit]) -> Finding:
    # Centres within half the smallest unit's side stand in one row (or column): a unit shifted by a
    # few nm stays in its row, and the next row stands at least one unit side away. Coordinates are
    # doubled, so half a side is one side.
    height = min(u.polygon.bbox().height() for u in found)
    width = min(u.polygon.bbox().width() for u in found)
    rows, cols = _grid([u.y2 for u in found], height), _grid([u.x2 for u in found], width)
    if rows is None or cols is None:
        return Finding(False, f"dummies: the units' {'rows' if rows is None else 'columns'} do not stand at "
                              f"one pitch, so the array has no grid of sites")
    (row_of, row_y2), (col_of, col_x2) = rows, cols
    n_rows, n_cols = len(row_y2), len(col_x2)
    grid = f"{n_rows} x {n_cols} array"
    if n_rows < 3 or n_cols < 3:
        return Finding(False, f"dummies: {_a(n_rows)} {grid} has no capacitor site inside a ring of dummies (3 x 3 at least)")
    site: dict[tuple[int, int], list[Unit]] = {}
    for u in found:
        site.setdefault((row_of[u.y2], col_of[u.x2]), []).append(u)
    issues: list[str] = []
    for (r, c), here in sorted(site.items()):
        if len(here) > 1:
            issues.append(f"{len(here)} units at one site, row {r + 1} from the bottom, column {c + 1} from the left, "
                          f"at {', '.join(_where(u.polygon) for u in here)}")

    def on_edge(r: int, c: int) -> bool:
        return r in (0, n_rows - 1) or c in (0, n_cols - 1)

    empty = [(r, c) for r in range(n_rows) for c in range(n_cols) if (r, c) not in site]
    for r, c in empty:
        place = (f"row {r + 1} from the bottom, column {c + 1} from the left, "
                 f"near ({_um(col_x2[c] / 2)}, {_um(row_y2[r] / 2)})")
        issues.append(f"ring incomplete: no unit at the edge site in {place}" if on_edge(r, c)
                      else f"hole in the array: no unit at the inner site in {place}")
    edge = [u for r, c in sorted(site) if on_edge(r, c) for u in site[(r, c)]]
    exposed = [u for u in edge if not u.dummy]
    for u in exposed:
        issues.append(f"capacitor {u.top} unit at {_where(u.polygon)} on the edge of the {grid}, "
                      f"with no dummy beyond it")
    if issues:
        more = f" (and {len(issues) - 1} more)" if issues[1:] else ""
        return Finding(False, f"dummies: {issues[0]}{more}; {len(empty)} of {n_rows * n_cols} sites empty, "
                              f"{len(exposed)} capacitor units on the edges of the {grid}")
    inside = sum(not u.dummy for u in found)
    return Finding(True, f"dummies ok: {len(edge)} dummies on the edges of {_a(n_rows)} {grid}, every site "
                         f"filled; {sum(u.dummy for u in found)} dummies in all, {inside} capacitor units inside")


def _order(net: str) -> tuple:
    """c2 before c10."""
    head = net.rstrip("0123456789")
    return (head, int(net[len(head):]) if net[len(head):] else -1, net)


def _capacitors(found: list[Unit], declared: dict[str, int]) -> Finding:
    have = {c.net: c.units for c in capacitors(found)}
    issues = []
    for net in sorted(set(have) | set(declared), key=_order):
        n, want = have.get(net, 0), declared.get(net)
        if want is None:
            issues.append(f"{net} ({n} units) is not a capacitor that the library declares")
        elif n == 0:
            issues.append(f"{net} is missing: the library declares {want} units")
        elif n != want:
            issues.append(f"{net} has {n} units, the library declares {want}")
    listed = ", ".join(f"{net} {have[net]}" for net in sorted(have, key=_order)) or "none"
    if issues:
        more = f" (and {len(issues) - 1} more)" if issues[1:] else ""
        return Finding(False, f"capacitors: {issues[0]}{more}; units found: {listed}")
    return Finding(True, f"capacitors ok: units {listed}, as the library declares")


def check(cell: CellGeometry, declared: dict[str, int]) -> list[Finding]:
    """The capacitors, centroid and dummies findings of a MIM array; `declared` maps each capacitor's net
    to its unit count."""
    checks = ("capacitors", "centroid", "dummies")
    if cell.capm.is_empty():
        return [Finding(False, f"{check}: no capm 89/44 in the cell, so no MIM unit") for check in checks]
    found, problems = units(cell)
    problems = shorts(cell) + problems + opens(cell)
    if not cell.gates.is_empty():
        # a MOS device has no place in a capacitor array; LVS would see it too, the check must not pass it
        problems.insert(0, f"a MIM array holds {cell.gates.merged().count()} gates (poly over diff), one at "
                           f"{_where(next(iter(cell.gates.merged().each())))}")
    if problems:
        text = problems[0] + (f" (and {len(problems) - 1} more)" if problems[1:] else "")
        return [Finding(False, f"{check}: {text}") for check in checks]
    return [_capacitors(found, declared), _centroid(found), _dummies(found)]
