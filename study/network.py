"""The LF connection of four OTAs as a nodal network in numpy, for the OTA study's second computation.

Node j holds C_j, the output admittance of OTA j and the input admittances of the OTAs that V_j drives;
OTA1 (+in, -V2) drives V1, OTA2 (+V1, -V3) V2, OTA3 (+V2, -V4) V3, OTA4 (+V3, -V4) V4.
"""

from __future__ import annotations

import math

import numpy as np

from baocel.sizing.butterworth import butterworth, magnitude_db

FC = 455e3
GM = 30.14e-6
COUNTS = (40, 41, 28, 10)
TAU = (1.530734, 1.577161, 1.082392, 0.382683)
LANDINGS = (-0.015, 0.0, 0.015)
# inputs that each node drives
DRIVEN = (1, 2, 2, 2)


def frequencies(per_decade: int = 200) -> np.ndarray:
    """455 Hz to 4.55 MHz, 455 kHz a grid point."""
    return 455.0 * 10 ** (np.arange(0, 4 * per_decade + 1) / per_decade)


def capacitors() -> np.ndarray:
    """C1..C4 in the ratios of the unit counts, their sum that of the ideal C_j's."""
    ideal = np.array(TAU) * GM / (2 * math.pi * FC)
    counts = np.array(COUNTS, dtype=float)
    return counts * ideal.sum() / counts.sum()


def response(f: np.ndarray, gm: np.ndarray, node_y: np.ndarray) -> np.ndarray:
    """V4 / V_in; gm (complex) over f, node_y the admittance at each node over f, shape (len(f), 4)."""
    h = np.empty(len(f), dtype=complex)
    for n in range(len(f)):
        g, y = gm[n], node_y[n]
        a = np.array([[y[0], g, 0, 0],
                      [-g, y[1], g, 0],
                      [0, -g, y[2], g],
                      [0, 0, -g, y[3] + g]], dtype=complex)
        h[n] = np.linalg.solve(a, np.array([g, 0, 0, 0], dtype=complex))[3]
    return h


def fc_of(f: np.ndarray, db: np.ndarray) -> float:
    """The first crossing 3.01 dB below the gain at 10 kHz, above 10 kHz, interpolated in log f."""
    ref = db[np.argmin(abs(np.log(f / 10e3)))]
    level = ref - 3.01
    for k in range(1, len(f)):
        if f[k] > 10e3 and db[k - 1] >= level > db[k]:
            t = (db[k - 1] - level) / (db[k - 1] - db[k])
            return math.exp(math.log(f[k - 1]) + t * math.log(f[k] / f[k - 1]))
    raise ValueError("the response never falls 3.01 dB below its 10 kHz gain")


def deviation(f: np.ndarray, db: np.ndarray) -> float:
    """Largest |dB - Butterworth at 455 kHz| from 1 kHz to 455 kHz, 455 kHz included."""
    b = butterworth(4)
    window = (f >= 1e3) & (f <= FC * (1 + 1e-9))
    if not window.any() or abs(f[window][-1] - FC) > 1.0:
        raise ValueError("the deviation window does not end at 455 kHz")
    return max(abs(g - magnitude_db(b, fk / FC)) for fk, g in zip(f[window], db[window]))


def landed(f: np.ndarray, gm: np.ndarray, node_y: np.ndarray, target: float) -> tuple[float, np.ndarray]:
    """(scale, response in dB) with gm scaled, bisection in log, until fc is target: the trim."""
    lo, hi = 0.5, 2.0
    for _ in range(50):
        k = math.sqrt(lo * hi)
        db = 20 * np.log10(abs(response(f, gm * k, node_y)))
        if fc_of(f, db) < target:
            lo = k
        else:
            hi = k
    if min(k / 0.5, 2.0 / k) < 1.001:
        raise ValueError(f"the trim ran to the end of its range (scale {k:.4f})")
    return k, db


def worst(f: np.ndarray, gm: np.ndarray, node_y: np.ndarray, landings=LANDINGS) -> float:
    return max(deviation(f, landed(f, gm, node_y, FC * (1 + e))[1]) for e in landings)


def ideal_nodes(f: np.ndarray, c: np.ndarray, g_out: np.ndarray) -> np.ndarray:
    """Node admittances of capacitors c and an output conductance g_out (over f) at each node."""
    return 2j * math.pi * f[:, None] * c[None, :] + g_out[:, None]
