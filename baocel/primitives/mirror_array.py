"""Ratioed current-mirror arrays of thick-oxide devices: a reference and N outputs of integer ratios.

Every device is a whole number of unit fingers W x L, all on one gate net `g` and one source net `s`;
the reference's drain is `dr`, the outputs' `d1`..`dN`. The primitive does not tie the reference as a
diode: a cascoded load takes its gate from the cascode's drain, a plain mirror ties `dr` to `g` above.
The bulk is the ring's net (`vss` for NMOS in a p-tap ring, `vdd` for PMOS in an n-tap ring); `s` is a
port of its own, so that a block may degenerate the sources or tie them to the rail.

Placement is one row, a palindrome of the fingers with one dummy at each end: the left half holds half
of each device's fingers, spread evenly, the right half mirrors it, and a device with an odd count takes
the centre finger. Every device's gate centroid then stands at the row's centre, so the outputs' and the
reference's centroids coincide. At most one device can have an odd count.
"""

from __future__ import annotations

import hdl21 as h
import sky130_hdl21.primitives as s130
from sky130_hdl21 import pdk_logic as sky130

from baocel.layout.geometry import Cell
from baocel.primitives.mos_row import POLARITY, Device, draw_row, size_tag

# Row letters: the reference, then the outputs. "D" is the dummy of mos_row.
REF = "R"
OUT_LETTERS = "ABCEFGHIJKLMNOPQSTUVWXYZ"   # no D (dummy) and no R (reference)


def centroid_order(counts: dict[str, int]) -> str:
    """A palindrome of the devices' fingers in which every device's centroid is the row's centre.

    `counts` maps a row letter to its finger count. In the left half each device's count // 2 fingers
    stand at evenly spread positions (k + 1/2) / n; of tied fingers, the one given first stands outermost
    (the reference is given last, so it stands nearest the centre). A device with an odd count takes the
    centre finger.
    """
    if not counts:
        raise ValueError("a mirror needs at least one device")
    for letter, n in counts.items():
        if len(letter) != 1 or letter == "D":
            raise ValueError(f"device letter {letter!r} must be one character other than D")
        if not isinstance(n, int) or n < 1:
            raise ValueError(f"device {letter} has {n!r} fingers; it needs a whole number, at least 1")
    odd = [letter for letter, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise ValueError(f"devices {odd} have odd finger counts; only one can take the row's centre")
    placed = []
    for rank, (letter, n) in enumerate(counts.items()):
        half = n // 2
        placed += [((k + 0.5) / half, rank, letter) for k in range(half)]
    left = "".join(letter for _, _, letter in sorted(placed))
    return left + "".join(odd) + left[::-1]


def ratio_tag(ref_units: int, out_units: list[int]) -> str:
    """'4to4', '2to8x2' (eight outputs of 2), '2to1_2_4_8_16'."""
    if len(set(out_units)) == 1 and len(out_units) > 1:
        outs = f"{len(out_units)}x{out_units[0]}"
    else:
        outs = "_".join(str(n) for n in out_units)
    return f"{ref_units}to{outs}"


def mirror_array(polarity: str, w_um: float, l_um: float, ref_units: int, out_units: list[int],
                 name: str | None = None):
    """(hdl21 module, Cell) of a reference of ref_units fingers and outputs of out_units fingers each."""
    if polarity not in POLARITY:
        raise ValueError(f"polarity must be n or p, not {polarity!r}")
    if not out_units:
        raise ValueError("a mirror needs at least one output")
    if len(out_units) > len(OUT_LETTERS):
        raise ValueError(f"at most {len(OUT_LETTERS)} outputs, not {len(out_units)}")
    counts = {OUT_LETTERS[k]: n for k, n in enumerate(out_units)}
    counts[REF] = ref_units
    order = centroid_order(counts)
    ring_net = POLARITY[polarity][4]
    kind = "nfet" if polarity == "n" else "pfet"
    name = name or f"mirror_{kind}_w{size_tag(w_um)}l{size_tag(l_um)}_{ratio_tag(ref_units, out_units)}"
    drains = {REF: "dr"} | {OUT_LETTERS[k]: f"d{k + 1}" for k in range(len(out_units))}
    # every gate contacted above: one gate net, one strap
    devices = {letter: Device(gate="g", drain=drains[letter], source="s", above=True) for letter in counts}
    cell = Cell(name)
    draw_row(cell, polarity, round(w_um * 1000), round(l_um * 1000), "D" + order + "D", devices)

    m = h.Module(name=name)
    for port in ["g", "s", "dr"] + [f"d{k + 1}" for k in range(len(out_units))] + [ring_net]:
        m.add(h.Port(name=port))
    prim = s130.NMOS_5p5V_D10_STD if polarity == "n" else s130.PMOS_5p5V_D10_STD
    bulk = getattr(m, ring_net)
    for letter in [REF, *OUT_LETTERS[:len(out_units)]]:
        n = counts[letter]
        # m copies the finger's instance and its mismatch draw; mult = m puts the whole area under the
        # kit's mismatch root (as in pair_abba), so the schematic draws as the layout's fingers together
        p = sky130.Sky130MosParams(w=w_um, l=l_um, nf=1, m=n, mult=n)
        inst = "mr" if letter == REF else f"m{drains[letter][1:]}"
        m.add(prim(p)(d=getattr(m, drains[letter]), g=m.g, s=m.s, b=bulk), name=inst)
    return m, cell
