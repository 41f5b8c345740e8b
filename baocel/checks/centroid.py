"""Common centroid: the matched devices of a cell share one gate-area-weighted centroid within 5 nm.

A device is known by its terminals' nets: the gate's net and the nets of the diffusion pieces beside it.
Grouping by the gate net alone would let two devices that share a gate (a mirror) pass as one group.
A gate whose terminals are all one net is a dummy and stays out of the groups. Every terminal's net must
carry a label, a label must name one net and a net must carry one name: a name on two unconnected
pieces is an open (cell.opens), which a grouping by name would join, and two names on one net are a
short (cell.shorts).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction
from itertools import combinations
from typing import TYPE_CHECKING

import klayout.db as db

from baocel.checks.cell import Finding, opens, shorts

if TYPE_CHECKING:
    from baocel.checks.cell import CellGeometry

TOLERANCE_NM = 5   # the plan's rule: groups of one matched set coincide within 5 nm


@dataclass(frozen=True)
class Group:
    gate_net: str
    sd_nets: tuple[str, ...]
    gates: int
    area_nm2: Fraction
    x_nm: Fraction
    y_nm: Fraction

    @property
    def label(self) -> str:
        return f"{self.gate_net}[{','.join(self.sd_nets)}]"


def _contour_moments(points: list[db.Point]) -> tuple[int, int, int]:
    """Twice the signed area and six times the signed first moments (x, y) of a closed contour."""
    a2 = mx6 = my6 = 0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        a2 += cross
        mx6 += (p.x + q.x) * cross
        my6 += (p.y + q.y) * cross
    return a2, mx6, my6


def polygon_moments(polygon: db.Polygon) -> tuple[int, int, int]:
    """(2 area, 6 Mx, 6 My) of a polygon, its holes taken out; exact integers in nm."""
    a2, mx6, my6 = _contour_moments(list(polygon.each_point_hull()))
    sign = 1 if a2 > 0 else -1
    a2, mx6, my6 = sign * a2, sign * mx6, sign * my6
    for k in range(polygon.holes()):
        h2, hx6, hy6 = _contour_moments(list(polygon.each_point_hole(k)))
        s = 1 if h2 > 0 else -1
        a2, mx6, my6 = a2 - s * h2, mx6 - s * hx6, my6 - s * hy6
    return a2, mx6, my6


def centroids(shapes) -> list[tuple]:
    """(key, count, area nm2, x nm, y nm) of each key of (key, polygon) pairs, sorted by key: the exact
    area-weighted centroid of the key's polygons. Shared by the devices' and the MIM capacitors' checks."""
    sums: dict = {}
    for key, polygon in shapes:
        a2, mx6, my6 = polygon_moments(polygon)
        acc = sums.setdefault(key, [0, 0, 0, 0])
        acc[0] += 1
        acc[1] += a2
        acc[2] += mx6
        acc[3] += my6
    return [(key, n, Fraction(a2, 2), Fraction(mx6, 3 * a2), Fraction(my6, 3 * a2))
            for key, (n, a2, mx6, my6) in sorted(sums.items())]


def _um(v: Fraction | int) -> str:
    return f"{float(v) / 1000:.4f} um"


def _where(polygon: db.Polygon) -> str:
    c = polygon.bbox().center()
    return f"({_um(c.x)}, {_um(c.y)})"


def groups(cell: CellGeometry) -> tuple[list[Group], int, list[str]]:
    """The device groups of the thick-oxide gates, the number of dummy gates, and what went wrong."""
    problems: list[str] = []
    poly_of = [(n, cell.l2n.shapes_of_net(n, cell.poly, True)) for n in cell.nets]
    sd_of = [(n, cell.l2n.shapes_of_net(n, cell.sd, True)) for n in cell.nets]
    devices: list[tuple[tuple[str, tuple[str, ...]], db.Polygon]] = []
    dummies = 0
    for gate in cell.thick_gates.merged().each():
        alone = db.Region(gate)
        gate_nets = [n for n, shapes in poly_of if not alone.overlapping(shapes).is_empty()]
        if len(gate_nets) != 1:
            problems.append(f"gate at {_where(gate)} lies on {len(gate_nets)} poly nets, not one")
            continue
        gate_net = gate_nets[0]
        if not gate_net.name:
            problems.append(f"gate at {_where(gate)} is on net {cell.net_name(gate_net)}, which no label names")
            continue
        # a diffusion piece beside the gate touches it along the gate's edge: `interacting` counts touching
        beside = [n for n, shapes in sd_of if not alone.interacting(shapes).is_empty()]
        sd_nets = tuple(sorted({cell.net_name(n) for n in beside}))
        name = cell.net_name(gate_net)
        if not sd_nets:
            problems.append(f"gate at {_where(gate)} has no diffusion beside it")
            continue
        unnamed = sorted(cell.net_name(n) for n in beside if not n.name)
        if unnamed:
            problems.append(f"diffusion beside the gate at {_where(gate)} is on net {unnamed[0]}, which no label names")
            continue
        if set(sd_nets) == {name}:
            dummies += 1
            continue
        devices.append(((name, sd_nets), gate))
    found = [Group(g, sd, n, area, x, y) for (g, sd), n, area, x, y in centroids(devices)]
    return found, dummies, problems


def worst_offset(found: list[Group]) -> tuple[Fraction, Group, Group]:
    """The largest squared centroid distance over all pairs of groups, nm^2, with its pair."""
    return max((((g.x_nm - h.x_nm) ** 2 + (g.y_nm - h.y_nm) ** 2, g, h) for g, h in combinations(found, 2)),
               key=lambda pair: pair[0])


def check(cell: CellGeometry, devices: str) -> Finding:
    """devices: "none", "single" or "matched" (see geometry.check_cell)."""
    thin = cell.gates - cell.thick_gates
    if devices == "none":
        if cell.gates.is_empty():
            return Finding(True, "centroid n/a (no devices)")
        return Finding(False, f"centroid: a cell without devices holds gates: {cell.gates.merged().count()}")
    if cell.gates.is_empty():
        return Finding(False, "centroid: no gate (poly 66/20 over diff 65/20) in a cell that should hold devices")
    if not thin.is_empty():
        first = next(iter(thin.merged().each()))
        return Finding(False, f"centroid: gates outside hvi 75/20 (not 5 V devices): {thin.merged().count()}, "
                              f"one at {_where(first)}")
    found, dummies, problems = groups(cell)
    problems = shorts(cell) + problems + opens(cell)
    if problems:
        return Finding(False, f"centroid: {problems[0]}" + (f" (and {len(problems) - 1} more)" if problems[1:] else ""))
    listed = " ".join(f"{g.label} ({_um(g.x_nm)}, {_um(g.y_nm)})" for g in found)
    if devices == "single":
        if len(found) == 1:
            return Finding(True, f"centroid n/a: one device {listed}, no matched set; {dummies} dummy gates")
        return Finding(False, f"centroid: a one-device cell holds {len(found)} device groups: {listed or 'none'}")
    if len(found) < 2:
        return Finding(False, f"centroid: fewer than two matched groups: {listed or 'none'}; {dummies} dummy gates")
    d2, g, h = worst_offset(found)
    offset = f"offset {math.sqrt(d2):.1f} nm"
    if d2 > TOLERANCE_NM ** 2:
        return Finding(False, f"centroid: {offset} between {g.label} and {h.label}, over {TOLERANCE_NM} nm: "
                              f"{listed}; {dummies} dummy gates")
    return Finding(True, f"centroid ok: {listed} {offset}; {dummies} dummy gates left out")
