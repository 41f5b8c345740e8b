"""The degenerated OTA `ota_deg`: the ABBA input pair with split sources, the res_high_po degeneration and
two anti-parallel MIM units between the sources, and a cascoded PMOS mirror load.

The sub-cells are placed as instances on one vertical axis, the centre of each cell's devices: the
resistor at the bottom with a MIM unit on each side, the pair above it, then the cascode row and the load
mirror. The wiring is drawn in the top cell on metal2 and metal3 (metal4 only from a MIM's top plate to
its via3), and every position is taken from the sub-cells' labelled shapes, so that other sizes place
and wire themselves.
"""

from __future__ import annotations

import hdl21 as h
import sky130_hdl21.primitives as s130
from sky130_hdl21 import pdk_logic as sky130

from baocel.layout.geometry import Cell, Instance, Rect
from baocel.pdk import GRID, MAG, RULE
from baocel.primitives.guard_ring import TAP_W
from baocel.primitives.mim_array import BOTTOM_ENC, CC_INSET, CLEAR, MIM_M3_1, STUB_W, TOP_INSET, MimParams
from baocel.primitives.mos_row import VIA, Device, draw_row, size_tag
from baocel.primitives.pair_abba import finger_order

PORTS = ("inp", "inn", "out", "ta", "tb", "vcasc", "vdd", "vss")

VIA2 = RULE["via2.1a+2via2.4"]   # 280
VIA3 = RULE["via3"]              # 320
PAD = 380                        # metal2 under a via1 or via2 of the top cell; via2 asks 45 beyond it one way
M2_W = 340                       # a metal2 wire of the top cell
M3_W = 400                       # a metal3 wire
M3_PITCH = M3_W + 300            # met3.2
BUS_W = 400                      # the ta and tb buses, metal2
BUS_S = 300
CELL_GAP = 2000                  # between cells; two thick-oxide n-wells need 2 um (nwell.8)
MIM_GAP = 1000                   # MIM's metal3 to the resistor's ring
TAB_OFFSET = 3000                # a MIM's top-plate stub and bottom-plate tab, either side of its centre
STRAP_PAD = 30                   # metal1 past a via1 (via.5a - via.4a)
SPACING = {MAG["m2"]: RULE["met2.2"], MAG["m3"]: RULE["met3.2"]}


def cascode_name(w_um: float, l_um: float, fingers: int) -> str:
    return f"cascode_pfet_w{size_tag(w_um * fingers)}l{size_tag(l_um)}"


def mim_unit_name(side_um: float) -> str:
    return f"mim_unit_u{size_tag(side_um)}"


def cascode_pair(w_um: float, l_um: float, fingers: int, name: str | None = None):
    """(hdl21 module, Cell): two pfets on one gate `g`, A B B A with end dummies in an n-tap ring on vdd."""
    name = name or cascode_name(w_um, l_um, fingers)
    devices = {
        "A": Device(gate="g", drain="da", source="sa", above=True),
        "B": Device(gate="g", drain="db", source="sb", above=True),
    }
    cell = Cell(name)
    draw_row(cell, "p", round(w_um * 1000), round(l_um * 1000), "D" + finger_order(fingers) + "D", devices)
    m = h.Module(name=name)
    for port in ("g", "sa", "da", "sb", "db", "vdd"):
        m.add(h.Port(name=port))
    # mult = m, as in pair_abba: the kit's mismatch root takes the whole device's area
    p = sky130.Sky130MosParams(w=w_um, l=l_um, nf=1, m=fingers, mult=fingers)
    for dev in ("a", "b"):
        m.add(s130.PMOS_5p5V_D10_STD(p)(d=getattr(m, f"d{dev}"), g=m.g, s=getattr(m, f"s{dev}"), b=m.vdd),
              name=f"m{dev}")
    return m, cell


def mim_unit(side_um: float, name: str | None = None) -> Cell:
    """One cap_mim_m3_1 unit drawn as mim_array draws its units, origin at the MIM's lower-left corner."""
    S = round(side_um * 1000)
    cell = Cell(name or mim_unit_name(side_um))
    bottom = cell.rect(MAG["m3"], -BOTTOM_ENC, -BOTTOM_ENC, S + BOTTOM_ENC, S + BOTTOM_ENC)
    cell.rect(MAG["mimcap"], 0, 0, S, S)
    cell.rect(MAG["mimcc"], CC_INSET, CC_INSET, S - CC_INSET, S - CC_INSET)
    top = cell.rect(MAG["m4"], TOP_INSET, TOP_INSET, S - TOP_INSET, S - TOP_INSET)
    cell.label_on(top, "c0")
    cell.label(MAG["m3"], bottom.x0 + BOTTOM_ENC // 2, bottom.y0 + BOTTOM_ENC // 2, "c1")
    return cell


def pin(cell: Cell, net: str) -> Rect:
    """The shape under `cell`'s label `net`."""
    for lab in cell.labels:
        if lab.text != net:
            continue
        for r in cell.rects:
            if r.layer == lab.layer and r.x0 <= lab.x <= r.x1 and r.y0 <= lab.y <= r.y1:
                return r
    raise ValueError(f"cell {cell.name} has no shape labelled {net}")


def ring(cell: Cell, net: str) -> tuple[Rect, Rect, Rect, Rect]:
    """The metal1 strips of a cell's guard ring, bottom, top, left and right; the ring's label is on the bottom."""
    bottom = pin(cell, net)
    m1 = [r for r in cell.rects if r.layer == MAG["m1"]]
    top = max((r for r in m1 if (r.x0, r.x1) == (bottom.x0, bottom.x1)), key=lambda r: r.y0)
    sides = sorted((r for r in m1 if (r.y0, r.y1) == (bottom.y0, top.y1)), key=lambda r: r.x0)
    return bottom, top, sides[0], sides[-1]


def axis(cell: Cell) -> int:
    """The x of a row cell's devices' centre line: the middle of its metal2 tracks."""
    x0, _, x1, _ = cell.bbox({MAG["m2"]})
    return snap((x0 + x1) // 2)


def snap(v: int) -> int:
    return v // GRID * GRID


def middle(r: Rect) -> tuple[int, int]:
    return snap((r.x0 + r.x1) // 2), snap((r.y0 + r.y1) // 2)


def placed(inst: Instance, r: Rect) -> Rect:
    return r.moved(inst.x, inst.y)


def bounds(inst: Instance) -> tuple[int, int, int, int]:
    x0, y0, x1, y1 = inst.cell.bbox()
    return x0 + inst.x, y0 + inst.y, x1 + inst.x, y1 + inst.y


def landing(r: Rect, x: int, half: int, what: str) -> None:
    """Refuses a via at x, `half` nm either side, that does not lie on the shape r."""
    if x - half < r.x0 or x + half > r.x1:
        raise ValueError(f"{what}: a via at x = {x} nm does not land on its shape ({r.x0} to {r.x1} nm)")


class Wiring:
    """The top cell's vias and wires, each metal2 and metal3 shape kept with its net for the clash check."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.shapes: list[tuple[Rect, str]] = []

    def rect(self, net: str, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        r = self.cell.rect(layer, x0, y0, x1, y1)
        if layer in SPACING:
            self.shapes.append((r, net))
        return r

    def square(self, net: str, layer: str, x: int, y: int, size: int) -> Rect:
        return self.rect(net, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via2(self, net: str, x: int, y: int) -> None:
        """metal2 to metal3, onto a metal2 bus that holds it"""
        self.square(net, MAG["via2"], x, y, VIA2)

    def on_track(self, net: str, x: int, track: Rect) -> int:
        """A via2 onto a sub-cell's metal2 track. The via2 needs 85 nm of metal2 on two adjacent sides
        (via2.5), which a track of one column does not give: a pad as tall as the track widens it."""
        y = middle(track)[1]
        self.rect(net, MAG["m2"], x - PAD // 2, track.y0, x + PAD // 2, track.y1)
        self.via2(net, x, y)
        return y

    def stack(self, net: str, x: int, y: int, up_to: str = "m3", strap: bool = False) -> Rect:
        """via1 onto metal1, a metal2 pad, and via2 when up_to is m3"""
        self.square(net, MAG["via1"], x, y, VIA)
        if strap:
            # a gate strap is 230 nm tall, under the via1's 260; Magic wants 30 nm of metal1 past it
            self.cell.rect(MAG["m1"], x - VIA // 2, y - VIA // 2 - STRAP_PAD, x + VIA // 2, y + VIA // 2 + STRAP_PAD)
        pad = self.square(net, MAG["m2"], x, y, PAD)
        if up_to == "m3":
            self.square(net, MAG["via2"], x, y, VIA2)
        return pad

    def vertical(self, net: str, layer: str, x: int, y0: int, y1: int, width: int = M3_W) -> Rect:
        return self.rect(net, MAG[layer], x - width // 2, min(y0, y1) - width // 2, x + width // 2,
                         max(y0, y1) + width // 2)

    def horizontal(self, net: str, layer: str, y: int, x0: int, x1: int, width: int = M2_W) -> Rect:
        return self.rect(net, MAG[layer], min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)

    def clashes(self) -> list[str]:
        """Pairs of the top cell's own shapes of two nets closer than their layer's spacing."""
        found = []
        for k, (a, net_a) in enumerate(self.shapes):
            for b, net_b in self.shapes[k + 1:]:
                if a.layer != b.layer or net_a == net_b:
                    continue
                gap = max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)
                if gap < SPACING[a.layer]:
                    found.append(f"{net_a} and {net_b} on {a.layer} {gap} nm apart at ({a.x0}, {a.y0})")
        return found


def mirrored_column(columns: list[int], limit: int) -> int:
    """The largest x at most `limit` that keeps a metal3 pitch from each of `columns`, both sides of the axis."""
    for candidate in range(snap(limit), 0, -GRID):
        if all(abs(candidate - abs(c)) >= M3_PITCH for c in columns):
            return candidate
    raise ValueError(f"no room for a metal3 column within {limit} nm of the axis beside {columns}")


def ota_layout(name: str, pair: Cell, resistor: Cell, load: Cell, cascode: Cell, unit: Cell, side: int) -> Cell:
    cell = Cell(name)
    wire = Wiring(cell)

    # resistor at the bottom, its terminals' middle on x = 0
    r0, r1 = pin(resistor, "r0"), pin(resistor, "r1")
    res_axis = snap((middle(r0)[0] + middle(r1)[0]) // 2)
    res = cell.place(resistor, -res_axis, -resistor.bbox()[1])
    res_x0, _, res_x1, res_top = bounds(res)
    res_half = max(-res_x0, res_x1)
    res_ring = [placed(res, r) for r in ring(resistor, "vss")]

    # the ta and tb buses between the resistor and the pair, clear of the vss pads on both rings
    bus_low = res_top - TAP_W // 2 + PAD // 2 + BUS_S
    bus_y = {"ta": bus_low + BUS_W // 2, "tb": bus_low + BUS_W + BUS_S + BUS_W // 2}
    pair_ring = ring(pair, "vss")
    pair_y = bus_y["tb"] + BUS_W // 2 + BUS_S + PAD // 2 - middle(pair_ring[0])[1]
    pr = cell.place(pair, -axis(pair), pair_y)
    pair_top = bounds(pr)[3]

    casc = cell.place(cascode, -axis(cascode), pair_top + CELL_GAP - cascode.bbox()[1])
    mirror = cell.place(load, -axis(load), bounds(casc)[3] + CELL_GAP - load.bbox()[1])

    # a MIM unit each side of the resistor; their tabs reach up to the buses past 1.34 um of clearance
    stub_y = bus_y["ta"] - BUS_W // 2 - M3_W
    mim_y = stub_y - M3_W // 2 - CLEAR - side
    unit_w = side + 2 * BOTTOM_ENC
    cap_a = cell.place(unit, -res_half - MIM_GAP - unit_w + BOTTOM_ENC, mim_y)
    cap_b = cell.place(unit, res_half + MIM_GAP + BOTTOM_ENC, mim_y)

    # lead capacitors: C_a's top plate on ta and bottom on tb, C_b the other way round
    ties = []
    for inst, sign, top_net, bottom_net in ((cap_a, 1, "ta", "tb"), (cap_b, -1, "tb", "ta")):
        centre = inst.x + side // 2
        x_top, x_bottom = centre + sign * TAB_OFFSET, centre - sign * TAB_OFFSET
        cell.rect(MAG["m4"], x_top - STUB_W // 2, mim_y + side - TOP_INSET - STUB_W, x_top + STUB_W // 2,
                  stub_y + STUB_W // 2)
        wire.square(top_net, MAG["via3"], x_top, stub_y, VIA3)
        wire.vertical(top_net, "m3", x_top, stub_y, bus_y[top_net])
        wire.via2(top_net, x_top, bus_y[top_net])
        wire.vertical(bottom_net, "m3", x_bottom, mim_y + side, bus_y[bottom_net])
        wire.via2(bottom_net, x_bottom, bus_y[bottom_net])
        ties += [x_top, x_bottom]
    buses = {net: wire.horizontal(net, "m2", y, min(ties) - PAD // 2, max(ties) + PAD // 2, BUS_W)
             for net, y in bus_y.items()}

    # ta and tb: the resistor's ends up to the buses, the buses up to the pair's source tracks; a track
    # that does not reach over the resistor's end is met as near its end as it allows
    sources = [placed(pr, pin(pair, track)) for track in ("sa", "sb")]
    ends = [middle(placed(res, end)) for end in (r0, r1)]
    columns_t = []
    for net, (x_end, y_end), track in zip(("ta", "tb"), ends, sources):
        x_pair = min(max(x_end, track.x0 + VIA2 // 2), track.x1 - VIA2 // 2)
        wire.stack(net, x_end, y_end)
        wire.vertical(net, "m3", x_end, y_end, bus_y[net])
        wire.via2(net, x_end, bus_y[net])
        if x_pair != x_end:
            wire.via2(net, x_pair, bus_y[net])
        wire.vertical(net, "m3", x_pair, bus_y[net], wire.on_track(net, x_pair, track))
        columns_t += [x_end, x_pair]

    # vss: the pair's ring to the resistor's, either side of ta and tb
    strips = (res_ring[1], placed(pr, pair_ring[0]))
    vss_x = mirrored_column(columns_t, min(min(-r.x0, r.x1) for r in strips) - VIA)
    vss_wires = []
    for x in (-vss_x, vss_x):
        y_res, y_pair = (middle(r)[1] for r in strips)
        wire.stack("vss", x, y_res)
        wire.stack("vss", x, y_pair)
        vss_wires.append(wire.vertical("vss", "m3", x, y_res, y_pair))

    # da, out, p1, p2: up from the pair through the cascodes to the mirror, one metal3 column a net
    columns = {"da": -M3_PITCH, "out": M3_PITCH, "p2": 0, "p1": -2 * M3_PITCH}
    reach_up = {
        "da": [(pr, pair, "da"), (casc, cascode, "da")],
        "out": [(pr, pair, "db"), (casc, cascode, "db")],
        "p1": [(casc, cascode, "sa"), (mirror, load, "dr")],
        "p2": [(casc, cascode, "sb"), (mirror, load, "d1")],
    }
    spans: dict[str, list[int]] = {}
    for net, targets in reach_up.items():
        x = columns[net]
        for inst, sub, label in targets:
            t = placed(inst, pin(sub, label))
            if x - VIA2 // 2 < t.x0 or x + VIA2 // 2 > t.x1:
                # a track that stops short of the column (another finger order) is carried to it
                t = wire.horizontal(net, "m2", middle(t)[1], min(t.x0, x - PAD // 2), max(t.x1, x + PAD // 2),
                                    t.height)
            spans.setdefault(net, []).append(wire.on_track(net, x, t))
    # the mirror's gate is da: the reference cascode's drain
    gate = placed(mirror, pin(load, "g"))
    landing(gate, columns["da"], VIA // 2, "mirror gate")
    wire.stack("da", columns["da"], middle(gate)[1], strap=True)
    spans["da"].append(middle(gate)[1])
    verticals = {net: wire.vertical(net, "m3", columns[net], min(ys), max(ys)) for net, ys in spans.items()}

    # inputs and vcasc: metal2 from the gate straps out to the block's left edge
    left = min(bounds(i)[0] for i in cell.instances)
    strap_wires = {}
    for net, inst, sub, label in (("inp", pr, pair, "ga"), ("inn", pr, pair, "gb"), ("vcasc", casc, cascode, "g")):
        strap = placed(inst, pin(sub, label))
        x, y = strap.x0 + VIA, middle(strap)[1]
        wire.stack(net, x, y, up_to="m2", strap=True)
        strap_wires[net] = wire.horizontal(net, "m2", y, left, x + PAD // 2)

    # vdd: the mirror's source track out to its ring, and its ring down to the cascodes' ring
    mirror_ring = [placed(mirror, r) for r in ring(load, "vdd")]
    casc_ring = [placed(casc, r) for r in ring(cascode, "vdd")]
    s = placed(mirror, pin(load, "s"))
    y_s = middle(s)[1]
    for side_strip, end in ((mirror_ring[2], s.x0), (mirror_ring[3], s.x1)):
        x = middle(side_strip)[0]
        wire.stack("vdd", x, y_s, up_to="m2")
        wire.horizontal("vdd", "m2", y_s, x, end, s.height)
    vdd_x = snap(min(-casc_ring[1].x0, casc_ring[1].x1) - VIA)
    vdd_wires = []
    for x in (-vdd_x, vdd_x):
        y_casc, y_mirror = middle(casc_ring[1])[1], middle(mirror_ring[0])[1]
        wire.stack("vdd", x, y_casc, up_to="m2")
        wire.stack("vdd", x, y_mirror, up_to="m2")
        vdd_wires.append(wire.vertical("vdd", "m2", x, y_casc, y_mirror))

    clashes = wire.clashes()
    if clashes:
        raise ValueError(f"{name}: wires of two nets too close: {'; '.join(clashes[:5])}")

    shapes = {"inp": strap_wires["inp"], "inn": strap_wires["inn"], "out": verticals["out"], "ta": buses["ta"],
              "tb": buses["tb"], "vcasc": strap_wires["vcasc"], "vdd": vdd_wires[0], "vss": vss_wires[0]}
    for net in PORTS:
        r = shapes[net]
        if net in ("inp", "inn", "vcasc"):
            cell.label(r.layer, r.x0 + PAD // 2, middle(r)[1], net)
        else:
            cell.label_on(r, net)
    return cell


def ota_deg(pair, resistor, load, cascode_w_um: float, cascode_l_um: float, cascode_fingers: int,
            lead_side_um: float, name: str = "ota_deg"):
    """(hdl21 module, Cell). pair, resistor and load are the (module, Cell) of the signed-off input pair
    (ports ga gb da db sa sb vss), degeneration (r0 r1 vss) and mirror load (g s dr d1 vdd)."""
    pair_module, pair_cell = pair
    res_module, res_cell = resistor
    load_module, load_cell = load
    cascode_module, cascode_cell = cascode_pair(cascode_w_um, cascode_l_um, cascode_fingers)
    side = round(lead_side_um * 1000)
    if side % GRID:
        raise ValueError(f"MIM side {lead_side_um} um is off the {GRID} nm grid")
    cell = ota_layout(name, pair_cell, res_cell, load_cell, cascode_cell, mim_unit(lead_side_um), side)

    m = h.Module(name=name)
    for port in PORTS:
        m.add(h.Port(name=port))
    da, p1, p2 = (m.add(h.Signal(name=n)) for n in ("da", "p1", "p2"))
    m.add(pair_module(ga=m.inp, gb=m.inn, da=da, db=m.out, sa=m.ta, sb=m.tb, vss=m.vss), name="pair")
    m.add(res_module(r0=m.ta, r1=m.tb, vss=m.vss), name="degeneration")
    unit = MimParams(w=lead_side_um, l=lead_side_um, mult=1, m=1)
    m.add(MIM_M3_1(unit)(c0=m.ta, c1=m.tb), name="cap_a")
    m.add(MIM_M3_1(unit)(c0=m.tb, c1=m.ta), name="cap_b")
    m.add(load_module(g=da, s=m.vdd, dr=p1, d1=p2, vdd=m.vdd), name="load")
    m.add(cascode_module(g=m.vcasc, sa=p1, da=da, sb=p2, db=m.out, vdd=m.vdd), name="cascode")
    return m, cell
