"""The deviation that an OTA's excess phase and finite gain cost the LF filter, after fc is retrimmed.

Each integrator's gm is Gm(jf) = gm exp(j phi f / 455 kHz), a phase in proportion to frequency as a far
pole or a lead gives, phi its value at 455 kHz (negative, a lag), with g_out = gm / A0 at each node. The
capacitors are in the ratios of the sizing's unit counts (40, 41, 28, 10), so the quantisation's own
0.083 dB is inside every figure. The trim scales gm until fc lands at 455 kHz and 1.5 % either side; the
figure is the worst of the three. The network is study/network.py's.
PYTHONPATH=. .venv/bin/python docs/calc/ota_excess_phase.py
"""

from __future__ import annotations

import math
import sys

import numpy as np

from study.network import GM, capacitors, frequencies, ideal_nodes, worst

PHASES = (-2.0, -1.75, -1.5, -1.25, -1.0, 0.0, 1.0, 1.25, 1.5, 2.0)
GAINS = (300.0, 500.0, 1000.0, math.inf)


def figure(phi_deg: float, a0: float, per_decade: int = 100) -> float:
    f = frequencies(per_decade)
    gm = GM * np.exp(1j * math.radians(phi_deg) * f / 455e3)
    return worst(f, gm, ideal_nodes(f, capacitors(), np.full(len(f), GM / a0)))


def main() -> int:
    print("| phase at 455 kHz | " + " | ".join(f"A0 {a:g}" for a in GAINS) + " |")
    print("|---" * (len(GAINS) + 1) + "|")
    for phi in PHASES:
        print(f"| {phi:+.2f} deg | " + " | ".join(f"{figure(phi, a):.3f}" for a in GAINS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
