"""Nets of a built GDS as klayout.db reads them, never the generator's intent.

Conductors join as diff/tap -licon- li -mcon- m1 -via1- m2 -via2- m3 -via3- m4 and poly -licon- li; the
texts on 67/5 to 71/5 name the nets. Magic writes the MIM contact (mimcc) as via3 over capm, so via3 over
capm joins the top plate to metal4 and via3 elsewhere joins metal3 to metal4; capm and the metal3 under it
are the two plates and stay apart. A label name on two pieces that no metal joins is an open (`opens`),
and two label names on one net are a short (`shorts`). A cell that cannot be read, holds no shapes or
lacks what a check needs fails that check.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from baocel.pdk import GDS


@dataclass(frozen=True)
class Finding:
    """One check's outcome on one cell; `text` starts with the check's name."""

    ok: bool
    text: str
    cell: str = ""   # a block's sub-cell, by its path below the block; empty for the cell itself


class UnreadableCell(Exception):
    """The GDS is missing, is not GDS, or holds nothing to check."""


@dataclass
class CellGeometry:
    """The layers of one built cell and the nets that its own connectivity and labels make."""

    name: str
    l2n: db.LayoutToNetlist
    poly: db.Region
    tap: db.Region
    licon: db.Region
    sd: db.Region          # diff NOT poly: the sources and drains
    gates: db.Region       # poly AND diff: every gate, thick or thin oxide
    thick_gates: db.Region  # gates AND hvi: 5 V devices
    nets: list[db.Net]
    m3: db.Region          # metal3: a MIM's bottom plate, and wiring
    capm: db.Region        # 89/44: a MIM's top plate, a conductor of its own

    def net_name(self, net: db.Net) -> str:
        """A label's name; an unlabelled net is known by KLayout's "$n" name, unique in the cell."""
        return net.expanded_name()


def read_cell(name: str, gds: Path, cell: str | None = None) -> CellGeometry:
    """The geometry of the file's one top cell, or of the cell named `cell` and what is placed under it,
    wherever that cell stands in the file's hierarchy."""
    if not gds.is_file():
        raise UnreadableCell(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise UnreadableCell(f"{gds.name} is not readable GDS: {str(err).splitlines()[0]}") from None
    # coordinates are read as integer nm: a different database unit would scale every figure
    if abs(layout.dbu - 0.001) > 1e-12:
        raise UnreadableCell(f"{gds.name} has a database unit of {layout.dbu} um, not 0.001 um")
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise UnreadableCell(f"{gds.name} holds {len(tops)} top cells, not one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise UnreadableCell(f"{gds.name} holds no cell {cell}")
    if top.bbox().empty():
        raise UnreadableCell(f"{gds.name}: cell {top.name} holds no shapes")
    index = {key: layout.layer(*gds_layer) for key, gds_layer in GDS.items()}   # an absent layer is empty

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {key: l2n.make_polygon_layer(index[key], key) for key in
             ("diff", "tap", "poly", "licon", "li", "mcon", "m1", "via1", "m2", "hvi",
              "via2", "m3", "via3", "m4", "capm")}
    text = {key: l2n.make_text_layer(index[key], key) for key in
            ("li_label", "m1_label", "m2_label", "m3_label", "m4_label")}
    diff, poly = layer["diff"], layer["poly"]
    sd = diff - poly
    gates = diff & poly
    thick_gates = gates & layer["hvi"]
    l2n.register(sd, "sd")
    # a via3 cut over capm is the MIM's contact to its top plate; one elsewhere lands on metal3. A cut
    # that straddles the capm edge is split, each part touching what lies under it.
    capm_cut = layer["via3"] & layer["capm"]
    m3_cut = layer["via3"] - layer["capm"]
    l2n.register(capm_cut, "via3_capm")
    l2n.register(m3_cut, "via3_m3")
    # the gate is not a conductor here: poly carries the gate net, sd the diffusion nets, and the two
    # must not join through the gate area
    for conductor in (sd, layer["tap"], poly, layer["licon"], layer["li"], layer["mcon"], layer["m1"],
                      layer["via1"], layer["m2"], layer["via2"], layer["m3"], m3_cut, layer["m4"], capm_cut,
                      layer["capm"]):
        l2n.connect(conductor)
    # capm is never connected to metal3: the metal3 under it is the other plate
    for lower, cut in ((sd, layer["licon"]), (layer["tap"], layer["licon"]), (poly, layer["licon"]),
                       (layer["li"], layer["licon"]), (layer["li"], layer["mcon"]), (layer["m1"], layer["mcon"]),
                       (layer["m1"], layer["via1"]), (layer["m2"], layer["via1"]), (layer["m2"], layer["via2"]),
                       (layer["m3"], layer["via2"]), (layer["m3"], m3_cut), (layer["m4"], m3_cut),
                       (layer["capm"], capm_cut), (layer["m4"], capm_cut)):
        l2n.connect(lower, cut)
    for metal, label in (("li", "li_label"), ("m1", "m1_label"), ("m2", "m2_label"), ("m3", "m3_label"),
                         ("m4", "m4_label")):
        l2n.connect(layer[metal], text[label])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = list(circuit.each_net()) if circuit is not None else []
    return CellGeometry(name, l2n, poly, layer["tap"], layer["licon"], sd, gates, thick_gates, nets,
                        layer["m3"], layer["capm"])


def opens(cell: CellGeometry) -> list[str]:
    """Each label name that stands on two or more nets that the layout does not join: an open that a
    grouping by name would hide. Sorted by name."""
    count: dict[str, int] = {}
    for net in cell.nets:
        if net.name:
            count[net.name] = count.get(net.name, 0) + 1
    return [f"label {name} names {n} unconnected nets (an open: only the name joins them)"
            for name, n in sorted(count.items()) if n > 1]


def label_names(net: db.Net) -> list[str]:
    """The label names that stand on a net, sorted. KLayout names a net of several labels by joining
    their names with commas, so a name that holds a comma reads as two: a false short, which fails."""
    return sorted(set(net.name.split(","))) if net.name else []


def joined(names: list[str]) -> str:
    return ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else "".join(names)


def shorts(cell: CellGeometry, nets: list[db.Net] | None = None) -> list[str]:
    """Each net (of `nets`, or of the cell) on which two or more label names stand: a short between nets
    that the labels keep apart. Sorted by the names."""
    found = [label_names(net) for net in (cell.nets if nets is None else nets)]
    return [f"labels {joined(names)} name one net (a short)" for names in sorted(found) if len(names) > 1]
