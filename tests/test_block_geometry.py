from __future__ import annotations

import sys
from pathlib import Path

import pytest

from baocel.checks import geometry
from baocel.library import DEVICES, LF4_MIM, OTA_PAIR, PARTS, capacitors
from study import load

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"


def _load_block_cases():
    return load("block_cases", ROOT / "tests" / "cases" / "block_cases.py")


CASES = _load_block_cases()


def check_name(finding: geometry.Finding) -> str:
    return finding.text.split(":")[0].split(" ok")[0]


def by_check(found: list[geometry.Finding]) -> dict[tuple[str, str], geometry.Finding]:
    """The findings by (sub-cell path, check); a finding that is listed twice fails the test."""
    keyed = {(f.cell, check_name(f)): f for f in found}
    assert len(keyed) == len(found), found
    return keyed


def library_parts(block: str) -> list[str]:
    return sorted(sub for sub in PARTS[block] if sub in DEVICES)


@pytest.fixture(scope="module")
def ab_ab_pair(tmp_path_factory) -> Path:
    return CASES.pair_ab_ab(tmp_path_factory.mktemp("magic"))


@pytest.fixture(scope="module")
def ota_ab_ab(tmp_path_factory, ab_ab_pair) -> Path:
    return CASES.with_cell_replaced(BUILT / "ota_deg.gds", ab_ab_pair, tmp_path_factory.mktemp("ota_ab_ab"))


# built blocks

@pytest.mark.parametrize("block", ["ota_deg", "bias_cgm"])
def test_built_block_passes_with_its_sub_cells(block, capsys):
    found = geometry.check_cell(block, BUILT, "block", parts=PARTS[block])
    assert all(f.ok for f in found), [f for f in found if not f.ok]
    assert found[0].cell == "" and found[0].text.startswith("parts ok"), found[0]
    assert sorted({f.cell for f in found[1:]}) == library_parts(block), found
    for sub in library_parts(block):
        checks = [check_name(f) for f in found if f.cell == sub]
        assert checks == list(geometry.checks_of(DEVICES[sub])), (sub, checks)

    assert geometry.main([block], BUILT) == 0
    out = capsys.readouterr().out
    for sub in library_parts(block):
        assert f"{block}: {sub}: {geometry.checks_of(DEVICES[sub])[0]} ok" in out, out


# drifted sub-cells under their own names

def test_block_with_an_ab_ab_pair_fails(ota_ab_ab, capsys):
    """The pair inside the OTA drawn A B A B: A's and B's centroids one finger's step apart. The pair's own
    file is the signed-off ABBA and passes."""
    found = by_check(geometry.check_cell("ota_deg", ota_ab_ab.parent, "block", parts=PARTS["ota_deg"]))
    f = found[(OTA_PAIR, "centroid")]
    assert not f.ok and f.text.startswith("centroid: offset 3060.0 nm between ga[da,sa] and gb[db,sb]"), f.text
    assert all(x.ok for key, x in found.items() if key != (OTA_PAIR, "centroid")), found

    assert geometry.main(["ota_deg"], ota_ab_ab.parent) == 1
    out = capsys.readouterr().out
    assert f"ota_deg: {OTA_PAIR}: FAIL centroid: offset 3060.0 nm" in out, out
    assert out.count("FAIL") == 1, out
    assert geometry.main([OTA_PAIR], BUILT) == 0


def test_block_whose_array_lacks_a_unit_fails(tmp_path):
    """An inner unit of the filter array's last capacitor taken out in the block's copy of the array. The
    OTA, placed four times, is checked once, and so is its pair under it."""
    net, count = list(capacitors(LF4_MIM).items())[-1]
    gds = CASES.filter_case(tmp_path, short=net)
    found = geometry.check_cell(CASES.FILTER, gds.parent, "block", parts=CASES.FILTER_PARTS)
    keyed = by_check(found)
    f = keyed[(LF4_MIM, "capacitors")]
    assert not f.ok and f.text.startswith(f"capacitors: {net} has {count - 1} units, the library declares {count}"), \
        f.text
    assert keyed[("", "parts")].ok and keyed[("ota_deg", "parts")].ok and keyed[("bias_cgm", "parts")].ok
    assert keyed[(f"ota_deg/{OTA_PAIR}", "centroid")].ok
    assert [f.cell for f in found].count("ota_deg") == 1
    assert all(f.ok for f in found if f.cell != LF4_MIM), [f for f in found if not f.ok]


def test_nested_block_with_an_ab_ab_pair_fails(tmp_path, ota_ab_ab):
    """The filter's OTA holds the A B A B pair: the finding names the path down to the pair."""
    gds = CASES.filter_case(tmp_path, ota=ota_ab_ab)
    found = geometry.check_cell(CASES.FILTER, gds.parent, "block", parts=CASES.FILTER_PARTS)
    failed = [(f.cell, check_name(f)) for f in found if not f.ok]
    assert failed == [(f"ota_deg/{OTA_PAIR}", "centroid")], found


# sub-cells and files that cannot be checked

def test_block_without_a_listed_sub_cell_fails(tmp_path):
    gds = CASES.without_cell(BUILT / "ota_deg.gds", OTA_PAIR, tmp_path)
    found = by_check(geometry.check_cell("ota_deg", gds.parent, "block", parts=PARTS["ota_deg"]))
    assert not found[("", "parts")].ok and f"{OTA_PAIR} 0 times, not 1" in found[("", "parts")].text
    for check in ("centroid", "ring", "ring contacts"):
        f = found[(OTA_PAIR, check)]
        assert not f.ok and f.text == f"{check}: not checked: ota_deg in ota_deg.gds places no cell {OTA_PAIR}", f.text


def test_block_without_its_array_fails(tmp_path):
    gds = CASES.without_cell(CASES.filter_case(tmp_path / "whole"), LF4_MIM, tmp_path)
    found = by_check(geometry.check_cell(CASES.FILTER, gds.parent, "block", parts=CASES.FILTER_PARTS))
    assert not found[("", "parts")].ok
    for check in ("capacitors", "centroid", "dummies"):
        assert not found[(LF4_MIM, check)].ok and "not checked" in found[(LF4_MIM, check)].text


def test_block_with_an_empty_sub_cell_fails(tmp_path):
    gds = CASES.with_cell_emptied(BUILT / "ota_deg.gds", OTA_PAIR, tmp_path)
    found = by_check(geometry.check_cell("ota_deg", gds.parent, "block", parts=PARTS["ota_deg"]))
    assert found[("", "parts")].ok
    for check in ("centroid", "ring", "ring contacts"):
        f = found[(OTA_PAIR, check)]
        assert not f.ok and f.text.startswith(f"{check}: not checked: ") and "holds no shapes" in f.text, f.text


@pytest.mark.parametrize("fault", ["garbled", "missing"])
def test_unreadable_block_fails_every_check(tmp_path, fault):
    """No sub-cell can be read: each one the block declares fails each of its checks."""
    if fault == "garbled":
        CASES.garbled(BUILT / "ota_deg.gds", tmp_path)
    found = geometry.check_cell("ota_deg", tmp_path, "block", parts=PARTS["ota_deg"])
    assert not any(f.ok for f in found) and all("not checked" in f.text for f in found), found
    assert sorted({f.cell for f in found[1:]}) == library_parts("ota_deg"), found
    assert len(found) == 1 + sum(len(geometry.checks_of(DEVICES[sub])) for sub in library_parts("ota_deg"))
