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


# Mirror arrays (baocel/primitives/mirror_array.py)

from fractions import Fraction  # noqa: E402

from baocel.library import LF4_MIM, lf4_units  # noqa: E402
from baocel.primitives.mim_array import SPARE, full_grid, mim_array, placement  # noqa: E402
from baocel.primitives.mirror_array import centroid_order, mirror_array, ratio_tag  # noqa: E402


def _finger_centroids(order: str) -> dict[str, Fraction]:
    """Each letter's mean finger position, by index."""
    places: dict[str, list[int]] = {}
    for k, letter in enumerate(order):
        places.setdefault(letter, []).append(k)
    return {letter: Fraction(sum(ks), len(ks)) for letter, ks in places.items()}


@pytest.mark.parametrize("counts", [{"A": 4, "R": 4}, {"A": 2, "B": 2, "R": 2}, {"A": 1, "B": 2, "C": 4, "R": 2},
                                    {"A": 16, "B": 8, "C": 4, "E": 2, "F": 1, "R": 2}, {"A": 3, "R": 2}])
def test_centroid_order_is_a_palindrome_with_every_count(counts):
    order = centroid_order(counts)
    assert order == order[::-1]
    assert {letter: order.count(letter) for letter in counts} == counts
    centre = Fraction(len(order) - 1, 2)
    assert all(c == centre for c in _finger_centroids(order).values())


def test_centroid_order_puts_the_reference_nearest_the_centre_and_the_odd_device_on_it():
    assert centroid_order({"A": 2, "R": 2}) == "ARRA"
    assert centroid_order({"A": 1, "R": 2}) == "RAR"


def test_centroid_order_refuses_two_odd_counts_and_bad_letters():
    with pytest.raises(ValueError, match="odd"):
        centroid_order({"A": 1, "B": 3, "R": 2})
    with pytest.raises(ValueError, match="D"):
        centroid_order({"D": 2, "R": 2})
    with pytest.raises(ValueError, match="whole number"):
        centroid_order({"A": 0, "R": 2})
    with pytest.raises(ValueError):
        centroid_order({})


def test_ratio_tag():
    assert ratio_tag(4, [4]) == "4to4"
    assert ratio_tag(2, [2] * 8) == "2to8x2"
    assert ratio_tag(2, [1, 2, 4, 8, 16]) == "2to1_2_4_8_16"


def test_mirror_ports_and_fingers():
    m, cell = mirror_array("n", 6, 8, 2, [2] * 8)
    assert list(m.ports) == ["g", "s", "dr"] + [f"d{k}" for k in range(1, 9)] + ["vss"]
    gates = [r for r in cell.rects if r.layer == MAG["nfet"]]
    assert len(gates) == 2 + 8 * 2 + 2          # reference, outputs, two end dummies
    m, _ = mirror_array("p", 5, 8, 4, [4])
    assert list(m.ports) == ["g", "s", "dr", "d1", "vdd"]
    with pytest.raises(ValueError, match="polarity"):
        mirror_array("x", 5, 8, 4, [4])
    with pytest.raises(ValueError, match="output"):
        mirror_array("n", 5, 8, 4, [])


# MIM arrays (baocel/primitives/mim_array.py)

@pytest.mark.parametrize("counts, rows, cols", [([40, 41, 28, 10], 11, 11), ([4, 2], 3, 2), ([4, 2], 2, 3),
                                                ([3, 2], 3, 3), ([1], 1, 1), ([5, 4, 4], 5, 3)])
def test_placement_is_point_symmetric_and_holds_every_count(counts, rows, cols):
    grid = placement(counts, rows, cols)
    assert len(grid) == rows and all(len(row) == cols for row in grid)
    flat = [v for row in grid for v in row]
    assert flat == flat[::-1]                   # site s and its mirror through the centre hold one group
    assert [flat.count(k) for k in range(len(counts))] == counts
    assert flat.count(SPARE) == rows * cols - sum(counts)


def test_placement_refuses_what_cannot_be_symmetric():
    with pytest.raises(ValueError, match="odd"):
        placement([3, 2], 2, 3)                 # no centre site for the odd count
    with pytest.raises(ValueError, match="odd"):
        placement([3, 3], 3, 3)                 # two odd groups, one centre
    with pytest.raises(ValueError, match="fit"):
        placement([8, 2], 3, 3)
    with pytest.raises(ValueError, match="whole number"):
        placement([4, 0], 3, 3)


def test_full_grid_has_a_ring_of_spare_sites():
    grid = full_grid([4, 2])
    assert all(v == SPARE for v in grid[0] + grid[-1] + [row[0] for row in grid] + [row[-1] for row in grid])
    inner = [v for row in grid[1:-1] for v in row[1:-1]]
    assert inner.count(0) == 4 and inner.count(1) == 2


def test_filter_array_is_named_by_the_sizing_counts():
    units = lf4_units()
    assert LF4_MIM == f"mim_u{f'{units.side_um:g}'.replace('.', 'p')}_{'_'.join(map(str, units.counts))}"


def test_mim_array_ports_units_and_refusals():
    m, cell = mim_array(12.06, [4, 2])
    assert list(m.ports) == ["c1", "c2", "vss"]
    rows, cols = len(full_grid([4, 2])), len(full_grid([4, 2])[0])
    mims = [r for r in cell.rects if r.layer == MAG["mimcap"]]
    assert len(mims) == rows * cols and all(r.width == r.height == 12060 for r in mims)
    assert set(cell.ports()) == {"c1", "c2", "vss"}
    with pytest.raises(ValueError, match="grid"):
        mim_array(12.061, [4, 2])
    with pytest.raises(ValueError, match="capm.1"):
        mim_array(0.5, [4, 2])
