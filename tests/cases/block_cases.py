"""Drifted copies of built blocks for tests/test_block_geometry.py, written into a folder the test gives.

Each copy keeps the block's cell names, so only a check that reads the sub-cells from the block's own
file sees the drift. To look at them: .venv/bin/python tests/cases/block_cases.py DIR
"""

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from baocel.library import LF4_MIM, OTA_PAIR  # noqa: E402
from baocel.pdk import GDS, MAGICRC  # noqa: E402

BUILT = ROOT / "build" / "gds"
FILTER = "filter_case"
FILTER_PARTS = {"bias_cgm": 1, "ota_deg": 4, LF4_MIM: 1}


def pair_ab_ab(folder: Path) -> Path:
    """The OTA's pair drawn A B A B, as tests/faults/pair_ab_ab.patch lays it out, under the pair's own
    name; Magic writes it in `folder`."""
    from baocel.layout.geometry import Cell
    from baocel.layout.magic import write_tcl
    from baocel.primitives.mos_row import Device, draw_row

    magic = shutil.which("magic")
    if magic is None:
        raise RuntimeError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    cell = Cell(OTA_PAIR)
    devices = {"A": Device(gate="ga", drain="da", source="sa", above=True),
               "B": Device(gate="gb", drain="db", source="sb", above=False)}
    draw_row(cell, "n", 10000, 2000, "D" + "AB" * 6 + "D", devices)
    gds = folder / f"{OTA_PAIR}.gds"
    tcl = write_tcl(cell, folder / f"{OTA_PAIR}.tcl", str(gds.resolve()))
    r = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl.resolve())], cwd=folder,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    if r.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"magic failed on the A B A B pair (exit {r.returncode}): {r.stdout[-2000:]}")
    return gds


def with_cell_replaced(block: Path, drawing: Path, out: Path) -> Path:
    """A copy of `block` in which the cell named as the top of `drawing` holds that drawing instead."""
    layout = db.Layout()
    layout.read(str(block))
    source = db.Layout()
    source.read(str(drawing))
    new = source.top_cell()
    target = layout.cell(new.name)
    if target is None:
        raise ValueError(f"{block.name} holds no cell {new.name}")
    target.clear()
    target.copy_tree(new)
    return _write(layout, out, block.name)


def without_cell(block: Path, name: str, out: Path) -> Path:
    """A copy of `block` without the cell `name` and its instances."""
    layout = db.Layout()
    layout.read(str(block))
    layout.delete_cell(layout.cell(name).cell_index())
    return _write(layout, out, block.name)


def with_cell_emptied(block: Path, name: str, out: Path) -> Path:
    """A copy of `block` in which the cell `name` is still placed but holds no shapes."""
    layout = db.Layout()
    layout.read(str(block))
    layout.cell(name).clear()
    return _write(layout, out, block.name)


def garbled(block: Path, out: Path) -> Path:
    """The first 4 kB of `block` with the bytes after the header scrambled."""
    data = bytearray(block.read_bytes()[:4096])
    data[64:] = bytes((b * 7 + 13) % 256 for b in data[64:])
    out.mkdir(parents=True, exist_ok=True)
    (out / block.name).write_bytes(bytes(data))
    return out / block.name


def filter_case(out: Path, short: str | None = None, ota: Path | None = None) -> Path:
    """A block FILTER that places the built bias_cgm, four ota_deg (or four of `ota`) and the filter's
    MIM array side by side, unwired. With `short` the array holds one unit fewer of that capacitor: an
    inner unit of it loses its capm, its via3 and its metal4 plate."""
    layout = db.Layout()
    for part in (BUILT / "bias_cgm.gds", ota or BUILT / "ota_deg.gds", BUILT / f"{LF4_MIM}.gds"):
        layout.read(str(part))
    if short:
        _drop_unit(layout, LF4_MIM, short)
    top = layout.create_cell(FILTER)
    x = 0
    for name, count in FILTER_PARTS.items():
        cell = layout.cell(name)
        box = cell.bbox()
        for _ in range(count):
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
            x += box.width() + 20000
    return _write(layout, out, f"{FILTER}.gds")


def _drop_unit(layout: db.Layout, array: str, net: str) -> None:
    from baocel.checks import mim
    from baocel.checks.cell import read_cell

    found, problems = mim.units(read_cell(array, BUILT / f"{array}.gds"))
    if problems:
        raise ValueError(f"the built {array} is faulty already: {problems[0]}")
    xs, ys = sorted({u.x2 for u in found}), sorted({u.y2 for u in found})
    inner = [u for u in found if u.top == net and u.x2 not in (xs[0], xs[-1]) and u.y2 not in (ys[0], ys[-1])]
    if not inner:
        raise ValueError(f"{array} has no inner unit of {net}")
    box = min(inner, key=lambda u: (u.y2, u.x2)).polygon.bbox()
    cell = layout.cell(array)
    layout.flatten(cell.cell_index(), -1, True)
    for key in ("capm", "via3", "m4"):
        shapes = cell.shapes(layout.layer(*GDS[key]))
        for shape in [s for s in shapes.each() if box.contains(s.bbox().p1) and box.contains(s.bbox().p2)]:
            shapes.erase(shape)


def _write(layout: db.Layout, out: Path, name: str) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / name))
    return out / name


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    pair = pair_ab_ab(folder / "magic")
    print(with_cell_replaced(BUILT / "ota_deg.gds", pair, folder / "ota_ab_ab"))
    print(filter_case(folder / "filter_short", short="c4"))
