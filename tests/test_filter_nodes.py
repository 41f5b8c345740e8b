"""study.filter_nodes on small extractions whose node totals are known by hand."""

from pathlib import Path

import pytest

from baocel.sizing import design
from study import filter_nodes

CASES = Path(__file__).resolve().parent / "cases" / "filter_nodes"


def table(tmp_path, filter_text=None, array_text=None):
    paths = {}
    for name, text in (("filter", filter_text), ("array", array_text)):
        path = CASES / f"{name}.spice"
        if text is not None:
            path = tmp_path / f"{name}.spice"
            path.write_text(text)
        paths[name] = path
    return filter_nodes.node_table(paths["filter"], paths["array"], CASES / "ota.spice")


def row(result, node):
    return next(r for r in result["rows"] if r["node"] == node)


def test_block_wiring_by_hand(tmp_path):
    # v1: 10 + 3 + 2 fF in the block, 4 + 3 in the array, OTA1's out (2) and OTA2's inp (1)
    result = table(tmp_path)
    assert row(result, "v1")["block_wiring"] == pytest.approx(5e-15, abs=1e-21)
    # out: 5 fF, none in the array, OTA3's and OTA4's inn (0.5 each) and OTA4's out (2)
    assert row(result, "out")["block_wiring"] == pytest.approx(2e-15, abs=1e-21)
    # an input piece coupled to another piece of its own net adds nothing
    assert row(result, "v2")["block_wiring"] == pytest.approx(3e-15 - 3e-15 - 3.5e-15, abs=1e-21)


def test_total_and_ratio(tmp_path):
    result = table(tmp_path)
    r = row(result, "out")
    c_in, c_out = design.OTA_C_FF["tt"]
    unit = design.mim_unit(10)
    expected = unit + 0 + (2 * c_in + c_out) * 1e-15 + 2e-15 + design.LOAD_F
    assert r["units"] == 1 and r["inputs"] == 2
    assert r["total"] == pytest.approx(expected, rel=1e-12)
    assert r["ratio"] == pytest.approx(expected / design.lf_design().c[3], rel=1e-12)


def test_couplings_over_1ff_only(tmp_path):
    result = table(tmp_path)
    assert result["couplings"] == pytest.approx({("v1", "v2"): 3e-15, ("in", "v1"): 2e-15})


def test_units_that_differ_from_the_array_fail(tmp_path):
    text = (CASES / "array.spice").read_text().replace("X5 c4 vss", "X5 c3 vss")
    with pytest.raises(SystemExit, match="units"):
        table(tmp_path, array_text=text)


def test_garbled_and_missing_inputs_fail(tmp_path):
    text = (CASES / "filter.spice").read_text().replace("Cw3 out vss 5e-15", "Cw3 out vss five")
    with pytest.raises((SystemExit, ValueError)):
        table(tmp_path, filter_text=text)
    with pytest.raises(SystemExit, match="unread line"):
        table(tmp_path, filter_text=(CASES / "filter.spice").read_text() + "Lx a b 1n\n")
    with pytest.raises(SystemExit, match="no extracted netlist"):
        filter_nodes.node_table(tmp_path / "none.spice", CASES / "array.spice", CASES / "ota.spice")


def test_coupling_cost_grows_with_the_coupling(tmp_path):
    # a coupling of nothing costs nothing; one of 2 % of C1 between v1 and v3 costs more than one of 1 %
    result = table(tmp_path)
    result["couplings"] = {("v1", "v3"): 0.0}
    assert filter_nodes.coupling_costs(result)[("v1", "v3")] == pytest.approx(0, abs=1e-9)
    c1 = design.lf_design().c[0]
    result["rows"] = [dict(r, total=c) for r, c in zip(result["rows"], design.lf_design().c)]
    costs = [abs(filter_nodes.coupling_costs(dict(result, couplings={("v1", "v3"): f * c1}))[("v1", "v3")])
             for f in (0.01, 0.02)]
    assert 0 < costs[0] < costs[1]
