"""gm_eff of ota_deg against its tail current at the seven corners, and the trim span it asks for.

PYTHONPATH=. .venv/bin/python -m study.gm_span writes build/study/ota/gm_span.md. It reads the built candidate's
landed currents from the OTA study's output, kept as build/study/ota/landed.csv
(PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates load_3l6 > build/study/ota/landed.csv).
"""

from __future__ import annotations

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from baocel.pdk import ResHighPo, mim_area_model
from study.lf4_ota import CANDIDATES, WORK, Candidate, corners, header, ota_subckt, replica, run

GM_TT = 30.14e-6
SEGMENTS = (3, 4, 5)
SEGMENT = (1.41, 23.2)
CODE = 1.03
MARGIN = CODE ** 2
SWEEP = (0.5e-6, 20e-6, 25)
LANDED = WORK / "landed.csv"
LANDED_CANDIDATE = "load_3l6"
VIEWS = ("extracted", "schematic")
MAX_JOBS = 3


class OutsideSweep(ValueError):
    pass


def log_sweep(low: float, high: float, points: int) -> list[float]:
    ratio = (high / low) ** (1 / (points - 1))
    return [low * ratio ** k for k in range(points)]


def local_exponents(currents: list[float], values: list[float]) -> list[float]:
    """dln(value)/dln(current) at each point, central where both neighbours exist."""
    x = [math.log(i) for i in currents]
    y = [math.log(v) for v in values]
    last = len(x) - 1
    return [(y[min(k + 1, last)] - y[max(k - 1, 0)]) / (x[min(k + 1, last)] - x[max(k - 1, 0)])
            for k in range(len(x))]


def need(currents: list[float], values: list[float], target: float) -> tuple[float, float]:
    """(current, local exponent) where the values first rise through target, log-log between points."""
    if len(currents) != len(values) or len(currents) < 3:
        raise ValueError(f"{len(currents)} currents against {len(values)} values")
    if min(currents) <= 0 or min(values) <= 0 or target <= 0:
        raise ValueError("log-log interpolation needs positive currents, values and target")
    slopes = local_exponents(currents, values)
    for k in range(len(values) - 1):
        v0, v1 = values[k], values[k + 1]
        if v0 <= target <= v1 and v1 > v0:
            t = math.log(target / v0) / math.log(v1 / v0)
            current = currents[k] * (currents[k + 1] / currents[k]) ** t
            return current, slopes[k] + t * (slopes[k + 1] - slopes[k])
    raise OutsideSweep(f"{target:.4g} is not reached between {currents[0]:.3g} and {currents[-1]:.3g} A "
                       f"(values {min(values):.4g} to {max(values):.4g})")


def widened(current: float, exponent: float, factor: float) -> float:
    """The current that moves gm_eff by factor, with gm_eff taken as going as current^exponent."""
    if exponent <= 0:
        raise ValueError(f"exponent {exponent} does not move gm_eff with current")
    return current * factor ** (1 / exponent)


def trim_span(needs: dict[str, tuple[float, float]], margin: float = MARGIN) -> dict:
    """Span of the needed currents over the corners, bare and with margin in gm_eff at each end."""
    if len(needs) < 2:
        raise ValueError("a span needs two corners or more")
    low = min(needs, key=lambda c: needs[c][0])
    high = max(needs, key=lambda c: needs[c][0])
    bottom = widened(*needs[low], 1 / margin)
    top = widened(*needs[high], margin)
    return {"low": low, "high": high, "least": needs[low][0], "most": needs[high][0],
            "span": needs[high][0] / needs[low][0], "bottom": bottom, "top": top, "span_margin": top / bottom,
            "top_step": CODE ** (1 / needs[high][1]) - 1, "bottom_step": CODE ** (1 / needs[low][1]) - 1}


def kelvin(celsius: float) -> float:
    return celsius + 273.15


def cap_ratio(cap: str) -> float:
    """The built array's MIM unit at a cap corner over its nominal value."""
    from baocel import library

    side = library.lf4_units().side_um

    def unit(corner: str) -> float:
        area, dw = mim_area_model(corner)
        return area * (side + dw) ** 2
    return unit(cap) / unit("nom")


def segment_ohms(corner: str) -> float:
    c = corners()[corner]
    return ResHighPo(c.get("res", "nom"), c["process"]).ohms(*SEGMENT, c["temp"])


def reference_scale(corner: str) -> float:
    """A weak-inversion constant-gm current, n U_T ln K / R_B, at this corner over its value at tt."""
    return (kelvin(corners()[corner]["temp"]) / kelvin(corners()["tt"]["temp"])) / (
        segment_ohms(corner) / segment_ohms("tt"))


def target(corner: str) -> float:
    return GM_TT * cap_ratio(corners()[corner].get("cap", "nom"))


def candidates() -> dict[int, Candidate]:
    base = CANDIDATES["load_3l6"]
    return {s: replace(base, name=f"{base.name}_s{s}", segments=s) for s in SEGMENTS}


def deck(corner: str, currents: list[float]) -> str:
    otas = candidates()
    lines = [f"gm_eff of ota_deg against tail current at {corner}", header(corner).rstrip()]
    lines += [ota_subckt(k).strip() for k in otas.values()]
    lines += ["vdd vdd 0 {vdd}", "vinp inp 0 {vdd/2} ac 0.5", "vinn inn 0 {vdd/2} ac -0.5",
              f"xsegment r0 0 0 sky130_fd_pr__res_high_po w={SEGMENT[0]} l={SEGMENT[1]}", "vsegment r0 0 0.1"]
    for s, k in otas.items():
        lines += [f"xo{s} inp inn out{s} ta{s} tb{s} vcasc{s} vdd 0 ota_{k.name}",
                  replica(k, f"vcasc{s}", f"irep{s}", f"{currents[0]:.6e}", f"xrep{s}").strip(),
                  f"ita{s} ta{s} 0 {currents[0]:.6e}",
                  f"itb{s} tb{s} 0 {currents[0]:.6e}", f"vout{s} out{s} 0 {{vdd/2}}"]
    lines += [".control", "set num_threads=1", "op", "let segment_ohm = -0.1/i(vsegment)", "print segment_ohm"]
    for n, current in enumerate(currents):
        for s in otas:
            lines += [f"alter {source}{s} dc = {current:.6e}" for source in ("irep", "ita", "itb")]
        lines.append("ac lin 1 1k 1k")
        lines += [f"let gm{s}_{n:02d} = real(i(vout{s}))" for s in otas]
        lines.append("print " + " ".join(f"gm{s}_{n:02d}" for s in otas))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(corner: str, currents: list[float]) -> dict:
    values, _ = run(deck(corner, currents), WORK / "gm_span" / corner)
    curves = {}
    for s in SEGMENTS:
        keys = [f"gm{s}_{n:02d}" for n in range(len(currents))]
        missing = [key for key in keys if key not in values]
        if missing:
            raise RuntimeError(f"{corner}: ngspice printed no {', '.join(missing[:4])}")
        curves[s] = [values[key] for key in keys]
    if "segment_ohm" not in values:
        raise RuntimeError(f"{corner}: ngspice printed no segment_ohm")
    return {"curves": curves, "segment_ohm": values["segment_ohm"]}


def read_landed(path: Path) -> dict[tuple[str, str], dict[str, float]]:
    if not path.is_file():
        raise FileNotFoundError(f"the OTA study's landed currents {path} are missing (python -m study.lf4_ota)")
    out = {}
    with path.open() as f:
        for row in csv.DictReader(f):
            if row["candidate"] == LANDED_CANDIDATE and row["view"] in VIEWS:
                out[row["corner"], row["view"]] = {k: float(row[k]) * 1e-6
                                                   for k in ("itail_ua", "itail_low_ua", "itail_high_ua")}
    missing = [(c, v) for c in corners() for v in VIEWS if (c, v) not in out]
    if missing:
        raise ValueError(f"{path} lacks {LANDED_CANDIDATE} at {missing}")
    return out


def gm_at(currents: list[float], values: list[float], current: float) -> float:
    """gm_eff at current, log-log between sweep points."""
    for k in range(len(currents) - 1):
        if currents[k] <= current <= currents[k + 1]:
            t = math.log(current / currents[k]) / math.log(currents[k + 1] / currents[k])
            return values[k] * (values[k + 1] / values[k]) ** t
    raise OutsideSweep(f"{current:.3g} A lies outside the sweep {currents[0]:.3g} to {currents[-1]:.3g} A")


def table(head: list[str], rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines)


def ua(value: float) -> str:
    return f"{value * 1e6:.2f}"


def report(results: dict[str, dict], currents: list[float], landed: dict) -> str:
    names = list(corners())
    r_tt = {s: s * results["tt"]["segment_ohm"] for s in SEGMENTS}
    label = {s: f"{s} x 23.2 um ({r_tt[s] / 1e3:.1f} kOhm)" for s in SEGMENTS}
    needs = {s: {c: need(currents, results[c]["curves"][s], target(c)) for c in names} for s in SEGMENTS}
    referred = {s: {c: (needs[s][c][0] / reference_scale(c), needs[s][c][1]) for c in names} for s in SEGMENTS}
    out = [f"# gm_eff against tail current\n\nCandidate load_3l6 with its degeneration at 3, 4 and 5 segments, "
           f"ideal tails swept from {ua(currents[0])} to {ua(currents[-1])} uA in {len(currents)} steps, "
           f"gm_eff at 1 kHz with the output held at vdd/2. The target is {GM_TT * 1e6:.2f} uS at tt, scaled "
           "by the corner's MIM capacitance. The reference column is the needed current over "
           "(T/T_tt)/(R/R_tt), R from the kit's res_high_po model at the corner's res corner and temperature."]

    # corners
    rows = []
    for c in names:
        model = segment_ohms(c)
        if abs(results[c]["segment_ohm"] / model - 1) > 1e-3:
            raise RuntimeError(f"{c}: res_high_po reads {results[c]['segment_ohm']:.1f} Ohm in ngspice and "
                               f"{model:.1f} Ohm from the model's terms")
        rows.append([c, f"{corners()[c]['temp']:g}", f"{cap_ratio(corners()[c].get('cap', 'nom')):.4f}",
                     f"{target(c) * 1e6:.2f}", f"{results[c]['segment_ohm']:.1f}", f"{model:.1f}",
                     f"{reference_scale(c):.4f}"])
    out += ["## Corners", table(["corner", "T (C)", "C/C(tt)", "target (uS)", "segment, simulated (Ohm)",
                                 "segment, model (Ohm)", "(T/T_tt)/(R/R_tt)"], rows)]

    # needs
    head = ["corner"]
    for s in SEGMENTS:
        head += [f"I, {s} seg (uA)", "p", "I/ref (uA)"]
    rows = []
    for c in names:
        row = [c]
        for s in SEGMENTS:
            row += [ua(needs[s][c][0]), f"{needs[s][c][1]:.3f}", ua(referred[s][c][0])]
        rows.append(row)
    out += ["## Needed tail current", "I is the current a tail that gives the target gm_eff, p the local "
            "exponent dln(gm_eff)/dln(I) there, I/ref the current over the constant-gm reference's scale.",
            table(head, rows)]

    # spans
    rows = []
    for s in SEGMENTS:
        bare, ref = trim_span(needs[s]), trim_span(referred[s])
        rows.append([label[s], f"{ua(bare['least'])} ({bare['low']})", f"{ua(bare['most'])} ({bare['high']})",
                     f"{bare['span']:.2f}", ua(bare["bottom"]), ua(bare["top"]), f"{bare['span_margin']:.2f}",
                     f"{100 * bare['bottom_step']:.1f}", f"{100 * bare['top_step']:.1f}",
                     f"{ref['low']} to {ref['high']}", f"{ref['span']:.2f}", f"{ref['span_margin']:.2f}"])
    out += ["## Trim span", f"Margins are two codes of {100 * (CODE - 1):.0f} % in gm_eff beyond the lowest and "
            "the highest need, converted to current with the local exponent. A step is the current step "
            f"that moves gm_eff by {100 * (CODE - 1):.0f} % at that end.",
            table(["degeneration", "least need (uA)", "most need (uA)", "span", "bottom with margin (uA)",
                   "top with margin (uA)", "span with margins", "bottom step (%)", "top step (%)",
                   "against T/R: ends", "span", "span with margins"], rows)]

    # the filter study
    rows = []
    law = needs[4]
    departure = {}
    for v in VIEWS:
        def ratio(c: str) -> float:
            return gm_at(currents, results[c]["curves"][4], landed[c, v]["itail_ua"]) / target(c)
        departure[v] = {c: ratio(c) / ratio("tt") - 1 for c in names}
    for c in names:
        row = [c, ua(law[c][0])]
        for v in VIEWS:
            row += [ua(landed[c, v]["itail_ua"]), f"{law[c][0] / landed[c, v]['itail_ua']:.3f}",
                    f"{100 * departure[v][c]:+.1f}"]
        rows.append(row)
    spans = []
    for v in VIEWS:
        low = min(landed[c, v]["itail_low_ua"] for c in names)
        high = max(landed[c, v]["itail_high_ua"] for c in names)
        spans.append(f"{v} {ua(low)} to {ua(high)} uA ({high / low:.2f} : 1)")
    out += ["## 4 segments against the filter study", f"Landed tail currents of {LANDED_CANDIDATE} from the "
            "OTA study. The departure is gm_eff at the landed current over the target, relative to tt, so it "
            "reads how far the filter's needed gm_eff leaves C(corner)/C(tt). From the lower landing at the "
            f"lowest corner to the upper landing at the highest the landed currents run {spans[0]} and "
            f"{spans[1]}.",
            table(["corner", "law (uA)", "extracted (uA)", "law/extracted", "departure (%)", "schematic (uA)",
                   "law/schematic", "departure (%)"], rows)]

    # reading
    lines = []
    for s in SEGMENTS:
        bare, ref = trim_span(needs[s]), trim_span(referred[s])
        lines.append(f"- {label[s]}: {ua(needs[s]['tt'][0])} uA at tt. Against the reference the trim runs from "
                     f"{ua(ref['bottom'])} to {ua(ref['top'])} uA at tt ({ref['span_margin']:.2f} : 1 with margins). "
                     f"The top with margin is {ua(bare['top'])} uA at {bare['high']}, where a code steps the current "
                     f"by {100 * bare['top_step']:.1f} % (p = {needs[s][bare['high']][1]:.2f}).")
    out += ["## Reading", "The degeneration is chosen by the span with margins against the T/R reference, which "
            "the trim must cover, by the top current with margin, which sets the upper end of the margin bench "
            "and the supply, and by the current step a code at the top, which grows as the exponent p falls. "
            "The nominal current follows from the referred ends: at tt the bias gives the referred bottom at "
            "the lowest code and the referred top at the highest.", "\n".join(lines)]
    return "\n\n".join(out) + "\n"


def write_curves(results: dict[str, dict], currents: list[float], path: Path) -> None:
    with path.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "itail_ua"] + [f"gm_eff_us_{s}seg" for s in SEGMENTS])
        for c, r in results.items():
            for n, current in enumerate(currents):
                w.writerow([c, f"{current * 1e6:.4f}"] + [f"{r['curves'][s][n] * 1e6:.4f}" for s in SEGMENTS])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.gm_span")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--landed", type=Path, default=LANDED)
    args = ap.parse_args(argv)
    landed = read_landed(args.landed)
    currents = log_sweep(*SWEEP)
    with ThreadPoolExecutor(min(max(args.jobs, 1), MAX_JOBS)) as ex:
        results = dict(zip(corners(), ex.map(lambda c: sweep(c, currents), corners())))
    text = report(results, currents, landed)
    (WORK / "gm_span.md").write_text(text)
    write_curves(results, currents, WORK / "gm_span.csv")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
