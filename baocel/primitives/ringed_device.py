"""A guard ring around one device: the cells in which each ring is signed off.

A ring alone holds no device, and signoff's LVS refuses a schematic without one; a ring is also only ever
drawn around devices. So each ring is signed off around a two-finger device of the size the OTA uses:
the p-tap ring around an nfet, the n-tap ring (and its n-well) around a pfet, each with end dummies.
"""

from __future__ import annotations

import hdl21 as h
import sky130_hdl21.primitives as s130
from sky130_hdl21 import pdk_logic as sky130

from baocel.layout.geometry import Cell
from baocel.primitives.mos_row import POLARITY, Device, draw_row, size_tag


def ringed_device(polarity: str, w_um: float, l_um: float, fingers: int = 2, name: str | None = None):
    """(hdl21 module, Cell): one nfet ("n", p-tap ring, port vss) or pfet ("p", n-tap ring, port vdd)."""
    if polarity not in POLARITY:
        raise ValueError(f"polarity must be n or p, not {polarity!r}")
    if fingers < 1:
        raise ValueError("a device needs at least one finger")
    ring_kind, ring_net = POLARITY[polarity][3], POLARITY[polarity][4]
    kind = "nfet" if polarity == "n" else "pfet"
    name = name or f"ring_{ring_kind}_{kind}_w{size_tag(w_um * fingers)}l{size_tag(l_um)}"
    cell = Cell(name)
    draw_row(cell, polarity, round(w_um * 1000), round(l_um * 1000), "D" + "A" * fingers + "D",
             {"A": Device(gate="g", drain="d", source="s", above=True)})
    m = h.Module(name=name)
    for n in ("d", "g", "s", ring_net):
        m.add(h.Port(name=n))
    p = sky130.Sky130MosParams(w=w_um, l=l_um, nf=1, m=fingers, mult=fingers)   # as in pair_abba
    prim = s130.NMOS_5p5V_D10_STD if polarity == "n" else s130.PMOS_5p5V_D10_STD
    m.add(prim(p)(d=m.d, g=m.g, s=m.s, b=getattr(m, ring_net)), name="m0")
    return m, cell
