"""The MIM units' capacitance by hand from the kit's model, against the rows' limits and ngspice.

The kit's cap_mim_m3_1 (combined library, continuous/models_capacitors.spice) is

    wc = w + sw_cap_mim_dw * 1e6,  lc = l + sw_cap_mim_dw * 1e6,  C = sw_cap_mim_ca * wc * lc

so dw is the model's perimeter term: C = ca (w l + dw (w + l) + dw^2). With the cap corners'
parameters (continuous/parameters_cap_{nom,low,high}.spice, base + delta at corner_factor = 1), the
filter array's 12.06 um unit and the OTA lead's 14.7 um unit are

    nominal  2.00 fF/um2 x (12.06 + 0.150)^2 = 2.00 x 149.084 = 298.17 fF    2.00 x (14.7 + 0.150)^2 = 441.05 fF
    low      1.78 fF/um2 x (12.06 + 0.055)^2 = 1.78 x 146.773 = 261.26 fF    1.78 x (14.7 + 0.055)^2 = 387.52 fF
    high     2.23 fF/um2 x (12.06 + 0.245)^2 = 2.23 x 151.413 = 337.65 fF    2.23 x (14.7 + 0.245)^2 = 498.08 fF

Each unit's row (signoff/primitives.toml) takes its low figure as the minimum and its high figure with
10 % of wiring as the maximum, rounded outwards to 0.1 fF. ngspice on the schematic of each small array
(the bench's own measurement, C(c1)/4 at 1 MHz at tt) must give the nominal figure within 0.1 %: the
schematic holds the units alone, with no wiring, so a factor of 2, a wrong unit count or a perimeter
term lost shows.
"""

import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from baocel import spice
from baocel.library import MIM_ARRAYS, OTA_LEAD_SIDE, lf4_units
from baocel.pdk import mim_area_model

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
WIRING = 0.10
GRID_UM = 0.005

# row, bench, cell, unit side, and the hand figures at nom, low, high (fF)
UNITS = [
    ("mim_unit_cap", "mim_unit", "mim_u12p06_4_2", lf4_units().side_um, (298.17, 261.26, 337.65)),
    ("mim_lead_unit_cap", "mim_lead_unit", "mim_u14p7_4_2", OTA_LEAD_SIDE, (441.05, 387.52, 498.08)),
]
ROWS = pytest.mark.parametrize("row_name, bench, cell, side_um, figures", UNITS, ids=[u[0] for u in UNITS])


def hand_unit_ff(side_um, corner):
    # the kit's numbers as baocel.pdk reads them; test_hand_figures holds them to the literal figures
    ca, dw = mim_area_model(corner)
    return 1e15 * ca * (side_um + dw) ** 2


def row(name):
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return next(s for s in config["spec"] if s["name"] == name)


def test_kit_model_is_the_area_law_with_dw():
    models = (KIT / "continuous" / "models_capacitors.spice").read_text()
    body = models[models.index(".subckt  sky130_fd_pr__cap_mim_m3_1"):]
    body = body[:body.index(".ends")]
    assert "wc = {w+sw_cap_mim_dw*1e6}" in body and "lc = {l+sw_cap_mim_dw*1e6}" in body, body
    assert "carea = {sw_cap_mim_ca*wc*lc*" in body and "c1 c0  c1 c = {carea}" in body, body


def test_small_arrays_hold_the_built_units():
    assert MIM_ARRAYS["mim_u12p06_4_2"]() == (lf4_units().side_um, [4, 2])
    assert MIM_ARRAYS["mim_u14p7_4_2"]() == (OTA_LEAD_SIDE, [4, 2])


@ROWS
def test_hand_figures(row_name, bench, cell, side_um, figures):
    for corner, figure in zip(("nom", "low", "high"), figures):
        assert abs(hand_unit_ff(side_um, corner) - figure) < 0.01, corner


@ROWS
def test_row_limits_are_the_hand_figures(row_name, bench, cell, side_um, figures):
    spec = row(row_name)
    assert spec["figure"] == f"{bench}.unit_ff" and spec["cell"] == cell
    low = hand_unit_ff(side_um, "low")
    high = hand_unit_ff(side_um, "high") * (1 + WIRING)
    assert spec["min"] == math.floor(low * 10) / 10
    assert spec["max"] == math.ceil(high * 10) / 10

    # one grid step past each side of the window: a smaller unit at cap low, a larger one at cap high
    assert hand_unit_ff(side_um - GRID_UM, "low") < spec["min"]
    assert hand_unit_ff(side_um + GRID_UM, "high") * (1 + WIRING) > spec["max"]

    # half or twice the unit falls outside the window at every cap corner
    for corner in ("nom", "low", "high"):
        assert not spec["min"] <= hand_unit_ff(side_um, corner) / 2 <= spec["max"]
        assert not spec["min"] <= hand_unit_ff(side_um, corner) * 2 <= spec["max"]


@ROWS
def test_schematic_in_ngspice_gives_the_hand_figure(tmp_path, row_name, bench, cell, side_um, figures):
    schematic = (ROOT / "netlists" / f"{cell}.spice").read_text()
    assert re.search(r"mult='4'", schematic) and re.search(r"mult='2'", schematic), "the cell's counts changed"
    assert f"w='{side_um:g}' l='{side_um:g}'" in schematic, "the cell's side changed"
    bench_deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert f"xdut c1 c2 0 {cell}\n" in bench_deck, "the bench holds another cell"

    # the bench's own deck, with the kit's tt models and the schematic in place of what signoff supplies
    title, body = bench_deck.split("\n", 1)
    deck = "\n".join([title, f".lib {KIT}/sky130.lib.spice tt", schematic, body])
    log = spice.run(deck, tmp_path, name=bench, timeout=120)
    m = re.search(r"^unit_ff = ([-+0-9.eE]+)\s*$", log, re.M)
    assert m, log[-2000:]
    sim = float(m.group(1))
    hand = hand_unit_ff(side_um, "nom")
    print(f"{cell} unit at tt: hand {hand:.2f} fF, ngspice on the schematic {sim:.2f} fF")
    assert abs(sim / hand - 1) < 1e-3, (sim, hand)
