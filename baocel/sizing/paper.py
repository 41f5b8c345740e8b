"""The printed formulas of "Structure Generation and Design of Multiple Loop Feedback OTA-Grounded
Capacitor Filters" (Sun and Fidler), written here as printed, typing slips and all.

Nothing here is corrected: baocel.sizing.errata compares each formula with the determinant of A(s) and
with Table I, and reports where they part. Symbols: t[0] .. t[n-1] are tau_1 .. tau_n, b[k] is B_k
(b[0] = 1), f[(i, j)] is f_ij with indices from 1 as printed, and s is the complex frequency.
"""

from __future__ import annotations

import sympy as sp

from baocel.sizing.mlf import s, taus

# ---------------------------------------------------------------------------------------------------
# Transfer-function denominators |A(s)|, as printed: (14) and (19) for any F; (15), (17) and each of the
# ten fourth-order circuits of section III-B for its F; (25) for the IFLF circuit of any order.


def _f(n: int) -> dict:
    return {(i, j): sp.Symbol(f"f{i}{j}") for i in range(1, n + 1) for j in range(i, n + 1)}


def eq14():
    t1, t2, t3 = taus(3)
    f = _f(3)
    return (t1 * t2 * t3 * s**3 + (t1 * t2 * f[3, 3] + t1 * t3 * f[2, 2] + t2 * t3 * f[1, 1]) * s**2
            + (t1 * (f[2, 2] * f[3, 3] + f[2, 3]) + t2 * f[1, 1] * f[3, 3] + t3 * (f[1, 1] * f[2, 2] + f[1, 2])) * s
            + (f[1, 1] * f[2, 2] * f[3, 3] + f[1, 1] * f[2, 3] + f[1, 2] * f[3, 3] + f[1, 3]))


def eq19():
    t1, t2, t3, t4 = taus(4)
    f = _f(4)
    return ((t1 * t2 * t3 * t4) * s**4
            + (t1 * t2 * t3 * f[4, 4] + t1 * t2 * t4 * f[3, 3] + t1 * t3 * t4 * f[2, 2] + t2 * t3 * t4 * f[1, 1]) * s**3
            + (t1 * t2 * (f[3, 3] * f[4, 4] + f[3, 4]) + t1 * t3 * f[2, 2] * f[4, 4]
               + t1 * t4 * (f[2, 2] * f[3, 3] + f[2, 3]) + t2 * t3 * f[1, 1] * f[4, 4] + t2 * t4 * f[1, 1] * f[3, 3]
               + t3 * t4 * (f[1, 1] * f[2, 2] + f[1, 2])) * s**2
            + (t1 * (f[2, 2] * f[3, 3] * f[4, 4] + f[2, 2] * f[3, 4] + f[2, 3] * f[4, 4] + f[2, 4])
               + t2 * (f[1, 1] * f[3, 3] * f[4, 4] + f[1, 1] * f[3, 4]) + t3 * (f[1, 1] * f[2, 2] * f[4, 4] + f[1, 2] * f[4, 4])
               + t4 * (f[1, 1] * f[2, 2] * f[3, 3] + f[1, 1] * f[2, 3] + f[1, 2] * f[3, 3] + f[1, 3])) * s
            + (f[1, 1] * f[2, 2] * f[3, 3] * f[4, 4] + f[1, 1] * f[2, 2] * f[3, 4] + f[1, 1] * f[4, 4] * f[2, 3]
               + f[1, 2] * f[3, 3] * f[4, 4] + f[1, 1] * f[2, 4] + f[1, 3] * f[4, 4] + f[1, 2] * f[3, 4] + f[1, 4]))


def _third():
    t1, t2, t3 = taus(3)
    return {
        "(15), Fig. 3(a)": ("f13 f23 f33", t1 * t2 * t3 * s**3 + t1 * t2 * s**2 + t1 * s + 1),
        "(17), Fig. 3(b)": ("f12 f23 f33", t1 * t2 * t3 * s**3 + t1 * t2 * s**2 + (t1 + t3) * s + 1),
    }


def _fourth():
    t1, t2, t3, t4 = taus(4)
    p = t1 * t2 * t3 * t4 * s**4
    return {
        "Circuit 1": ("f12 f22 f34 f44", p + (t1 * t2 * t3 + t1 * t3 * t4) * s**3
                      + (t1 * t2 + t1 * t3 + t3 * t4) * s**2 + (t1 + t3) * s + 1),
        "Circuit 2": ("f12 f23 f34 f44", p + t1 * t2 * t3 * s**3 + (t1 * t2 + t1 * t4 + t3 * t4) * s**2 + (t1 + t3) * s + 1),
        "Circuit 3": ("f12 f24 f34 f44", p + t1 * t2 * t3 * s**3 + (t1 * t2 + t3 * t4) * s**2 + (t1 + t3) * s + 1),
        "Circuit 4": ("f13 f22 f34 f44", p + (t1 * t2 * t3 + t1 * t3 * t4) * s**3 + (t1 * t2 + t1 * t3) * s**2
                      + (t1 + t4) * s + 1),
        "Circuit 5": ("f13 f23 f34 f44", p + t1 * t2 * t3 * s**3 + (t1 * t2 + t1 * t4) * s**2 + (t1 + t4) * s + 1),
        "Circuit 6": ("f13 f24 f34 f44", p + t1 * t2 * t3 * s**3 + t1 * t2 * s**2 + (t1 + t4) * s + 1),
        "Circuit 7": ("f14 f22 f34 f44", p + (t1 * t2 * t3 + t1 * t3 * t4) * s**3 + (t1 * t2 + t1 * t3) * s**2 + t1 * s + 1),
        "Circuit 8": ("f14 f23 f33 f44", p + (t1 * t2 * t3 + t1 * t2 * t4) * s**3 + (t1 * t2 + t1 * t4) * s**2 + t1 * s + 1),
        "Circuit 9": ("f14 f23 f34 f44", p + t1 * t2 * t3 * s**3 + (t1 * t2 + t1 * t4) * s**2 + t1 * s + 1),
        "Circuit 10": ("f14 f24 f34 f44", p + t1 * t2 * t3 * s**3 + t1 * t2 * s**2 + t1 * s + 1),
    }


def eq25(n: int):
    """|A(s)| of the IFLF circuit (f_jn = 1): tau_1 .. tau_n s^n + ... + tau_1 tau_2 s^2 + tau_1 s + 1."""
    t = taus(n)
    return 1 + sum(sp.Mul(*t[:k]) * s**k for k in range(1, n + 1))


def eq26(n: int, j: int):
    """A_1j(s) of the IFLF circuit, j = 1 .. n - 1, as printed: tau_(j+1) .. tau_n s^(n-j) + ... + tau_(j+1) s + 1."""
    t = taus(n)
    return 1 + sum(sp.Mul(*t[j: j + k]) * s**k for k in range(1, n - j + 1))


def eq35(n: int, j: int):
    """A_jn(s) of the IFLF circuit, as printed: 1 for j = 1, tau_1 .. tau_(j-1) s^(j-1) for j = 2 .. n."""
    t = taus(n)
    return sp.Integer(1) if j == 1 else sp.Mul(*t[: j - 1]) * s ** (j - 1)


def denominators() -> list[tuple[str, str | None, sp.Expr]]:
    """(where printed, the F it is printed for or None for a general F, the printed |A(s)|)."""
    out = [("(14), n = 3", None, eq14()), ("(19), n = 4", None, eq19())]
    out += [(k, f, e) for k, (f, e) in _third().items()]
    out += [(k, f, e) for k, (f, e) in _fourth().items()]
    out += [(f"(25), IFLF, n = {n}", " ".join(f"f{i}{n}" for i in range(1, n + 1)), eq25(n)) for n in (3, 4, 5)]
    return out


# ---------------------------------------------------------------------------------------------------
# Explicit design formulas, tau from B: (16), (18), (20), circuits 3 and 5 to 10, and (29) for the IFLF.
# Each returns a list of candidate tau tuples (one for a closed form; one for each root of a printed
# quadratic or cubic), with None where the paper prints no formula for that tau.


def _roots(coeffs_high_first):
    import mpmath as mp

    return list(mp.polyroots(coeffs_high_first, maxsteps=200, extraprec=100))


def eq16(b):
    return [(b[1], b[2] / b[1], b[3] / b[2])]


def eq18(b):
    t3 = b[3] / b[2]
    return [(b[1] - b[3] / b[2], b[2] / (b[1] - b[3] / b[2]), t3)]


def eq20_b(b):
    """The B of (20), as printed: B = B_2 - B_1 B_4 / B_2."""
    return b[2] - b[1] * b[4] / b[2]


def eq20(b):
    bb = eq20_b(b)
    return [(b[1] - b[3] / bb, bb / (b[1] - b[3] / bb), b[3] / bb, b[4] / b[3])]


def circuit3(b):
    t4 = b[4] / b[3]
    out = []
    for t3 in _roots([b[4] / b[3], -b[2], b[3]]):
        out.append((None, (b[2] - b[4] / b[3] * t3) / (b[1] - t3), t3, t4))
    return out


def circuit5(b):
    return [(b[1] - b[4] / b[2], b[2] / (b[1] - b[4] / b[3]) - b[4] / b[3],
             b[3] / (b[2] - (b[1] - b[4] / b[3]) * b[4] / b[3]), b[4] / b[3])]


def circuit6(b):
    return [(b[1] - b[4] / b[3], b[2] / (b[1] - b[4] / b[3]), b[3] / b[2], b[4] / b[3])]


def circuit7(b):
    return [(b[1], t2, b[2] / b[1] - t2, (b[4] / b[1]) / (t2 * (b[2] / b[1] - t2)))
            for t2 in _roots([b[1], -b[2], b[3], -b[4]])]


def circuit8(b):
    return [(b[1], b[2] / b[1] - t4, (b[4] / b[1]) / (t4 * (b[2] / b[1] - t4)), t4)
            for t4 in _roots([b[1], -b[2], b[3], -b[4]])]


def circuit9(b):
    return [(b[1], b[2] / b[1] - b[4] / b[3], b[3] / (b[2] - b[1] * b[4] / b[3]), b[4] / b[3])]


def circuit10(b):
    return [(b[1], b[2] / b[1], b[3] / b[2], b[4] / b[2])]


def eq29(b):
    """tau_j = B_j / B_(j-1), the IFLF circuit of any order (section IV-A)."""
    return [tuple(b[j] / b[j - 1] for j in range(1, len(b)))]


# (where printed, the F, the formula)
DESIGN = [
    ("(16), Fig. 3(a)", "f13 f23 f33", eq16),
    ("(18), Fig. 3(b)", "f12 f23 f33", eq18),
    ("(20), Circuit 2", "f12 f23 f34 f44", eq20),
    ("Circuit 3", "f12 f24 f34 f44", circuit3),
    ("Circuit 5", "f13 f23 f34 f44", circuit5),
    ("Circuit 6", "f13 f24 f34 f44", circuit6),
    ("Circuit 7", "f14 f22 f34 f44", circuit7),
    ("Circuit 8", "f14 f23 f33 f44", circuit8),
    ("Circuit 9", "f14 f23 f34 f44", circuit9),
    ("Circuit 10", "f14 f24 f34 f44", circuit10),
    ("(29), IFLF, n = 3", "f13 f23 f33", eq29),
    ("(29), IFLF, n = 4", "f14 f24 f34 f44", eq29),
]


# ---------------------------------------------------------------------------------------------------
# Sensitivities, section V-B: S_tau_h of the LF circuit 2 with (20) put in, as printed (B as printed in
# that section, B_2 - B_1 B_4 / B_2), and of Fig. 3(a) with (16) put in.


def lf_sensitivity(b, sv, bb=None):
    """[S_tau1 .. S_tau4] of circuit 2 at s = sv, as printed in section V-B; bb, if given, stands for
    the printed B (errata uses it to tell an error of B from an error of the expressions)."""
    if bb is None:
        bb = b[2] - b[1] * b[4] / b[2]
    d = b[4] * sv**4 + b[3] * sv**3 + b[2] * sv**2 + b[1] * sv + 1
    return [
        -(b[4] * sv**4 + b[3] * sv**3 + (b[2] - b[4] / bb) * sv**2 + (b[1] - b[3] / bb) * sv) / d,
        -(b[4] * sv**4 + b[3] * sv**3 + bb * sv**2) / d,
        -(b[4] * sv**4 + b[3] * sv**3 + b[4] / bb * sv**2 + b[3] / bb * sv) / d,
        -(b[4] * sv**4 + b[1] * b[4] / b[3] * sv**2) / d,
    ]


def third_order_sensitivity_brackets():
    """The brackets of section V-B's general third-order S_tau_h = -H(s) [ ... ], for any F, as printed."""
    t1, t2, t3 = taus(3)
    f = _f(3)
    return [
        t1 * t2 * t3 * s**3 + (t1 * t2 * f[3, 3] + t1 * t3 * f[2, 2]) * s**2 + t1 * (f[2, 2] * f[3, 3] + f[2, 3]) * s,
        t1 * t2 * t3 * s**3 + (t1 * t2 * f[3, 3] + t2 * t3 * f[1, 1]) * s**2 + t2 * f[1, 1] * f[3, 3] * s,
        t1 * t2 * t3 * s**3 + (t1 * t3 * f[2, 2] + t2 * t3 * f[1, 1]) * s**2 + t3 * (f[1, 1] * f[2, 2] + f[1, 2]) * s,
    ]


def fig3a_sensitivity(b, sv):
    """[S_tau1 .. S_tau3] of Fig. 3(a) at s = sv: -sum_(j=h..3) B_j s^j / (sum_(j=1..3) B_j s^j + 1)."""
    d = sum(b[j] * sv**j for j in range(1, 4)) + 1
    return [-sum(b[j] * sv**j for j in range(h, 4)) / d for h in range(1, 4)]


SENSITIVITY = [
    ("section V-B, LF circuit 2 with (20)", "f12 f23 f34 f44", lf_sensitivity),
    ("section V-B, Fig. 3(a) with (16)", "f13 f23 f33", fig3a_sensitivity),
]
