"""Guard ring: the merged tap holds one hole around every gate, with contacts all along it.

A cut in the tap leaves it without a hole: that is "ring open". Contacts are the licon squares on the
ring's tap; measured along the ring's centre line, neighbours stand no further apart than the pitch that
the generator uses, plus 1 nm for rounding. The centre line is the rectangle through the middle of each
side, whatever each side's width, so the ring must be a rectangular frame (its outline and its hole each
a box); the contacts of any other ring are not checked, which fails. The ring's tap must not join two
labelled nets: a ring on a net that two label names share is a short (cell.shorts).
"""

from __future__ import annotations

import math
from typing import TYPE_CHECKING

import klayout.db as db

from baocel.checks.cell import Finding, shorts
from baocel.pdk import RULE

if TYPE_CHECKING:
    from baocel.checks.cell import CellGeometry

# 340 nm: the generator's contact pitch along a ring, one licon (licon.1, 170 nm) plus one contact
# spacing (licon.2, 170 nm), corner to corner with no gap left out
CONTACT_PITCH = RULE["licon.1"] + RULE["licon.2"]
GAP_LIMIT = CONTACT_PITCH + 1


def _um(v: float) -> str:
    return f"{v / 1000:.3f} um"


def _centre_line(ring: db.Polygon) -> list[db.DPoint] | None:
    """The rectangle through the middle of each side of a rectangular frame, anticlockwise from its
    lower-left corner; None when the outline or the hole is not a box."""
    hull = db.Polygon(list(ring.each_point_hull()))
    hole = db.Polygon(list(ring.each_point_hole(0)))
    if not (hull.is_box() and hole.is_box()):
        return None
    o, i = hull.bbox(), hole.bbox()
    x0, x1 = (o.left + i.left) / 2, (o.right + i.right) / 2
    y0, y1 = (o.bottom + i.bottom) / 2, (o.top + i.top) / 2
    return [db.DPoint(x0, y0), db.DPoint(x1, y0), db.DPoint(x1, y1), db.DPoint(x0, y1)]


def _along(line: list[db.DPoint], p: db.Point) -> float:
    """Distance along the closed contour `line` to the point of it nearest to p."""
    best, at, start = math.inf, 0.0, 0.0
    for a, b in zip(line, line[1:] + line[:1]):
        dx, dy = b.x - a.x, b.y - a.y
        length = math.hypot(dx, dy)
        t = max(0.0, min(1.0, ((p.x - a.x) * dx + (p.y - a.y) * dy) / (length * length)))
        d = math.hypot(a.x + t * dx - p.x, a.y + t * dy - p.y)
        if d < best:
            best, at = d, start + t * length
        start += length
    return at


def _perimeter(line: list[db.DPoint]) -> float:
    return sum(math.hypot(b.x - a.x, b.y - a.y) for a, b in zip(line, line[1:] + line[:1]))


def check(cell: CellGeometry) -> list[Finding]:
    """The ring finding and the ring-contact finding."""
    tap = list(cell.tap.merged().each())
    if not tap:
        return [Finding(False, "ring open: no tap (65/44) in the cell"),
                Finding(False, "ring contacts: not checked: no ring")]
    holed = [(p, k) for p in tap for k in range(p.holes())]
    if not holed:
        return [Finding(False, f"ring open: the tap (65/44) holds no hole; tap pieces: {len(tap)}"),
                Finding(False, "ring contacts: not checked: the ring is open")]
    if len(holed) > 1:
        return [Finding(False, f"ring: the tap (65/44) holds {len(holed)} holes, not one"),
                Finding(False, "ring contacts: not checked: more than one hole")]
    ring = holed[0][0]
    inside = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    outside = cell.gates - inside
    box = inside.bbox()
    gates = cell.gates.merged().count()
    ring_region = db.Region(ring)
    ring_nets = [n for n in cell.nets
                 if not ring_region.interacting(cell.l2n.shapes_of_net(n, cell.tap, True)).is_empty()]
    shorted = shorts(cell, ring_nets)
    if shorted:
        ring_finding = Finding(False, f"ring: the ring's tap is on a short: {shorted[0].removesuffix(' (a short)')}")
    elif not outside.is_empty():
        ring_finding = Finding(False, f"ring: {outside.merged().count()} of {gates} gates lie outside the ring's hole")
    else:
        holding = f"holding all {gates} gates" if gates else "no gate in the cell"
        ring_finding = Finding(True, f"ring ok: one hole {_um(box.width())} x {_um(box.height())}, {holding}")

    contacts = [p.bbox().center() for p in cell.licon.merged().inside(ring_region).each()]
    if not contacts:
        return [ring_finding, Finding(False, "ring contacts: no licon on the ring's tap")]
    line = _centre_line(ring)
    if line is None:
        return [ring_finding, Finding(False, f"ring contacts: not checked: the ring is not a rectangular frame "
                                             f"(outline of {ring.num_points_hull()} points, hole of "
                                             f"{ring.num_points_hole(0)}), so it has no centre line to measure along")]
    perimeter = _perimeter(line)
    placed = sorted((_along(line, c), c) for c in contacts)
    gaps = [(b[0] - a[0], a[1], b[1]) for a, b in zip(placed, placed[1:])]
    gaps.append((perimeter - placed[-1][0] + placed[0][0], placed[-1][1], placed[0][1]))   # across the start
    over = [g for g in gaps if g[0] > GAP_LIMIT]
    widest = max(gaps, key=lambda g: g[0])
    if over:
        gap, a, b = widest
        return [ring_finding, Finding(False, f"ring contacts: gap of {gap:.0f} nm between ({_um(a.x)}, {_um(a.y)}) "
                                             f"and ({_um(b.x)}, {_um(b.y)}), over {GAP_LIMIT} nm; "
                                             f"gaps over the limit: {len(over)}; contacts: {len(contacts)}")]
    return [ring_finding, Finding(True, f"ring contacts ok: {len(contacts)} on the ring, largest gap "
                                        f"{widest[0]:.0f} nm (limit {GAP_LIMIT} nm)")]
