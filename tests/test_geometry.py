"""Tests of the geometric check (baocel/checks) on tiny cases and on the built GDS.

The cases are written by tests/cases/make_cases.py into a temporary folder; the built GDS are
build/gds/*.gds from `python -m baocel layout`, which must run before these tests.
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from baocel.checks import centroid, geometry
from study import load

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"


def _load_make_cases():
    return load("make_cases", ROOT / "tests" / "cases" / "make_cases.py")


MAKE = _load_make_cases()
# the capacitors that each MIM case declares, as the library declares them for a built array
DECLARED = {case.name: case.capacitors for case in MAKE.cases() if case.capacitors}


@pytest.fixture(scope="session")
def cases(tmp_path_factory) -> Path:
    return MAKE.write_cases(tmp_path_factory.mktemp("cases"))


def findings(cases: Path, name: str, devices: str | None = None) -> dict[str, geometry.Finding]:
    """The case's findings; a bare ring case (ring_*) is meant to hold no device, the rest a matched set."""
    devices = devices or ("none" if name.startswith("ring_") else "matched")
    centroid_f, ring_f, contacts_f = geometry.check_cell(name, cases, devices)
    return {"centroid": centroid_f, "ring": ring_f, "contacts": contacts_f}


def test_offset_4nm_passes(cases):
    f = findings(cases, "offset_4nm")["centroid"]
    assert f.ok and "offset 4.0 nm" in f.text, f.text


def test_offset_6nm_fails(cases):
    f = findings(cases, "offset_6nm")["centroid"]
    assert not f.ok and "centroid" in f.text and "6.0 nm" in f.text, f.text


def test_offset_is_a_distance_not_two_axes(cases):
    """3 nm and 4 nm apart make 5.0 nm, at the limit; 4 nm and 4 nm make 5.7 nm, over it."""
    at_limit = findings(cases, "offset_3x_4y")["centroid"]
    assert at_limit.ok and "offset 5.0 nm" in at_limit.text, at_limit.text
    over = findings(cases, "offset_4x_4y")["centroid"]
    assert not over.ok and "5.7 nm" in over.text, over.text


@pytest.mark.parametrize("name, ok", [("abba", True), ("baab", True), ("abab", False), ("baba", False)])
def test_finger_order(cases, name, ok):
    f = findings(cases, name)
    assert f["centroid"].ok is ok and "centroid" in f["centroid"].text, f["centroid"].text
    assert f["ring"].ok and f["contacts"].ok
    if ok:
        assert "2 dummy gates" in f["centroid"].text
    else:
        # A at fingers 1 and 3, B at 2 and 4 (or the reverse), 1700 nm apart: the centroids 1700 nm apart
        assert "offset 1700.0 nm" in f["centroid"].text, f["centroid"].text


@pytest.mark.parametrize("name, ok, offset, pair", [("worst_last", False, "6.0", "gb[db,sb] and gc[dc,sc]"),
                                                    ("worst_first", False, "6.0", "ga[da,sa] and gb[db,sb]"),
                                                    ("worst_4nm", True, "4.0", None)])
def test_worst_pair_of_three_groups(cases, name, ok, offset, pair):
    """The worst pair leaves out the first group in one case and the last in the other."""
    f = findings(cases, name)["centroid"]
    assert f.ok is ok and f"offset {offset} nm" in f.text, f.text
    assert pair is None or f"between {pair}" in f.text, f.text


def test_mirror_grouped_by_all_terminal_nets(cases):
    """Two devices on one gate net: grouped by gate net alone they would be one group and pass."""
    aabb = findings(cases, "mirror_aabb")["centroid"]
    assert not aabb.ok and "centroid" in aabb.text and "g[d1,s]" in aabb.text and "g[d2,s]" in aabb.text, aabb.text
    abba = findings(cases, "mirror_abba")["centroid"]
    assert abba.ok, abba.text


def test_one_group_fails(cases):
    f = findings(cases, "one_group")["centroid"]
    assert not f.ok and "fewer than two matched groups" in f.text, f.text


def test_hand_calculation(cases):
    """Case `hand`: fingers A A B, gates 500 nm long at x centres 650, 2350 and 4050 nm, from y = 0.

    A: gate 1 is 500 x 2000 nm, area 1.0e6 nm2, centre (650, 1000) nm;
       gate 2 is 500 x 1000 nm, area 0.5e6 nm2, centre (2350, 500) nm.
       x = (1.0e6 * 650 + 0.5e6 * 2350) / 1.5e6 = 1825e6 / 1.5e6 = 1216.67 nm
       y = (1.0e6 * 1000 + 0.5e6 * 500) / 1.5e6 = 1250e6 / 1.5e6 = 833.33 nm
    B: one gate 500 x 1500 nm, centre (4050, 750) nm.
    A to B: dx = 2833.33, dy = -83.33, offset = sqrt(2833.33^2 + 83.33^2) = 2834.56 nm.
    """
    found, dummies, problems = centroid.groups(geometry.read_cell("hand", cases / "hand.gds"))
    assert not problems and dummies == 0
    by_gate = {g.gate_net: g for g in found}
    a, b = by_gate["ga"], by_gate["gb"]
    assert a.area_nm2 == 1_500_000 and b.area_nm2 == 750_000
    assert abs(float(a.x_nm) - 1216.67) < 1 and abs(float(a.y_nm) - 833.33) < 1
    assert abs(float(b.x_nm) - 4050) < 1 and abs(float(b.y_nm) - 750) < 1
    text = findings(cases, "hand")["centroid"].text
    assert "offset 2834.6 nm" in text, text


def test_ring_closed_passes(cases):
    f = findings(cases, "ring_closed")
    assert f["centroid"].text == "centroid n/a (no devices)"
    assert f["ring"].ok and f["contacts"].ok and "82 on the ring" in f["contacts"].text, f["contacts"].text


def test_ring_cut_one_pitch_is_open(cases):
    f = findings(cases, "ring_cut")["ring"]
    assert not f.ok and "ring open" in f.text, f.text


def test_ring_missing_contact_fails_on_gap(cases):
    f = findings(cases, "ring_missing_one")
    assert f["ring"].ok
    assert not f["contacts"].ok and "ring contacts: gap of 680 nm" in f["contacts"].text, f["contacts"].text


@pytest.mark.parametrize("name", ["ring_missing_wrap_worst", "ring_missing_mid_worst"])
def test_ring_worst_gap_either_side_of_the_start(cases, name):
    f = findings(cases, name)["contacts"]
    assert not f.ok and "gap of 1020 nm" in f.text and "gaps over the limit: 2;" in f.text, f.text


@pytest.mark.parametrize("name, check, says", [
    ("ring_no_licon", "contacts", "no licon"),
    ("ring_gate", "centroid", "centroid"),                       # a bare ring cell that holds a gate
    ("gate_outside_ring", "ring", "1 of 7 gates lie outside"),
    ("unlabelled_gate", "centroid", "no label"),
    ("thin_oxide", "centroid", "outside hvi"),
])
def test_faulty_case_fails(cases, name, check, says):
    f = findings(cases, name)[check]
    assert not f.ok and says in f.text, f.text


@pytest.mark.parametrize("name", ["no_such_cell", "empty", "garbled"])
def test_unreadable_cell_fails(cases, name):
    found = geometry.check_cell(name, cases, "matched")
    assert len(found) == 3 and not any(f.ok for f in found), found


def test_missing_built_gds_of_a_library_cell_fails(tmp_path, capsys):
    assert geometry.main(["pair_abba_w20l2_split"], tmp_path) == 1
    out = capsys.readouterr().out
    assert out.count("FAIL") == 3 and "no GDS" in out, out


def test_cli_exit_status_on_a_missing_cell():
    r = subprocess.run([sys.executable, "-m", "baocel", "geometry", "no_such_cell"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "no_such_cell: FAIL centroid" in r.stdout, r.stdout + r.stderr


def test_built_gds_present():
    """The CI builds the layouts (`python -m baocel layout`) before pytest; no build is a failure."""
    assert sorted(BUILT.glob("*.gds")), f"no GDS in {BUILT}: run `python -m baocel layout` first"


from baocel.library import PRIMITIVES  # noqa: E402

BUILT_CELLS = list(PRIMITIVES)


@pytest.mark.parametrize("name", BUILT_CELLS)
def test_built_cell_passes(name, capsys):
    status = geometry.main([name], BUILT)
    out = capsys.readouterr().out
    assert status == 0, out


def test_single_device_cell_passes_with_one_group(cases):
    f = findings(cases, "single_device", "single")["centroid"]
    assert f.ok and "one device" in f.text, f.text


def test_single_device_cell_with_two_devices_fails(cases):
    f = findings(cases, "abba", "single")["centroid"]
    assert not f.ok and "centroid" in f.text and "2 device groups" in f.text, f.text


def test_unknown_device_kind_is_refused(cases):
    with pytest.raises(ValueError):
        geometry.check_cell("abba", cases, "nokit")


def test_cell_outside_the_library_fails(capsys):
    assert geometry.main(["nokit_cell"], BUILT) == 1
    assert "nokit_cell: FAIL centroid" in capsys.readouterr().out


# MIM arrays (baocel/checks/mim.py): the cases are drawn in tests/cases/make_cases.py, units 2000 nm
# squares at a 4000 nm pitch; a 5 x 5 array's centre stands at (9, 9) um.

def mim_findings(cases: Path, name: str, declared: dict[str, int] | None = None) -> dict[str, geometry.Finding]:
    found = geometry.check_cell(name, cases, "mim", declared or DECLARED.get(name, {"c1": 1}))
    checks = ("capacitors", "centroid", "dummies")
    assert [f.text.split(":")[0].split(" ok")[0] for f in found] == list(checks), found
    return dict(zip(checks, found))


def test_mim_array_passes(cases):
    """c1 (5 units) and c2 (4 units) point-symmetric inside 16 dummies. Counted as capacitors, their top
    plates are not on the bottom plates' net: the via3 over capm does not reach the metal3 under it."""
    f = mim_findings(cases, "mim_pass")
    assert f["centroid"].ok and "c1 5 units (9.0000 um, 9.0000 um)" in f["centroid"].text, f["centroid"].text
    assert "c2 4 units" in f["centroid"].text and "offset 0.0 nm" in f["centroid"].text, f["centroid"].text
    assert f["dummies"].ok, f["dummies"].text
    assert f["dummies"].text.startswith("dummies ok: 16 dummies on the edges of a 5 x 5 array, every site filled")
    assert f["capacitors"].ok and f["capacitors"].text == "capacitors ok: units c1 5, c2 4, as the library declares"


@pytest.mark.parametrize("name, ok, offset", [("mim_offset_6nm", False, "6.0"), ("mim_offset_4nm", True, "4.0"),
                                              ("mim_offset_3x_4y", True, "5.0"), ("mim_offset_4x_4y", False, "5.7")])
def test_mim_offset(cases, name, ok, offset):
    """One of c2's 4 units moved by d moves c2's centroid d/4; (3, 4) nm is 5.0 nm, (4, 4) nm is 5.7 nm."""
    f = mim_findings(cases, name)
    assert f["centroid"].ok is ok and f"c2 offset {offset} nm" in f["centroid"].text, f["centroid"].text
    assert f["dummies"].ok, f["dummies"].text


@pytest.mark.parametrize("name, worst", [("mim_worst_first", "c1"), ("mim_worst_last", "c3")])
def test_mim_worst_of_three_capacitors(cases, name, worst):
    """Offsets (6, 2, 0) nm and (2, 0, 6) nm: the worst capacitor is the first in one case, the last in the other."""
    f = mim_findings(cases, name)["centroid"]
    assert not f.ok and f.text.startswith(f"centroid: {worst} offset 6.0 nm"), f.text
    assert all(f"c{k} 2 units" in f.text for k in (1, 2, 3)), f.text


def test_mim_hand_calculation(cases):
    """Case `mim_hand`: a 3 x 5 array, rows at y = 0, 4000, 8000 nm and columns at x = 0, 4000 ... 16000 nm;
    the units' bounding box is x 0..18000, y 0..10000 nm, centre (9000, 5000) nm.

    c1: unit 1 is 2000 x 2000 nm at (4000, 4000), area 4.0e6 nm2, centre (5000, 5000) nm;
        unit 2 is 2000 x 1500 nm at (12000, 4000), area 3.0e6 nm2, centre (13000, 4750) nm.
        x = (4.0e6 * 5000 + 3.0e6 * 13000) / 7.0e6 = 59e9 / 7e6 = 8428.571 nm
        y = (4.0e6 * 5000 + 3.0e6 * 4750) / 7.0e6 = 34.25e9 / 7e6 = 4892.857 nm
        dx = -571.429, dy = -107.143; offset = sqrt(326530.6 + 11479.6) = sqrt(338010.2) = 581.386 nm
    c2: one 2000 x 2000 nm unit at (8000, 4000), centre (9000, 5000) nm: offset 0.
    """
    from baocel.checks import mim

    found, problems = mim.units(geometry.read_cell("mim_hand", cases / "mim_hand.gds"))
    assert not problems and len(found) == 15 and sum(u.dummy for u in found) == 12
    caps = {c.net: c for c in mim.capacitors(found)}
    assert caps["c1"].area_nm2 == 7_000_000 and caps["c2"].area_nm2 == 4_000_000
    assert abs(float(caps["c1"].x_nm) - 8428.571) < 0.001 and abs(float(caps["c1"].y_nm) - 4892.857) < 0.001
    assert caps["c2"].x_nm == 9000 and caps["c2"].y_nm == 5000
    f = mim_findings(cases, "mim_hand")
    assert not f["centroid"].ok and "c1 offset 581.4 nm" in f["centroid"].text, f["centroid"].text
    assert f["dummies"].ok and "12 dummies on the edges of a 3 x 5 array" in f["dummies"].text, f["dummies"].text


@pytest.mark.parametrize("name, check, says", [
    ("mim_edge_empty", "dummies", "ring incomplete: no unit at the edge site in row 1 from the bottom, column 3"),
    ("mim_edge_capacitor", "dummies", "capacitor c1 unit at (9.0000 um, 1.0000 um) on the edge of the 5 x 5 array"),
    ("mim_small", "dummies", "a 2 x 2 array has no capacitor site"),
])
def test_mim_dummy_ring_fails(cases, name, check, says):
    """The centroids still coincide (c1 on the middle of the top and bottom edges is point-symmetric):
    only the ring of dummies fails."""
    f = mim_findings(cases, name)
    assert f["centroid"].ok, f["centroid"].text
    assert not f[check].ok and says in f[check].text, f[check].text


@pytest.mark.parametrize("name, says", [
    ("mim_unlabelled_top", "unit at (9.0000 um, 9.0000 um): top plate on net $"),
    ("mim_no_m3", "unit at (9.0000 um, 13.0000 um): no metal3 (70/20) under it"),
    ("mim_two_m3", "unit at (5.0000 um, 9.0000 um): 2 metal3 nets under it (vdd, vss)"),
    ("mim_dummy_unjoined", "unit at (1.0000 um, 17.0000 um): top and bottom plate both labelled vss, but the "
                           "layout does not join them"),
    ("mim_no_capm", "no capm 89/44"),
    ("mim_with_gate", "a MIM array holds 1 gates"),
])
def test_mim_faulty_unit_fails_all_three(cases, name, says):
    f = mim_findings(cases, name)
    for check in ("capacitors", "centroid", "dummies"):
        assert not f[check].ok and f[check].text.startswith(f"{check}: {says}"), f[check].text


@pytest.mark.parametrize("name", ["no_such_cell", "empty", "garbled"])
def test_mim_unreadable_cell_fails(cases, name):
    found = geometry.check_cell(name, cases, "mim", {"c1": 1})
    assert [f.text.split(":")[0] for f in found] == ["capacitors", "centroid", "dummies"], found
    assert not any(f.ok for f in found) and all(": not checked: " in f.text for f in found), found


@pytest.mark.parametrize("devices, declared", [("mim", None), ("mim", {}), ("matched", {"c1": 1})])
def test_mim_declaration_goes_with_the_kind(cases, devices, declared):
    """A MIM array is not checked without the capacitors it should hold, and a device cell holds none."""
    with pytest.raises(ValueError):
        geometry.check_cell("mim_pass", cases, devices, declared)


def test_mim_library_cell_prints_three_findings(capsys):
    """geometry.main prints what check_cell returns: the capacitors, centroid and dummies findings of a
    MIM array, held to the library's counts."""
    assert geometry.main(["mim_u14p7_4_2"], BUILT) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(": ")[1].split()[0] for line in out] == ["capacitors", "centroid", "dummies"], out
    assert out[0] == "mim_u14p7_4_2: capacitors ok: units c1 4, c2 2, as the library declares", out


def test_via2_joins_metal2_to_metal3(cases):
    cell = geometry.read_cell("via2_stack", cases / "via2_stack.gds")
    (net,) = [n for n in cell.nets if n.name == "x"]
    assert not cell.l2n.shapes_of_net(net, cell.l2n.layer_by_name("m2"), True).is_empty()


# The three weaknesses named when the check was first built (doc/design_review.rst, G1), each a case in
# tests/cases/make_cases.py.

def test_open_under_one_label_fails(cases):
    """The first A finger's source keeps its label sa but no metal joins it to the other sa: grouping by
    the label's name would join the two pieces across the open."""
    f = findings(cases, "open_same_label")["centroid"]
    assert not f.ok and f.text.startswith("centroid: label sa names 2 unconnected nets"), f.text


def test_mim_open_under_one_label_fails(cases):
    """One of c2's four units keeps its label but not its wire."""
    f = mim_findings(cases, "mim_open_top")
    for check in ("centroid", "dummies"):
        assert not f[check].ok and f[check].text.startswith(f"{check}: label c2 names 2 unconnected nets"), f[check].text


def test_unlabelled_diffusion_fails(cases):
    """B's drain is one wired net that no label names; an unlabelled gate net already failed."""
    f = findings(cases, "unlabelled_diffusion")["centroid"]
    assert not f.ok and f.text.startswith("centroid: diffusion beside the gate at ("), f.text
    assert "which no label names" in f.text, f.text


def test_ring_of_one_wide_side_reads_the_pitch(cases):
    """Left side 1090 nm wide, the others 410 nm, every contact at 340 nm along each side's own middle."""
    f = findings(cases, "ring_wide_side")["contacts"]
    assert f.ok and "84 on the ring, largest gap 340 nm" in f.text, f.text


def test_ring_of_one_wide_side_missing_contact_fails(cases):
    """The contact beside the wide side's corner left out: 680 nm between its neighbours. Measured along a
    centre line half the narrowest width from the hole, the corner contact read as if 340 nm nearer."""
    f = findings(cases, "ring_wide_side_missing")["contacts"]
    assert not f.ok and f.text.startswith("ring contacts: gap of 680 nm"), f.text


def test_ring_that_is_not_a_rectangular_frame_is_not_checked(cases):
    """A tab on the bottom side: no rectangle through the middle of each side describes the ring."""
    f = findings(cases, "ring_tab")
    assert f["ring"].ok, f["ring"].text
    assert not f["contacts"].ok and f["contacts"].text.startswith("ring contacts: not checked: the ring is not "
                                                                  "a rectangular frame"), f["contacts"].text


# The weaknesses of doc/design_review.rst, G2, each a case in
# tests/cases/make_cases.py, and the mutations of the built filter array that found them.

def test_mim_short_of_a_top_plate_to_vss_fails(cases):
    """One of c2's units has no capm, so its via3 lands on the bottom plate: c2 and vss are one net.
    Every unit of c2 then read as a dummy, and the array passed without c2."""
    f = mim_findings(cases, "mim_short_top")
    for check in ("capacitors", "centroid", "dummies"):
        assert not f[check].ok and f[check].text.startswith(f"{check}: labels c2 and vss name one net (a short)"), \
            f[check].text


def test_gate_strap_is_a_short(cases):
    """A's and B's gate contacts joined by li: one net under the labels ga and gb."""
    f = findings(cases, "gate_strap")
    assert not f["centroid"].ok and f["centroid"].text.startswith("centroid: labels ga and gb name one net (a short)"), \
        f["centroid"].text
    assert f["ring"].ok, f["ring"].text


def test_ring_joined_to_a_drain_is_a_short(cases):
    f = findings(cases, "pair_ring_on_drain")
    assert not f["centroid"].ok and f["centroid"].text.startswith("centroid: labels da and vss name one net"), \
        f["centroid"].text
    assert not f["ring"].ok and f["ring"].text == "ring: the ring's tap is on a short: labels da and vss name one net", \
        f["ring"].text


def test_ring_on_vss_alone_passes(cases):
    """The ring's tap wired to the dummies' vss: one name on one net."""
    f = findings(cases, "pair_ring_on_vss")
    assert all(x.ok for x in f.values()), f


def test_bare_ring_of_two_names_fails(cases):
    f = findings(cases, "ring_short")
    assert not f["ring"].ok and "labels vdd and vss name one net" in f["ring"].text, f["ring"].text
    assert f["contacts"].ok, f["contacts"].text


@pytest.mark.parametrize("declared, says", [
    ({"c1": 5, "c2": 4, "c3": 2}, "capacitors: c3 is missing: the library declares 2 units; units found: c1 5, c2 4"),
    ({"c1": 6, "c2": 4}, "capacitors: c1 has 5 units, the library declares 6; "),
    ({"c1": 4, "c2": 4}, "capacitors: c1 has 5 units, the library declares 4; "),
    ({"c1": 5, "c2": 5}, "capacitors: c2 has 4 units, the library declares 5; "),
    ({"c1": 5, "c2": 3}, "capacitors: c2 has 4 units, the library declares 3; "),
    ({"c1": 5}, "capacitors: c2 (4 units) is not a capacitor that the library declares; "),
    ({"c1": 6, "c2": 3}, "capacitors: c1 has 5 units, the library declares 6 (and 1 more); "),
])
def test_mim_units_held_to_the_declaration(cases, declared, says):
    """The passing array (c1 5 units, c2 4) against declarations a unit off either way, on either
    capacitor, with a capacitor missing or one too many. Only the capacitors finding fails."""
    f = mim_findings(cases, "mim_pass", declared)
    assert not f["capacitors"].ok and f["capacitors"].text.startswith(says), f["capacitors"].text
    assert f["centroid"].ok and f["dummies"].ok


def test_mim_inner_dummy_passes(cases):
    f = mim_findings(cases, "mim_inner_dummy")
    assert all(x.ok for x in f.values()), f
    assert "17 dummies in all, 8 capacitor units inside" in f["dummies"].text, f["dummies"].text


@pytest.mark.parametrize("name, says", [
    ("mim_inner_hole", "dummies: hole in the array: no unit at the inner site in row 3 from the bottom, column 3 "
                       "from the left, near (9.0000 um, 9.0000 um); 1 of 25 sites empty"),
    ("mim_row_empty", "dummies: ring incomplete: no unit at the edge site in row 3 from the bottom, column 1 from the "
                      "left, near (1.0000 um, 9.0000 um) (and 4 more); 5 of 25 sites empty"),
    ("mim_column_empty", "dummies: ring incomplete: no unit at the edge site in row 1 from the bottom, column 3 from "
                         "the left, near (9.0000 um, 1.0000 um) (and 4 more); 5 of 25 sites empty"),
])
def test_mim_empty_site_fails(cases, name, says):
    """Centroids and counts still hold; an empty site inside the ring, or a whole row or column of them,
    fails the dummies finding and says where."""
    f = mim_findings(cases, name)
    assert f["capacitors"].ok and f["centroid"].ok, f
    assert not f["dummies"].ok and f["dummies"].text.startswith(says), f["dummies"].text


@pytest.mark.parametrize("name, ok", [("mim_row_off_pitch", False), ("mim_row_off_1005", False),
                                      ("mim_row_off_995", True)])
def test_mim_rows_off_pitch_fail(cases, name, ok):
    """The top row moved up by half a pitch, or by just more or just less than a quarter (1000 nm)."""
    f = mim_findings(cases, name)["dummies"]
    if ok:
        assert f.ok and "dummies ok: 16 dummies on the edges of a 5 x 5 array" in f.text, f.text
    else:
        assert not f.ok and f.text.startswith("dummies: the units' rows do not stand at one pitch"), f.text


@pytest.fixture(scope="module")
def filter_units():
    """The units of the built filter array, read once for the mutations below."""
    from baocel.checks import mim
    from baocel.library import LF4_MIM

    found, problems = mim.units(geometry.read_cell(LF4_MIM, BUILT / f"{LF4_MIM}.gds"))
    assert not problems, problems
    return found


def _mutated_filter_array(tmp_path: Path, cut: list) -> Path:
    """A test copy of the built filter array, flattened, without the shapes of `cut`'s layers that lie
    inside each of its units: (unit, layers) pairs."""
    import klayout.db as db

    from baocel.library import LF4_MIM
    from baocel.pdk import GDS

    layout = db.Layout()
    layout.read(str(BUILT / f"{LF4_MIM}.gds"))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    for unit, layers in cut:
        box = unit.polygon.bbox()
        for key in layers:
            shapes = top.shapes(layout.layer(*GDS[key]))
            for shape in [sh for sh in shapes.each() if box.contains(sh.bbox().p1) and box.contains(sh.bbox().p2)]:
                shapes.erase(shape)
    layout.write(str(tmp_path / f"{LF4_MIM}.gds"))
    return tmp_path


@pytest.mark.parametrize("net", ["c1", "c2", "c3", "c4"])
def test_built_filter_array_without_one_capm_fails(tmp_path, capsys, filter_units, net):
    """One unit of the capacitor loses its capm, and its via3 joins the capacitor to vss. The check read
    every unit of that net as a dummy and passed without it."""
    from baocel.library import LF4_MIM

    unit = next(u for u in filter_units if u.top == net)
    assert geometry.main([LF4_MIM], _mutated_filter_array(tmp_path, [(unit, ("capm",))])) == 1
    out = capsys.readouterr().out
    assert out.count(f"labels {net} and vss name one net (a short)") == 3, out


def test_built_filter_array_with_an_inner_hole_fails(tmp_path, capsys, filter_units):
    """An inner unit taken out whole (capm, its via3 and its metal4 plate): a dummy where the array has
    one inside its ring, else a unit of a capacitor. The check passed with 49 dummies when the array of
    40, 41, 28, 10 units lost one of its two inner dummies."""
    from baocel.library import LF4_MIM, capacitors

    xs, ys = sorted({u.x2 for u in filter_units}), sorted({u.y2 for u in filter_units})
    inner = [u for u in filter_units if u.x2 not in (xs[0], xs[-1]) and u.y2 not in (ys[0], ys[-1])]
    unit = min(inner, key=lambda u: (not u.dummy, u.y2, u.x2))
    assert geometry.main([LF4_MIM], _mutated_filter_array(tmp_path, [(unit, ("capm", "via3", "m4"))])) == 1
    out = capsys.readouterr().out
    assert (f"FAIL dummies: hole in the array: no unit at the inner site in row {ys.index(unit.y2) + 1} from the "
            f"bottom, column {xs.index(unit.x2) + 1}") in out, out
    if unit.dummy:
        assert f"capacitors ok: units {', '.join(f'{net} {n}' for net, n in capacitors(LF4_MIM).items())}" in out, out


# Resistors (kind "resistor"): no centroid to compare; the poly stands inside a closed ring. The faulty
# cases are mutations of the built degeneration resistor.

def _mutated_resistor(tmp_path: Path, cut_tap=None, extra_poly=None) -> Path:
    """A test copy of the built degeneration resistor, flattened, with the tap (65/44) cut by the box
    `cut_tap` and a poly (66/20) box `extra_poly` added (nm)."""
    import klayout.db as db

    from baocel.library import RES_DEGENERATION
    from baocel.pdk import GDS

    layout = db.Layout()
    layout.read(str(BUILT / f"{RES_DEGENERATION}.gds"))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    if cut_tap:
        tap = layout.layer(*GDS["tap"])
        kept = db.Region(top.shapes(tap)) - db.Region(db.Box(*cut_tap))
        top.shapes(tap).clear()
        top.shapes(tap).insert(kept)
    if extra_poly:
        top.shapes(layout.layer(*GDS["poly"])).insert(db.Box(*extra_poly))
    layout.write(str(tmp_path / f"{RES_DEGENERATION}.gds"))
    return tmp_path


def _resistor_findings(gds_dir: Path, name: str | None = None) -> dict[str, geometry.Finding]:
    from baocel.library import RES_DEGENERATION

    found = geometry.check_cell(name or RES_DEGENERATION, gds_dir, "resistor")
    return dict(zip(("resistor", "ring", "contacts"), found))


def test_built_resistor_passes():
    f = _resistor_findings(BUILT)
    assert f["resistor"].ok and f["resistor"].text.startswith("resistor ok: 6 poly pieces inside the ring"), f
    assert f["ring"].ok and "no gate in the cell" in f["ring"].text, f["ring"].text
    assert f["contacts"].ok, f["contacts"].text


def test_resistor_with_an_open_ring_fails(tmp_path):
    """The ring's left side cut through, 1 um high at its middle: the tap holds no hole."""
    f = _resistor_findings(_mutated_resistor(tmp_path, cut_tap=(-3000, 10000, 0, 11000)))
    assert not f["ring"].ok and f["ring"].text.startswith("ring open: the tap (65/44) holds no hole"), f["ring"].text
    assert not f["resistor"].ok and f["resistor"].text == "resistor: no ring's hole to hold the resistor", f
    assert not f["contacts"].ok


def test_resistor_poly_outside_the_ring_fails(tmp_path):
    f = _resistor_findings(_mutated_resistor(tmp_path, extra_poly=(-4000, 10000, -3000, 12000)))
    assert not f["resistor"].ok and f["resistor"].text == "resistor: 1 of 7 poly pieces lie outside the ring's hole", \
        f["resistor"].text
    assert f["ring"].ok and f["contacts"].ok


def test_resistor_kind_refuses_a_cell_with_gates():
    f = _resistor_findings(BUILT, "pair_abba_w20l2_split")
    assert not f["resistor"].ok and f["resistor"].text.startswith("resistor: a resistor cell holds"), f["resistor"].text


def test_unreadable_resistor_fails_all_three(tmp_path):
    found = geometry.check_cell("no_such_cell", tmp_path, "resistor")
    assert [x.text.split(":")[0] for x in found] == ["resistor", "ring", "ring contacts"], found
    assert not any(x.ok for x in found)
