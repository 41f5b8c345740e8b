import re

import pytest

from study.filter_assembled import assemble, definitions

SCHEMATIC = """* made-up filter
.SUBCKT leaf
+ a b
r1 a b 1k
.ENDS

.SUBCKT amp
+ inp out vdd vss
xleaf
+ inp out
+ leaf
.ENDS

.SUBCKT caps
+ c1 c2 vss
c1 c1 vss 1p
c2 c2 vss 1p
.ENDS

.SUBCKT top
+ in out vdd vss
xamp1
+ in v1 vdd vss
+ amp
xamp2
+ v1 out vdd vss
+ amp
xcaps
+ v1 out vss
+ caps
.ENDS
"""

AMP = """* amp, extracted
.subckt amp inp out vdd vss
R0 inp out 1.1k
C0 out vss 1f
.ends amp
"""


def write(tmp_path, name, text):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


def test_replaced_cell_and_no_cell_twice(tmp_path):
    text = assemble(SCHEMATIC, {"amp": write(tmp_path, "amp", AMP)}, top="top", nodes=("v1", "out"))
    names = [n.lower() for n in re.findall(r"^\.subckt (\S+)", text, re.M | re.I)]
    assert sorted(names) == ["amp", "caps", "top"]
    assert "R0 inp out 1.1k" in text
    assert set(definitions(text, "assembled")) == {"amp", "caps", "top"}


def test_port_order_differs(tmp_path):
    swapped = AMP.replace(".subckt amp inp out vdd vss", ".subckt amp out inp vdd vss")
    with pytest.raises(ValueError, match="ports"):
        assemble(SCHEMATIC, {"amp": write(tmp_path, "amp", swapped)}, top="top", nodes=("v1",))


def test_extracted_file_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="amp"):
        assemble(SCHEMATIC, {"amp": tmp_path / "amp.spice"}, top="top", nodes=("v1",))


def test_wiring_once_per_node(tmp_path):
    text = assemble(SCHEMATIC, {"amp": write(tmp_path, "amp", AMP)}, top="top", nodes=("v1", "out"),
                    farad=20e-15)
    top = definitions(text, "assembled")["top"]["cards"]
    for node in ("v1", "out"):
        lines = [c for c in text.split("\n") if re.match(rf"c\S* {node} vss 2e-14$", c)]
        assert len(lines) == 1
        assert lines[0] in top


def test_wiring_on_a_net_the_top_lacks(tmp_path):
    with pytest.raises(ValueError, match="v9"):
        assemble(SCHEMATIC, {"amp": write(tmp_path, "amp", AMP)}, top="top", nodes=("v1", "v9"))
