"""MIM array: each capacitor's centroid at the array's centre, and a ring of dummy units around them.

A unit is one merged capm (89/44) polygon. Its top net is the net of its capm, which via3 over capm
joins to metal4; its bottom net is the net of the metal3 under it. Both must carry a label, and exactly
one metal3 net must lie under a unit. A unit whose top net is its bottom net is a dummy: its plates are
joined in the layout itself, so it stores no charge. Two nets that only share a label's name are not
one net: a unit whose plates are joined by a name alone fails, and so does any label that names two
unconnected nets (cell.opens). The other units group by top net, one capacitor a net.

centroid: each capacitor's area-weighted centroid stands within centroid.TOLERANCE_NM (5 nm, a distance)
of the centre of the bounding box of all units, dummies included.

dummies: the rule is that every capacitor unit has a dummy beyond it in all four directions, so that
each sees the same neighbours as the others. It is checked as: the units stand on a grid of at least
3 x 3 sites, every site of the outermost rows and columns holds a unit, and each of those is a dummy.

A MIM array has no guard ring (no tap), so geometry.check_cell checks no ring for it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction
from typing import TYPE_CHECKING

import klayout.db as db

from baocel.checks.centroid import TOLERANCE_NM, centroids
from baocel.checks.cell import Finding, opens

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


def _dummies(found: list[Unit]) -> Finding:
    # Centres within half the smallest unit's side stand in one row (or column): a unit shifted by a
    # few nm stays in its row, and the next row stands at least one unit side away. Coordinates are
    # doubled, so half a side is one side.
    height = min(u.polygon.bbox().height() for u in found)
    width = min(u.polygon.bbox().width() for u in found)
    rows = _lines([u.y2 for u in found], height)
    cols = _lines([u.x2 for u in found], width)
    row_of = {v: r for r, line in enumerate(rows) for v in line}
    col_of = {v: c for c, line in enumerate(cols) for v in line}
    n_rows, n_cols = len(rows), len(cols)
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
    edge = [(r, c) for r in range(n_rows) for c in range(n_cols) if r in (0, n_rows - 1) or c in (0, n_cols - 1)]
    empty = [(r, c) for r, c in edge if (r, c) not in site]
    for r, c in empty:
        x = Fraction(sum(cols[c]), 2 * len(cols[c]))
        y = Fraction(sum(rows[r]), 2 * len(rows[r]))
        issues.append(f"ring incomplete: no unit at the edge site in row {r + 1} from the bottom, "
                      f"column {c + 1} from the left, "
                      f"near ({_um(x)}, {_um(y)})")
    on_edge = [u for rc in edge for u in site.get(rc, []) if not u.dummy]
    for u in on_edge:
        issues.append(f"capacitor {u.top} unit at {_where(u.polygon)} on the edge of the {grid}, "
                      f"with no dummy beyond it")
    edge_dummies = sum(u.dummy for rc in edge for u in site.get(rc, []))
    if issues:
        more = f" (and {len(issues) - 1} more)" if issues[1:] else ""
        return Finding(False, f"dummies: {issues[0]}{more}; {len(empty)} edge sites empty, "
                              f"{len(on_edge)} capacitor units on the edges of the {grid}")
    inside = sum(not u.dummy for u in found)
    return Finding(True, f"dummies ok: {edge_dummies} dummies on the edges of {_a(n_rows)} {grid}; "
                         f"{sum(u.dummy for u in found)} dummies in all, {inside} capacitor units inside")


def check(cell: CellGeometry) -> list[Finding]:
    """The centroid finding and the dummies finding of a MIM array."""
    if cell.capm.is_empty():
        return [Finding(False, "centroid: no capm 89/44 in the cell, so no MIM unit"),
                Finding(False, "dummies: no capm 89/44 in the cell, so no MIM unit")]
    found, problems = units(cell)
    problems += opens(cell)
    if not cell.gates.is_empty():
        # a MOS device has no place in a capacitor array; LVS would see it too, the check must not pass it
        problems.insert(0, f"a MIM array holds {cell.gates.merged().count()} gates (poly over diff), one at "
                               f"{_where(next(iter(cell.gates.merged().each())))}")
    if problems:
        text = problems[0] + (f" (and {len(problems) - 1} more)" if problems[1:] else "")
        return [Finding(False, f"centroid: {text}"), Finding(False, f"dummies: {text}")]
    return [_centroid(found), _dummies(found)]
