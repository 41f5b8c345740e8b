"""Second review, case 2: an extra load capacitance at `out` (V4) on the ideal leapfrog network.

The network is the equal-gm LF circuit of the 455 kHz design (architecture section 5: gm = 30.14 uS,
C1..C4 = 16.138, 16.628, 11.411, 4.035 pF), with ideal integrators: s tau1 V1 = Vin - V2,
s tau2 V2 = V1 - V3, s tau3 V3 = V2 - V4, s tau4 V4 = V3 - V4, tau_j = C_j 2 pi fc / gm.
Prints, for each load, the gain at 0.8 fc, the gain at fc and the largest deviation from the ideal
Butterworth over 1 kHz to 455 kHz. Run: python docs/calc/output_load.py
"""

import numpy as np

GM, FC = 30.14e-6, 455e3
C = np.array([16.138, 16.628, 11.411, 4.035]) * 1e-12


def h(f: float, caps: np.ndarray) -> complex:
    t = caps * 2 * np.pi * FC / GM
    s = 1j * f / FC
    a = np.array([[s * t[0], 1, 0, 0], [-1, s * t[1], 1, 0], [0, -1, s * t[2], 1], [0, 0, -1, s * t[3] + 1]])
    return np.linalg.solve(a, np.array([1, 0, 0, 0]))[3]


def butterworth_db(f: float) -> float:
    return -10 * np.log10(1 + (f / FC) ** 8)


if __name__ == "__main__":
    for load_pf in (0.0, 1.0, 2.0):
        caps = C.copy()
        caps[3] += load_pf * 1e-12
        fs = np.linspace(1e3, 455e3, 4551)
        dev = max(abs(20 * np.log10(abs(h(f, caps))) - butterworth_db(f)) for f in fs)
        print(f"load {load_pf:.0f} pF: tau4 {caps[3] * 2 * np.pi * FC / GM:.3f}, "
              f"|H(0.8 fc)| {20 * np.log10(abs(h(0.8 * FC, caps))):.3f} dB "
              f"(Butterworth {butterworth_db(0.8 * FC):.3f} dB), |H(fc)| {20 * np.log10(abs(h(FC, caps))):.3f} dB, "
              f"largest deviation 1 kHz to 455 kHz {dev:.3f} dB")
