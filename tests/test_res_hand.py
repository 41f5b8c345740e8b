"""The res_high_po resistors' values by hand from the kit's model, against the rows' limits and ngspice.

Each of the kit's res_high_po_W subcircuits calls the generic sky130_fd_pr__res_high_po of the combined
library (continuous/models_resistors.spice), which is one head and one body in series:

    weff = w - 0.001 um at tt,  R = 345.83 / (weff + 0.1558) + rs (l + 0.247) / weff (1 + tc1 dT + tc2 dT^2)

with rs = 325 Ohm a square at res nom (continuous/parameters_res_nom.spice), tc1 = 0.514e-3, tc2 = 1.22e-6
and dT = 27 - 30 C. One 1.41 x 23.2 um segment is 221.01 Ohm of head and 5400.01 Ohm of body, 5621.01 Ohm;
four make 22.48 kOhm, twelve 67.45 kOhm and sixteen 89.94 kOhm. The terms are read from the kit by baocel.pdk.ResHighPo;
test_hand_figures holds them to these literal figures.
"""

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from baocel import spice
from baocel.library import RES_BIAS, RES_BIAS_SEGMENTS, RES_COPY, RES_COPY_SEGMENTS, RES_DEGENERATION, RES_DEGENERATION_SEGMENTS, RES_SEGMENT_L, RES_W
from baocel.pdk import COMBINED, ResHighPo

ROOT = Path(__file__).resolve().parent.parent
ROWS = {"res_deg_value": (RES_DEGENERATION, RES_DEGENERATION_SEGMENTS, "r_deg_kohm"),
        "res_bias_value": (RES_BIAS, RES_BIAS_SEGMENTS, "r_bias_kohm"),
        "res_copy_value": (RES_COPY, RES_COPY_SEGMENTS, "r_copy_kohm")}
BAND = 0.10


def hand_kohm(segments, res_corner="nom"):
    return segments * ResHighPo(res_corner).ohms(RES_W, RES_SEGMENT_L) / 1e3


def test_hand_figures():
    model = ResHighPo()
    assert abs(model.head_ohms(1.41) - 221.01) < 0.01
    assert abs(model.body_ohms(1.41, 23.2) - 5400.01) < 0.01
    assert abs(4 * model.ohms(1.41, 23.2) - 22484.05) < 0.01
    assert abs(12 * model.ohms(1.41, 23.2) - 67452.15) < 0.01
    assert abs(16 * model.ohms(1.41, 23.2) - 89936.20) < 0.01


def test_kit_width_calls_the_generic_model():
    text = (COMBINED / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text()
    block = text[text.index(".subckt sky130_fd_pr__res_high_po_1p41"):]
    block = block[:block.index(".ends")]
    assert re.search(r"^x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=1\.41 mult=mult$", block, re.M), block


def test_rows_limits_are_the_hand_figures():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = {s["name"]: s for s in config["spec"]}
    for name, (cell, segments, figure) in ROWS.items():
        row = rows[name]
        assert row["cell"] == cell and row["figure"] == f"res_value.{figure}" and row["corners"] == ["tt"]
        hand = hand_kohm(segments)
        assert row["min"] == round(hand * (1 - BAND), 2), (name, row["min"], hand)
        assert row["max"] == round(hand * (1 + BAND), 2), (name, row["max"], hand)
        assert not row["min"] <= hand / 2 <= row["max"] and not row["min"] <= hand * 2 <= row["max"]
        assert cell in config["library"]["cells"]


def test_res_corners_are_as_the_rows_say():
    """The rows' reason gives the kit's res corners as -15 % and +14 % of the typical value."""
    typical = hand_kohm(1)
    assert round(100 * (hand_kohm(1, "low") / typical - 1)) == -15
    assert round(100 * (hand_kohm(1, "high") / typical - 1)) == 14


def test_bench_instantiates_both_cells():
    deck = (ROOT / "benches" / "res_value.sp").read_text()
    for cell, _, figure in ROWS.values():
        assert re.search(rf"^x\w+ \w+ 0 0 {cell}$", deck, re.M), cell
        assert re.search(rf"^print {figure}$", deck, re.M), figure


def test_schematic_in_ngspice_gives_the_hand_figure(tmp_path):
    lines = ["* res_high_po resistors, schematic, tt", f".lib {COMBINED}/sky130.lib.spice tt"]
    control = []
    for k, (cell, segments, figure) in enumerate(ROWS.values()):
        schematic = (ROOT / "netlists" / f"{cell}.spice").read_text()
        assert schematic.count("sky130_fd_pr__res_high_po_1p41") == segments, cell
        lines += [schematic, f"x{k} n{k} 0 0 {cell}", f"i{k} 0 n{k} 1u"]
        control += [f"let {figure} = v(n{k})/1e-6/1e3", f"print {figure}"]
    deck = "\n".join(lines + [".control", "set num_threads=1", "op"] + control + [".endc", ".end", ""])
    log = spice.run(deck, tmp_path, name="res_value", timeout=120)
    for cell, segments, figure in ROWS.values():
        m = re.search(rf"^{figure} = ([-+0-9.eE]+)\s*$", log, re.M)
        assert m, log[-2000:]
        sim, hand = float(m.group(1)), hand_kohm(segments)
        print(f"{cell} at tt: hand {hand:.3f} kOhm, ngspice on the schematic {sim:.3f} kOhm")
        assert abs(sim / hand - 1) < 0.02, (cell, sim, hand)


def _kit_copy(tmp_path):
    for name in ("models_resistors.spice", "parameters_res_nom.spice", "parameters_fet_tt.spice"):
        (tmp_path / "continuous").mkdir(exist_ok=True)
        shutil.copy(COMBINED / "continuous" / name, tmp_path / "continuous" / name)
    return tmp_path


def test_copy_of_the_kit_reads_as_the_kit(tmp_path):
    assert vars(ResHighPo(kit=_kit_copy(tmp_path))) == vars(ResHighPo())


@pytest.mark.parametrize("name", ["models_resistors.spice", "parameters_res_nom.spice", "parameters_fet_tt.spice"])
def test_missing_model_file_raises(tmp_path, name):
    (_kit_copy(tmp_path) / "continuous" / name).unlink()
    with pytest.raises(FileNotFoundError, match=name):
        ResHighPo(kit=tmp_path)


@pytest.mark.parametrize("file, old, new", [
    ("models_resistors.spice", ".subckt  sky130_fd_pr__res_high_po r0", ".subckt  sky130_fd_pr__res_high_px r0"),
    ("models_resistors.spice", "rhead_ps = 345.8312", "rhead_ps = {345.8312*2}"),
    ("models_resistors.spice", "+ leff = {l+0.247}", "+ leff = {l*1.247}"),
    ("models_resistors.spice", "w = {weff+0.1558} l = 1", "w = {weff+0.1558} l = 2"),
    ("models_resistors.spice", "rbody rb r1 rbody_model w = {weff}", "rbody rb r1 rbody_model w = {2*weff}"),
    ("models_resistors.spice", "rhead_ps*sw_poly_head_res*(1", "rhead_ps*(1"),
    ("models_resistors.spice", ".param   tc1sky130_fd_pr__res_generic_pobody= 0.514e-3", "* gone"),
    ("parameters_res_nom.spice", ".param sw_sky130_fd_pr__res_high_po_rs = {325.0", ".param sw_sky130_fd_pr__res_high_po_rs = {x"),
    ("parameters_fet_tt.spice", ".param sw_polycd = {", ".param sw_polycd = "),
])
def test_garbled_model_file_raises(tmp_path, file, old, new):
    path = _kit_copy(tmp_path) / "continuous" / file
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=file):
        ResHighPo(kit=tmp_path)
