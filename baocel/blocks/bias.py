"""The constant-gm bias `bias_cgm` with its 5-bit trim, the tails of the four OTAs and the cascode replica.

The sub-cells stand in bands, from the bottom: the tail array, the two output rows of the ratio stage,
the trim switches, the diode row of the ratio stage, the core row with R_B, and above it the replica,
the PMOS mirror, the start-up row and the copy's R_C. Every net between sub-cells is a vertical metal3
column from one sub-cell's shape to another's; a column lands on a row's metal2 track anywhere along the
row, since each net of a row has a track of its own height, and the track is carried on metal2 to the
column where it stops short.
"""

from __future__ import annotations

from dataclasses import dataclass

import hdl21 as h
import sky130_hdl21.primitives as s130
from sky130_hdl21 import pdk_logic as sky130

from baocel.blocks.ota import CELL_GAP, M3_W, PAD, SPACING, Wiring, bounds, middle, mim_unit, pin, placed, ring, snap
from baocel.layout.geometry import Cell, Instance, Rect
from baocel.pdk import GRID, MAG, RULE
from baocel.primitives.guard_ring import TAP_W, paint_ring
from baocel.primitives.mim_array import CLEAR, MIM_M3_1, STUB_W, TOP_INSET, MimParams
from baocel.primitives.mirror_array import centroid_order
from baocel.primitives.mos_row import (CONTACT, DIFF_ENC, M1_COL, PC_GAP, PC_H, POLY_ENC, POLY_OVER, RING_GAP,
                                       SD_END, TAP_GAP, VIA, Device, draw_row)
from baocel.primitives.ringed_device import ringed_device

BITS = 5
PORTS = (*(f"t{k}" for k in range(BITS)), *(f"t{s}{k}" for k in range(1, 5) for s in "ab"), "vcasc", "vdd", "vss")
INNER = ("n1", "p", "r", "rc", "su", "g2", "m", "xb", *(f"x{k}" for k in range(BITS)), *(f"sd{k}" for k in range(BITS)))

# sizes, um; mc runs at mb's current density through R_C (16 segments against R_B's 12), so it copies
# 3/4 of the reference without the weak-inversion copy of ma's gate that set the common tail mismatch
CORE = (20, 4)
MA, MB, MC = 2, 16, 12
START = (4, 1)
MS2 = 4
PULL_UP = (0.5, 20)
PULL_UP_GATES = 4
RATIO = (16, 2)
SWITCH = (4, 0.5)
CASCODE_FINGERS = 4
REPLICA = (3, 15)
REPLICA_FINGERS = 2
DECAP_SIDE = 22

CORE_ROW = "bias_core"
STARTUP_ROW = "bias_startup"
PULL_UP_CELL = "bias_pull_up"
DIODE_ROW = "bias_diode"
OUTPUT_ROWS = ("bias_output_a", "bias_output_b")
SWITCH_CELL = "bias_switch"
CASCODE_CELL = "bias_cascode"
REPLICA_CELL = "bias_replica"

LEGS = "BCEFG"                   # row letters of the binary devices, bit 0 first
SERIES_GAP = 500                 # diffusion between two gates of the pull-up; poly.2 asks 210
PULL_UP_PAD = 2000               # metal1 at the pull-up's su end, for the column's via
M3_SPACE = RULE["met3.2"]


def spread(counts: dict[str, int], centre: str = "") -> str:
    """A row of fingers between two dummies: each device's pairs spread evenly about the middle, as the
    mirrors place theirs; odd fingers, and every finger of the devices in `centre`, stand in the middle."""
    paired = {k: n - n % 2 for k, n in counts.items() if n > 1 and k not in centre}
    # the first half of each device's fingers in the mirrors' order, so that any order the mirrors take
    # still gives every device its fingers
    seen = dict.fromkeys(paired, 0)
    half = ""
    for k in centroid_order(paired) if paired else "":
        if seen[k] < paired[k] // 2:
            half += k
            seen[k] += 1
    middle_run = "".join(k * n for k, n in counts.items() if k in centre)
    middle_run += "".join(k for k, n in counts.items() if n % 2 and k not in centre)
    return "D" + half + middle_run + half[::-1] + "D"


def row(name: str, polarity: str, size: tuple[float, float], counts: dict[str, int], devices: dict[str, Device],
        centre: str = "") -> Cell:
    cell = Cell(name)
    draw_row(cell, polarity, round(size[0] * 1000), round(size[1] * 1000), spread(counts, centre), devices)
    return cell


def core_row() -> Cell:
    devices = {
        "A": Device(gate="g", drain="n1", source="s", above=True),
        "B": Device(gate="g", drain="p", source="r", above=True),
        "C": Device(gate="g", drain="g2", source="rc", above=True),
    }
    return row(CORE_ROW, "n", CORE, {"A": MA, "B": MB, "C": MC}, devices, centre="C")


# the sense device ms2 and the start-up device ms
STARTUP = {
    "A": (MS2, Device(gate="g", drain="su", source="s", above=True)),
    "S": (1, Device(gate="su_gate", drain="p", source="s", above=False)),
}


def startup_row() -> Cell:
    return row(STARTUP_ROW, "n", START, {k: n for k, (n, _) in STARTUP.items()},
               {k: d for k, (_, d) in STARTUP.items()})


def diode_row(fixed: int) -> Cell:
    devices = {"A": Device(gate="g", drain="g2", source="s", above=True)}
    devices |= {LEGS[k]: Device(gate="g", drain=f"sd{k}", source="s", above=True) for k in range(BITS)}
    counts = {"A": fixed} | {LEGS[k]: 2 ** k for k in range(BITS)}
    return row(DIODE_ROW, "p", RATIO, counts, devices)


def output_rows(base: int) -> tuple[Cell, Cell]:
    """The base device and the legs in two rows, each device's fingers halved between them (row a takes
    the odd one)."""
    devices = {"A": Device(gate="g", drain="xb", source="s", above=True)}
    devices |= {LEGS[k]: Device(gate="g", drain=f"x{k}", source="s", above=True) for k in range(BITS)}
    counts = {"A": base} | {LEGS[k]: 2 ** k for k in range(BITS)}
    cells = []
    for name, share in zip(OUTPUT_ROWS, (lambda n: n - n // 2, lambda n: n // 2)):
        kept = {k: share(n) for k, n in counts.items() if share(n)}
        cells.append(row(name, "p", RATIO, kept, {k: devices[k] for k in kept}))
    return cells[0], cells[1]


def switch_cell() -> Cell:
    """One bit: ss (S) and dp (P) on the bit's gate t below, on (O) on gate g above."""
    devices = {
        "S": Device(gate="t", drain="g2", source="sd", above=False),
        "P": Device(gate="t", drain="vss", source="x", above=False),
        "O": Device(gate="g", drain="m", source="x", above=True),
    }
    cell = Cell(SWITCH_CELL)
    draw_row(cell, "p", round(SWITCH[0] * 1000), round(SWITCH[1] * 1000), "DSPOD", devices)
    return cell


def pull_up_cell() -> Cell:
    """Series pfets on one diffusion island, contacted only at its two ends: the vdd end is tied to the
    n-tap ring, the other (su) ends in a metal1 pad; the gates share a strap `g` above."""
    W, L = (round(v * 1000) for v in PULL_UP)
    cell = Cell(PULL_UP_CELL)
    gates = [SD_END + k * (L + SERIES_GAP) for k in range(PULL_UP_GATES)]
    length = gates[-1] + L + SD_END
    cell.rect(MAG["pdiff"], 0, 0, length, W)
    reach = PC_GAP + PC_H + POLY_ENC
    frame = paint_ring(cell, "ntap", -TAP_GAP, -(reach + RING_GAP), length + TAP_GAP, W + reach + RING_GAP,
                       net="vdd")

    # gates, contacted above
    for x in gates:
        cell.rect(MAG["pfet"], x, 0, x + L, W)
        cell.rect(MAG["poly"], x, -POLY_OVER, x + L, 0)
        cell.rect(MAG["poly"], x, W, x + L, W + reach)
        pc = cell.rect(MAG["pc"], x + POLY_ENC, W + PC_GAP, x + L - POLY_ENC, W + PC_GAP + PC_H)
        cell.rect(MAG["li"], x, pc.y0, x + L, pc.y1)
        mx = (x + L // 2) // GRID * GRID
        cell.rect(MAG["mcon"], mx - CONTACT // 2, pc.y0, mx + CONTACT // 2, pc.y1)
    strap = cell.rect(MAG["m1"], gates[0], W + PC_GAP - 30, gates[-1] + L, W + PC_GAP + PC_H + 30)
    cell.label_on(strap, "g")

    # ends: vdd by li down into the ring, su up to metal1
    for cx, net in ((DIFF_ENC + CONTACT // 2, "vdd"), (length - DIFF_ENC - CONTACT // 2, "su")):
        c0, c1 = cx - CONTACT // 2, cx + CONTACT // 2
        cell.rect(MAG["pdc"], c0, DIFF_ENC, c1, W - DIFF_ENC)
        if net == "vdd":
            cell.rect(MAG["li"], c0, frame.iy0 - TAP_W // 2, c1, W - DIFF_ENC + 80)
            continue
        cell.rect(MAG["li"], c0, DIFF_ENC - 80, c1, W - DIFF_ENC + 80)
        cell.rect(MAG["mcon"], c0, DIFF_ENC + 40, c1, W - DIFF_ENC - 40)
        end = cell.rect(MAG["m1"], c1 + M1_COL // 2 - CONTACT // 2 - PULL_UP_PAD, -reach, c1 + (M1_COL - CONTACT) // 2,
                        W - DIFF_ENC + 20)
        cell.label_on(end, "su")
    return cell


# routing

@dataclass(frozen=True)
class Target:
    """A placed shape that a column connects, the x range in which the column may land on it, and the
    height at which it does; a target without a shape only ends the column there."""

    shape: Rect | None
    lo: int
    hi: int
    level: int


def ring_of(inst: Instance) -> tuple[Rect, Rect, Rect, Rect]:
    """The placed metal1 strips of an instance's ring, bottom, top, left and right."""
    net = next(lab.text for lab in inst.cell.labels if lab.text in ("vdd", "vss") and lab.layer == MAG["m1"])
    return tuple(placed(inst, r) for r in ring(inst.cell, net))


def inside(inst: Instance) -> tuple[int, int]:
    """The x range between an instance's ring strips, over which its tracks may be carried."""
    _, _, left, right = ring_of(inst)
    return left.x1 + PAD // 2, right.x0 - PAD // 2


def track(inst: Instance, label: str) -> Target:
    r = placed(inst, pin(inst.cell, label))
    return Target(r, *inside(inst), middle(r)[1])


def pad(inst: Instance, label: str) -> Target:
    r = placed(inst, pin(inst.cell, label))
    return Target(r, r.x0 + VIA // 2, r.x1 - VIA // 2, middle(r)[1])


def strips(inst: Instance) -> tuple[Target, Target]:
    """The bottom and top strips of an instance's ring."""
    bottom, upper, _, _ = ring_of(inst)
    return tuple(Target(r, r.x0 + VIA, r.x1 - VIA, middle(r)[1]) for r in (bottom, upper))


def plate(inst: Instance, label: str) -> Target:
    """A MIM's bottom plate, which a column of its net enters from below."""
    r = placed(inst, pin(inst.cell, label))
    return Target(r, r.x0 + M3_W, r.x1 - M3_W, r.y0 + M3_W)


@dataclass
class Column:
    net: str
    targets: tuple[Target, ...]
    lo: int
    hi: int
    prefer: int
    x: int = 0
    wire: Rect | None = None


class Router:
    """Metal3 columns, each at an x that keeps the metal3 spacing from every other column over the height
    they share, or stands on a column of its own net; the narrowest ranges are placed first."""

    def __init__(self, cell: Cell):
        self.wire = Wiring(cell)
        self.pending: list[Column] = []
        self.placed: list[Column] = []
        self.keepouts: list[tuple[Rect, str, int]] = []

    def column(self, net: str, *targets: Target, lo: int | None = None, hi: int | None = None) -> Column:
        low = max([t.lo for t in targets] + ([lo] if lo is not None else []))
        high = min([t.hi for t in targets] + ([hi] if hi is not None else []))
        low, high = -(-low // GRID) * GRID, high // GRID * GRID
        if low > high:
            raise ValueError(f"{net}: no x lands on all of its shapes ({low} > {high} nm)")
        col = Column(net, targets, low, high, snap((low + high) // 2))
        self.pending.append(col)
        return col

    def keep_out(self, r: Rect, net: str, clearance: int) -> None:
        """Metal3 of `net` that other nets' columns keep `clearance` from."""
        self.keepouts.append((r, net, clearance))

    def place(self, col: Column) -> None:
        levels = [t.level for t in col.targets]
        y0, y1 = min(levels) - M3_W // 2, max(levels) + M3_W // 2
        pitch = M3_W + M3_SPACE
        blocked, merges = [], set()
        for other in self.placed:
            if other.wire.y0 - M3_SPACE < y1 and y0 < other.wire.y1 + M3_SPACE:
                if other.net == col.net:
                    # the same net may share the column, but not stand beside it closer than the spacing
                    blocked += [(other.x - pitch, other.x), (other.x, other.x + pitch)]
                    merges.add(other.x)
                else:
                    blocked.append((other.x - pitch, other.x + pitch))
        for r, net, clear in self.keepouts:
            if net != col.net and r.y0 - clear < y1 and y0 < r.y1 + clear:
                blocked.append((r.x0 - clear - M3_W // 2, r.x1 + clear + M3_W // 2))
        prefer = min(max(col.prefer, col.lo), col.hi)
        candidates = sorted({prefer, *merges, *(a for a, _ in blocked), *(b for _, b in blocked)},
                            key=lambda x: abs(x - prefer))
        for x in candidates:
            if col.lo <= x <= col.hi and all(not a < x < b for a, b in blocked):
                col.x = x
                break
        else:
            raise ValueError(f"{col.net}: no free column between x = {col.lo} and {col.hi} nm")
        col.wire = Rect(MAG["m3"], col.x - M3_W // 2, y0, col.x + M3_W // 2, y1)
        self.placed.append(col)

    def route(self) -> None:
        for col in sorted(self.pending, key=lambda c: c.hi - c.lo):
            self.place(col)
        for col in self.pending:
            for t in col.targets:
                self.land(col.net, col.x, t)
            self.wire.rect(col.net, MAG["m3"], col.wire.x0, col.wire.y0, col.wire.x1, col.wire.y1)

    def land(self, net: str, x: int, t: Target) -> None:
        s = t.shape
        if s is None:
            return
        if s.layer == MAG["m2"]:
            if x - PAD // 2 < s.x0 or x + PAD // 2 > s.x1:
                s = self.wire.horizontal(net, "m2", middle(s)[1], min(s.x0, x - PAD // 2), max(s.x1, x + PAD // 2),
                                         s.height)
            self.wire.on_track(net, x, s)
        elif s.layer == MAG["m1"]:
            self.wire.stack(net, x, middle(s)[1], strap=s.height < VIA)


# layout

def put(cell: Cell, sub: Cell, left: int, bottom: int) -> Instance:
    """Places `sub` with its bounding box's lower left corner at (left, bottom)."""
    x0, y0, _, _ = sub.bbox()
    return cell.place(sub, snap(left) - x0, snap(bottom) - y0)


def width(sub: Cell) -> int:
    x0, _, x1, _ = sub.bbox()
    return x1 - x0


def top(inst: Instance) -> int:
    return bounds(inst)[3]


def ends(inst: Instance) -> tuple[dict[str, int], dict[str, int]]:
    """Limits that keep a column within the left or the right eighth of an instance."""
    lo, hi = inside(inst)
    reach = (hi - lo) // 8
    return {"hi": lo + reach}, {"lo": hi - reach}


def has_label(inst: Instance, label: str) -> bool:
    return any(lab.text == label for lab in inst.cell.labels)


def bias_layout(name: str, cells: dict[str, Cell]) -> Cell:
    cell = Cell(name)
    router = Router(cell)
    wire = router.wire

    # bands from the bottom: tails, output rows, switches, diode row
    tails = put(cell, cells["tails"], -width(cells["tails"]) // 2, 0)
    out_a = put(cell, cells["out_a"], -width(cells["out_a"]) // 2, top(tails) + CELL_GAP)
    out_b = put(cell, cells["out_b"], -width(cells["out_b"]) // 2, top(out_a) + CELL_GAP)
    band = [cells["switch"]] * BITS + [cells["cascode"]]
    left = -(sum(width(c) for c in band) + CELL_GAP * (len(band) - 1)) // 2
    switches = []
    for sub in band:
        switches.append(put(cell, sub, left, top(out_b) + CELL_GAP))
        left += width(sub) + CELL_GAP
    bits, cascode = switches[:BITS], switches[BITS]
    diode = put(cell, cells["diode"], -width(cells["diode"]) // 2, max(top(i) for i in switches) + CELL_GAP)

    # core band: the core row with R_B beside it; above them the replica, the mirror, the start-up row
    # and R_C side by side, the pull-up over the start-up row, the decoupling MIM over the replica
    base = top(diode) + CELL_GAP
    left = -(width(cells["core"]) + CELL_GAP + width(cells["resistor"])) // 2
    core = put(cell, cells["core"], left, base)
    # the resistor's r0 head stands level with the core row's r track, which is carried over to it
    r_track = placed(core, pin(cells["core"], "r"))
    head = pin(cells["resistor"], "r0")
    resistor = cell.place(cells["resistor"], snap(bounds(core)[2] + CELL_GAP - cells["resistor"].bbox()[0]),
                          snap(middle(r_track)[1] - middle(head)[1]))
    upper = max(top(core), top(resistor)) + CELL_GAP
    replica = put(cell, cells["replica"], bounds(core)[0], upper)
    mirror = put(cell, cells["mirror"], bounds(replica)[2] + CELL_GAP, upper)
    startup = put(cell, cells["startup"], bounds(mirror)[2] + CELL_GAP, upper)
    copy = put(cell, cells["copy"], bounds(startup)[2] + CELL_GAP, upper)
    su_pad = pin(cells["pull_up"], "su")
    su_track = placed(startup, pin(cells["startup"], "su"))
    pull_up = cell.place(cells["pull_up"], snap(middle(su_track)[0] - middle(su_pad)[0]),
                         snap(max(top(mirror), top(startup)) + CELL_GAP - cells["pull_up"].bbox()[1]))
    # the vcasc column ends in a via3 between the replica and the MIM, CLEAR below the MIM
    decap = cell.place(cells["decap"], bounds(replica)[0] - cells["decap"].bbox()[0], top(replica) + 2 * CLEAR + M3_W)
    side = round(DECAP_SIDE * 1000)
    router.keep_out(Rect(MAG["m3"], decap.x, decap.y, decap.x + side, decap.y + side), "vdd", CLEAR)

    columns: dict[str, list[Column]] = {}

    def connect(net: str, *targets: Target, **limits) -> Column:
        col = router.column(net, *targets, **limits)
        columns.setdefault(net, []).append(col)
        return col

    # switches: down to the output rows and the tails, up to the diode row
    tail_ring = strips(tails)
    for k, bit in enumerate(bits):
        connect("m", pad(bit, "g"), track(bit, "m"), pad(tails, "g"), track(tails, "dr"))
        connect(f"x{k}", track(bit, "x"), *([track(out_b, f"x{k}")] if has_label(out_b, f"x{k}") else []),
                track(out_a, f"x{k}"))
        connect(f"sd{k}", track(bit, "sd"), track(diode, f"sd{k}"))
        connect("g2", track(bit, "g2"), track(diode, "g2"))
        connect("vss", track(bit, "vss"), tail_ring[1])
        connect("vdd", strips(out_b)[1], *strips(bit), strips(diode)[0])
    connect("m", pad(cascode, "g"), track(cascode, "d"), pad(tails, "g"), track(tails, "dr"))
    connect("xb", track(cascode, "s"), track(out_b, "xb"), track(out_a, "xb"))
    connect("vdd", strips(out_b)[1], *strips(cascode), strips(diode)[0])

    # g2: the output rows' gates, the diode row and the core row's mc
    connect("g2", pad(out_a, "g"), pad(out_b, "g"), track(diode, "g2"), pad(diode, "g"), track(core, "g2"))

    # vcasc: tails to the replica, on to a via3 under the MIM's top plate
    via3_y = decap.y - CLEAR - M3_W // 2
    vcasc = connect("vcasc", track(tails, "d9"), track(replica, "d"), pad(replica, "g"),
                    Target(None, decap.x + TOP_INSET + STUB_W // 2, decap.x + side - TOP_INSET - STUB_W // 2, via3_y))

    # core
    connect("n1", track(core, "n1"), pad(core, "g"), track(mirror, "d1"))
    connect("n1", track(core, "n1"), pad(core, "g"), pad(startup, "g"))
    connect("p", track(core, "p"), track(mirror, "dr"), pad(mirror, "g"))
    connect("p", track(core, "p"), track(startup, "p"))                      # ms drain
    connect("su", pad(startup, "su_gate"), track(startup, "su"))             # ms gate
    connect("su", track(startup, "su"), pad(pull_up, "su"))

    # supplies
    for limits in ends(tails):
        connect("vss", tail_ring[0], track(tails, "s"), tail_ring[1], **limits)
    for limits in ends(core):
        connect("vss", tail_ring[1], *strips(core), track(core, "s"), **limits)
    connect("vss", strips(core)[1], *strips(startup), track(startup, "s"), pad(pull_up, "g"))
    connect("vss", tail_ring[1], strips(resistor)[0], pad(resistor, "r1"))
    connect("rc", track(core, "rc"), pad(copy, "r0"))
    connect("vss", strips(resistor)[1], *strips(copy), pad(copy, "r1"))
    for limits in ends(out_a):
        connect("vdd", *strips(out_a), track(out_a, "s"), *strips(out_b), track(out_b, "s"), **limits)
    for limits in ends(diode):
        connect("vdd", strips(out_b)[1], *strips(diode), track(diode, "s"), **limits)
    connect("vdd", strips(diode)[1], *strips(mirror), track(mirror, "s"), strips(pull_up)[0])
    connect("vdd", strips(diode)[1], *strips(replica), track(replica, "s"))
    connect("vdd", strips(replica)[1], plate(decap, "c1"))

    router.route()

    # the MIM's top plate down to the via3 on the vcasc column
    x = vcasc.x
    wire.square("vcasc", MAG["via3"], x, via3_y, RULE["via3"])
    cell.rect(MAG["m4"], x - STUB_W // 2, via3_y - STUB_W // 2, x + STUB_W // 2, decap.y + TOP_INSET + STUB_W)

    # r: the core row's track carried on metal2 over the resistor's r0 head, and a via1 onto it
    x_head = middle(placed(resistor, head))[0]
    r_wire = wire.horizontal("r", "m2", middle(r_track)[1], r_track.x0, x_head + PAD // 2, r_track.height)
    wire.square("r", MAG["via1"], x_head, middle(r_track)[1], VIA)

    # t0..t4 on a metal2 pad over each switch's gate strap
    shapes: dict[str, Rect] = {}
    for k in range(BITS):
        strap = placed(bits[k], pin(cells["switch"], "t"))
        x, y = strap.x0 + VIA, middle(strap)[1]
        shapes[f"t{k}"] = wire.stack(f"t{k}", x, y, up_to="m2", strap=True)

    clashes = crowding(cell, wire)
    if clashes:
        raise ValueError(f"{name}: wires too close: {'; '.join(clashes[:5])}")

    # labels: the ports in order, then the inner nets
    shapes |= {net: cols[0].wire for net, cols in columns.items()}
    shapes["r"] = r_wire
    for k, net in enumerate(PORTS[BITS:BITS + 8]):
        t = placed(tails, pin(cells["tails"], f"d{k + 1}"))
        shapes[net] = wire.rect(net, MAG["m2"], t.x0, t.y0, t.x1, t.y1)
    for net in PORTS:
        cell.label_on(shapes[net], net)
    for net in INNER:
        cell.label_on(shapes[net], net, port=False)
    return cell


def crowding(cell: Cell, wire: Wiring) -> list[str]:
    """Metal2 and metal3 of the top cell and the sub-cells' labelled shapes on those layers, joined where
    they touch: pieces that join two nets, and pieces closer than the layer's spacing without touching,
    whatever their nets."""
    shapes = list(wire.shapes)
    for inst in cell.instances:
        for lab in inst.cell.labels:
            if lab.layer in SPACING:
                shapes.append((placed(inst, pin(inst.cell, lab.text)), f"{inst.cell.name}:{lab.text}"))
    shapes.sort(key=lambda s: s[0].x0)
    group = list(range(len(shapes)))

    def root(k: int) -> int:
        while group[k] != k:
            group[k] = group[group[k]]
            k = group[k]
        return k

    close = []
    reach = max(SPACING.values())
    for k, (a, _) in enumerate(shapes):
        for j in range(k + 1, len(shapes)):
            b = shapes[j][0]
            if b.x0 > a.x1 + reach:
                break
            if a.layer != b.layer:
                continue
            if gap(a, b) <= 0:
                group[root(j)] = root(k)
            elif gap(a, b) < SPACING[a.layer]:
                close.append((k, j))
    found = [f"{shapes[k][1]} and {shapes[j][1]} on {shapes[k][0].layer} {gap(shapes[k][0], shapes[j][0])} nm "
             f"apart at ({shapes[k][0].x0}, {shapes[k][0].y0})" for k, j in close if root(k) != root(j)]
    nets: dict[int, set[str]] = {}
    for k, (_, net) in enumerate(shapes):
        if ":" not in net:
            nets.setdefault(root(k), set()).add(net)
    found += [f"{' and '.join(sorted(joined))} touch" for joined in nets.values() if len(joined) > 1]
    return found


def gap(a: Rect, b: Rect) -> int:
    """The gap between two rectangles, negative where they overlap."""
    return max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)


# schematic

def mos(polarity: str, size: tuple[float, float], fingers: int):
    # mult = m puts the whole device's area under the kit's mismatch root, as in the primitives
    p = sky130.Sky130MosParams(w=size[0], l=size[1], nf=1, m=fingers, mult=fingers)
    return (s130.NMOS_5p5V_D10_STD if polarity == "n" else s130.PMOS_5p5V_D10_STD)(p)


def bias_module(name: str, resistor: h.Module, copy: h.Module, mirror: h.Module, tails: h.Module, fixed: int,
                base: int) -> h.Module:
    m = h.Module(name=name)
    for port in PORTS:
        m.add(h.Port(name=port))
    net = {port: getattr(m, port) for port in PORTS}
    net |= {n: m.add(h.Signal(name=n)) for n in INNER + ("su1", "su2", "su3")}
    vdd, vss = net["vdd"], net["vss"]

    # core
    m.add(mos("n", CORE, MA)(d=net["n1"], g=net["n1"], s=vss, b=vss), name="ma")
    m.add(mos("n", CORE, MB)(d=net["p"], g=net["n1"], s=net["r"], b=vss), name="mb")
    m.add(mos("n", CORE, MC)(d=net["g2"], g=net["n1"], s=net["rc"], b=vss), name="mc")
    m.add(resistor(r0=net["r"], r1=vss, vss=vss), name="rb")
    m.add(copy(r0=net["rc"], r1=vss, vss=vss), name="rc")
    m.add(mirror(g=net["p"], s=vdd, dr=net["p"], d1=net["n1"], vdd=vdd), name="mirror")

    # start-up
    chain = [vdd, net["su1"], net["su2"], net["su3"], net["su"]]
    for k in range(PULL_UP_GATES):
        m.add(mos("p", PULL_UP, 1)(d=chain[k + 1], g=vss, s=chain[k], b=vdd), name=f"pu{k + 1}")
    m.add(mos("n", START, MS2)(d=net["su"], g=net["n1"], s=vss, b=vss), name="ms2")
    m.add(mos("n", START, 1)(d=net["p"], g=net["su"], s=vss, b=vss), name="ms")

    # ratio stage, switches and the base cascode
    g2, master = net["g2"], net["m"]
    m.add(mos("p", RATIO, fixed)(d=g2, g=g2, s=vdd, b=vdd), name="df")
    m.add(mos("p", RATIO, base)(d=net["xb"], g=g2, s=vdd, b=vdd), name="ob")
    for k in range(BITS):
        t, sd, x = net[f"t{k}"], net[f"sd{k}"], net[f"x{k}"]
        m.add(mos("p", RATIO, 2 ** k)(d=sd, g=g2, s=vdd, b=vdd), name=f"ds{k}")
        m.add(mos("p", RATIO, 2 ** k)(d=x, g=g2, s=vdd, b=vdd), name=f"ol{k}")
        m.add(mos("p", SWITCH, 1)(d=g2, g=t, s=sd, b=vdd), name=f"ss{k}")
        m.add(mos("p", SWITCH, 1)(d=master, g=master, s=x, b=vdd), name=f"on{k}")
        m.add(mos("p", SWITCH, 1)(d=vss, g=t, s=x, b=vdd), name=f"dp{k}")
    m.add(mos("p", SWITCH, CASCODE_FINGERS)(d=master, g=master, s=net["xb"], b=vdd), name="cb")

    # master, tails, replica and its decoupling
    outs = {f"d{k + 1}": net[port] for k, port in enumerate(PORTS[BITS:BITS + 8])}
    m.add(tails(g=master, dr=master, s=vss, vss=vss, d9=net["vcasc"], **outs), name="tails")
    m.add(mos("p", REPLICA, REPLICA_FINGERS)(d=net["vcasc"], g=net["vcasc"], s=vdd, b=vdd), name="replica")
    decap = MimParams(w=DECAP_SIDE, l=DECAP_SIDE, mult=1, m=1)
    m.add(MIM_M3_1(decap)(c0=net["vcasc"], c1=vdd), name="decap")
    return m


def bias_cgm(resistor, copy, mirror, tails, fixed: int, base: int, name: str = "bias_cgm"):
    """(hdl21 module, Cell). resistor, copy, mirror and tails are the (module, Cell) of R_B and R_C (ports
    r0 r1 vss), the core's PMOS mirror (g s dr d1 vdd) and the master and tail array (g s dr d1..d9 vss)."""
    # the base output is halved between the two output rows, so each must hold one finger of it
    for what, count, least in (("fixed diode", fixed, 1), ("base output", base, 2)):
        if not isinstance(count, int) or count < least:
            raise ValueError(f"the {what} needs a whole number of fingers, at least {least}, not {count!r}")
    out_a, out_b = output_rows(base)
    cells = {
        "tails": tails[1], "out_a": out_a, "out_b": out_b, "switch": switch_cell(),
        "cascode": ringed_device("p", SWITCH[0], SWITCH[1], CASCODE_FINGERS, name=CASCODE_CELL)[1],
        "diode": diode_row(fixed), "core": core_row(), "resistor": resistor[1], "copy": copy[1],
        "mirror": mirror[1], "startup": startup_row(), "pull_up": pull_up_cell(),
        "replica": ringed_device("p", REPLICA[0], REPLICA[1], REPLICA_FINGERS, name=REPLICA_CELL)[1],
        "decap": mim_unit(DECAP_SIDE),
    }
    cell = bias_layout(name, cells)
    return bias_module(name, resistor[0], copy[0], mirror[0], tails[0], fixed, base), cell
