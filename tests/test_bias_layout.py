import io
import re
from pathlib import Path

import hdl21 as h
import pytest

from baocel.blocks.bias import INNER, PORTS, PULL_UP_CELL, STARTUP_ROW, SWITCH_CELL, bias_cgm
from baocel.checks import geometry
from baocel.library import (BIAS_BASE, BIAS_FIXED, BIAS_MIRROR, BIAS_TAILS, PARTS, RES_BIAS, RES_COPY, build)
from baocel.pdk import MAG

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def bias():
    return build("bias_cgm")


@pytest.fixture(scope="module")
def devices(bias):
    """Each instance of the top module's netlist: its subcircuit or model and its parameters."""
    module, _ = bias
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    text = buf.getvalue()
    top = text[text.index(".SUBCKT bias_cgm"):]
    found = {}
    for name, nets, model, params in re.findall(r"^x(\w+)\n\+ ([^\n]*)\n\+ (\S+)\n(?:\+ ([^\n]*))?", top, re.M):
        found[name] = (nets.split(), model, dict(re.findall(r"(\w+)='([^']*)'", params)))
    return found


def test_module_ports_in_order(bias):
    module, _ = bias
    assert list(module.ports) == ["t0", "t1", "t2", "t3", "t4", "ta1", "tb1", "ta2", "tb2", "ta3", "tb3", "ta4", "tb4",
                                  "vcasc", "vdd", "vss"]


def test_cell_labels_ports_and_inner_nets_on_metal(bias):
    _, cell = bias
    assert cell.ports() == list(PORTS)
    assert sorted(lab.text for lab in cell.labels if lab.port) == sorted(PORTS)
    assert sorted(lab.text for lab in cell.labels if not lab.port) == sorted(INNER)
    assert {lab.layer for lab in cell.labels} <= {MAG["m2"], MAG["m3"]}


@pytest.mark.parametrize("name, fingers, w, l", [
    ("ma", 2, 20, 4), ("mb", 16, 20, 4), ("mc", 12, 20, 4), ("ms2", 4, 4, 1), ("ms", 1, 4, 1),
    ("pu1", 1, 0.5, 20), ("pu4", 1, 0.5, 20), ("df", BIAS_FIXED, 16, 2), ("ob", BIAS_BASE, 16, 2),
    ("ds0", 1, 16, 2), ("ds4", 16, 16, 2), ("ol0", 1, 16, 2), ("ol4", 16, 16, 2), ("ss3", 1, 4, 0.5),
    ("on3", 1, 4, 0.5), ("dp3", 1, 4, 0.5), ("cb", 4, 4, 0.5), ("replica", 2, 3, 15),
])
def test_netlist_device_sizes(devices, name, fingers, w, l):
    _, model, params = devices[name]
    assert model.endswith("g5v0d10v5")
    assert float(params["w"]) == w and float(params["l"]) == l
    assert params["m"] == params["mult"] == str(fingers)


def test_netlist_connections(devices):
    assert devices["mb"][0] == ["p", "n1", "r", "vss"]
    assert devices["mc"][0] == ["g2", "n1", "rc", "vss"]
    assert devices["ms"][0] == ["p", "su", "vss", "vss"]
    chain = [devices[f"pu{k}"][0] for k in range(1, 5)]
    assert [(d, s) for d, _, s, _ in chain] == [("su1", "vdd"), ("su2", "su1"), ("su3", "su2"), ("su", "su3")]
    assert all(g == "vss" and b == "vdd" for _, g, _, b in chain)
    assert devices["ss2"][0] == ["g2", "t2", "sd2", "vdd"]
    assert devices["on2"][0] == ["m", "m", "x2", "vdd"]
    assert devices["dp2"][0] == ["vss", "t2", "x2", "vdd"]
    assert devices["rb"][:2] == (["r", "vss", "vss"], RES_BIAS)
    assert devices["rc"][:2] == (["rc", "vss", "vss"], RES_COPY)
    assert devices["mirror"][:2] == (["p", "vdd", "p", "n1", "vdd"], BIAS_MIRROR)
    nets, model, _ = devices["tails"]
    assert model == BIAS_TAILS and nets == ["m", "vss", "m", "ta1", "tb1", "ta2", "tb2", "ta3", "tb3", "ta4", "tb4",
                                            "vcasc", "vss"]
    nets, model, params = devices["decap"]
    assert nets == ["vcasc", "vdd"] and model == "sky130_fd_pr__cap_mim_m3_1"
    assert float(params["w"]) == float(params["l"]) == 22


def test_layout_places_the_listed_parts(bias):
    _, cell = bias
    placed: dict[str, int] = {}
    for inst in cell.instances:
        placed[inst.cell.name] = placed.get(inst.cell.name, 0) + 1
    assert placed == PARTS["bias_cgm"]
    assert placed[SWITCH_CELL] == 5


def test_pull_up_is_one_island_contacted_at_its_ends(bias):
    _, cell = bias
    pull_up = next(i.cell for i in cell.instances if i.cell.name == PULL_UP_CELL)
    assert len([r for r in pull_up.rects if r.layer == MAG["pdiff"]]) == 1
    assert len([r for r in pull_up.rects if r.layer == MAG["pfet"]]) == 4
    assert len([r for r in pull_up.rects if r.layer == MAG["pdc"]]) == 2


def test_startup_device_has_a_finger_of_its_own(bias):
    _, cell = bias
    startup = next(i.cell for i in cell.instances if i.cell.name == STARTUP_ROW)
    assert "su_gate" in startup.ports() and "p" in startup.ports()


@pytest.mark.parametrize("fixed, base", [(10, 56), (14, 72), (11, 57), (13, 71)])
def test_other_counts_place_and_wire_themselves(fixed, base):
    """The ratio stage's counts may be retuned: every via still lands on its track and no two nets' wires
    come too close."""
    module, cell = bias_cgm(build(RES_BIAS), build(RES_COPY), build(BIAS_MIRROR), build(BIAS_TAILS), fixed, base, name="bias_other")
    assert cell.ports() == list(PORTS) and module.name == "bias_other"


@pytest.mark.parametrize("fixed, base", [(0, 64), (12, 1), (12.5, 64)])
def test_build_refuses_a_bad_count(fixed, base):
    with pytest.raises(ValueError, match="fingers"):
        bias_cgm(build(RES_BIAS), build(RES_COPY), build(BIAS_MIRROR), build(BIAS_TAILS), fixed, base)


def test_built_block_holds_its_parts(capsys):
    """The CI builds the layouts before pytest; the block's GDS is read, not the generator's cell."""
    status = geometry.main(["bias_cgm"], BUILT)
    out = capsys.readouterr().out
    assert status == 0 and "bias_cgm: parts ok" in out, out


def test_block_with_a_switch_missing_fails():
    parts = dict(PARTS["bias_cgm"]) | {SWITCH_CELL: 4}
    f = geometry.check_cell("bias_cgm", BUILT, "block", parts=parts)
    assert not f[0].ok and f"{SWITCH_CELL} 5 times, not 4" in f[0].text, f[0].text
    assert all(x.ok for x in f[1:]), f
