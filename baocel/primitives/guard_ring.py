"""Guard rings for 5 V devices: a p+ tap ring in the substrate and an n+ tap ring in an n-well.

A ring is a closed rectangle of tap, li and metal1 with one contact square every PITCH nm along its whole
centre line, corners included, and mcon squares at the same pitch. The ring's centre line is rounded up to
a whole number of pitches, so the contacts are evenly spaced; the returned inner edge is the real one.

A ring alone holds no device, so no cell of a bare ring is signed off (signoff's LVS refuses a schematic
without a device): each ring is signed off around one device, in baocel.primitives.ringed_device.
"""

from __future__ import annotations

from dataclasses import dataclass

from baocel.layout.geometry import Cell
from baocel.pdk import MAG, RULE

CONTACT = RULE["licon.1"]                # 170: one licon, and one mcon, square
PITCH = RULE["licon.1"] + RULE["licon.2"]  # 340: contact centre to centre along the ring
TAP_W = CONTACT + 2 * RULE["licon.7"]    # 410: tap width; the corner contacts need 120 of tap beyond them (licon.7)
M1_W = CONTACT + 2 * 45                  # 260: metal1 width over the mcon squares (met1.4: 30)
NWELL_ENC = RULE["difftap.19"]           # 330: n-well overlap of the n-tap


@dataclass(frozen=True)
class RingFrame:
    """Where a ring was drawn: the inner edge of its tap (what it encloses) and its outer edge."""

    ix0: int
    iy0: int
    ix1: int
    iy1: int
    ox0: int
    oy0: int
    ox1: int
    oy1: int


def _round_up(v: int, step: int) -> int:
    return -(-v // step) * step


def paint_ring(cell: Cell, kind: str, ix0: int, iy0: int, ix1: int, iy1: int, net: str | None = None) -> RingFrame:
    """Paints a tap ring whose tap's inner edge encloses at least (ix0, iy0)-(ix1, iy1).

    kind is "ptap" or "ntap". The inner box grows to the right and up until the centre line is a whole
    number of pitches. With `net`, a port label of that name goes on the ring's metal1.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind must be ptap or ntap, not {kind!r}")
    if ix1 - ix0 < PITCH or iy1 - iy0 < PITCH:
        raise ValueError("a ring must enclose at least one contact pitch each way")
    half = TAP_W // 2                           # TAP_W is even: the centre line is half a tap outside
    cw = _round_up(ix1 - ix0 + TAP_W, PITCH)   # centre-line width and height, whole pitches
    ch = _round_up(iy1 - iy0 + TAP_W, PITCH)
    cx0, cy0 = ix0 - half, iy0 - half
    cx1, cy1 = cx0 + cw, cy0 + ch
    tap, tapc = MAG[kind], MAG[kind + "c"]

    def strips(layer: str, hw: int, past: int) -> None:
        """Four strips of half-width hw along the centre line, each running `past` beyond the corners."""
        cell.rect(layer, cx0 - past, cy0 - hw, cx1 + past, cy0 + hw)
        cell.rect(layer, cx0 - past, cy1 - hw, cx1 + past, cy1 + hw)
        cell.rect(layer, cx0 - hw, cy0 - past, cx0 + hw, cy1 + past)
        cell.rect(layer, cx1 - hw, cy0 - past, cx1 + hw, cy1 + past)

    strips(tap, half, half)
    strips(MAG["li"], CONTACT // 2, CONTACT // 2 + RULE["li.5"])   # li.5: 80 beyond the corner contacts
    strips(MAG["m1"], M1_W // 2, M1_W // 2)
    c = CONTACT // 2
    centres = [(cx0 + k * PITCH, y) for k in range(cw // PITCH + 1) for y in (cy0, cy1)]
    centres += [(x, cy0 + k * PITCH) for k in range(1, ch // PITCH) for x in (cx0, cx1)]
    for x, y in centres:
        cell.rect(tapc, x - c, y - c, x + c, y + c)
    # mcon squares sit between licon squares, every second gap (mcon.2 asks 190 between them), so no
    # contact stacks on another
    p = PITCH // 2
    mcons = [(x, y) for x in range(cx0 + p, cx1, 2 * PITCH) for y in (cy0, cy1)]
    mcons += [(x, y) for y in range(cy0 + 3 * p, cy1 - p, 2 * PITCH) for x in (cx0, cx1)]
    for x, y in mcons:
        cell.rect(MAG["mcon"], x - c, y - c, x + c, y + c)
    frame = RingFrame(cx0 + half, cy0 + half, cx1 - half, cy1 - half, cx0 - half, cy0 - half, cx1 + half, cy1 + half)
    if kind == "ntap":
        cell.rect(MAG["nwell"], frame.ox0 - NWELL_ENC, frame.oy0 - NWELL_ENC, frame.ox1 + NWELL_ENC, frame.oy1 + NWELL_ENC)
    if net:
        cell.label(MAG["m1"], cx0 + (cw // 2) // 5 * 5, cy0, net)
    return frame
