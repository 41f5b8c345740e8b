"""The layout of lf4_filter: ports, placement and the drops to the capacitor buses."""

from pathlib import Path

import klayout.db as db
import pytest

from baocel import library
from baocel.blocks import lf4_filter
from baocel.blocks.ota import Wiring
from baocel.layout.geometry import Cell, Rect
from baocel.pdk import GDS, MAG
from baocel.primitives.mim_array import mim_array

BUILT = Path(__file__).resolve().parent.parent / "build" / "gds" / "lf4_filter.gds"


def parts():
    return library.build("ota_deg")[1], library.build("bias_cgm")[1]


def test_every_port_is_labelled_on_metal_in_the_top_cell():
    layout = db.Layout()
    layout.read(str(BUILT))
    top = layout.top_cells()[0]
    texts = set()
    for key in ("m1_label", "m2_label", "m3_label", "m4_label"):
        for shape in top.shapes(layout.layer(*GDS[key])).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert set(lf4_filter.PORTS) <= texts, sorted(set(lf4_filter.PORTS) - texts)
    assert {"v1", "v2", "v3", "vcasc"} <= texts


def test_nodes_land_over_unit_columns_and_the_row_sits_over_the_array():
    ota, bias = parts()
    array = library.build(library.LF4_MIM)[1]
    cell = lf4_filter.lf4_layout("lf4_filter", ota, bias, array)
    otas = [i for i in cell.instances if i.name.startswith("ota")]
    assert [i.name for i in otas] == ["ota1", "ota2", "ota3", "ota4"]
    x0, _, x1, _ = array.bbox()
    assert max(i.x + ota.bbox()[2] for i in otas) <= x1 - x0
    columns, side = lf4_filter.unit_columns(array)
    pitch = columns[1] - columns[0]
    assert {otas[k + 1].x - otas[k].x for k in range(3)} == {lf4_filter.OTA_STAGGER * pitch}


def test_a_smaller_array_takes_a_row_past_it():
    # the C2 fault's array, half C2's units under the same name, is narrower: the row reaches its edge
    units = library.lf4_units()
    half = [n // 2 if j == 1 else n for j, n in enumerate(units.counts)]
    _, array = mim_array(units.side_um, half, name=library.LF4_MIM)
    ota, bias = parts()
    cell = lf4_filter.lf4_layout("lf4_filter", ota, bias, array)
    x0, _, x1, _ = array.bbox()
    assert cell.bbox()[2] >= x1 - x0
    assert set(lf4_filter.PORTS) <= set(cell.ports())


def test_a_drop_that_misses_its_bus_is_refused():
    wire = Wiring(Cell("t"))
    bus = Rect(MAG["m4"], 10000, 0, 20000, 800)
    lf4_filter.drop(wire, "v1", 15000, 5000, bus)
    with pytest.raises(ValueError, match="misses its bus"):
        lf4_filter.drop(wire, "v1", 9900, 5000, bus)
    with pytest.raises(ValueError, match="misses its bus"):
        lf4_filter.drop(wire, "v1", 19800, 5000, bus)
