"""The 455 kHz LF design: time constants to capacitors, and capacitors to MIM unit counts.

Equal transconductance (section II-D of "Structure Generation and Design of Multiple Loop Feedback
OTA-Grounded Capacitor Filters", Sun and Fidler): g_m1 = .. = g_m4 = g_m and C_j = g_m tau_j, normalised
to 1 rad/s; denormalised to f_c, C_j = g_m tau_j / (2 pi f_c). The paper's g_m of 30.14 uS (section VI-C,
the transconductance of its OTA) is kept as BAOCEL's design value (architecture section 5); the OTA's
degeneration is sized to give it.

Unit counts: one MIM array of one unit size holds C1..C4. Node j's total is T_j = n_j C_unit + W_j + P_j:
W_j the array's own wiring on net c_j with its couplings to the other capacitors' nets, and
P_j the rest of the node (the OTAs' input and output capacitance, the block's wiring, the load). The
trim moves every g_m together, but it keeps only about half a code of 3 % beyond its two-code margins,
so the common scale is not left to it: every T_j must equal C_j within a bound, and the common scale
(r_max + r_min) / 2 must lie within 0.3 % of 1 (design review R30).
For each unit side on the kit's 5 nm grid, each count is (C_j - P_j) / (C_unit + w_j) rounded down or up
(every combination is tried), w_j the wiring a unit at the nearest counts. Among the counts inside the
bound and the site budget, the least worst ratio error is kept, (r_max - r_min) / (r_max + r_min) of
r_j = T_j / C_j; then the least worst |r_j - 1|, the fewest sites, the smaller side.

Sites count the dummy ring: an R x C grid of active and spare sites and one ring around it,
(R + 2)(C + 2). So that each capacitor can be placed point-symmetric about the array's centre (common
centroid), at most one count is odd, and then R and C are both odd (that capacitor takes the centre).
The C2 fault builds C2 from half its units, so the filter's counts name C2 as halved: its count must be
even, and its half must leave at most one odd count too.

The filter's node capacitance, measured: W_j by array_wiring, fitted to the extractions of the filter's
two earlier arrays, which are no longer built (40, 41, 28, 10 units of 14.09 um; 50, 50, 34, 10 of
11.935 um); the OTA's by
`signoff sim signoff/filter.toml ota_small --corner CORNER` on build/extracted/ota_deg.spice
(2026-12-24 14:40 UTC). Node 1 holds one OTA output and one input, nodes 2 to 4 one output and two
inputs; node 4 also holds the middle of the 0 to 0.5 pF output load. The block's wiring between the OTAs
and the array is measured on the laid-out filter's extraction, 12.6 to 20.2 fF a node, where the schematic
issue had taken 20 fF a node. A coupling between two nodes counts in full at each: it loads the node as a capacitor to ground
while the other node is held, and what it carries from the other node's voltage no count can subtract
(docs/calc/mim_parasitics.py weighs it on the response).
"""

from __future__ import annotations

import itertools
import math
from collections.abc import Iterator
from dataclasses import dataclass

from baocel.pdk import mim_area_model
from baocel.primitives import mim_array as drawing
from baocel.primitives.mim_array import sites
from baocel.sizing.butterworth import butterworth, magnitude_db
from baocel.sizing.mlf import Structure, response
from baocel.sizing.solve import solve

GM = 30.14e-6           # S, equal transconductance (the paper's section VI-C; architecture section 5)
FC = 455e3              # Hz
LF = Structure.parse("f12 f23 f34 f44")   # the canonical leapfrog, the paper's circuit 2
SITE_BUDGET = 200       # MIM sites with the dummy ring (architecture section 6)
SIDE_RANGE_NM = (5000, 30000)
BOUND = 0.003           # each node's total against C_j (design review R30)
SCALE_BOUND = 0.003     # the common scale (r_max + r_min) / 2 against 1 (design review R30)
# The filter's node bound: within 200 sites no counts bring every node within 0.3 %, since no ratio
# error there is under 0.5 %; the least worst node error is 0.72 % (50, 50, 34, 10 units of 12.06 um),
# whose common scale is 1.0000. docs/misses.md lists the 0.3 % as unmet.
LF_BOUND = 0.0075

# OTA capacitance by corner, fF: (one input, the other input and the output held; the output), 455 kHz,
# extracted ota_deg with its lead of 14.7 um units (`signoff sim signoff/filter.toml ota_small`,
# 2026-12-24 14:40 UTC)
OTA_C_FF = {
    "tt": (199.84, 81.049),
    "tt_cold": (198.0, 80.448),
    "tt_hot": (198.4, 81.662),
    "ss_cold": (192.86, 82.395),
    "ss_hot": (193.83, 83.719),
    "ff_cold": (204.43, 78.316),
    "ff_hot": (203.97, 79.406),
}
OTA_INPUTS = (1, 2, 2, 2)       # OTA inputs on node j; each node holds one output
# the block's wiring at each node, OTAs to the array, beyond the array's and the OTAs' own: the laid-out
# lf4_filter's extraction (`python -m study.filter_nodes`, 2026-12-24 14:45 UTC)
BLOCK_WIRING_F = (12.6e-15, 20.0e-15, 20.2e-15, 12.8e-15)
LOAD_F = 0.25e-12               # on node 4: the middle of the published 0 to 0.5 pF
HALVED = 1                      # C2: the fault c2_half_units builds it from half its units

# array wiring, with couplings, fitted to the extractions of the filter's earlier arrays, 40, 41, 28, 10
# units of 14.09 um (`signoff run signoff/primitives.toml`, 2026-12-24 07:51 UTC) and 50, 50, 34, 10 units
# of 11.935 um (10:17 UTC): residuals -8.2 to 7.4 fF. Neither array is built now. A fixed part a unit,
# fitted to the 14.09 um array alone, read 63 to 328 fF too much at 11.935 um, and those nodes came out
# 1.3 % to 2.6 % light: the unit's share goes with its area.
WIRING_AREA_F = 0.11408e-15     # a um2 of unit
WIRING_SLOT_F = 1.1514e-15      # a unit, for each capacitor before its own in the channel: a longer stub
WIRING_TRACK_F = 0.13005e-15    # a um of track, lowest stub to the capacitor's bus


@dataclass
class Design:
    tau: tuple[float, ...]            # normalised time constants, the LF solution for the Butterworth
    gm: float
    fc: float

    @property
    def c_normalised(self) -> list[float]:
        """C_j = g_m tau_j at 1 rad/s, in F (the paper prints these in uF: 46.136 for C1)."""
        return [self.gm * t for t in self.tau]

    @property
    def c(self) -> list[float]:
        """C_j at f_c, in F."""
        return [self.gm * t / (2 * math.pi * self.fc) for t in self.tau]


def lf_design(gm: float = GM, fc: float = FC) -> Design:
    sols = solve(LF, butterworth(4)).positive
    if len(sols) != 1:
        raise RuntimeError(f"the LF circuit has {len(sols)} positive solutions for the Butterworth, not one")
    return Design(tuple(float(x) for x in sols[0]), gm, fc)


def mim_unit(side_um: float, corner: str = "nom") -> float:
    """Capacitance in F of one square cap_mim_m3_1 of the given side, from the kit's model."""
    ca, dw = mim_area_model(corner)
    return ca * (side_um + dw) ** 2


def node_parasitics(corner: str = "tt", load_f: float = LOAD_F) -> list[float]:
    """P_j of the filter's nodes in F: the OTAs' capacitance at the corner, the block's wiring, the load."""
    c_in, c_out = OTA_C_FF[corner]
    p = [(c_out + k * c_in) * 1e-15 + w for k, w in zip(OTA_INPUTS, BLOCK_WIRING_F)]
    p[-1] += load_f
    return p


def array_wiring(side_um: float, counts: list[int]) -> list[float]:
    """W_j in F of the MIM array that baocel.primitives.mim_array draws for these counts."""
    side = round(side_um * 1000)
    pitch = side + drawing.ROW_GAP
    grid = drawing.full_grid(list(counts))
    top_edge = (len(grid) - 1) * pitch + side
    out = []
    for k, n in enumerate(counts):
        lowest: dict[int, int] = {}
        for r, row in enumerate(grid):
            for c, v in enumerate(row):
                if v == k:
                    lowest.setdefault(c, r * pitch + side // 2 // 5 * 5)
        bus_top = top_edge + drawing.BUS_GAP + k * (drawing.BUS_W + drawing.BUS_S) + drawing.BUS_W
        track_um = sum(bus_top - y + drawing.STUB_W // 2 for y in lowest.values()) / 1000
        out.append(n * (side_um ** 2 * WIRING_AREA_F + k * WIRING_SLOT_F) + track_um * WIRING_TRACK_F)
    return out


@dataclass
class Units:
    side_um: float
    unit_f: float
    counts: list[int]
    ratio_error: float        # worst, after the best common scale
    scale: float              # the common scale (r_max + r_min) / 2
    grid: tuple[int, int]
    sites: int
    wiring_f: list[float] | None = None
    total_error: float = 0.0  # worst |T_j / C_j - 1|


def ratio_error(counts, unit_f, c_f, parasitic_f) -> tuple[float, float]:
    r = [(n * unit_f + p) / c for n, c, p in zip(counts, c_f, parasitic_f)]
    return (max(r) - min(r)) / (max(r) + min(r)), (max(r) + min(r)) / 2


def placeable(counts: list[int], halved: int | None = None) -> bool:
    """Whether the array places the counts, and, for a halved capacitor, the counts with half of it."""
    if sum(n % 2 for n in counts) > 1:
        return False
    if halved is None:
        return True
    if counts[halved] % 2:
        return False
    half = list(counts)
    half[halved] //= 2
    return sum(n % 2 for n in half) <= 1


def candidates(c_f: list[float], parasitic_f: list[float] | None = None, budget: int = SITE_BUDGET,
               side_range_nm: tuple[int, int] = SIDE_RANGE_NM, step_nm: int = 5, wiring=None,
               bound: float = BOUND, halved: int | None = None,
               scale_bound: float = SCALE_BOUND) -> Iterator[Units]:
    """Every unit side and counts inside the bounds and the budget that the array places (see the module).
    wiring(side_um, counts) gives W_j in F; None counts no wiring."""
    parasitic_f = list(parasitic_f) if parasitic_f is not None else [0.0] * len(c_f)
    if len(parasitic_f) != len(c_f):
        raise ValueError(f"{len(c_f)} capacitors but {len(parasitic_f)} parasitic values")
    for c, p in zip(c_f, parasitic_f):
        if not c > 0 or not p >= 0 or p >= c:
            raise ValueError(f"capacitor {c} F with parasitic {p} F: needs 0 <= parasitic < C")
    if not 0 < bound < 1 or not 0 < scale_bound < 1:
        raise ValueError(f"bound {bound}, scale bound {scale_bound}: each needs 0 < bound < 1")
    if halved is not None and not 0 <= halved < len(c_f):
        raise ValueError(f"halved capacitor {halved}: there are {len(c_f)}")
    wiring = wiring or (lambda side_um, counts: [0.0] * len(counts))

    def wires(side_um: float, counts: list[int]) -> list[float]:
        w = list(wiring(side_um, counts))
        if len(w) != len(counts) or not all(x >= 0 for x in w):
            raise ValueError(f"wiring of {counts} at {side_um} um: {w}")
        return w

    for side_nm in range(side_range_nm[0], side_range_nm[1] + 1, step_nm):
        side = side_nm / 1000
        unit = mim_unit(side)
        # the wiring a unit, at the nearest counts that the array places
        near = [max(1, round((c - p) / unit)) for c, p in zip(c_f, parasitic_f)]
        odd = [k for k, n in enumerate(near) if n % 2]
        near = [n + (k in odd[1:]) for k, n in enumerate(near)]
        share = [w / n for w, n in zip(wires(side, near), near)]
        exact = [(c - p) / (unit + s) for c, p, s in zip(c_f, parasitic_f, share)]
        for counts in sorted(set(itertools.product(*[(max(1, math.floor(x)), max(1, math.ceil(x))) for x in exact]))):
            counts = list(counts)
            if not placeable(counts, halved):
                continue
            r, c, total = sites(counts)
            if total > budget:
                continue
            w = wires(side, counts)
            node = [p + x for p, x in zip(parasitic_f, w)]
            worst = max(abs((n * unit + q) / cf - 1) for n, q, cf in zip(counts, node, c_f))
            if worst > bound:
                continue
            err, scale = ratio_error(counts, unit, c_f, node)
            if abs(scale - 1) > scale_bound:
                continue
            yield Units(side, unit, counts, err, scale, (r, c), total, w, worst)


def rank(u: Units) -> tuple:
    """The order of candidates: least worst ratio error, least worst node error, fewest sites, smaller side."""
    return round(u.ratio_error, 12), round(u.total_error, 12), u.sites, round(u.side_um * 1000), u.counts


def quantise(c_f: list[float], parasitic_f: list[float] | None = None, budget: int = SITE_BUDGET,
             side_range_nm: tuple[int, int] = SIDE_RANGE_NM, step_nm: int = 5, wiring=None,
             bound: float = BOUND, halved: int | None = None, scale_bound: float = SCALE_BOUND) -> Units:
    """The first of the candidates by rank."""
    found = min(candidates(c_f, parasitic_f, budget, side_range_nm, step_nm, wiring, bound, halved, scale_bound),
                key=rank, default=None)
    if found is None:
        raise ValueError(f"no unit side from {side_range_nm[0]} to {side_range_nm[1]} nm fits {budget} sites with "
                         f"every node's total within {bound * 100:g} % of C_j"
                         + (f" and half of capacitor {halved + 1} placeable" if halved is not None else ""))
    return found


def deviation_db(c_f: list[float], gm: float = GM, fc: float = FC, points: int = 400) -> float:
    """Largest |20 log10 |H(f)| - 20 log10 |H_B(f)|| from 1 kHz to 455 kHz (455 kHz included) of the LF
    network with capacitors c_f on ideal integrators, H_B the Butterworth at f_c: the deviation row's
    measure on the ideal network (design review R3)."""
    tau = [c * 2 * math.pi * fc / gm for c in c_f]
    b = butterworth(4)
    worst = 0.0
    for k in range(points + 1):
        f = 1e3 * (fc / 1e3) ** (k / points)
        h = response(LF, tau, 1j * f / fc)
        ideal = magnitude_db(b, f / fc)
        worst = max(worst, abs(20 * math.log10(abs(h)) - ideal))
    return worst
