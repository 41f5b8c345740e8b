"""Short tests of the primitive generators: their parameters, what they refuse, and what they draw."""

import pytest

from baocel.layout.geometry import Cell, Rect
from baocel.layout.magic import tcl
from baocel.library import PRIMITIVES, build
from baocel.pdk import MAG
from baocel.primitives.guard_ring import PITCH, TAP_W, paint_ring
from baocel.primitives.mos_row import Device, islands, terminals
from baocel.primitives.pair_abba import finger_order, pair_abba
from baocel.primitives.ringed_device import ringed_device


def test_finger_order_is_abba_and_refuses_odd_counts():
    assert finger_order(2) == "ABBA"
    assert finger_order(4) == "ABBAABBA"
    for bad in (0, 1, 3):
        with pytest.raises(ValueError, match="even"):
            finger_order(bad)


def test_islands_share_diffusion_only_within_one_device():
    assert islands("DABBAD") == ["D", "A", "BB", "A", "D"]
    assert islands("DABBAABBAD") == ["D", "A", "BB", "AA", "BB", "A", "D"]
    assert islands("DDAD") == ["D", "D", "A", "D"]   # dummies always stand alone


def test_terminals_mirror_at_the_two_ends():
    assert terminals(2, "left") == ["d", "s", "d"]
    assert terminals(1, "left") == ["s", "d"]
    assert terminals(1, "right") == ["d", "s"]


def test_split_pair_keeps_sources_apart_and_cs_joins_them():
    m, cell = pair_abba(10, 2, 2, split=True)
    assert list(m.ports) == ["ga", "gb", "da", "db", "sa", "sb", "vss"]
    assert set(cell.ports()) == {"ga", "gb", "da", "db", "sa", "sb", "vss"}
    m, cell = pair_abba(10, 2, 2, split=False)
    assert list(m.ports) == ["ga", "gb", "da", "db", "s", "vss"]
    assert "sa" not in cell.ports() and "s" in cell.ports()


def test_pair_draws_one_gate_per_finger_and_the_dummies():
    _, cell = pair_abba(10, 2, 4)
    gates = [r for r in cell.rects if r.layer == MAG["nfet"]]
    assert len(gates) == 2 * 4 + 2
    assert all(g.width == 2000 and g.height == 10000 for g in gates)


def test_pair_refuses_a_thin_oxide_length_and_a_narrow_finger():
    with pytest.raises(ValueError, match="poly.13"):
        pair_abba(10, 0.45, 2)
    with pytest.raises(ValueError, match="tracks"):
        pair_abba(1.5, 1, 2)


def test_ring_contacts_are_evenly_spaced_and_cover_the_corners():
    cell = Cell("r")
    frame = paint_ring(cell, "ptap", 0, 0, 3000, 2000)
    assert (frame.ix1 - frame.ix0 + TAP_W) % PITCH == 0
    contacts = [r for r in cell.rects if r.layer == MAG["ptapc"]]
    cx = sorted({(r.x0 + r.x1) // 2 for r in contacts})
    assert all(b - a == PITCH for a, b in zip(cx, cx[1:]))
    corners = {(frame.ix0 - TAP_W // 2, frame.iy0 - TAP_W // 2), (frame.ix1 + TAP_W // 2, frame.iy1 + TAP_W // 2)}
    centres = {((r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2) for r in contacts}
    assert corners <= centres


def test_ring_refuses_a_wrong_kind_and_a_tiny_inside():
    with pytest.raises(ValueError, match="ptap or ntap"):
        paint_ring(Cell("r"), "nokit", 0, 0, 3000, 3000)
    with pytest.raises(ValueError, match="pitch"):
        paint_ring(Cell("r"), "ntap", 0, 0, 100, 3000)


def test_ntap_ring_sits_in_an_nwell_that_covers_the_pfet():
    _, cell = ringed_device("p", 10, 4)
    wells = [r for r in cell.rects if r.layer == MAG["nwell"]]
    pdiff = [r for r in cell.rects if r.layer == MAG["pdiff"]]
    assert len(wells) == 1 and pdiff
    w = wells[0]
    assert all(w.x0 + 330 <= d.x0 and d.x1 <= w.x1 - 330 and w.y0 + 330 <= d.y0 and d.y1 <= w.y1 - 330 for d in pdiff)


def test_rect_off_grid_or_empty_is_refused():
    with pytest.raises(ValueError, match="grid"):
        Rect("metal1", 0, 0, 102, 100)
    with pytest.raises(ValueError, match="empty"):
        Rect("metal1", 0, 0, 0, 100)


def test_magic_script_starts_from_an_empty_cell_and_writes_gds():
    _, cell = build("pair_abba_w20l2_split")
    script = tcl(cell, "out.gds")
    lines = script.splitlines()
    load = lines.index(f"load {cell.name} -silent")
    assert lines[load + 1:load + 3] == ["select top cell", "erase *"]
    assert "gds write out.gds" in script
    assert script.count("port make") == len(cell.ports())


def test_every_library_cell_is_named_by_its_key():
    for name in PRIMITIVES:
        module, cell = build(name)
        assert module.name == cell.name == name
    with pytest.raises(KeyError):
        build("nokit_cell")
