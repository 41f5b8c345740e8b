"""The filter `lf4_filter`: four `ota_deg` in the leapfrog connection of section V of "Structure
Generation and Design of Multiple Loop Feedback OTA-Grounded Capacitor Filters" (Sun and Fidler),
F: f12 = f23 = f34 = f44 = 1, each integrator node grounded through its capacitor of the one MIM array,
and `bias_cgm` feeding the eight tails and the cascode gate.

The layout places the array at the bottom, the four OTAs in signal order in a row over its capacitor
buses, and the bias at the left, its top ring level with the OTAs' top rings. Every integrator node
drops straight from an OTA's pin to its capacitor's bus over a column of units, where the array has no
tracks; the OTAs' outputs come down through the middle of each OTA on metal4. The tails and vcasc run
under the OTA row on metal2 lines, which reach the bias up a gap at the array's left edge.
"""

from __future__ import annotations

import hdl21 as h

from baocel.blocks import bias as bias_block
from baocel.blocks.ota import M3_W, PAD, Wiring, bounds, middle, pin, placed
from baocel.layout.geometry import Cell, Instance, Rect
from baocel.pdk import GRID, MAG, RULE
from baocel.primitives.mim_array import STUB_W

PORTS = ("in", "out", "t0", "t1", "t2", "t3", "t4", "vdd", "vss")
BITS = 5

# OTA j: non-inverting input, inverting input, output; out is V4
TAPS = (("in", "v2", "v1"), ("v1", "v3", "v2"), ("v2", "v4", "v3"), ("v3", "v4", "v4"))


def lf4_filter(ota: h.Module, bias: h.Module, array: h.Module, name: str = "lf4_filter") -> h.Module:
    """ota (inp inn out ta tb vcasc vdd vss), bias (t0..t4 ta1 tb1 .. ta4 tb4 vcasc vdd vss) and the
    array (c1..c4 vss) as hdl21 modules."""
    m = h.Module(name=name)
    for port in PORTS:
        m.add(h.Port(name=port))
    net = {port: getattr(m, port) for port in PORTS}
    net |= {n: m.add(h.Signal(name=n)) for n in ("v1", "v2", "v3", "vcasc")}
    net["v4"] = net["out"]
    tails = {f"t{s}{j}": m.add(h.Signal(name=f"t{s}{j}")) for j in range(1, 5) for s in "ab"}

    m.add(bias(**{f"t{k}": net[f"t{k}"] for k in range(BITS)}, **tails, vcasc=net["vcasc"], vdd=net["vdd"],
               vss=net["vss"]), name="bias")
    for j, (plus, minus, output) in enumerate(TAPS, start=1):
        m.add(ota(inp=net[plus], inn=net[minus], out=net[output], ta=tails[f"ta{j}"], tb=tails[f"tb{j}"],
                  vcasc=net["vcasc"], vdd=net["vdd"], vss=net["vss"]), name=f"ota{j}")
    m.add(array(c1=net["v1"], c2=net["v2"], c3=net["v3"], c4=net["v4"], vss=net["vss"]), name="caps")
    return m



# layout

OTA_STAGGER = 3            # array columns from one OTA to the next
LINE_W = 400               # metal2 lines under the OTA row and under the bias
LINE_PITCH = 700
SPINE_W = 1000
EDGE_GAP = 2000            # the bias to the vss spine
LANDING_MARGIN = 500       # a drop's metal3 inside its unit column's edges
GAP_X = -1500              # the first column of the left gap; the array's MIMs start at 300 (capm.11)
TAILS = tuple(f"t{s}{j}" for j in range(1, 5) for s in "ab")
GAP_NETS = ("vcasc", *TAILS)
# the channel left of each OTA: its columns by offset from the OTA's left edge, the two inputs kept
# apart by the tail and vcasc columns
VDD_W = 800                # the vdd strap, metal2
TRIM_M2_W = 200            # a trim line's metal2 out of its gate pad
TRIM_M4_W = 400
TRIM_M3_H = 620            # the metal3 under the via3, 0.248 um2 (met3.6)
TRIM_JOG = (-1150, 1500)   # from a trim pad to its via stack, aside and down, where metal3 is free
CHANNEL = {"inn": -2100, "tb": -2800, "ta": -3500, "vcasc": -4200, "inp": -5600}
NODES = {1: "v1", 2: "v2", 3: "v3", 4: "v4"}    # v4 is the port out
NODE_OF = {net: j for j, net in NODES.items()}


def unit_columns(array: Cell) -> tuple[list[int], int]:
    """The left edge of each column of MIM units and the unit side, from the array's own shapes."""
    mims = [r for r in array.rects if r.layer == MAG["mimcap"]]
    return sorted({r.x0 for r in mims}), mims[0].width


def ringed(parent: Cell) -> list[Instance]:
    return [i for i in parent.instances
            if any(lab.text in ("vdd", "vss") and lab.layer == MAG["m1"] for lab in i.cell.labels)]


def drop(wire: Wiring, net: str, x: int, y: int, bus: Rect) -> Rect:
    """metal3 from y down to a capacitor's metal4 bus, and the via3 onto it"""
    if not bus.x0 + 400 <= x <= bus.x1 - 400:
        raise ValueError(f"{net}: a drop at x = {x} nm misses its bus ({bus.x0} to {bus.x1} nm)")
    y_bus = middle(bus)[1]
    wire.square(net, MAG["via3"], x, y_bus, RULE["via3"])
    return wire.vertical(net, "m3", x, y, y_bus)


def lf4_layout(name: str, ota: Cell, bias_cell: Cell, array: Cell) -> Cell:
    cell = Cell(name)
    wire = Wiring(cell)

    # array, lower left corner at the origin
    ax0, ay0, ax1, _ = array.bbox()
    width = ax1 - ax0
    caps = cell.place(array, -ax0, -ay0, name="caps")
    bus = {j: placed(caps, pin(array, f"c{j}")) for j in NODES}
    ground = placed(caps, pin(array, "vss"))
    columns, side = unit_columns(array)
    columns = [x - ax0 for x in columns]
    bus_top = max(b.y1 for b in bus.values())

    # lines under the OTA row, vcasc lowest over the buses; the vss strap above them
    line_y = {net: bus_top + 1100 + k * LINE_PITCH for k, net in enumerate(GAP_NETS)}
    strap_y = line_y[GAP_NETS[-1]] + LINE_W // 2 + 800
    o0, oy0, o1, _ = ota.bbox()
    row_y = strap_y + 600 - oy0

    # OTA row: every node lands over a unit column, where the array has no tracks
    out_pin = pin(ota, "out")
    out_x = middle(out_pin)[0]
    pitch = OTA_STAGGER * (columns[1] - columns[0])

    def clear(x: int, j: int, strict: bool) -> bool:
        """Over a unit column and, strictly, inside the bus that the drop meets (c4 is carried on
        anyway); otherwise beyond the array's right edge will do, and the buses are carried there."""
        if any(c + LANDING_MARGIN <= x - M3_W // 2 and x + M3_W // 2 <= c + side - LANDING_MARGIN for c in columns):
            return not strict or j == 4 or bus[j].x0 + 400 <= x <= bus[j].x1 - 400
        return not strict and x - M3_W // 2 > width + LANDING_MARGIN

    def landings(x: int) -> list[tuple[int, int]]:
        xs = []
        for j in range(1, 5):
            centre = x + (j - 1) * pitch
            plus, minus, _ = TAPS[j - 1]
            xs.append((centre + out_x, j))
            for port, net in (("inp", plus), ("inn", minus)):
                if net != "in":
                    xs.append((centre + o0 + CHANNEL[port], NODE_OF[net]))
        return xs

    # the row over the array where it fits; a smaller array (the C2 fault's) takes a row that runs past it
    first = -o0 - CHANNEL["inp"] + 6000
    x_first = next((x for x in range(first, width - 3 * pitch - o1, GRID)
                    if all(clear(v, j, True) for v, j in landings(x))), None)
    if x_first is None:
        x_first = next((x for x in range(first, first + 2 * pitch, GRID)
                        if all(clear(v, j, False) for v, j in landings(x))), None)
    if x_first is None:
        raise ValueError(f"{name}: no place for the OTA row lands every node over a unit column")
    otas = [cell.place(ota, x_first + j * pitch, row_y, name=f"ota{j + 1}") for j in range(4)]
    row_x1 = max(bounds(o)[2] for o in otas)
    right = max(width, row_x1)

    # each bus carried on to its drops; c4 on to the block's right edge, where out is labelled
    for j in NODES:
        xs = [v for v, k in landings(x_first) if k == j] + ([right] if j == 4 else [])
        b = bus[j]
        x0, x1 = min(b.x0, min(xs) - 600), max(b.x1, max(xs) + (0 if j == 4 else 600))
        if (x0, x1) != (b.x0, b.x1):
            bus[j] = cell.rect(MAG["m4"], x0, b.y0, x1, b.y1)
    shapes: dict[str, Rect] = {"out": Rect(MAG["m4"], right - 2000, bus[4].y0, right, bus[4].y1)}

    # bias at the left, its pull-up's top ring level with the OTAs' top rings
    b1 = bias_cell.bbox()[2]
    pull_up = next(i for i in bias_cell.instances if i.cell.name == bias_block.PULL_UP_CELL)
    bias_ring = bias_block.ring_of(pull_up)[1]
    mirror = max(ringed(ota), key=lambda i: bounds(i)[3])
    ota_ring = bias_block.ring_of(mirror)[1]
    spine_x = GAP_X - len(GAP_NETS) * LINE_PITCH - (SPINE_W - M3_W) // 2
    bias_y = row_y + middle(ota_ring)[1] - middle(bias_ring)[1]
    bias = cell.place(bias_cell, spine_x - SPINE_W // 2 - EDGE_GAP - b1, bias_y, name="bias")
    _, bias_bottom, _, bias_top = bounds(bias)
    top_edge = max(bias_top, max(bounds(o)[3] for o in otas))

    # outputs: metal4 down the middle of each OTA, metal3 on from over the buses
    for j, inst in enumerate(otas, start=1):
        x = inst.x + out_x
        y_out = placed(inst, out_pin).y0 + 400
        wire.square(NODES[j], MAG["via3"], x, y_out, RULE["via3"])
        if j == 4:
            cell.rect(MAG["m4"], x - STUB_W // 2, bus[4].y0, x + STUB_W // 2, y_out + STUB_W // 2)
            continue
        y_via = bus_top + 700
        cell.rect(MAG["m4"], x - STUB_W // 2, y_via - STUB_W // 2, x + STUB_W // 2, y_out + STUB_W // 2)
        wire.square(NODES[j], MAG["via3"], x, y_via, RULE["via3"])
        shapes[NODES[j]] = drop(wire, NODES[j], x, y_via, bus[j])

    # the channel left of each OTA: its stubs carried out to the channel's columns
    for j, inst in enumerate(otas, start=1):
        plus, minus, _ = TAPS[j - 1]
        nets = {"inp": plus, "inn": minus, "ta": f"ta{j}", "tb": f"tb{j}", "vcasc": "vcasc"}
        for port, offset in CHANNEL.items():
            net, x = nets[port], inst.x + o0 + offset
            stub = placed(inst, pin(ota, port))
            y = wire.on_track(net, x, wire.rect(net, MAG["m2"], x - PAD // 2, stub.y0, stub.x0 + PAD, stub.y1))
            if net == "in":
                shapes["in"] = wire.vertical(net, "m3", x, y, top_edge - M3_W // 2)
            elif port in ("inp", "inn"):
                drop(wire, net, x, y, bus[NODE_OF[net]])
            else:
                wire.vertical(net, "m3", x, y, line_y[net])
                wire.via2(net, x, line_y[net])

    # tails and vcasc: down out of the bias, along under it, up the left gap and along under the OTAs
    for k, net in enumerate(GAP_NETS):
        y_under = bias_bottom - 1500 - k * LINE_PITCH
        x_gap = GAP_X - k * LINE_PITCH
        if net == "vcasc":
            column = placed(bias, pin(bias_cell, net))
            x_out, y_from = middle(column)[0], column.y0 + M3_W
        else:
            track = placed(bias, pin(bias_cell, net))
            x_out = track.x1 - 600
            y_from = wire.on_track(net, x_out, track)
        wire.vertical(net, "m3", x_out, y_from, y_under)
        wire.via2(net, x_out, y_under)
        wire.horizontal(net, "m2", y_under, x_out - PAD // 2, x_gap + PAD // 2, LINE_W)
        wire.via2(net, x_gap, y_under)
        wire.vertical(net, "m3", x_gap, y_under, line_y[net])
        wire.via2(net, x_gap, line_y[net])
        last = otas[-1] if net == "vcasc" else otas[int(net[2]) - 1]
        reach = last.x + o0 + (CHANNEL["vcasc"] if net == "vcasc" else CHANNEL["tb"]) + PAD // 2
        shapes[net] = wire.horizontal(net, "m2", line_y[net], x_gap - PAD // 2, reach, LINE_W)

    # vss: one spine from the array's ground bus up to the strap under the OTAs, the bias's tail ring
    # joined to it by a strap along the bias's bottom
    shapes["vss"] = wire.rect("vss", MAG["m3"], spine_x - SPINE_W // 2, ground.y0, spine_x + SPINE_W // 2, strap_y + 500)
    wire.rect("vss", MAG["m3"], spine_x, ground.y0, ground.x0 + 1000, ground.y1)
    # the strap reaches up over the OTAs' bottom rings, where each OTA's vss is taken
    wire.rect("vss", MAG["m2"], spine_x - SPINE_W // 2, strap_y - 500, row_x1, row_y + 400)
    wire.via2("vss", spine_x, strap_y)
    resistor_ring = bias_block.ring_of(min(ringed(ota), key=lambda i: bounds(i)[1]))[0]
    for inst in otas:
        strip = placed(inst, resistor_ring)
        for dx in (-5000, 5000):
            wire.stack("vss", inst.x + dx, middle(strip)[1], up_to="m2", strap=True)
    tails = min(ringed(bias_cell), key=lambda i: bounds(i)[1])
    strip = placed(bias, bias_block.ring_of(tails)[0])
    wire.rect("vss", MAG["m2"], strip.x0, bias_bottom - 1000, spine_x + SPINE_W // 2, bias_bottom + 400)
    wire.via2("vss", spine_x, bias_bottom - 300)
    for x in range(strip.x0 + 5000, strip.x1 - 4000, 40000):
        wire.stack("vss", x, middle(strip)[1], up_to="m2", strap=True)

    # vdd: one strap along the OTAs' and the pull-up's top rings, up to the block's top edge
    y_vdd = middle(placed(bias, bias_ring))[1]
    left = placed(bias, bias_ring).x0
    shapes["vdd"] = wire.rect("vdd", MAG["m2"], left, y_vdd - VDD_W // 2, row_x1, top_edge)
    for x in (left + 2000, placed(bias, bias_ring).x1 - 2000):
        wire.stack("vdd", x, y_vdd, up_to="m2", strap=True)
    for inst in otas:
        for dx in (-15000, 15000):
            wire.stack("vdd", inst.x + dx, y_vdd, up_to="m2", strap=True)

    # trim bits: from each switch's gate pad down on metal2 and aside, clear of the bias's metal3 columns,
    # then up on metal4 to the top edge
    for k in range(BITS):
        net = f"t{k}"
        x, y = middle(placed(bias, pin(bias_cell, net)))
        x_up, y_jog = x + TRIM_JOG[0], y - TRIM_JOG[1]
        wire.rect(net, MAG["m2"], x - TRIM_M2_W // 2, y_jog, x + TRIM_M2_W // 2, y)
        wire.rect(net, MAG["m2"], x_up - PAD // 2, y_jog - PAD // 2, x + PAD // 2, y_jog + PAD // 2)
        wire.via2(net, x_up, y_jog)
        wire.rect(net, MAG["m3"], x_up - TRIM_M4_W // 2, y_jog - TRIM_M3_H // 2, x_up + TRIM_M4_W // 2,
                  y_jog + TRIM_M3_H // 2)
        wire.square(net, MAG["via3"], x_up, y_jog, RULE["via3"])
        shapes[net] = wire.rect(net, MAG["m4"], x_up - TRIM_M4_W // 2, y_jog - TRIM_M4_W // 2, x_up + TRIM_M4_W // 2,
                                top_edge)

    # each port a square on its own metal at the block's edge
    pins = {net: (shapes[net].x0, top_edge - TRIM_M4_W, shapes[net].x1, top_edge) for net in PORTS if net[0] == "t"}
    x_in = middle(shapes["in"])[0]
    pins["in"] = (x_in - M3_W // 2, top_edge - M3_W, x_in + M3_W // 2, top_edge)
    pins["out"] = (right - shapes["out"].height, shapes["out"].y0, right, shapes["out"].y1)
    x_vdd = placed(bias, bias_ring).x1
    pins["vdd"] = (x_vdd - VDD_W // 2, top_edge - VDD_W, x_vdd + VDD_W // 2, top_edge)
    pins["vss"] = (spine_x - SPINE_W // 2, ground.y0, spine_x + SPINE_W // 2, ground.y0 + SPINE_W)

    clashes = bias_block.crowding(cell, wire)
    if clashes:
        raise ValueError(f"{name}: wires too close: {'; '.join(clashes[:5])}")
    for net in PORTS:
        cell.pin(Rect(shapes[net].layer, *pins[net]), net)
    for net in ("v1", "v2", "v3", *GAP_NETS):
        cell.label_on(shapes[net], net, port=False)
    return cell
