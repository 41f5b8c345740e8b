"""Coefficient matching (section II-D of "Structure Generation and Design of Multiple Loop Feedback
OTA-Grounded Capacitor Filters", Sun and Fidler): g_k(tau) = B_k for k = 1 .. n, equation (13).

The system is polynomial in the taus. It is solved whole: a lexicographic Groebner basis over the
rationals (each B_k taken to 40 digits) is triangular, its last polynomial in tau_n alone; its roots are
found at 50 digits and carried back one variable at a time. The count of solutions found must equal the
count that the basis holds (its standard monomials), so every complex solution is found and "no positive
real solution" is a finding, not a search that gave up. Each solution is put back into (13)
and must hold to 1e-30 of B_k.

Classes (section III-B's account: 10 practical, 10 cascades, 4 without a solution for n = 4):
- practical: at least one solution with every tau real and positive;
- cascade: the structure cascades sections (mlf.Structure.sections) and has no such solution;
- no solution: not a cascade, and no positive real solution (or none at all);
- continuum: (13) holds on a curve; not classed further (no structure of order 3 or 4 does this for the
  Butterworth or the Chebyshev).
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import mpmath as mp
import sympy as sp

from baocel.sizing.mlf import Structure, taus

mp.mp.dps = 50
RESIDUAL = mp.mpf(10) ** -30  # relative, on each equation of (13)
IMAG = mp.mpf(10) ** -25      # relative imaginary part below which a root counts as real

PRACTICAL, CASCADE, NO_SOLUTION, CONTINUUM = "practical", "cascade", "no solution", "continuum"


@dataclass
class Result:
    structure: Structure
    b: list
    solutions: list = field(default_factory=list)   # every solution, complex, each a tuple tau_1 .. tau_n
    positive: list = field(default_factory=list)    # the real, all-positive ones, as mpf tuples
    continuum: bool = False                         # (13) holds on a curve, not at isolated points

    @property
    def klass(self) -> str:
        if self.continuum:
            return CONTINUUM
        if self.positive:
            return PRACTICAL
        return CASCADE if self.structure.is_cascade() else NO_SOLUTION


def _rational(x) -> sp.Rational:
    return sp.Rational(mp.nstr(mp.mpf(x), 40, min_fixed=-mp.inf, max_fixed=mp.inf))


def _check_b(structure: Structure, b) -> list:
    n = structure.n
    if len(b) != n + 1:
        raise ValueError(f"B must hold B_0 .. B_{n}, {n + 1} values; it holds {len(b)}")
    try:
        b = [mp.mpf(x) for x in b]
    except (TypeError, ValueError) as e:
        raise ValueError(f"B holds a value that is not a number: {e}") from None
    if b[0] != 1:
        raise ValueError(f"B_0 must be 1 (the normalised form of equation 11); it is {b[0]}")
    if any(not mp.isfinite(x) for x in b):
        raise ValueError("B holds a value that is not finite")
    return b


def _univariate_roots(polys) -> list | None:
    """Common roots of univariate polynomials, each given as (coefficients highest power first, and for each
    coefficient the sum of the magnitudes of the terms that made it). A coefficient counts as zero when it is
    below 1e-35 of that sum (the terms cancelled); None when every polynomial vanishes."""
    cleaned = []
    for c, mag in polys:
        c = [x if abs(x) > m * mp.mpf(10) ** -35 else mp.mpc(0) for x, m in zip(c, mag)]
        while c and c[0] == 0:
            c, mag = c[1:], mag[1:]
        if c:
            cleaned.append((c, mag))
    if not cleaned:
        return None
    if any(len(c) == 1 for c, _ in cleaned):
        return []    # a nonzero constant: no solution on this branch
    cleaned.sort(key=lambda cm: len(cm[0]))
    roots = mp.polyroots(cleaned[0][0], maxsteps=400, extraprec=200)
    out = []
    for r in roots:
        ok = True
        for c, mag in cleaned[1:]:
            scale = sum(m * abs(r) ** (len(c) - 1 - i) for i, m in enumerate(mag))
            if abs(mp.polyval(c, r)) > scale * mp.mpf(10) ** -30:
                ok = False
                break
        if ok:
            out.append(r)
    return out


def quotient_dimension(basis, gens) -> int:
    """The number of solutions of a zero-dimensional ideal, counted with multiplicity: the monomials that no
    leading monomial of its Groebner basis divides."""
    leads = [sp.Poly(p, *gens).monoms(order="lex")[0] for p in basis.exprs]
    bound = []
    for i in range(len(gens)):
        pure = [m[i] for m in leads if all(e == 0 for k, e in enumerate(m) if k != i)]
        bound.append(min(pure))
    count = 0
    for mono in itertools.product(*[range(b) for b in bound]):
        if not any(all(mono[k] >= m[k] for k in range(len(gens))) for m in leads):
            count += 1
    return count


def _substitute(p: sp.Poly, k: int, known: dict) -> tuple[list, list]:
    """Coefficients (highest power first) of p in tau_(k+1) once the known taus are put in, at 50 digits,
    and for each the sum of its terms' magnitudes (the scale against which cancellation is judged)."""
    deg = p.degree(p.gens[k])
    c = [mp.mpc(0)] * (deg + 1)
    mag = [mp.mpf(0)] * (deg + 1)
    for exps, coeff in p.terms():
        term = mp.mpf(coeff.p) / coeff.q
        for i, e in enumerate(exps):
            if e and i != k:
                term *= known[i] ** e
        c[deg - exps[k]] += term
        mag[deg - exps[k]] += abs(term)
    return c, mag


def solve(structure: Structure, b) -> Result:
    """Every solution of (13) for the structure and the target B_0 .. B_n."""
    b = _check_b(structure, b)
    n = structure.n
    g = structure.coefficients()
    if g[0] != 1:
        raise RuntimeError(f"{structure.name}: the constant term of |A(s)| is {g[0]}, not 1 (section III-A)")
    t = taus(n)
    eqs = [g[k] - _rational(b[k]) for k in range(1, n + 1)]
    result = Result(structure, b)
    basis = sp.groebner(eqs, *t, order="lex", domain="QQ")
    if list(basis.exprs) == [1]:
        return result
    if not basis.is_zero_dimensional:
        result.continuum = True
        return result
    polys = [sp.Poly(p, *t) for p in basis.exprs]
    partial = [dict()]
    for k in range(n - 1, -1, -1):
        level = [p for p in polys if p.degree(t[k]) > 0 and all(p.degree(t[i]) == 0 for i in range(k))]
        nxt = []
        for known in partial:
            uni = [_substitute(p, k, known) for p in level]
            roots = _univariate_roots(uni)
            if roots is None:
                raise RuntimeError(f"{structure.name}: tau{k + 1} is free on a zero-dimensional basis")
            for r in roots:
                nxt.append({**known, k: r})
        partial = nxt
    expected = quotient_dimension(basis, t)
    if len(partial) != expected:
        raise RuntimeError(f"{structure.name}: {len(partial)} solutions found where the Groebner basis holds "
                           f"{expected} (a multiple root, or a root lost): the solution set is not complete")
    for sol in partial:
        tau = tuple(sol[i] for i in range(n))
        _check_residual(structure, g, t, tau, b)
        result.solutions.append(tau)
        if all(abs(mp.im(x)) <= IMAG * abs(x) and mp.re(x) > 0 for x in tau):
            result.positive.append(tuple(mp.re(x) for x in tau))
    result.positive.sort()
    return result


def _check_residual(structure, g, t, tau, b) -> None:
    for k in range(1, structure.n + 1):
        f = sp.lambdify(t, g[k], modules="mpmath")
        got = f(*tau)
        if abs(got - b[k]) > RESIDUAL * max(abs(b[k]), 1):
            raise RuntimeError(f"{structure.name}: a solution misses g_{k} = B_{k} by {mp.nstr(abs(got - b[k]), 3)}")
