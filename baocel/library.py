"""The cells that BAOCEL builds and signs off, by name: one source of the sizes for both views."""

from __future__ import annotations

from typing import Callable

from baocel.primitives.pair_abba import pair_abba
from baocel.primitives.ringed_device import ringed_device

# Primitives signed off in signoff/primitives.toml. The OTA input pair is 20/2 um a device in two fingers
# of 10/2 (architecture section 7.1); one smaller and one larger pair beside it. The PMOS of the ringed
# pfet is the load's 10/4 finger (architecture section 7.1).
PRIMITIVES: dict[str, Callable] = {
    "pair_abba_w20l2_split": lambda: pair_abba(10, 2, 2, split=True),
    "pair_abba_w20l2_cs": lambda: pair_abba(10, 2, 2, split=False),
    "pair_abba_w8l1_split": lambda: pair_abba(4, 1, 2, split=True),
    "pair_abba_w40l2_split": lambda: pair_abba(10, 2, 4, split=True),
    # each guard ring around a two-finger device of the OTA's sizes (a ring alone has nothing for LVS)
    "ring_ptap_nfet_w20l2": lambda: ringed_device("n", 10, 2),
    "ring_ntap_pfet_w20l4": lambda: ringed_device("p", 10, 4),
}


# What the geometric check expects of each cell's devices: "matched", a matched set whose groups share
# one centroid; "single", one device (besides dummies), with no set to compare.
DEVICES: dict[str, str] = {
    "pair_abba_w20l2_split": "matched",
    "pair_abba_w20l2_cs": "matched",
    "pair_abba_w8l1_split": "matched",
    "pair_abba_w40l2_split": "matched",
    "ring_ptap_nfet_w20l2": "single",
    "ring_ntap_pfet_w20l4": "single",
}


def build(name: str):
    """(hdl21 module, Cell) of a listed cell; the cell's own name must equal its key."""
    try:
        factory = PRIMITIVES[name]
    except KeyError:
        raise KeyError(f"no cell {name!r}; cells: {', '.join(PRIMITIVES)}") from None
    module, cell = factory()
    if cell.name != name or module.name != name:
        raise ValueError(f"cell {name!r} was built as {cell.name!r} / {module.name!r}")
    return module, cell
