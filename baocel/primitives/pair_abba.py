"""The ABBA common-centroid differential pair of thick-oxide nfets, with end dummies, inside a p-tap ring.

Fingers of device A and B stand in one row in the order A B B A (repeated for more fingers a device),
with one dummy finger at each end on its own diffusion, every dummy terminal on the ring's net `vss`.
Diffusion is shared only between neighbouring fingers of the same device, so with split sources (`sa`,
`sb`, as the degenerated OTA needs, design review R4) the two sources never touch. The common-source
variant joins them in a port `s`. The drawing is baocel.primitives.mos_row's.
"""

from __future__ import annotations

import hdl21 as h
import sky130_hdl21.primitives as s130
from sky130_hdl21 import pdk_logic as sky130

from baocel.layout.geometry import Cell
from baocel.primitives.mos_row import Device, draw_row, size_tag


def finger_order(fingers: int) -> str:
    """A B B A repeated: fingers a device must be even (each ABBA holds two of each)."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers per device must be even and at least 2, not {fingers}")
    return "ABBA" * (fingers // 2)


def pair_abba(w_um: float, l_um: float, fingers: int, split: bool = True, name: str | None = None):
    """Returns (hdl21 module, Cell) of a pair whose devices are each `fingers` fingers of w_um x l_um."""
    W, L = round(w_um * 1000), round(l_um * 1000)
    devices = {
        "A": Device(gate="ga", drain="da", source="sa" if split else "s", above=True),
        "B": Device(gate="gb", drain="db", source="sb" if split else "s", above=False),
    }
    name = name or f"pair_abba_w{size_tag(w_um * fingers)}l{size_tag(l_um)}_{'split' if split else 'cs'}"
    cell = Cell(name)
    draw_row(cell, "n", W, L, "D" + finger_order(fingers) + "D", devices)
    return _module(name, w_um, l_um, fingers, split), cell


def _module(name: str, w_um: float, l_um: float, fingers: int, split: bool) -> h.Module:
    m = h.Module(name=name)
    for n in ["ga", "gb", "da", "db"] + (["sa", "sb"] if split else ["s"]) + ["vss"]:
        m.add(h.Port(name=n))
    # m copies one instance, and its mismatch draw, once a finger; mult = m gives the kit the whole
    # device's area under its mismatch root, so the schematic draws as the layout's fingers do together
    p = sky130.Sky130MosParams(w=w_um, l=l_um, nf=1, m=fingers, mult=fingers)
    for dev in ("a", "b"):
        src = getattr(m, f"s{dev}") if split else m.s
        m.add(s130.NMOS_5p5V_D10_STD(p)(d=getattr(m, f"d{dev}"), g=getattr(m, f"g{dev}"), s=src, b=m.vss),
              name=f"m{dev}")
    return m
