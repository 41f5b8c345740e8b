"""The 455 kHz LF design: time constants to capacitors, and capacitors to MIM unit counts.

Equal transconductance (section II-D of "Structure Generation and Design of Multiple Loop Feedback
OTA-Grounded Capacitor Filters", Sun and Fidler): g_m1 = .. = g_m4 = g_m and C_j = g_m tau_j, normalised
to 1 rad/s; denormalised to f_c, C_j = g_m tau_j / (2 pi f_c). The paper's g_m of 30.14 uS (section VI-C,
the transconductance of its OTA) is kept as BAOCEL's design value (architecture section 5); the OTA's
degeneration is sized to give it.

Unit counts: one MIM array of one unit size holds C1..C4. The trim moves every g_m together, so a common
scale of all four capacitors is absorbed and only their ratios shape the response. For each unit side on
the kit's 5 nm grid, each count is (C_j - P_j) / C_unit rounded down or up (every combination is tried), P_j the parasitic capacitance
already at node j (the OTA's and the wiring's, from extraction when it exists); the worst ratio error is
(r_max - r_min) / (r_max + r_min) of r_j = (n_j C_unit + P_j) / C_j, the error left once the best common
scale is taken out. Kept: the least worst ratio error within the site budget, then the least scale error.
Sites count the dummy ring: an R x C grid of active and spare sites and one ring around it,
(R + 2)(C + 2). So that each capacitor can be placed point-symmetric about the array's centre (common
centroid), at most one count is odd, and then R and C are both odd (that capacitor takes the centre).
"""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from functools import lru_cache

from baocel.pdk import mim_area_model
from baocel.sizing.butterworth import butterworth, magnitude_db
from baocel.sizing.mlf import Structure, response
from baocel.sizing.solve import solve

GM = 30.14e-6           # S, equal transconductance (the paper's section VI-C; architecture section 5)
FC = 455e3              # Hz
LF = Structure.parse("f12 f23 f34 f44")   # the canonical leapfrog, the paper's circuit 2
SITE_BUDGET = 200       # MIM sites with the dummy ring (architecture section 6)
SIDE_RANGE_NM = (5000, 30000)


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


def sites(counts: list[int]) -> tuple[int, int, int]:
    """(R, C, sites with the dummy ring) of the smallest grid that holds the counts point-symmetrically."""
    odd = sum(c % 2 for c in counts)
    if odd > 1:
        raise ValueError(f"counts {counts}: {odd} are odd; at most one can take the array's centre")
    return _grid(sum(counts), odd == 1)


@lru_cache(maxsize=None)
def _grid(n: int, odd: bool) -> tuple[int, int, int]:
    best = None
    for r in range(1, n + 1):
        c = math.ceil(n / r)
        if odd:
            if r % 2 == 0:
                continue
            c += (c % 2 == 0)
        total = (r + 2) * (c + 2)
        if best is None or total < best[2] or (total == best[2] and abs(r - c) < abs(best[0] - best[1])):
            best = (r, c, total)
    return best


@dataclass
class Units:
    side_um: float
    unit_f: float
    counts: list[int]
    ratio_error: float        # worst, after the best common scale
    scale: float              # the common scale (r_max + r_min) / 2 that the trim absorbs
    grid: tuple[int, int]
    sites: int


def ratio_error(counts, unit_f, c_f, parasitic_f) -> tuple[float, float]:
    r = [(n * unit_f + p) / c for n, c, p in zip(counts, c_f, parasitic_f)]
    return (max(r) - min(r)) / (max(r) + min(r)), (max(r) + min(r)) / 2


def quantise(c_f: list[float], parasitic_f: list[float] | None = None, budget: int = SITE_BUDGET,
             side_range_nm: tuple[int, int] = SIDE_RANGE_NM, step_nm: int = 5) -> Units:
    """The unit side and counts with the least worst ratio error within the budget (see the module)."""
    parasitic_f = list(parasitic_f) if parasitic_f is not None else [0.0] * len(c_f)
    if len(parasitic_f) != len(c_f):
        raise ValueError(f"{len(c_f)} capacitors but {len(parasitic_f)} parasitic values")
    for c, p in zip(c_f, parasitic_f):
        if not c > 0 or p < 0 or p >= c:
            raise ValueError(f"capacitor {c} F with parasitic {p} F: needs 0 <= parasitic < C")
    best = None
    for side_nm in range(side_range_nm[0], side_range_nm[1] + 1, step_nm):
        unit = mim_unit(side_nm / 1000)
        exact = [(c - p) / unit for c, p in zip(c_f, parasitic_f)]
        # each count rounded down and up: the rounding to nearest may leave two counts odd where a
        # neighbour keeps at most one odd
        for counts in set(itertools.product(*[(max(1, math.floor(x)), max(1, math.ceil(x))) for x in exact])):
            counts = list(counts)
            if sum(n % 2 for n in counts) > 1:
                continue
            r, c, total = sites(counts)
            if total > budget:
                continue
            err, scale = ratio_error(counts, unit, c_f, parasitic_f)
            key = (round(err, 12), round(abs(scale - 1), 12), total, counts)
            if best is None or key < best[0]:
                best = (key, Units(side_nm / 1000, unit, counts, err, scale, (r, c), total))
    if best is None:
        raise ValueError(f"no unit side from {side_range_nm[0]} to {side_range_nm[1]} nm fits {budget} sites")
    return best[1]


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
