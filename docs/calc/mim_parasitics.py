"""Design review D1: what the filter's MIM array, as extracted, costs the leapfrog network's response.

Reads signoff's extraction of the array (build/signoff/primitives/netlists/NAME.spice, NAME the
library's LF4_MIM, written by `signoff run signoff/primitives.toml`; parasitics "c"): its MIM devices,
each net's wiring capacitance to ground (vss and the substrate, one node in the filter) and the
couplings between the capacitors' nets. Node j of the network is net c_j, the top plates of C_j.

The network is the ideal LF integrator chain of docs/calc/output_load.py with a capacitance matrix in
place of the grounded C_j: gm (V_(j-1) - V_fj) = s sum_k K_jk V_k, K_jj the total at node j, K_jk = -C_jk.
Each case is scaled two ways, each a common scale of every capacitor, which the trim absorbs: as the
sizing scales its counts (docs/sizing.md, section 4: the common scale (r_max + r_min) / 2 of the node
totals against the design's C_j), and as the trim does, so that |H| is -3.01 dB at 455 kHz. Each
reports the worst ratio error and the largest deviation from the Butterworth, 1 kHz to 455 kHz
(baocel.sizing.design.deviation_db's measure).

Run: .venv/bin/python docs/calc/mim_parasitics.py [EXTRACTED.spice]
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from baocel.library import LF4_MIM, lf4_units  # noqa: E402
from baocel.sizing.butterworth import butterworth, magnitude_db  # noqa: E402
from baocel.sizing.design import FC, GM, LF, lf_design, mim_unit  # noqa: E402

NETS = ["c1", "c2", "c3", "c4"]
GROUND = {"vss", "untied_substrate", "0"}
VALUE = r"([-+0-9.eE]+)"


def read_extracted(path: Path) -> tuple[list[int], list[float], dict[tuple[int, int], float], float]:
    """(units on each net, wiring to ground of each net in F, couplings between nets in F, unit side um)."""
    if not path.is_file():
        raise SystemExit(f"{path}: no extracted netlist; run `signoff run signoff/primitives.toml` first")
    units = [0] * len(NETS)
    ground = [0.0] * len(NETS)
    coupling: dict[tuple[int, int], float] = {}
    sides = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Xx":
            if words[3] != "sky130_fd_pr__cap_mim_m3_1":
                raise SystemExit(f"{path}: an instance that is not a MIM unit: {line}")
            params = dict(re.findall(r"(\w+)=" + VALUE, line))
            sides.add((float(params["w"]), float(params["l"])))
            top, bottom = words[1], words[2]
            if bottom != "vss":
                raise SystemExit(f"{path}: a unit whose bottom plate is not on vss: {line}")
            if top in NETS:
                units[NETS.index(top)] += 1
            elif top != "vss":
                raise SystemExit(f"{path}: a unit on an unknown net: {line}")
        elif words[0][0] in "Cc":
            a, b, value = words[1], words[2], float(words[3])
            if a in GROUND and b in GROUND:
                continue
            if a in GROUND:
                a, b = b, a
            if a not in NETS:
                raise SystemExit(f"{path}: a capacitor on an unknown net: {line}")
            if b in GROUND:
                ground[NETS.index(a)] += value
            elif b in NETS:
                key = tuple(sorted((NETS.index(a), NETS.index(b))))
                coupling[key] = coupling.get(key, 0.0) + value
            else:
                raise SystemExit(f"{path}: a capacitor on an unknown net: {line}")
        elif words[0][0] in "Rr":
            continue
        else:
            raise SystemExit(f"{path}: an unread line: {line}")
    if len(sides) != 1 or not all(units):
        raise SystemExit(f"{path}: unit sizes {sides}, units {units}")
    (w, l), = sides
    if w != l:
        raise SystemExit(f"{path}: units of {w} x {l} um are not square")
    return units, ground, coupling, w


def response(k: np.ndarray, f: float) -> complex:
    """V4/Vin of the LF chain with capacitance matrix k (F), equal gm."""
    n = len(NETS)
    a = np.zeros((n, n), dtype=complex)
    sv = 1j * f / FC
    a += sv * k * 2 * math.pi * FC / GM
    for i, j in enumerate(LF.units):
        if i:
            a[i, i - 1] -= 1
        a[i, j] += 1
    e = np.zeros(n, dtype=complex)
    e[0] = 1
    return complex(np.linalg.solve(a, e)[n - 1])


def deviation_db(k: np.ndarray, points: int = 400) -> float:
    b = butterworth(4)
    worst = 0.0
    for m in range(points + 1):
        f = 1e3 * (FC / 1e3) ** (m / points)
        worst = max(worst, abs(20 * math.log10(abs(response(k, f))) - magnitude_db(b, f / FC)))
    return worst


def matrix(units, unit_f, ground, coupling) -> np.ndarray:
    k = np.diag([n * unit_f + g for n, g in zip(units, ground)])
    for (i, j), c in coupling.items():
        k[i, i] += c
        k[j, j] += c
        k[i, j] -= c
        k[j, i] -= c
    return k


def scaled(k: np.ndarray, c_f: list[float]) -> tuple[np.ndarray, float, float]:
    """k over the common scale of its node totals (row sums plus couplings: the diagonal), the worst
    ratio error after it, and the scale."""
    r = [k[j, j] / c for j, c in enumerate(c_f)]
    scale = (max(r) + min(r)) / 2
    return k / scale, max(abs(x / scale - 1) for x in r), scale


def trimmed(k: np.ndarray) -> float:
    """The common scale that puts |H(455 kHz)| at -3.0103 dB (bisection; |H(fc)| falls as C grows)."""
    lo, hi = 0.5, 2.0
    for _ in range(60):
        mid = (lo + hi) / 2
        if 20 * math.log10(abs(response(k / mid, FC))) < -10 * math.log10(2):
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def main(argv: list[str]) -> int:
    path = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "primitives" / "netlists" / f"{LF4_MIM}.spice"
    units, ground, coupling, side = read_extracted(path)
    design = lf_design().c
    sized = lf4_units()
    if units != sized.counts or abs(side - sized.side_um) > 1e-9:
        raise SystemExit(f"{path}: units {units} of {side} um, but the sizing gives {sized.counts} of {sized.side_um} um")
    unit_f = mim_unit(side)
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: units {units} of {side} um, "
          f"{unit_f * 1e15:.2f} fF a unit (kit, nominal)")
    for j, net in enumerate(NETS):
        print(f"  {net}: design {design[j] * 1e12:.3f} pF, units {units[j] * unit_f * 1e12:.3f} pF, "
              f"wiring to ground {ground[j] * 1e15:.1f} fF ({ground[j] / units[j] * 1e15:.1f} fF a unit)")
    for (i, j), c in sorted(coupling.items()):
        print(f"  {NETS[i]}-{NETS[j]}: {c * 1e15:.1f} fF")
    zero = [0.0] * len(NETS)
    cases = [("units alone", matrix(units, unit_f, zero, {})),
             ("units and wiring to ground", matrix(units, unit_f, ground, {})),
             ("units, wiring and couplings", matrix(units, unit_f, ground, coupling))]
    print("| case | node totals / design | sizing's scale: scale, worst ratio error, deviation | "
          "trimmed to 455 kHz: scale, deviation |")
    print("|---|---|---|---|")

    def row(name: str, k: np.ndarray) -> None:
        ks, err, scale = scaled(k, design)
        trim = trimmed(k)
        totals = ", ".join(f"{k[j, j] / design[j]:.4f}" for j in range(len(NETS)))
        print(f"| {name} | {totals} | {scale:.4f}, {100 * err:.3f} %, {deviation_db(ks):.3f} dB | "
              f"{trim:.4f}, {deviation_db(k / trim):.3f} dB |")

    for name, k in cases:
        row(name, k)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
