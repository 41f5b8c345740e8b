"""The MIM unit's capacitance by hand from the kit's model, against the row's limits and ngspice.

The kit's cap_mim_m3_1 (combined library, continuous/models_capacitors.spice) is

    wc = w + sw_cap_mim_dw * 1e6,  lc = l + sw_cap_mim_dw * 1e6,  C = sw_cap_mim_ca * wc * lc

so dw is the model's perimeter term: C = ca (w l + dw (w + l) + dw^2). With the cap corners'
parameters (continuous/parameters_cap_{nom,low,high}.spice, base + delta at corner_factor = 1), one
14.09 um unit is

    nominal  2.00 fF/um2 x (14.09 + 0.150)^2 = 2.00 x 202.78 = 405.56 fF
    low      1.78 fF/um2 x (14.09 + 0.055)^2 = 1.78 x 200.08 = 356.14 fF
    high     2.23 fF/um2 x (14.09 + 0.245)^2 = 2.23 x 205.49 = 458.25 fF

The row mim_unit_cap (signoff/primitives.toml) takes the low figure as its minimum and the high one
with 10 % of wiring as its maximum. ngspice on the schematic of the small array (the bench's own
measurement, C(c1)/4 at 1 MHz at tt) must give the nominal figure within 0.1 %: the schematic holds
the units alone, with no wiring, so a factor of 2, a wrong unit count or a perimeter term lost shows.
"""

import os
import re
import tomllib
from pathlib import Path

from baocel import spice
from baocel.pdk import mim_area_model

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELL = "mim_u14p09_4_2"
SIDE_UM = 14.09
WIRING = 0.10


def hand_unit_ff(corner):
    # the kit's numbers as baocel.pdk reads them; test_hand_figures holds them to the literal figures
    ca, dw = mim_area_model(corner)
    return 1e15 * ca * (SIDE_UM + dw) ** 2


def test_kit_model_is_the_area_law_with_dw():
    models = (KIT / "continuous" / "models_capacitors.spice").read_text()
    body = models[models.index(".subckt  sky130_fd_pr__cap_mim_m3_1"):]
    body = body[:body.index(".ends")]
    assert "wc = {w+sw_cap_mim_dw*1e6}" in body and "lc = {l+sw_cap_mim_dw*1e6}" in body, body
    assert "carea = {sw_cap_mim_ca*wc*lc*" in body and "c1 c0  c1 c = {carea}" in body, body


def test_hand_figures():
    assert abs(hand_unit_ff("nom") - 405.56) < 0.01
    assert abs(hand_unit_ff("low") - 356.14) < 0.01
    assert abs(hand_unit_ff("high") - 458.25) < 0.01


def test_row_limits_are_the_hand_figures():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    row = next(s for s in config["spec"] if s["name"] == "mim_unit_cap")
    assert row["figure"] == "mim_unit.unit_ff" and row["cell"] == CELL
    assert row["min"] == round(hand_unit_ff("low"), 1)
    assert row["max"] == round(hand_unit_ff("high") * (1 + WIRING), 1)
    # half or twice the unit falls outside the window at every cap corner
    for corner in ("nom", "low", "high"):
        assert not row["min"] <= hand_unit_ff(corner) / 2 <= row["max"]
        assert not row["min"] <= hand_unit_ff(corner) * 2 <= row["max"]


def test_schematic_in_ngspice_gives_the_hand_figure(tmp_path):
    schematic = (ROOT / "netlists" / f"{CELL}.spice").read_text()
    assert re.search(r"mult='4'", schematic) and re.search(r"mult='2'", schematic), "the cell's counts changed"
    deck = "\n".join([
        "* one MIM unit of the small array, schematic, tt",
        f".lib {KIT}/sky130.lib.spice tt",
        schematic,
        f"xdut c1 c2 0 {CELL}",
        "vc1 c1 0 dc 0 ac 1",
        "vc2 c2 0 0",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let unit_ff = -1e15*imag(i(vc1))/(2*pi*1e6)/4",
        "print unit_ff",
        ".endc",
        ".end",
        "",
    ])
    log = spice.run(deck, tmp_path, name="mim_unit", timeout=120)
    m = re.search(r"^unit_ff = ([-+0-9.eE]+)\s*$", log, re.M)
    assert m, log[-2000:]
    sim = float(m.group(1))
    hand = hand_unit_ff("nom")
    print(f"MIM unit at tt: hand {hand:.2f} fF, ngspice on the schematic {sim:.2f} fF")
    assert abs(sim / hand - 1) < 1e-3, (sim, hand)
