"""Sensitivities of H(s) to the time constants, section V of "Structure Generation and Design of
Multiple Loop Feedback OTA-Grounded Capacitor Filters" (Sun and Fidler).

    S_tau_j = -s tau_j A_jn(s) A_1j(s) / |A(s)|                                   (41)
    S = sum_j |S_tau_j(j w)|^2 + sum_(i <= h) |S_f_ih(j w)|^2                     (45)

In a canonical structure every f_ij is a wire, which does not vary, so the second sum of (45) is zero
(section VI-B says so for the LF circuit) and Schoeffler's measure here is the first sum alone. The real
part of S_tau_j at s = j w is the magnitude sensitivity of |H|, the imaginary part the phase's.
"""

from __future__ import annotations

from functools import lru_cache

import mpmath as mp
import sympy as sp

from baocel.sizing.mlf import Structure, cofactor, s, taus


@lru_cache(maxsize=None)
def _functions(structure: Structure):
    n = structure.n
    t = taus(n)
    a = structure.a
    det = structure.determinant.as_expr()
    out = []
    for j in range(n):
        expr = -s * t[j] * cofactor(a, j, n - 1) * cofactor(a, 0, j) / det
        out.append(sp.lambdify((s, *t), expr, modules="mpmath"))
    return out


def s_tau(structure: Structure, tau, j: int, sv) -> mp.mpc:
    """S_tau_(j+1) of H at s = sv (normalised frequency), with tau_1 .. tau_n = tau. Equation (41)."""
    return mp.mpc(_functions(structure)[j](sv, *tau))


def schoeffler(structure: Structure, tau, w) -> mp.mpf:
    """Schoeffler's measure (45) at the normalised frequency w (rad/s), the tau part alone."""
    sv = mp.mpc(0, w)
    return sum(abs(s_tau(structure, tau, j, sv)) ** 2 for j in range(structure.n))


def curve(structure: Structure, tau, lo=0.01, hi=10.0, points_per_decade=10) -> list[tuple[float, float]]:
    """(w / w_c, Schoeffler's measure) from lo to hi, log-spaced: the curve of the paper's Fig. 7."""
    decades = mp.log10(hi) - mp.log10(lo)
    count = int(round(decades * points_per_decade))
    out = []
    for k in range(count + 1):
        w = mp.power(10, mp.log10(lo) + decades * k / count)
        out.append((float(w), float(schoeffler(structure, tau, w))))
    return out
