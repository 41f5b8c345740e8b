"""The cells that BAOCEL builds and signs off, by name: one source of the sizes for both views."""

from __future__ import annotations

from functools import lru_cache
from typing import Callable

from baocel.blocks import bias
from baocel.blocks.lf4_filter import lf4_filter, lf4_layout
from baocel.blocks.ota import cascode_name, mim_unit_name, ota_deg
from baocel.primitives.mim_array import capacitor_nets, mim_array
from baocel.primitives.mirror_array import mirror_array
from baocel.primitives.pair_abba import pair_abba
from baocel.primitives.res_high_po import res_high_po, res_name
from baocel.primitives.ringed_device import ringed_device


@lru_cache(maxsize=None)
def lf4_units():
    """The MIM unit side and counts of C1..C4 of the 455 kHz design, as baocel.sizing.design gives them
    (docs/sizing.md, section 4): each node's total with the array's wiring, the extracted OTA at tt,
    the block's wiring and the middle of the output load."""
    from baocel.sizing import design

    return design.quantise(design.lf_design().c, design.node_parasitics(), wiring=design.array_wiring,
                           bound=design.LF_BOUND, halved=design.HALVED)


# The filter's capacitor array is named by its sizes; a test holds the name to the sizing's counts.
LF4_MIM = "mim_u12p06_50_50_34_10"

# MIM arrays: the unit side (um) and the unit counts of c1, c2, ... Both views are built from these, and
# the geometric check holds the layout's capacitors to them. The two small arrays, of 4 and 2 units, carry
# the units that are built (the filter array's and the OTA lead's), and each unit's value is measured on
# its own.
MIM_ARRAYS: dict[str, Callable[[], tuple[float, list[int]]]] = {
    LF4_MIM: lambda: (lf4_units().side_um, lf4_units().counts),
    "mim_u12p06_4_2": lambda: (lf4_units().side_um, [4, 2]),
    "mim_u14p7_4_2": lambda: (OTA_LEAD_SIDE, [4, 2]),
}


def capacitors(name: str) -> dict[str, int]:
    """The unit count of each capacitor of a MIM array, by its top-plate net."""
    _, counts = MIM_ARRAYS[name]()
    return dict(zip(capacitor_nets(len(counts)), counts))


# res_high_po resistors in segments of the kit's 1.41 um width. The OTA's degeneration, four segments
# of 23.2 um, is 22.5 kOhm at tt by the kit's model; the bias's R_B is twelve of them and its copy's R_C
# sixteen. Eight, R_B of the first bias, stays signed off as a size between. The cells are named by these
# sizes.
RES_W = 1.41
RES_SEGMENT_L = 23.2
RES_DEGENERATION_SEGMENTS = 4
RES_BIAS_SEGMENTS = 12
RES_COPY_SEGMENTS = 16
RES_DEGENERATION = res_name(RES_W, RES_SEGMENT_L, RES_DEGENERATION_SEGMENTS)
RES_BIAS = res_name(RES_W, RES_SEGMENT_L, RES_BIAS_SEGMENTS)
RES_COPY = res_name(RES_W, RES_SEGMENT_L, RES_COPY_SEGMENTS)


# Primitives signed off in signoff/primitives.toml. The OTA input pair is 60/2 um a device, in six
# fingers of 10/2, sized for the pair's 1.5 mV offset budget: 11.6 mV um / sqrt(120 um2) = 1.06 mV by
# hand, so that a 40-sample sigma, which reads 11 % high at one standard error, still meets it. The plan's
# 20/2 read 1.87 mV and 40/2 read 1.65 mV over the row's 40 samples (doc/design_review.rst, R5). One
# smaller (20/2) and one larger (120/2) pair beside it. Each ring is
# signed off around one device; the pfet's finger is the OTA load's 10/4 (architecture section 7.1).
PRIMITIVES: dict[str, Callable] = {
    "pair_abba_w60l2_split": lambda: pair_abba(10, 2, 6, split=True),
    "pair_abba_w60l2_cs": lambda: pair_abba(10, 2, 6, split=False),
    "pair_abba_w20l2_split": lambda: pair_abba(10, 2, 2, split=True),
    "pair_abba_w120l2_split": lambda: pair_abba(10, 2, 12, split=True),
    "ring_ptap_nfet_w20l2": lambda: ringed_device("n", 10, 2),
    "ring_ntap_pfet_w20l4": lambda: ringed_device("p", 10, 4),
    # Mirrors. The OTA's PMOS load: 20/8 a device (160 um2, design review R5), four fingers of 5/8. The
    # 40/4 that R5 and R11 assumed reads 2.0 % of current mismatch in the kit, over the 1.5 % that the
    # offset budget leaves it; 20/8 reads 1.2 % but puts the mirror's pole at 15 fc, under the plan's
    # 20 fc (design review D2, docs/calc/load_mirror.py). The OTA issue chooses its load with that
    # trade in view. The tail array: one reference and eight outputs of two 6/8 fingers. The trim's
    # binary set: outputs of 1, 2, 4, 8 and 16 fingers of 4/4 against a reference of 2.
    "mirror_pfet_w5l8_4to4": lambda: mirror_array("p", 5, 8, 4, [4]),
    "mirror_nfet_w6l8_2to8x2": lambda: mirror_array("n", 6, 8, 2, [2] * 8),
    "mirror_pfet_w4l4_2to1_2_4_8_16": lambda: mirror_array("p", 4, 4, 2, [1, 2, 4, 8, 16]),
    # the OTA's load as its study now stands: reference and output of two 3/6 fingers each
    "mirror_pfet_w3l6_2to2": lambda: mirror_array("p", 3, 6, 2, [2]),
    # the bias: the master with the eight tails and the replica's feed, and the core's PMOS mirror, 24/8
    # (384 um2 a device) since the 4/4 of the first bias set 3.6 % of the common tail current's mismatch
    "mirror_nfet_w6l8_2to9x2": lambda: mirror_array("n", 6, 8, 2, [2] * 9),
    "mirror_pfet_w24l8_2to2": lambda: mirror_array("p", 24, 8, 2, [2]),
    "mirror_pfet_w4l4_2to2": lambda: mirror_array("p", 4, 4, 2, [2]),
    RES_DEGENERATION: lambda: res_high_po(RES_W, RES_SEGMENT_L, RES_DEGENERATION_SEGMENTS),
    "res_hpo_w1p41l23p2_x8": lambda: res_high_po(RES_W, RES_SEGMENT_L, 8),
    RES_BIAS: lambda: res_high_po(RES_W, RES_SEGMENT_L, RES_BIAS_SEGMENTS),
    RES_COPY: lambda: res_high_po(RES_W, RES_SEGMENT_L, RES_COPY_SEGMENTS),
    LF4_MIM: lambda: mim_array(*MIM_ARRAYS[LF4_MIM](), name=LF4_MIM),
    "mim_u12p06_4_2": lambda: mim_array(*MIM_ARRAYS["mim_u12p06_4_2"]()),
    "mim_u14p7_4_2": lambda: mim_array(*MIM_ARRAYS["mim_u14p7_4_2"]()),
}

# The degenerated OTA. Its pair, load and degeneration are the signed-off cells above, by name; the
# cascodes (two pfets of OTA_CASCODE_FINGERS fingers of W/L um) and the lead capacitor (two anti-parallel
# MIM units of 14.7 um, 0.88 pF together) are drawn by baocel.blocks.ota. The lead was 14.09 um (0.81 pF)
# until the filter was laid out: there the ff corners, which trim at codes 3 to 5, peaked 0.504 dB over the
# Butterworth with no load on out. 15.5 um cut that to 0.443 dB but drooped ss_hot until the trim kept
# 1.80 codes above it; 14.7 um keeps both rows (docs/filter.md, the lead).
OTA_PAIR = "pair_abba_w60l2_split"
OTA_LOAD = "mirror_pfet_w3l6_2to2"
OTA_DEGENERATION = RES_DEGENERATION
OTA_CASCODE_W = 8
OTA_CASCODE_L = 0.5
OTA_CASCODE_FINGERS = 2
OTA_LEAD_SIDE = 14.7

# The constant-gm bias's ratio stage, in fingers of 16/2 um: BIAS_FIXED in the diode beside its switched
# segments of 1 to 16 fingers, BIAS_BASE in the base output beside its steered legs of 1 to 16. The layout
# is drawn for BIAS_FIXED 10 to 14 and BIAS_BASE 56 to 72 without change.
# 11 and 62 hold at least 2.5 codes of 3 % against the OTA study's need at both ends with steps under 3 %
# (docs/bias.md).
BIAS_FIXED = 11
BIAS_BASE = 62
BIAS_MIRROR = "mirror_pfet_w24l8_2to2"
BIAS_TAILS = "mirror_nfet_w6l8_2to9x2"

# Blocks: cells of several primitives, placed as instances and wired in their own top cell.
BLOCKS: dict[str, Callable] = {
    "ota_deg": lambda: ota_deg(build(OTA_PAIR), build(OTA_DEGENERATION), build(OTA_LOAD), OTA_CASCODE_W,
                               OTA_CASCODE_L, OTA_CASCODE_FINGERS, OTA_LEAD_SIDE),
    "bias_cgm": lambda: bias.bias_cgm(build(RES_BIAS), build(RES_COPY), build(BIAS_MIRROR), build(BIAS_TAILS), BIAS_FIXED, BIAS_BASE),
    "lf4_filter": lambda: filter_block(build("ota_deg"), build("bias_cgm"), build(LF4_MIM)),
}


def filter_block(ota, bias_cell, array):
    """(module, Cell) of lf4_filter from the (module, Cell) of its OTA, bias and capacitor array."""
    return (lf4_filter(ota[0], bias_cell[0], array[0]),
            lf4_layout("lf4_filter", ota[1], bias_cell[1], array[1]))


# Cells with a schematic and no layout yet, none at present: build gives (module, None), and only netlists
# are written.
SCHEMATICS: dict[str, Callable] = {}

# The sub-cells of each block and how often each is placed.
PARTS: dict[str, dict[str, int]] = {
    "ota_deg": {OTA_PAIR: 1, OTA_DEGENERATION: 1, OTA_LOAD: 1,
                cascode_name(OTA_CASCODE_W, OTA_CASCODE_L, OTA_CASCODE_FINGERS): 1, mim_unit_name(OTA_LEAD_SIDE): 2},
    "bias_cgm": {RES_BIAS: 1, RES_COPY: 1, BIAS_MIRROR: 1, BIAS_TAILS: 1, bias.CORE_ROW: 1, bias.STARTUP_ROW: 1,
                 bias.PULL_UP_CELL: 1, bias.DIODE_ROW: 1, bias.OUTPUT_ROWS[0]: 1, bias.OUTPUT_ROWS[1]: 1,
                 bias.SWITCH_CELL: bias.BITS, bias.CASCODE_CELL: 1, bias.REPLICA_CELL: 1,
                 mim_unit_name(bias.DECAP_SIDE): 1},
    "lf4_filter": {"bias_cgm": 1, "ota_deg": 4, LF4_MIM: 1},
}

# What the geometric check expects of each cell's devices: "matched", a matched set whose groups share
# one centroid; "single", one device (besides dummies), with no set to compare; "mim", an array of MIM
# units whose capacitors each have their centroid at the array's centre, inside a ring of dummies;
# "resistor", poly resistors and no gate inside a closed ring; "block", the sub-cells of PARTS placed
# in the top cell, each as often as listed (the primitives among them are checked on their own).
DEVICES: dict[str, str] = {
    "pair_abba_w60l2_split": "matched",
    "pair_abba_w60l2_cs": "matched",
    "pair_abba_w20l2_split": "matched",
    "pair_abba_w120l2_split": "matched",
    "ring_ptap_nfet_w20l2": "single",
    "ring_ntap_pfet_w20l4": "single",
    "mirror_pfet_w5l8_4to4": "matched",
    "mirror_nfet_w6l8_2to8x2": "matched",
    "mirror_pfet_w4l4_2to1_2_4_8_16": "matched",
    "mirror_pfet_w3l6_2to2": "matched",
    "mirror_pfet_w4l4_2to2": "matched",
    "mirror_nfet_w6l8_2to9x2": "matched",
    RES_DEGENERATION: "resistor",
    "mirror_pfet_w24l8_2to2": "matched",
    "res_hpo_w1p41l23p2_x8": "resistor",
    RES_BIAS: "resistor",
    RES_COPY: "resistor",
    LF4_MIM: "mim",
    "mim_u12p06_4_2": "mim",
    "mim_u14p7_4_2": "mim",
    "ota_deg": "block",
    "bias_cgm": "block",
    "lf4_filter": "block",
}


def build(name: str):
    """(hdl21 module, Cell) of a listed cell, Cell None for a schematic alone; the names must equal the key."""
    factories = PRIMITIVES | BLOCKS | SCHEMATICS
    try:
        factory = factories[name]
    except KeyError:
        raise KeyError(f"no cell {name!r}; cells: {', '.join(factories)}") from None
    module, cell = factory()
    if (cell is not None and cell.name != name) or module.name != name:
        raise ValueError(f"cell {name!r} was built as {getattr(cell, 'name', None)!r} / {module.name!r}")
    return module, cell
