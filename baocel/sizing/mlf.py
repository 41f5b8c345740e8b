"""The multiple-loop-feedback OTA-C model of "Structure Generation and Design of Multiple Loop Feedback
OTA-Grounded Capacitor Filters" (Sun and Fidler), section II.

n integrators in cascade, s tau_j V_j = V_(j-1) - V_fj (V_0 the input), and a feedback network
V_f = F V_o (equations 1 to 3). M(s) holds s tau_j on the diagonal and -1 below it (5); the system is
A(s) V_o = [1 0 ... 0]^t V_in with A(s) = M(s) + F (7, 8), so V_oj / V_in = A_1j(s) / |A(s)| (9). For an
upper-triangular F the cofactor A_1n is 1, and H(s) = V_on / V_in = 1 / |A(s)| (10).

A canonical structure (section II-C) has F of zeros and ones, upper triangular, one unit a row: row i
holds its unit in column units[i] >= i. There are n! of them. Indices here count from 0; names count
from 1, as the paper writes them (f12 is row 1, column 2).
"""

from __future__ import annotations

import itertools
import numbers
from dataclasses import dataclass
from functools import cached_property

import sympy as sp

s = sp.Symbol("s")


def taus(n: int) -> tuple[sp.Symbol, ...]:
    """tau_1 .. tau_n, the integrators' time constants C_j / g_mj."""
    return sp.symbols(f"tau1:{n + 1}", positive=True)


def m_matrix(n: int) -> sp.Matrix:
    """M(s) of equation (5)."""
    t = taus(n)
    m = sp.zeros(n, n)
    for i in range(n):
        m[i, i] = s * t[i]
        if i:
            m[i, i - 1] = -1
    return m


def cofactor(a: sp.Matrix, i: int, j: int) -> sp.Expr:
    """The cofactor A_ij of element (i, j), indices from 0: (-1)^(i+j) times the minor."""
    return sp.expand((-1) ** (i + j) * a.minor_submatrix(i, j).det(method="berkowitz"))


def system_matrix(f: sp.Matrix) -> sp.Matrix:
    """A(s) = M(s) + F (equation 8) for any upper-triangular F, symbolic entries allowed.

    Checks the paper's A_1n(s) = 1 (section II-B), on which H(s) = 1 / |A(s)| rests, and raises if not."""
    n = f.rows
    if f.shape != (n, n):
        raise ValueError(f"F must be square; it is {f.rows} x {f.cols}")
    for i in range(n):
        for j in range(i):
            if f[i, j] != 0:
                raise ValueError(f"F must be upper triangular: f{i + 1}{j + 1} = {f[i, j]} lies below the diagonal")
    a = m_matrix(n) + f
    if cofactor(a, 0, n - 1) != 1:
        raise RuntimeError("A_1n(s) is not 1 for an upper-triangular F: H(s) = 1 / |A(s)| would not hold")
    return a


@dataclass(frozen=True)
class Structure:
    """A canonical structure: units[i] is the column (from 0) of row i's one unit in F."""

    units: tuple[int, ...]

    def __post_init__(self) -> None:
        n = len(self.units)
        if n < 1:
            raise ValueError("a structure needs at least one integrator")
        for i, j in enumerate(self.units):
            if isinstance(j, bool) or not isinstance(j, int):
                raise ValueError(f"row {i + 1}: the unit's column must be a whole number, not {j!r}")
            if not i <= j < n:
                raise ValueError(f"row {i + 1}: a unit at column {j + 1} is not in the upper triangle "
                                 f"of a {n} x {n} F (columns {i + 1} to {n})")

    @classmethod
    def from_matrix(cls, rows) -> "Structure":
        """Reads F as rows of 0 and 1; refuses anything that is not a canonical F, saying why."""
        rows = [list(r) for r in rows]
        n = len(rows)
        if n == 0 or any(len(r) != n for r in rows):
            raise ValueError(f"F must be square; its rows have lengths {[len(r) for r in rows]}")
        units = []
        for i, r in enumerate(rows):
            for j, v in enumerate(r):
                if isinstance(v, bool) or not isinstance(v, numbers.Integral) or v not in (0, 1):
                    raise ValueError(f"f{i + 1}{j + 1} = {v!r}: a canonical F holds only 0 and 1 "
                                     "(feedback by wire, section II-C)")
                if v == 1 and j < i:
                    raise ValueError(f"f{i + 1}{j + 1} = 1 lies below the diagonal: F must be upper triangular")
            ones = [j for j, v in enumerate(r) if v == 1]
            if len(ones) != 1:
                raise ValueError(f"row {i + 1} of F holds {len(ones)} units; a canonical F has exactly one "
                                 "a row (no inverting input grounded, section II-C)")
            units.append(ones[0])
        return cls(tuple(units))

    @classmethod
    def parse(cls, text: str) -> "Structure":
        """'f12 f23 f34 f44' (the paper's way of naming F) to a Structure."""
        pairs = [w.strip() for w in text.replace("=", " ").replace(",", " ").split() if w.strip() not in ("", "1")]
        cells = {}
        for w in pairs:
            if len(w) != 3 or w[0] != "f" or not w[1:].isdigit():
                raise ValueError(f"cannot read {w!r} as an element of F (f12, f44, ...)")
            row = int(w[1]) - 1
            if row in cells:
                raise ValueError(f"{text!r} names row {row + 1} twice; a canonical F has one unit a row")
            cells[row] = int(w[2]) - 1
        n = len(cells)
        if sorted(cells) != list(range(n)):
            raise ValueError(f"{text!r} does not name one unit in each of rows 1 to {n}")
        return cls(tuple(cells[i] for i in range(n)))

    @property
    def n(self) -> int:
        return len(self.units)

    @property
    def name(self) -> str:
        return " ".join(f"f{i + 1}{j + 1}" for i, j in enumerate(self.units))

    @property
    def f(self) -> sp.Matrix:
        f = sp.zeros(self.n, self.n)
        for i, j in enumerate(self.units):
            f[i, j] = 1
        return f

    @cached_property
    def a(self) -> sp.Matrix:
        return system_matrix(self.f)

    @cached_property
    def determinant(self) -> sp.Poly:
        """|A(s)| as a polynomial in s whose coefficients are polynomials in the taus."""
        return sp.Poly(sp.expand(self.a.det(method="berkowitz")), s)

    def coefficients(self) -> list[sp.Expr]:
        """g_0 .. g_n of equation (12), ascending in s."""
        c = self.determinant.all_coeffs()[::-1]
        return [sp.expand(x) for x in c] + [sp.Integer(0)] * (self.n + 1 - len(c))

    def sections(self) -> list[int]:
        """The orders of the canonical sections that the structure cascades, in signal order.

        A is block lower triangular, and |A| the product of its diagonal blocks' determinants, wherever
        no unit feeds integrator k's output back to an input at or before k: f_ij = 0 for all i <= k < j."""
        cuts = [k for k in range(1, self.n) if all(j < k for j in self.units[:k])]
        edges = [0] + cuts + [self.n]
        return [b - a for a, b in zip(edges, edges[1:])]

    def is_cascade(self) -> bool:
        return len(self.sections()) > 1


def structures(n: int) -> list[Structure]:
    """Every canonical structure of order n (n! of them), rows' units in column order."""
    return [Structure(u) for u in itertools.product(*[range(i, n) for i in range(n)])]


def general_matrix(n: int) -> sp.Matrix:
    """F with a symbol f_ij in every upper-triangular place, for the general transfer functions (14), (19)."""
    f = sp.zeros(n, n)
    for i in range(n):
        for j in range(i, n):
            f[i, j] = sp.Symbol(f"f{i + 1}{j + 1}")
    return f


def response(structure: Structure, tau, sv: complex) -> complex:
    """H(sv) = V_on / V_in by solving A(sv) V_o = [1 0 .. 0]^t numerically (numpy), for any taus."""
    import numpy as np

    n = structure.n
    a = np.zeros((n, n), dtype=complex)
    for i, j in enumerate(structure.units):
        a[i, i] += sv * tau[i]
        if i:
            a[i, i - 1] = -1
        a[i, j] += 1
    e = np.zeros(n, dtype=complex)
    e[0] = 1
    return complex(np.linalg.solve(a, e)[n - 1])
