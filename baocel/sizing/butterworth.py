"""Normalised all-pole targets: H_d(s) = A_0 / (B_n s^n + ... + B_1 s + 1), equation (11) of "Structure
Generation and Design of Multiple Loop Feedback OTA-Grounded Capacitor Filters" (Sun and Fidler).

The Butterworth is the filter's target (section VI-A: B_4 = 1, B_3 = B_1 = 2.61313, B_2 = 3.41421). The
Chebyshev is a second target whose B_1 differs from B_3: a printed formula that writes B_1 where B_3 is
meant gives the right number on the Butterworth, and only a target like this one shows it.

Coefficients are mpmath numbers at the working precision (50 digits), computed from the poles, ascending
in s, B_0 = 1.
"""

from __future__ import annotations

import mpmath as mp

mp.mp.dps = 50


def _from_poles(poles) -> list:
    c = [mp.mpc(1)]  # ascending coefficients of prod (s - p)
    for p in poles:
        nxt = [mp.mpc(0)] * (len(c) + 1)
        for i, ci in enumerate(c):
            nxt[i + 1] += ci
            nxt[i] -= p * ci
        c = nxt
    for x in c:
        if abs(mp.im(x)) >= mp.mpf(10) ** (-40) * max(1, abs(x)):
            raise ValueError("the poles are not in conjugate pairs: the polynomial is not real")
    c = [mp.re(x) for x in c]
    return [x / c[0] for x in c]


def butterworth(n: int) -> list:
    """B_0 .. B_n of the normalised Butterworth of order n (poles on the unit circle, -3.01 dB at 1 rad/s)."""
    if n < 1:
        raise ValueError(f"order {n}: a filter has order 1 or more")
    return _from_poles([mp.expj(mp.pi * (2 * k + n - 1) / (2 * n)) for k in range(1, n + 1)])


def chebyshev(n: int, ripple_db: float) -> list:
    """B_0 .. B_n of the Chebyshev type I of order n and the given pass-band ripple (edge at 1 rad/s)."""
    if n < 1 or ripple_db <= 0:
        raise ValueError(f"order {n}, ripple {ripple_db} dB: needs order 1 or more and a ripple above 0")
    eps = mp.sqrt(mp.power(10, mp.mpf(ripple_db) / 10) - 1)
    a = mp.asinh(1 / eps) / n
    poles = []
    for k in range(1, n + 1):
        th = (2 * k - 1) * mp.pi / (2 * n)
        poles.append(-mp.sinh(a) * mp.sin(th) + 1j * mp.cosh(a) * mp.cos(th))
    return _from_poles(poles)


def magnitude_db(b, w) -> float:
    """20 log10 |1 / B(j w)| of a target, for a frequency w in rad/s of the normalised filter."""
    d = sum(bk * (1j * w) ** k for k, bk in enumerate(b))
    return float(-20 * mp.log10(abs(d)))
