"""The cells that BAOCEL builds and signs off, by name: one source of the sizes for both views."""

from __future__ import annotations

from typing import Callable

from baocel.primitives.pair_abba import pair_abba
from baocel.primitives.ringed_device import ringed_device

# Primitives signed off in signoff/primitives.toml. The OTA input pair is 60/2 um a device, in six
# fingers of 10/2, sized for the pair's 1.5 mV offset budget: 11.6 mV um / sqrt(120 um2) = 1.06 mV by
# hand, so that a 40-sample sigma, which reads 11 % high at one standard error, still meets it. The plan's
# 20/2 read 1.87 mV and 40/2 read 1.65 mV over the row's 40 samples (docs/design-review.md, R5). One
# smaller (20/2) and one larger (120/2) pair beside it. Each ring is
# signed off around one device; the pfet's finger is the OTA load's 10/4 (architecture section 7.1).
PRIMITIVES: dict[str, Callable] = {
    "pair_abba_w60l2_split": lambda: pair_abba(10, 2, 6, split=True),
    "pair_abba_w60l2_cs": lambda: pair_abba(10, 2, 6, split=False),
    "pair_abba_w20l2_split": lambda: pair_abba(10, 2, 2, split=True),
    "pair_abba_w120l2_split": lambda: pair_abba(10, 2, 12, split=True),
    "ring_ptap_nfet_w20l2": lambda: ringed_device("n", 10, 2),
    "ring_ntap_pfet_w20l4": lambda: ringed_device("p", 10, 4),
}

# What the geometric check expects of each cell's devices: "matched", a matched set whose groups share
# one centroid; "single", one device (besides dummies), with no set to compare.
DEVICES: dict[str, str] = {
    "pair_abba_w60l2_split": "matched",
    "pair_abba_w60l2_cs": "matched",
    "pair_abba_w20l2_split": "matched",
    "pair_abba_w120l2_split": "matched",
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
