"""A p+ poly precision resistor (the kit's res_high_po) of straight segments in series, inside a p-tap ring.

The segments stand side by side, each a `ppres` body with an `xpc` head at both ends, li and metal1 over
the heads. Metal1 joins neighbouring heads at alternate ends, so the chain runs up one segment and down
the next; its ends are the ports `r0` and `r1`. One dummy segment stands at each end of the row with both
heads tied to the ring's net `vss`, which is also the resistors' substrate terminal.

The schematic leaves the dummies out, since LVS drops shorted dummies. LVS also merges the series chain
into one device and compares the total length only, so a wrong segment count of the same total length
passes it; the value rows catch that, since each segment brings its own head resistance.
"""

from __future__ import annotations

import hdl21 as h
import sky130_hdl21.primitives as s130
from sky130_hdl21 import pdk_logic as sky130

from baocel.layout.geometry import Cell
from baocel.pdk import MAG, RES_HIGH_PO
from baocel.primitives.guard_ring import TAP_W, paint_ring
from baocel.primitives.mos_row import size_tag

HEAD = 2160          # xpc beyond the body at each end: the kit's extension rule, and its generator's head
# Magic extracts a body drawn L long as l = L + 0.16 um; the body is drawn 160 nm short so that the
# extracted l is the schematic's, as the kit's own generator does
EXTRACTED_EXTRA = 160
GAP = 480            # segment to segment; the kit's generator spaces its resistors so (poly.2 asks 210)
HEAD_INSET = 100     # mcon inside the head's edges; metal1 covers the whole head
RING_GAP = 1000      # resistor to the ring's tap; poly.9 asks 480 to any diffusion


def res_name(w_um: float, l_um: float, segments: int) -> str:
    return f"res_hpo_w{size_tag(w_um)}l{size_tag(l_um)}_x{segments}"


def res_high_po(w_um: float, l_um: float, segments: int, ring: bool = True, name: str | None = None):
    """(hdl21 module, Cell) of `segments` res_high_po devices w_um x l_um in series between r0 and r1."""
    if w_um not in RES_HIGH_PO:
        raise ValueError(f"res_high_po is drawn at the kit's widths {sorted(RES_HIGH_PO)} um, not {w_um}")
    if segments < 1:
        raise ValueError(f"a resistor needs at least one segment, not {segments}")
    W, L = round(w_um * 1000), round(l_um * 1000)
    if L - EXTRACTED_EXTRA < W:
        raise ValueError(f"segment length {l_um} um is shorter than its width plus the extracted 0.16 um")
    name = name or res_name(w_um, l_um, segments)
    cell = Cell(name)
    draw(cell, W, L - EXTRACTED_EXTRA, segments, ring)
    return _module(name, w_um, l_um, segments), cell


def draw(cell: Cell, W: int, body: int, segments: int, ring: bool) -> None:
    """Paints the row into `cell`: dummy, `segments` resistors, dummy, from the left; bodies `body` nm long."""
    top = 2 * HEAD + body
    pitch = W + GAP
    heads = []   # (bottom, top) metal1 of each segment, dummies included
    for k in range(segments + 2):
        x0 = k * pitch
        cell.rect(MAG["xpc"], x0, 0, x0 + W, HEAD)
        cell.rect(MAG["ppres"], x0, HEAD, x0 + W, HEAD + body)
        cell.rect(MAG["xpc"], x0, HEAD + body, x0 + W, top)
        ends = []
        for y0 in (0, HEAD + body):
            cell.rect(MAG["li"], x0, y0, x0 + W, y0 + HEAD)
            cell.rect(MAG["mcon"], x0 + HEAD_INSET, y0 + HEAD_INSET, x0 + W - HEAD_INSET, y0 + HEAD - HEAD_INSET)
            ends.append(cell.rect(MAG["m1"], x0, y0, x0 + W, y0 + HEAD))
        heads.append(tuple(ends))

    # series chain: segment k joins segment k + 1 at the top for even k, at the bottom for odd k
    active = heads[1:-1]
    for k in range(segments - 1):
        a, b = active[k][1 - k % 2], active[k + 1][1 - k % 2]
        cell.rect(MAG["m1"], a.x0, a.y0, b.x1, a.y1)
    cell.label_on(active[0][0], "r0")
    cell.label_on(active[-1][segments % 2], "r1")

    # without a ring, each dummy is shorted along its length and labelled; the block joins the two
    if not ring:
        for bottom, upper in (heads[0], heads[-1]):
            cell.label_on(cell.rect(MAG["m1"], bottom.x0, bottom.y0, bottom.x1, upper.y1), "vss")
        return
    frame = paint_ring(cell, "ptap", -RING_GAP, -RING_GAP, heads[-1][0].x1 + RING_GAP, top + RING_GAP, net="vss")

    # dummies: both heads straight into the ring's metal1
    for bottom, upper in (heads[0], heads[-1]):
        cell.rect(MAG["m1"], bottom.x0, frame.iy0 - TAP_W // 2, bottom.x1, bottom.y1)
        cell.rect(MAG["m1"], upper.x0, upper.y0, upper.x1, frame.iy1 + TAP_W // 2)


def _module(name: str, w_um: float, l_um: float, segments: int) -> h.Module:
    m = h.Module(name=name)
    for port in ("r0", "r1", "vss"):
        m.add(h.Port(name=port))
    nodes = [m.r0] + [m.add(h.Signal(name=f"node{k}")) for k in range(1, segments)] + [m.r1]
    model = RES_HIGH_PO[w_um]
    device = next(v for v in vars(s130).values() if isinstance(v, h.ExternalModule) and v.name == model)
    p = sky130.Sky130PrecResParams(l=l_um)
    for k in range(segments):
        m.add(device(p)(p=nodes[k], n=nodes[k + 1], b=m.vss), name=f"segment{k + 1}")
    return m
