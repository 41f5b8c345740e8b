import re
from pathlib import Path

import pytest

from baocel.checks import lef
from baocel.cli import schematic_ports

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lef" / "lf4_filter.lef"
PORTS = ["in", "out", "t0", "t1", "t2", "t3", "t4", "vdd", "vss"]


def text() -> str:
    return COMMITTED.read_text()


def found(lef_text: str, ports=PORTS) -> list[str]:
    return lef.problems(lef.read(lef_text, "lf4_filter"), ports)


def test_the_schematic_ports():
    assert schematic_ports("lf4_filter") == PORTS


def test_committed_lef_gives_every_pin_an_edge_and_keeps_metal5_out():
    assert lef.check(COMMITTED, "lf4_filter", schematic_ports("lf4_filter")) == []
    macro = lef.read(text(), "lf4_filter")
    assert macro.box == (-210720, 0, 285620, 272770)


def test_a_pin_5_nm_inside_the_edge_fails():
    moved = re.sub(r"(PIN t0.*?RECT [-\d.]+ [-\d.]+ [-\d.]+ )272\.770", r"\g<1>272.765", text(), flags=re.S)
    assert moved != text()
    assert found(moved) == ["pin t0 reaches no edge of the SIZE box"]


def test_a_lef_without_the_metal5_obstruction_fails():
    bare = re.sub(r"LAYER met5 ;\s*RECT [^;]*;", "", text())
    assert bare != text()
    assert found(bare) == ["no OBS on met5 over the whole SIZE box"]


def test_a_metal5_obstruction_short_of_a_corner_fails():
    short = re.sub(r"(LAYER met5 ;\s*RECT [-\d.]+ [-\d.]+ [-\d.]+ )272\.770", r"\g<1>272.765", text())
    assert short != text()
    assert found(short) == ["no OBS on met5 over the whole SIZE box"]


def test_a_missing_pin_fails():
    lost = re.sub(r"  PIN t3\b.*?END t3\n", "", text(), flags=re.S)
    assert "PIN t3" not in lost
    assert found(lost) == [f"pins {' '.join(p for p in PORTS if p != 't3')} where the schematic has "
                           f"{' '.join(PORTS)}"]


def test_pins_out_of_the_schematic_order_fail():
    assert found(text(), ["out", "in", *PORTS[2:]])


@pytest.mark.parametrize("cut", [0.5, 0.9])
def test_a_cut_lef_fails(cut):
    with pytest.raises(lef.LefError):
        found(text()[:int(len(text()) * cut)])


def test_a_garbled_rect_fails():
    with pytest.raises(lef.LefError):
        found(text().replace("RECT 41.880", "RECT forty", 1))


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.check(tmp_path / "none.lef", "lf4_filter", PORTS)


def test_another_macro_fails():
    with pytest.raises(lef.LefError):
        lef.read(text(), "ota_deg")
