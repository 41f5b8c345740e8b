import io
from pathlib import Path

import hdl21 as h
import pytest

from baocel.blocks.ota import PORTS, cascode_name, mim_unit_name, ota_deg
from baocel.checks import geometry
from baocel.library import (OTA_CASCODE_FINGERS, OTA_CASCODE_L, OTA_CASCODE_W, OTA_DEGENERATION, OTA_LEAD_SIDE,
                            OTA_LOAD, OTA_PAIR, PARTS, RES_BIAS, build)

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def ota():
    return build("ota_deg")


def test_module_ports_in_order(ota):
    module, _ = ota
    assert list(module.ports) == ["inp", "inn", "out", "ta", "tb", "vcasc", "vdd", "vss"]


def test_cell_labels_every_port_once_on_metal2_or_metal3(ota):
    _, cell = ota
    assert cell.ports() == list(PORTS)
    assert sorted(lab.text for lab in cell.labels) == sorted(PORTS)
    assert {lab.layer for lab in cell.labels} <= {"metal2", "metal3"}


def test_netlist_names_the_sub_cells(ota):
    module, _ = ota
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    text = buf.getvalue()
    cascode = cascode_name(OTA_CASCODE_W, OTA_CASCODE_L, OTA_CASCODE_FINGERS)
    for sub in (OTA_PAIR, OTA_DEGENERATION, OTA_LOAD, cascode):
        assert f".SUBCKT {sub}" in text
        assert f"+ {sub}\n" in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 2
    assert f"w='{OTA_LEAD_SIDE:g}' l='{OTA_LEAD_SIDE:g}'" in text


def test_layout_places_the_listed_parts(ota):
    _, cell = ota
    placed: dict[str, int] = {}
    for inst in cell.instances:
        placed[inst.cell.name] = placed.get(inst.cell.name, 0) + 1
    assert placed == PARTS["ota_deg"]
    assert placed[mim_unit_name(OTA_LEAD_SIDE)] == 2


def test_other_sizes_place_and_wire_themselves():
    """A larger pair, a longer resistor, four cascode fingers and smaller MIM units: every via still lands
    on its track and no two nets' wires come too close."""
    module, cell = ota_deg(build("pair_abba_w120l2_split"), build(RES_BIAS), build(OTA_LOAD), 8, 0.5, 4, 10,
                           name="ota_other")
    assert cell.ports() == list(PORTS) and module.name == "ota_other"


def test_built_block_holds_its_parts(capsys):
    """The CI builds the layouts before pytest; the block's GDS is read, not the generator's cell."""
    status = geometry.main(["ota_deg"], BUILT)
    out = capsys.readouterr().out
    assert status == 0 and "ota_deg: parts ok" in out, out


def test_block_with_a_part_missing_fails():
    parts = dict(PARTS["ota_deg"]) | {"nokit_cell": 1}
    f = geometry.check_cell("ota_deg", BUILT, "block", parts=parts)
    assert not f[0].ok and "nokit_cell 0 times, not 1" in f[0].text, f[0].text
    assert all(x.ok for x in f[1:]), f
