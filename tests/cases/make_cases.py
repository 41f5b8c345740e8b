"""Tiny GDS cases for tests/test_geometry.py, written with klayout.db; no GDS of them is committed.

The tests call write_cases(tmp_path). To look at the cases: .venv/bin/python tests/cases/make_cases.py DIR

Each case is one flat cell named as its file. A finger stands on its own diffusion island: a 500 nm gate
in 400 nm of diffusion each side, each terminal brought by one licon to a li pad that carries the net's
label on 67/5. Islands stand at a 1700 nm pitch.

Wiring. The pieces of one net are joined by metal, as in a built cell, never by a label's name alone
(the check fails a label that names two unconnected pieces: an open). Every labelled contact is a port;
at write time each net of two or more ports gets a metal2 bus above the cell, and each port a metal1
stub up to it (through a via stack from li, metal3 or metal4). A case may leave one port off its bus
(an open under one label), wire a net whose contacts carry no label, or join two nets by an li strap
(a short). A p-tap ring (tap 410 nm wide, licon squares every 340 nm along its centre line, corners
included) stands 1000 nm clear of the row; a label on it stands on an li pad over one of its contacts,
and is a port like any other.

A MIM case is an array of units at a 4000 nm pitch in x and y. A unit is a 2000 nm capm square (89/44)
over its own metal3 bottom plate, 300 nm larger each side and labelled vss on 70/5, with a 200 nm via3
at its centre up to a metal4 pad that carries the top net's label on 71/5. A capacitor unit's pad
reaches right by a metal4 stub into the channel between columns, to its net's port there (one place a
net, clear of the plates); each bottom plate has a vss port in its left margin. A dummy's pad also reaches
past the capm's left edge to a second via3 onto the bottom plate, which joins its plates. The array is
drawn as a picture, top row first: A, B, C are units of c1, c2, c3, D a dummy, "." an empty site. The
capacitors that a case declares (`Case.capacitors`, what the library would declare for a built array)
are the picture's units, unless the case says otherwise.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from baocel.pdk import GDS  # noqa: E402

L = 500            # gate length, nm
W = 2000           # finger width unless a case says otherwise, nm
SD = 400           # diffusion beside a gate
PITCH_X = 2 * SD + L + 400
CONTACT = 170
RING_PITCH = 340
TAP_W = 410
RING_CLEAR = 1000


@dataclass(frozen=True)
class Device:
    gate: str | None     # None: the gate carries no label
    left: str
    right: str


PAIR = {"A": Device("ga", "sa", "da"), "B": Device("gb", "sb", "db"), "C": Device("gc", "sc", "dc"),
        "D": Device("vss", "vss", "vss")}
# two devices of one gate net and one source, told apart only by their drains: a mirror
MIRROR = {"M": Device("g", "s", "d1"), "N": Device("g", "s", "d2"), "D": Device("vss", "vss", "vss")}


class Case:
    def __init__(self, name: str, hidden: frozenset[str] = frozenset(), off_bus: tuple[str, int] | None = None):
        """hidden: nets whose contacts are wired but carry no label. off_bus: (net, k) leaves the net's
        k-th port (in the order drawn) off the net's bus: the label stays, the metal does not join it."""
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.hidden = hidden
        self.off_bus = off_bus
        self.ports: list[tuple[str, int, int, str]] = []   # (net, x, y, the metal it lands on)
        self.capacitors: dict[str, int] = {}

    def port(self, net: str, x: int, y: int, metal: str) -> None:
        self.ports.append((net, x, y, metal))

    def _stack_to_m1(self, x: int, y: int, metal: str) -> None:
        """Vias and landing pads from `metal` at (x, y) down to metal1."""
        if metal == "li":
            self.box("mcon", x - 85, y - 85, x + 85, y + 85)
            return
        if metal == "m4":
            self.box("via3", x - 100, y - 100, x + 100, y + 100)
            self.box("m3", x - 200, y - 200, x + 200, y + 200)
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("m2", x - 200, y - 200, x + 200, y + 200)
        self.box("via1", x - 75, y - 75, x + 75, y + 75)

    def wire(self) -> None:
        """Each net of two or more ports: a metal2 bus above the cell, a metal1 stub from each port up to it."""
        nets: dict[str, list[tuple[int, int, str]]] = {}
        for net, x, y, metal in self.ports:
            nets.setdefault(net, []).append((x, y, metal))
        top = self.cell.bbox().top
        buses = 0
        for net in sorted(nets):
            ports = nets[net]
            if len(ports) < 2:
                continue
            if self.off_bus and self.off_bus[0] == net:
                ports = ports[:self.off_bus[1]] + ports[self.off_bus[1] + 1:]
            y_bus = top + 1000 + 700 * buses
            buses += 1
            for x, y, metal in ports:
                self._stack_to_m1(x, y, metal)
                self.box("m1", x - 115, y - 115, x + 115, y_bus + 115)
                self.box("via1", x - 75, y_bus - 75, x + 75, y_bus + 75)
            xs = [x for x, _, _ in ports]
            self.box("m2", min(xs) - 150, y_bus - 150, max(xs) + 150, y_bus + 150)

    def box(self, key: str, x0: int, y0: int, x1: int, y1: int) -> None:
        self.cell.shapes(self.layout.layer(*GDS[key])).insert(db.Box(x0, y0, x1, y1))

    def text(self, key: str, name: str, x: int, y: int) -> None:
        self.cell.shapes(self.layout.layer(*GDS[key])).insert(db.Text(name, db.Trans(x, y)))

    def contact(self, net: str | None, x: int, y: int) -> None:
        """A licon at (x, y) under a li pad, with the net's label on the pad (none for a hidden net), and
        a port there; None: no label and no port."""
        c = CONTACT // 2
        self.box("licon", x - c, y - c, x + c, y + c)
        self.box("li", x - c - 80, y - c - 80, x + c + 80, y + c + 80)
        if net is not None:
            if net not in self.hidden:
                self.text("li_label", net, x, y)
            self.port(net, x, y, "li")

    def finger(self, dev: Device, x0: int, y0: int, w: int) -> None:
        gx = x0 + SD
        self.box("diff", x0, y0, x0 + 2 * SD + L, y0 + w)
        self.box("poly", gx, y0 - 200, gx + L, y0 + w + 700)   # poly contact pad above the diffusion
        self.contact(dev.gate, gx + L // 2, y0 + w + 500)
        self.contact(dev.left, x0 + SD // 2, y0 + w // 2)
        self.contact(dev.right, x0 + SD + L + SD // 2, y0 + w // 2)

    def row(self, order: str, devices: dict[str, Device], shift: dict[int, tuple[int, int]] | None = None,
            width: dict[int, int] | None = None, hvi: bool = True) -> db.Box:
        """Fingers left to right; finger k moved by shift[k] (nm) and shift[k] wide. Returns the row's box."""
        shift, width = shift or {}, width or {}
        for k, d in enumerate(order):
            dx, dy = shift.get(k, (0, 0))
            self.finger(devices[d], k * PITCH_X + dx, dy, width.get(k, W))
        box = self.cell.bbox()
        if hvi:
            self.box("hvi", box.left - 100, box.bottom - 100, box.right + 100, box.top + 100)
        return box

    def ring(self, inner: db.Box, cut: int | None = None, missing: frozenset[int] = frozenset(),
             contacts: bool = True, wide_left: int = 0, tab: bool = False, labels: tuple[str, ...] = ()) -> None:
        """A tap ring whose inner edge encloses `inner`. Contacts are numbered from the lower-left corner
        anticlockwise; `missing` leaves some out, `cut` removes the tap (and contact) over one pitch there.
        wide_left (a multiple of 680 nm) widens the left side outwards by that much, its contacts on its own
        centre line, which stands wide_left/2 further left; tab adds a 1000 x 500 nm piece of tap below
        the bottom side's middle, so that the ring is no longer a rectangular frame. labels: the k-th
        name stands on contact 2k, on an li pad with its port."""
        half = TAP_W // 2
        cx0, cy0 = inner.left - RING_CLEAR - half, inner.bottom - RING_CLEAR - half
        cw = -(-(inner.width() + 2 * RING_CLEAR + TAP_W) // RING_PITCH) * RING_PITCH
        ch = -(-(inner.height() + 2 * RING_CLEAR + TAP_W) // RING_PITCH) * RING_PITCH
        cx1, cy1 = cx0 + cw, cy0 + ch
        if wide_left:
            assert wide_left % (2 * RING_PITCH) == 0, "the widened side's centre line must stay on the pitch"
            cx0 -= wide_left // 2
            cw = cx1 - cx0
        nx, ny = cw // RING_PITCH, ch // RING_PITCH
        centres = ([(cx0 + k * RING_PITCH, cy0) for k in range(nx)] + [(cx1, cy0 + k * RING_PITCH) for k in range(ny)]
                   + [(cx1 - k * RING_PITCH, cy1) for k in range(nx)] + [(cx0, cy1 - k * RING_PITCH) for k in range(ny)])
        tap = db.Region()
        tap.insert(db.Box(cx0 - half - wide_left // 2, cy0 - half, cx1 + half, cy0 + half))
        tap.insert(db.Box(cx0 - half - wide_left // 2, cy1 - half, cx1 + half, cy1 + half))
        tap.insert(db.Box(cx0 - half - wide_left // 2, cy0 - half, cx0 + half + wide_left // 2, cy1 + half))
        tap.insert(db.Box(cx1 - half, cy0 - half, cx1 + half, cy1 + half))
        if tab:
            xm = (cx0 + cx1) // 2
            tap.insert(db.Box(xm - 500, cy0 - half - 500, xm + 500, cy0 - half))
        if cut is not None:
            x, y = centres[cut]
            tap -= db.Region(db.Box(x - RING_PITCH // 2, y - TAP_W, x + RING_PITCH // 2, y + TAP_W))
            missing = missing | {cut}
        self.cell.shapes(self.layout.layer(*GDS["tap"])).insert(tap.merged())
        c = CONTACT // 2
        if contacts:
            for k, (x, y) in enumerate(centres):
                if k not in missing:
                    self.box("licon", x - c, y - c, x + c, y + c)
        for k, net in enumerate(labels):
            x, y = centres[2 * k]
            self.box("li", x - c - 80, y - c - 80, x + c + 80, y + c + 80)
            self.text("li_label", net, x, y)
            self.port(net, x, y, "li")

    def write(self, out: Path) -> None:
        self.wire()
        self.layout.write(str(out / f"{self.name}.gds"))


MIM_SIDE = 2000   # capm square, nm
MIM_PITCH = 4000
M3_ENC = 300      # bottom plate beyond the capm
CUT = 200         # via3 square
MIM_NETS = {"A": "c1", "B": "c2", "C": "c3", "D": "vss"}
# a capacitor's port in the channel right of its unit: 550 nm past the capm (250 past the bottom plate,
# whose edge the port's 400 nm metal3 pad clears by 50), then 300 nm a net
CHANNEL_FIRST, CHANNEL_STEP = 550, 300
CHANNEL_SLOT = {"c1": 0, "c2": 1, "c3": 2}
# two capacitors, each point-symmetric about the centre site: c1 5 units, c2 4, both centroids at the centre
MIM_PASS = ["DDDDD", "DABAD", "DBABD", "DABAD", "DDDDD"]
# three capacitors of 2 units each, each pair of units point-symmetric about the centre site
MIM_THREE = ["DDDDD", "DACBD", "DDDDD", "DBCAD", "DDDDD"]
# c1 and c2 of 4 units each around a dummy at the centre site
MIM_INNER = ["DDDDD", "DABAD", "DBDBD", "DABAD", "DDDDD"]


def mim_unit(case: Case, x0: int, y0: int, top: str | None, dummy: bool, w: int = MIM_SIDE, h: int = MIM_SIDE,
             capm: bool = True, m3: str = "plate", joined: bool = True) -> None:
    """One unit whose capm's lower-left corner is (x0, y0). top: the pad's label (None: no label).
    dummy: its plates are joined, unless joined is False (a dummy whose plates only share a label).
    m3: "plate" (one bottom plate labelled vss), "none" (no metal3 under it) or "split" (the plate in two
    halves 400 nm apart, labelled vss and vdd, both under the capm)."""
    xc, yc = x0 + w // 2, y0 + h // 2
    if capm:
        case.box("capm", x0, y0, x0 + w, y0 + h)
    if m3 == "plate":
        case.box("m3", x0 - M3_ENC, y0 - M3_ENC, x0 + w + M3_ENC, y0 + h + M3_ENC)
        case.text("m3_label", "vss", x0 - M3_ENC // 2, yc)
        case.port("vss", x0 - M3_ENC // 2, yc - 600, "m3")
    elif m3 == "split":
        case.box("m3", x0 - M3_ENC, y0 - M3_ENC, xc - 200, y0 + h + M3_ENC)
        case.text("m3_label", "vss", x0 - M3_ENC // 2, yc)
        case.port("vss", x0 - M3_ENC // 2, yc - 600, "m3")
        case.box("m3", xc + 200, y0 - M3_ENC, x0 + w + M3_ENC, y0 + h + M3_ENC)
        case.text("m3_label", "vdd", x0 + w + M3_ENC // 2, yc)
    case.box("via3", xc - CUT // 2, yc - CUT // 2, xc + CUT // 2, yc + CUT // 2)
    case.box("m4", x0 + 100, y0 + 100, x0 + w - 100, y0 + h - 100)
    if top is not None:
        case.text("m4_label", top, xc, yc)
        if not dummy:
            # a metal4 stub right into the channel, to the net's own place there, clear of both plates
            x_port = x0 + w + CHANNEL_FIRST + CHANNEL_STEP * CHANNEL_SLOT.get(top, 0)
            case.box("m4", x0 + w - 100, yc - 150, x_port + 150, yc + 150)
            case.port(top, x_port, yc, "m4")
    if dummy and joined:
        # the cut stands on the bottom plate between its edge (x0 - 300) and the capm (x0)
        case.box("via3", x0 - 250, yc - CUT // 2, x0 - 50, yc + CUT // 2)
        case.box("m4", x0 - 290, yc - 150, x0 + 200, yc + 150)


def mim(name: str, picture: list[str], shift: dict[tuple[int, int], tuple[int, int]] | None = None,
        size: dict[tuple[int, int], tuple[int, int]] | None = None, unlabelled: frozenset = frozenset(),
        m3: dict[tuple[int, int], str] | None = None, capm: bool = True, unjoined: frozenset = frozenset(),
        off_bus: tuple[str, int] | None = None, no_capm: frozenset = frozenset()) -> Case:
    """An array from its picture, top row first; site (r, c) counts rows from the top. shift moves a
    whole unit (nm), size makes its capm w x h (nm, from its lower-left corner), unlabelled leaves its
    top plate without a label, m3 sets its bottom plate (see mim_unit), unjoined leaves a dummy's plates
    apart, off_bus leaves one port off its net's bus (see Case), no_capm leaves the capm out of some
    units (capm=False, out of all), so that their via3 lands on the bottom plate."""
    shift, size, m3 = shift or {}, size or {}, m3 or {}
    case = Case(name, off_bus=off_bus)
    for kind, net in MIM_NETS.items():
        n = sum(line.count(kind) for line in picture)
        if kind != "D" and n:
            case.capacitors[net] = n
    for r, line in enumerate(picture):
        for c, kind in enumerate(line):
            if kind == ".":
                continue
            dx, dy = shift.get((r, c), (0, 0))
            w, h = size.get((r, c), (MIM_SIDE, MIM_SIDE))
            mim_unit(case, c * MIM_PITCH + dx, (len(picture) - 1 - r) * MIM_PITCH + dy,
                     None if (r, c) in unlabelled else MIM_NETS[kind], kind == "D", w, h,
                     capm and (r, c) not in no_capm, m3.get((r, c), "plate"), (r, c) not in unjoined)
    return case


def mim_cases() -> list[Case]:
    out = [
        mim("mim_pass", MIM_PASS),
        # c2 has 4 equal units: moving one of them by d moves c2's centroid d/4, so 24 nm makes 6 nm,
        # 16 nm makes 4 nm; (12, 16) nm makes (3, 4) nm, a distance of 5.0 nm; (16, 16) makes 5.7 nm. The
        # unit moved is inside the ring, so the array's bounding box stays.
        mim("mim_offset_6nm", MIM_PASS, shift={(1, 2): (24, 0)}),
        mim("mim_offset_4nm", MIM_PASS, shift={(1, 2): (16, 0)}),
        mim("mim_offset_3x_4y", MIM_PASS, shift={(1, 2): (12, 16)}),
        mim("mim_offset_4x_4y", MIM_PASS, shift={(1, 2): (16, 16)}),
        # each of c1, c2, c3 has 2 units: moving one by d moves its centroid d/2. Offsets of c1, c2, c3:
        # (6, 2, 0) nm, worst the first; (2, 0, 6) nm, worst the last
        mim("mim_worst_first", MIM_THREE, shift={(1, 1): (12, 0), (1, 3): (4, 0)}),
        mim("mim_worst_last", MIM_THREE, shift={(1, 1): (4, 0), (1, 2): (12, 0)}),
        # the bottom edge's middle site empty: the ring of dummies is open there
        mim("mim_edge_empty", [*MIM_PASS[:4], "DD.DD"]),
        # c1 on the middle sites of the top and bottom edges, point-symmetric, so only the dummies fail
        mim("mim_edge_capacitor", ["DDADD", *MIM_PASS[1:4], "DDADD"]),
        mim("mim_small", ["AB", "BA"]),
        mim("mim_unlabelled_top", MIM_PASS, unlabelled=frozenset({(2, 2)})),
        mim("mim_no_m3", MIM_PASS, m3={(1, 2): "none"}),
        mim("mim_two_m3", MIM_PASS, m3={(2, 1): "split"}),
        mim("mim_no_capm", MIM_PASS, capm=False),
        # a dummy whose plates are both labelled vss, with no via3 between them: the label claims a join
        # that the layout does not make
        mim("mim_dummy_unjoined", MIM_PASS, unjoined=frozenset({(0, 0)})),
        # tests/test_geometry.py holds the hand calculation: c1's second unit is 2000 x 1500 nm
        mim("mim_hand", ["DDDDD", "DABAD", "DDDDD"], size={(1, 3): (2000, 1500)}),
        # c2's first unit (top row first, left to right) keeps its label but not its wire: an open
        mim("mim_open_top", MIM_PASS, off_bus=("c2", 0)),
        # The weaknesses of design review G2. One of c2's units without
        # its capm: its via3 lands on the bottom plate and joins c2 to vss, a short
        mim("mim_short_top", MIM_PASS, no_capm=frozenset({(1, 2)})),
        # a dummy at the centre, then the centre site empty: a hole inside the ring
        mim("mim_inner_dummy", MIM_INNER),
        mim("mim_inner_hole", [*MIM_INNER[:2], "DB.BD", *MIM_INNER[3:]]),
        # a whole row, then a whole column, of sites empty: the rows (columns) left are not at one pitch
        mim("mim_row_empty", ["DDDDD", "DABAD", ".....", "DABAD", "DDDDD"]),
        mim("mim_column_empty", ["DD.DD", "DA.AD", "DB.BD", "DA.AD", "DD.DD"]),
        # the top row 2000 nm higher: half a pitch off the grid of the others; then 995 and 1005 nm
        # higher, either side of the quarter pitch that the check allows
        mim("mim_row_off_pitch", MIM_PASS, shift={(0, c): (0, 2000) for c in range(5)}),
        mim("mim_row_off_995", MIM_PASS, shift={(0, c): (0, 995) for c in range(5)}),
        mim("mim_row_off_1005", MIM_PASS, shift={(0, c): (0, 1005) for c in range(5)}),
    ]
    # a passing array with one MOS finger beside it
    with_gate = mim("mim_with_gate", MIM_PASS)
    with_gate.finger(PAIR["A"], 6 * MIM_PITCH, 0, W)
    out.append(with_gate)
    return out


def pair(name: str, order: str, devices: dict[str, Device] = PAIR, hidden: frozenset[str] = frozenset(),
         off_bus: tuple[str, int] | None = None, strap: tuple[int, int] | None = None,
         ring_labels: tuple[str, ...] = (), **row) -> Case:
    """strap: an li strap joins the gate contacts of two fingers (of the full width W)."""
    case = Case(name, hidden, off_bus)
    case.ring(case.row(order, devices, **row), labels=ring_labels)
    if strap:
        y = W + 500
        x0, x1 = (k * PITCH_X + SD + L // 2 for k in sorted(strap))
        case.box("li", x0, y - 165, x1, y + 165)
    return case


def bare_ring(name: str, **ring) -> Case:
    case = Case(name)
    case.ring(db.Box(0, 0, 6000, 3000), **ring)
    return case


def cases() -> list[Case]:
    out = [
        pair("abba", "DABBAD"), pair("baab", "DBAABD"), pair("abab", "DABABD"), pair("baba", "DBABAD"),
        # finger 1 is the first A: moving it 8 nm moves A's centroid 4 nm
        pair("offset_4nm", "DABBAD", shift={1: (8, 0)}), pair("offset_6nm", "DABBAD", shift={1: (12, 0)}),
        pair("offset_3x_4y", "DABBAD", shift={1: (6, 8)}), pair("offset_4x_4y", "DABBAD", shift={1: (8, 8)}),
        # three groups A B C, whose first fingers are 1, 2, 3. Centroid offsets (x) of A, B, C: (2, 0, 6) nm,
        # worst pair B-C leaves out the first group; (0, 6, 2) nm, worst A-B leaves out the last; (2, 4, 0)
        # nm, worst B-C 4 nm, passes
        pair("worst_last", "DABCCBAD", shift={1: (4, 0), 3: (12, 0)}),
        pair("worst_first", "DABCCBAD", shift={2: (12, 0), 3: (4, 0)}),
        pair("worst_4nm", "DABCCBAD", shift={1: (4, 0), 2: (8, 0)}),
        pair("mirror_aabb", "DMMNND", MIRROR), pair("mirror_abba", "DMNNMD", MIRROR),
        pair("unlabelled_gate", "DABBAD", {**PAIR, "B": Device(None, "sb", "db")}),
        pair("thin_oxide", "DABBAD", hvi=False),
        pair("one_group", "DAAAAD"),
        pair("single_device", "DAAD"),
        pair("hand", "AAB", width={1: 1000, 2: 1500}),
        bare_ring("ring_closed"), bare_ring("ring_cut", cut=8),
        bare_ring("ring_missing_one", missing=frozenset({8})),
        # the worst gap (1020 nm, two contacts out) stands after or across the start of the centre line,
        # a lesser one (680 nm) elsewhere
        bare_ring("ring_missing_wrap_worst", missing=frozenset({0, 1, 30})),
        bare_ring("ring_missing_mid_worst", missing=frozenset({0, 30, 31})),
        bare_ring("ring_no_licon", contacts=False),
        # The weaknesses named when the check was first built, as cases (tests/test_geometry.py):
        # the first A finger's source keeps its label sa but is not wired to the other sa: an open
        pair("open_same_label", "DABBAD", off_bus=("sa", 0)),
        # B's drain is wired as one net, but no label names it
        pair("unlabelled_diffusion", "DABBAD", hidden=frozenset({"db"})),
        # the left side 1090 nm wide, the others 410: every contact in place, then contact 1 (the second
        # on the bottom side, beside the wide side's corner) left out, a real gap of 680 nm
        bare_ring("ring_wide_side", wide_left=2 * RING_PITCH),
        bare_ring("ring_wide_side_missing", wide_left=2 * RING_PITCH, missing=frozenset({1})),
        bare_ring("ring_tab", tab=True),
        # design review G2: A's and B's gates joined by a strap; the ring joined to A's drain; a bare
        # ring that carries two names; and the ring on vss alone, which passes
        pair("gate_strap", "DABBAD", strap=(1, 2)),
        pair("pair_ring_on_drain", "DABBAD", ring_labels=("vss", "da")),
        pair("pair_ring_on_vss", "DABBAD", ring_labels=("vss",)),
        bare_ring("ring_short", labels=("vdd", "vss")),
    ]
    ring_gate = Case("ring_gate")
    ring_gate.ring(ring_gate.row("A", PAIR))
    outside = Case("gate_outside_ring")
    outside.ring(outside.row("DABBAD", PAIR))
    outside.finger(PAIR["D"], -RING_CLEAR - 3 * PITCH_X, 0, W)
    outside.box("hvi", -RING_CLEAR - 3 * PITCH_X - 100, -300, -RING_CLEAR - 2 * PITCH_X, W + 800)
    # metal2 -via2- metal3, the label on metal3 only: the metal2 must take the metal3's net
    via2 = Case("via2_stack")
    via2.box("m2", 0, 0, 2000, 600)
    via2.box("via2", 1600, 150, 1900, 450)
    via2.box("m3", 1500, 0, 4000, 600)
    via2.text("m3_label", "x", 3500, 300)
    out += [ring_gate, outside, Case("empty"), via2, *mim_cases()]
    return out


def write_cases(out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    for case in cases():
        case.write(out)
    (out / "garbled.gds").write_text("this is not a GDS stream\n")
    return out


if __name__ == "__main__":
    target = write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/cases"))
    print(f"{len(list(target.glob('*.gds')))} cases in {target}")
