"""One row of thick-oxide MOS fingers inside a guard ring: the drawing that the pair and the ring cells share.

The row is a string of device letters, one a finger, with 'D' for a dummy: "DABBAD" is the ABBA pair.
Neighbouring fingers of one device share a diffusion island; fingers of different devices, and dummies,
each stand on their own. Every dummy terminal goes to the ring's net.

Drawing, from the bottom: the ring; poly contacts and the metal1 strap of the devices whose gates are
contacted below (B, and every dummy); the diffusion row, crossed by one metal2 track per source and drain
net, each source and drain column reaching its own track by a via; the poly contacts and metal1 strap of
the devices contacted above (A); the ring. An NMOS row sits in a p-tap ring, a PMOS row in an n-tap ring
whose n-well covers the row.
"""

from __future__ import annotations

from dataclasses import dataclass

from baocel.layout.geometry import Cell, Rect
from baocel.pdk import MAG, RULE
from baocel.primitives.guard_ring import TAP_W, paint_ring

CONTACT = RULE["licon.1"]          # 170
GATE_CONT = 100                    # diffusion contact to gate; licon.11 asks 55
DIFF_ENC = RULE["licon.5c"]        # 60: diffusion beyond a contact at the column ends
SD_IN = 2 * GATE_CONT + CONTACT    # 370: a source or drain between two gates
SD_END = DIFF_ENC + CONTACT + GATE_CONT   # 330: the outer one of an island (poly.7 asks 250)
ISLAND_GAP = 400                   # diffusion to diffusion; difftap.15a asks 300
TAP_GAP = 400                      # diffusion to the ring's tap; diff/tap.15b asks 370
PC_GAP = 250                       # diffusion to poly contact; licon.14 asks 190, licon.9 + psdm.5a 235
PC_H = CONTACT                     # poly contact height
POLY_ENC = RULE["licon.8a"]        # 80: poly beyond the poly contact
POLY_OVER = 200                    # poly beyond the diffusion at a gate's other end; poly.8 asks 130
M1_COL = 320                       # metal1 column over a source or drain (holds a 260 via1 area)
VIA = RULE["via.1a+2via.4a"]       # 260
M2_TRACK = 320                     # metal2 track height (via1 plus 30 each side)
M2_PITCH = M2_TRACK + 200          # track spacing 200; met2.2 asks 140
RING_GAP = 600                     # gate-contact rows to the ring's inner tap edge

POLARITY = {
    # diffusion, gate, diffusion contact, ring kind, ring net
    "n": ("ndiff", "nfet", "ndc", "ptap", "vss"),
    "p": ("pdiff", "pfet", "pdc", "ntap", "vdd"),
}


@dataclass(frozen=True)
class Device:
    """The nets of one device of the row: gate, drain, source; gate contacted above or below."""

    gate: str
    drain: str
    source: str
    above: bool


@dataclass(frozen=True)
class Finger:
    device: str          # a letter of the row, "D" for a dummy
    x0: int              # gate poly left edge
    x1: int


def islands(order: str) -> list[str]:
    """Runs of neighbouring fingers of one device: each run is one diffusion island; a dummy stands alone."""
    runs: list[str] = []
    for d in order:
        if runs and runs[-1][0] == d and d != "D":
            runs[-1] += d
        else:
            runs.append(d)
    return runs


def terminals(run_len: int, where: str) -> list[str]:
    """Source/drain order of an island of run_len fingers, 'd' or 's' from left to right.

    An even run has drains outside and its sources shared inside. An odd run stands at an end of the
    row: its drain faces the row's centre, its source the ring, mirrored at the two ends.
    """
    if run_len % 2 == 0:
        return ["d" if k % 2 == 0 else "s" for k in range(run_len + 1)]
    seq = ["s" if k % 2 == 0 else "d" for k in range(run_len + 1)]
    return seq if where == "left" else seq[::-1]


def track_nets(devices: dict[str, Device]) -> list[str]:
    """Source and drain nets, one metal2 track each, from the bottom: B drain, sources, A drain."""
    nets: list[str] = []
    below = [d for d in devices.values() if not d.above]
    above = [d for d in devices.values() if d.above]
    for net in [d.drain for d in below] + [d.source for d in below] + [d.source for d in above] + [d.drain for d in above]:
        if net not in nets:
            nets.append(net)
    return nets


def min_width(devices: dict[str, Device]) -> int:
    """The narrowest finger that holds every metal2 track over the diffusion."""
    return len(track_nets(devices)) * M2_PITCH + 2 * DIFF_ENC


def draw_row(cell: Cell, polarity: str, W: int, L: int, order: str, devices: dict[str, Device]) -> None:
    """Paints the row `order` of fingers W x L nm and its ring into `cell`, with a port label on every net."""
    if polarity not in POLARITY:
        raise ValueError(f"polarity must be n or p, not {polarity!r}")
    diff, gate, dc, ring_kind, ring_net = POLARITY[polarity]
    if L < RULE["poly.13"]:
        raise ValueError(f"thick-oxide gate length {L} nm is under {RULE['poly.13']} nm (poly.13)")
    if W < min_width(devices):
        raise ValueError(f"finger width {W} nm cannot hold {len(track_nets(devices))} metal2 tracks")
    unknown = set(order) - set(devices) - {"D"}
    if unknown:
        raise ValueError(f"row {order!r} names devices {sorted(unknown)} that are not given")

    def net_of(dev: str, t: str) -> str:
        if dev == "D":
            return ring_net
        return devices[dev].drain if t == "d" else devices[dev].source

    runs = islands(order)
    x = 0
    columns: list[tuple[int, str]] = []   # (contact centre x, net) of every source and drain
    gates: list[Finger] = []
    for i, run in enumerate(runs):
        dev = run[0]
        terms = terminals(len(run), "left" if i < len(runs) / 2 else "right")
        x_start = x
        columns.append((x + DIFF_ENC + CONTACT // 2, net_of(dev, terms[0])))
        gx = x + SD_END
        for k in range(len(run)):
            gates.append(Finger(dev, gx, gx + L))
            columns.append((gx + L + GATE_CONT + CONTACT // 2, net_of(dev, terms[k + 1])))
            gx += L + SD_IN
        x_end = gates[-1].x1 + SD_END
        cell.rect(MAG[diff], x_start, 0, x_end, W)
        x = x_end + ISLAND_GAP

    ring_top = W + PC_GAP + PC_H + POLY_ENC + RING_GAP
    ring_bot = -(PC_GAP + PC_H + POLY_ENC + RING_GAP)
    frame = paint_ring(cell, ring_kind, -TAP_GAP, ring_bot, x - ISLAND_GAP + TAP_GAP, ring_top, net=ring_net)

    # gates: poly over the diffusion is Magic's thick-oxide fet; a poly contact at one end
    for g in gates:
        cell.rect(MAG[gate], g.x0, 0, g.x1, W)
        up = g.device != "D" and devices[g.device].above
        if up:
            cell.rect(MAG["poly"], g.x0, -POLY_OVER, g.x1, 0)
            cell.rect(MAG["poly"], g.x0, W, g.x1, W + PC_GAP + PC_H + POLY_ENC)
            pc = Rect(MAG["pc"], g.x0 + POLY_ENC, W + PC_GAP, g.x1 - POLY_ENC, W + PC_GAP + PC_H)
        else:
            cell.rect(MAG["poly"], g.x0, W, g.x1, W + POLY_OVER)
            cell.rect(MAG["poly"], g.x0, -(PC_GAP + PC_H + POLY_ENC), g.x1, 0)
            pc = Rect(MAG["pc"], g.x0 + POLY_ENC, -(PC_GAP + PC_H), g.x1 - POLY_ENC, -PC_GAP)
        cell.rects.append(pc)
        cell.rect(MAG["li"], g.x0, pc.y0, g.x1, pc.y1)   # li beyond the contact by 80 each side (li.5)
        if g.device == "D":   # a dummy gate's li runs down into the ring's li
            cell.rect(MAG["li"], g.x0, frame.iy0 - TAP_W // 2, g.x1, -PC_GAP)
        else:
            mx = (g.x0 + g.x1) // 2 // 5 * 5
            cell.rect(MAG["mcon"], mx - CONTACT // 2, pc.y0, mx + CONTACT // 2, pc.y1)

    # gate straps on metal1 over the poly contacts, one a gate net
    for net in dict.fromkeys(d.gate for d in devices.values()):
        gs = [g for g in gates if g.device != "D" and devices[g.device].gate == net]
        up = devices[next(k for k, d in devices.items() if d.gate == net)].above
        if up:
            y0, y1 = W + PC_GAP - 30, W + PC_GAP + PC_H + 30
        else:
            y0, y1 = -(PC_GAP + PC_H + 30), -PC_GAP + 30
        strap = cell.rect(MAG["m1"], gs[0].x0, y0, gs[-1].x1, y1)
        cell.label_on(strap, net)

    # source and drain columns: contact and li; for devices also mcon, metal1 and a via to the net's track
    nets = track_nets(devices)
    span = (len(nets) - 1) * M2_PITCH
    y_first = (W - span) // 2 // 5 * 5
    track_y = {net: y_first + k * M2_PITCH for k, net in enumerate(nets)}
    spans: dict[str, list[int]] = {n: [] for n in nets}
    for cx, net in columns:
        c0, c1 = cx - CONTACT // 2, cx + CONTACT // 2
        cell.rect(MAG[dc], c0, DIFF_ENC, c1, W - DIFF_ENC)
        if net == ring_net:   # dummy terminal: li straight up into the ring's li
            cell.rect(MAG["li"], c0, DIFF_ENC - 80, c1, frame.iy1 + TAP_W // 2)
            continue
        cell.rect(MAG["li"], c0, DIFF_ENC - 80, c1, W - DIFF_ENC + 80)
        cell.rect(MAG["mcon"], c0, DIFF_ENC + 40, c1, W - DIFF_ENC - 40)
        cell.rect(MAG["m1"], (cx - M1_COL // 2) // 5 * 5, DIFF_ENC - 20, -(-(cx + M1_COL // 2) // 5) * 5,
                  W - DIFF_ENC + 20)
        v0 = (cx - VIA // 2) // 5 * 5
        ty = track_y[net]
        cell.rect(MAG["via1"], v0, ty - VIA // 2, v0 + VIA, ty + VIA // 2)
        spans[net].append(cx)
    for net in nets:
        xs, ty = spans[net], track_y[net]
        track = cell.rect(MAG["m2"], (min(xs) - M1_COL // 2) // 5 * 5, ty - M2_TRACK // 2,
                          -(-(max(xs) + M1_COL // 2) // 5) * 5, ty + M2_TRACK // 2)
        cell.label_on(track, net)


def size_tag(v: float) -> str:
    """A size in um as a cell name writes it: 20 -> "20", 2.5 -> "2p5"."""
    return f"{v:g}".replace(".", "p")
