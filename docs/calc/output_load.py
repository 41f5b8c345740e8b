"""Second review, case 2: an extra load capacitance at `out` (V4) on the ideal leapfrog network.

The network is the equal-gm LF circuit of the 455 kHz design (baocel.sizing.design: gm = 30.14 uS,
C1..C4 = 16.138, 16.628, 11.411, 4.035 pF) on ideal integrators: s tau1 V1 = Vin - V2,
s tau2 V2 = V1 - V3, s tau3 V3 = V2 - V4, s tau4 V4 = V3 - V4, tau_j = C_j 2 pi fc / gm.
Prints, for each load, the gain at 0.8 fc, the gain at fc and the largest deviation from the ideal
Butterworth over 1 kHz to 455 kHz. Run: .venv/bin/python docs/calc/output_load.py
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from baocel.sizing.butterworth import butterworth, magnitude_db  # noqa: E402
from baocel.sizing.design import FC, GM, LF, deviation_db, lf_design  # noqa: E402
from baocel.sizing.mlf import response  # noqa: E402


def gain_db(f: float, caps: list[float]) -> float:
    tau = [c * 2 * math.pi * FC / GM for c in caps]
    return 20 * math.log10(abs(response(LF, tau, 1j * f / FC)))


def butterworth_db(f: float) -> float:
    return magnitude_db(butterworth(4), f / FC)


if __name__ == "__main__":
    base = lf_design().c
    for load_pf in (0.0, 1.0, 2.0):
        caps = [*base[:3], base[3] + load_pf * 1e-12]
        print(f"load {load_pf:.0f} pF: tau4 {caps[3] * 2 * math.pi * FC / GM:.3f}, "
              f"|H(0.8 fc)| {gain_db(0.8 * FC, caps):.3f} dB (Butterworth {butterworth_db(0.8 * FC):.3f} dB), "
              f"|H(fc)| {gain_db(FC, caps):.3f} dB, largest deviation 1 kHz to 455 kHz {deviation_db(caps):.3f} dB")
