"""Tiny GDS cases for tests/test_geometry.py, written with klayout.db; no GDS of them is committed.

The tests call write_cases(tmp_path). To look at the cases: .venv/bin/python tests/cases/make_cases.py DIR

Each case is one flat cell named as its file. A finger stands on its own diffusion island: a 500 nm gate
in 400 nm of diffusion each side, each terminal brought by one licon to a li pad that carries the net's
label on 67/5. Islands stand at a 1700 nm pitch. A p-tap ring (tap 410 nm wide, licon squares every
340 nm along its centre line, corners included) stands 1000 nm clear of the row.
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
    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def box(self, key: str, x0: int, y0: int, x1: int, y1: int) -> None:
        self.cell.shapes(self.layout.layer(*GDS[key])).insert(db.Box(x0, y0, x1, y1))

    def text(self, key: str, name: str, x: int, y: int) -> None:
        self.cell.shapes(self.layout.layer(*GDS[key])).insert(db.Text(name, db.Trans(x, y)))

    def contact(self, net: str | None, x: int, y: int) -> None:
        """A licon at (x, y) under a li pad, with the net's label on the pad."""
        c = CONTACT // 2
        self.box("licon", x - c, y - c, x + c, y + c)
        self.box("li", x - c - 80, y - c - 80, x + c + 80, y + c + 80)
        if net is not None:
            self.text("li_label", net, x, y)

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
             contacts: bool = True) -> None:
        """A tap ring whose inner edge encloses `inner`. Contacts are numbered from the lower-left corner
        anticlockwise; `missing` leaves some out, `cut` removes the tap (and contact) over one pitch there."""
        half = TAP_W // 2
        cx0, cy0 = inner.left - RING_CLEAR - half, inner.bottom - RING_CLEAR - half
        cw = -(-(inner.width() + 2 * RING_CLEAR + TAP_W) // RING_PITCH) * RING_PITCH
        ch = -(-(inner.height() + 2 * RING_CLEAR + TAP_W) // RING_PITCH) * RING_PITCH
        cx1, cy1 = cx0 + cw, cy0 + ch
        nx, ny = cw // RING_PITCH, ch // RING_PITCH
        centres = ([(cx0 + k * RING_PITCH, cy0) for k in range(nx)] + [(cx1, cy0 + k * RING_PITCH) for k in range(ny)]
                   + [(cx1 - k * RING_PITCH, cy1) for k in range(nx)] + [(cx0, cy1 - k * RING_PITCH) for k in range(ny)])
        tap = db.Region()
        tap.insert(db.Box(cx0 - half, cy0 - half, cx1 + half, cy0 + half))
        tap.insert(db.Box(cx0 - half, cy1 - half, cx1 + half, cy1 + half))
        tap.insert(db.Box(cx0 - half, cy0 - half, cx0 + half, cy1 + half))
        tap.insert(db.Box(cx1 - half, cy0 - half, cx1 + half, cy1 + half))
        if cut is not None:
            x, y = centres[cut]
            tap -= db.Region(db.Box(x - RING_PITCH // 2, y - TAP_W, x + RING_PITCH // 2, y + TAP_W))
            missing = missing | {cut}
        self.cell.shapes(self.layout.layer(*GDS["tap"])).insert(tap.merged())
        if contacts:
            c = CONTACT // 2
            for k, (x, y) in enumerate(centres):
                if k not in missing:
                    self.box("licon", x - c, y - c, x + c, y + c)

    def write(self, out: Path) -> None:
        self.layout.write(str(out / f"{self.name}.gds"))


def pair(name: str, order: str, devices: dict[str, Device] = PAIR, **row) -> Case:
    case = Case(name)
    case.ring(case.row(order, devices, **row))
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
    ]
    ring_gate = Case("ring_gate")
    ring_gate.ring(ring_gate.row("A", PAIR))
    outside = Case("gate_outside_ring")
    outside.ring(outside.row("DABBAD", PAIR))
    outside.finger(PAIR["D"], -RING_CLEAR - 3 * PITCH_X, 0, W)
    outside.box("hvi", -RING_CLEAR - 3 * PITCH_X - 100, -300, -RING_CLEAR - 2 * PITCH_X, W + 800)
    out += [ring_gate, outside, Case("empty")]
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
