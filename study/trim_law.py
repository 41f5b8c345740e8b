"""Trim laws against the filter's need: the worst gm_eff step over seven corners for each law family.

PYTHONPATH=. .venv/bin/python -m study.trim_law prints a table (about 30 s). gm_eff(I) is the OTA study's
curve (study.gm_span's deck, four segments), the reference current is bias_cgm's own at each corner (its
schematic, R_B's voltage over R_B) and the need is study/bias_targets.csv.
"""

from __future__ import annotations

import argparse
import csv
import math
import sys
from pathlib import Path

from baocel.library import BIAS_BASE, BIAS_FIXED, RES_BIAS_SEGMENTS
from benches.trim_sweep import targets
from study import gm_span
from study.bias_targets import TABLE
from study.gm_span import OutsideSweep, gm_at, log_sweep, segment_ohms
from study.crossings import RES_CELLS
from study.lf4_ota import ROOT, WORK, corner_header, corners, run

CODES = 32
CODE_STEP = 1.03
MARGIN_CODES = 2.0
SWEEP = (0.3e-6, 30e-6, 41)


def reference_deck(corner: str, netlist: Path) -> str:
    netlist = netlist.read_text()
    segments = "\n".join(f"xr{k} r{k} r{k + 1} 0 sky130_fd_pr__res_high_po w=1.41 l=23.2"
                         for k in range(RES_BIAS_SEGMENTS))
    segments = segments.replace(f" r{RES_BIAS_SEGMENTS} ", " 0 ")
    return f"""reference current of bias_cgm at {corner}
{corner_header(corners()[corner], extra=(RES_CELLS,))}{netlist}
vdd vdd 0 {{vdd}}
xdut 0 0 0 0 0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vcasc vdd 0 bias_cgm
{chr(10).join(f"v{t} {t} 0 0.6" for t in ("ta1", "tb1", "ta2", "tb2", "ta3", "tb3", "ta4", "tb4"))}
{segments}
vr r0 0 1
.control
set num_threads=1
op
let iref_ua = -1e6*v(xdut.r)*i(vr)
let tail0_ua = -1e6*i(vta1)
print iref_ua tail0_ua
.endc
.end
"""


def references(netlist: Path) -> dict[str, dict[str, float]]:
    out = {}
    for corner in corners():
        values, _ = run(reference_deck(corner, netlist), WORK / "trim_law" / corner)
        if "iref_ua" not in values or "tail0_ua" not in values:
            raise RuntimeError(f"{corner}: ngspice printed no iref_ua or tail0_ua")
        out[corner] = values
    return out


def curve(corner: str, currents: list[float]) -> list[float]:
    """gm_eff of the built OTA (four segments) at each current."""
    # study.gm_span runs the same deck in its own folder, so a concurrent run of it would overwrite ours
    values, _ = run(gm_span.deck(corner, currents), WORK / "trim_law" / f"gm_{corner}")
    keys = [f"gm4_{n:02d}" for n in range(len(currents))]
    missing = [key for key in keys if key not in values]
    if missing:
        raise RuntimeError(f"{corner}: ngspice printed no {', '.join(missing[:4])}")
    return [values[key] for key in keys]


def tail_need(corner: str) -> float:
    """The tail current (uA) that lands fc at 455 kHz on the extracted capacitor view."""
    lines = [ln for ln in TABLE.read_text().splitlines() if ln and not ln.startswith("#")]
    return next(float(r["itail_extracted_ua"]) for r in csv.DictReader(lines) if r["corner"] == corner)


def constant_ratio(r: float) -> list[float]:
    return [r ** c for c in range(CODES)]


def hyperbolic(n: float) -> list[float]:
    return [n / (n - c) for c in range(CODES)]


def mixed(a: float, n: float) -> list[float]:
    """(a + c) / (n - c) over its value at code 0: steered legs over a switched diode"""
    return [(a + c) / a * n / (n - c) for c in range(CODES)]


def judge(law: list[float], tail0: dict[str, float], curves: dict, need: dict, views: tuple[str, ...]) -> dict:
    """Worst steps and end margins (codes of 3 %) over the corners, the tail at code c being tail0 * law[c]."""
    out = {"step_max": 0.0, "step_min": 1.0, "low": math.inf, "high": math.inf}
    for corner, i0 in tail0.items():
        currents, values = curves[corner]
        gm = [gm_at(currents, values, i0 * x) for x in law]
        steps = [gm[c + 1] / gm[c] - 1 for c in range(CODES - 1)]
        out["step_max"] = max(out["step_max"], max(steps))
        out["step_min"] = min(out["step_min"], min(steps))
        low = min(need[corner][v] for v in views)
        high = max(need[corner][v] for v in views)
        out["low"] = min(out["low"], math.log(low / gm[0]) / math.log(CODE_STEP))
        out["high"] = min(out["high"], math.log(gm[-1] / high) / math.log(CODE_STEP))
    return out


def best(family, grid, scales, tail_ref, curves, need, views) -> tuple[dict, tuple] | None:
    """The member and code-0 scale with the least worst step that keeps both end margins."""
    found = None
    for params in grid:
        law = family(*params)
        for scale in scales:
            tail0 = {c: tail_ref[c] * scale for c in tail_ref}
            try:
                r = judge(law, tail0, curves, need, views)
            except OutsideSweep:
                continue
            if r["low"] >= MARGIN_CODES and r["high"] >= MARGIN_CODES and (found is None or r["step_max"] < found[0]["step_max"]):
                found = (r, params + (scale,))
    return found


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.trim_law")
    ap.add_argument("--netlist", type=Path, default=ROOT / "netlists" / "bias_cgm.spice")
    args = ap.parse_args(argv)
    currents = log_sweep(*SWEEP)
    curves = {c: (currents, curve(c, currents)) for c in corners()}
    refs = references(args.netlist)
    need = {c: targets(c) for c in corners()}
    iref_tt = refs["tt"]["iref_ua"]
    tail_ref = {c: refs[c]["iref_ua"] / iref_tt * 1e-6 for c in corners()}
    scales = [0.8 + 0.01 * k for k in range(160)]
    families = [
        ("constant ratio r^c", constant_ratio, [(1 + 0.0025 * k,) for k in range(12, 30)]),
        ("hyperbolic n / (n - c)", hyperbolic, [(float(n),) for n in range(34, 80)]),
        ("(a + c) / (n - c)", mixed, [(float(a), float(n)) for a in range(40, 100, 4) for n in range(38, 50)]),
    ]
    rows = []
    for views in (("extracted",), ("extracted", "schematic")):
        for name, family, grid in families:
            found = best(family, grid, scales, tail_ref, curves, need, views)
            label = " and ".join(views)
            if found is None:
                rows.append(f"| {name} | {label} | none keeps two codes at both ends | | |")
                continue
            r, params = found
            rows.append(f"| {name} | {label} | {', '.join(f'{p:g}' for p in params[:-1])}; code 0 at "
                        f"{params[-1]:.2f} uA at tt | {100 * r['step_max']:.2f} / {100 * r['step_min']:.2f} | "
                        f"{r['low']:.2f} / {r['high']:.2f} |")
    chosen = judge(mixed(BIAS_BASE, BIAS_FIXED + CODES - 1), {c: refs[c]["tail0_ua"] * 1e-6 for c in corners()}, curves, need, ("extracted",))
    print("| law | targets | best member | worst step, largest / smallest (%) | least margin, low / high (codes) |")
    print("|---|---|---|---|---|")
    print("\n".join(rows))
    print(f"\nbias_cgm's ({BIAS_BASE} + c) / ({BIAS_FIXED + CODES - 1} - c) from its own code-0 tails: steps {100 * chosen['step_max']:.2f} / "
          f"{100 * chosen['step_min']:.2f} %, margins {chosen['low']:.2f} / {chosen['high']:.2f} codes")
    print("reference current (uA): " + ", ".join(f"{c} {refs[c]['iref_ua']:.3f}" for c in corners()))

    # R_B from the kit's model at each corner's resistor corner and temperature
    law = {c: refs[c]["iref_ua"] * segment_ohms(c) / (corners()[c]["temp"] + 273.15) for c in corners()}
    drift = max(corners(), key=lambda c: abs(law[c] / law["tt"] - 1))
    print(f"I_ref R_B / T against tt: at most {100 * (law[drift] / law['tt'] - 1):+.2f} % ({drift})")
    need = {c: tail_need(c) / refs[c]["iref_ua"] for c in corners()}
    low, high = min(need, key=need.get), max(need, key=need.get)
    print(f"tail need over I_ref: {need[low]:.3f} ({low}) to {need[high]:.3f} ({high}), "
          f"{need[high] / need[low]:.2f} : 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
