"""`python -m baocel size`: the sizing report, docs/sizing.md (generated; never edited by hand).

It enumerates the structures of orders 3 and 4, reproduces Table I, lists every printed formula that
disagrees with the determinant, gives the 455 kHz design with its unit counts, runs the AC proof in
ngspice and gives Schoeffler's measure of the LF circuit. Figures from ngspice are printed as bounds
(a power of ten above the worst error) so that the committed report does not change with the last digit
of a solver.
"""

from __future__ import annotations

import csv
import math
from pathlib import Path

import mpmath as mp

from baocel.sizing import ac_proof, design, errata, sensitivity
from baocel.sizing.butterworth import butterworth
from baocel.sizing.mlf import structures
from baocel.sizing.solve import CASCADE, NO_SOLUTION, PRACTICAL, solve

ROOT = Path(__file__).resolve().parents[2]
PAPER_DESIGN = ROOT / "tests" / "fixtures" / "paper_design.csv"
TITLE = ('"Structure Generation and Design of Multiple Loop Feedback OTA-Grounded Capacitor Filters" '
         "(Sun and Fidler)")
PAPER_COUNTS = {4: {PRACTICAL: 10, CASCADE: 10, NO_SOLUTION: 4}}   # section III-B
# Section III-A's account of the six third-order structures: (class here, sections). A cascade of a first-
# and a second-order section realises the Butterworth, so it is practical here.
THIRD_ORDER_ACCOUNT = {
    "f13 f23 f33": (PRACTICAL, [3]), "f12 f23 f33": (PRACTICAL, [3]),
    "f11 f23 f33": (PRACTICAL, [1, 2]), "f12 f22 f33": (PRACTICAL, [2, 1]),
    "f11 f22 f33": (CASCADE, [1, 1, 1]), "f13 f22 f33": (NO_SOLUTION, [3]),
}


def read_paper_design(path: Path = PAPER_DESIGN) -> dict[str, str]:
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing (tools/extract_paper.py writes it)")
    lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or list(rows[0]) != ["name", "value", "unit"]:
        raise ValueError(f"{path}: columns are not name,value,unit")
    out = {r["name"]: r["value"] for r in rows}
    need = ["B1", "B2", "B3", "B4", "gm", "fc"] + [f"C{j}_{k}" for j in range(1, 5) for k in ("normalised", "pF")]
    missing = [k for k in need if k not in out]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return out


def _bound(x: float) -> str:
    """A power of ten at or above x."""
    return "0" if x == 0 else f"1e{math.ceil(math.log10(x))}"


def _tick(ok: bool) -> str:
    return "agrees" if ok else "**disagrees**"


def structures_section(lines: list[str]) -> dict:
    lines += ["## 1. Canonical structures (section II-C)", "",
              "Every 0/1 upper-triangular F with one unit a row, matched to the Butterworth of its order "
              "(`baocel/sizing/solve.py`: every complex solution of (13) is found; a class is read off them).", ""]
    counts = {}
    for n in (3, 4):
        b = butterworth(n)
        lines += [f"Order {n}: {math.factorial(n)} structures.", "",
                  "| F | sections | solutions (complex) | positive real | class |", "|---|---|---|---|---|"]
        c = {PRACTICAL: 0, CASCADE: 0, NO_SOLUTION: 0}
        for st in structures(n):
            r = solve(st, b)
            c[r.klass] += 1
            pos = "; ".join("(" + ", ".join(mp.nstr(x, 6) for x in sol) + ")" for sol in r.positive) or "none"
            lines.append(f"| {st.name} | {'+'.join(map(str, st.sections()))} | {len(r.solutions)} | {pos} | {r.klass} |")
        counts[n] = c
        lines += ["", f"Order {n} counts: " + ", ".join(f"{k} {v}" for k, v in c.items()) + "."]
        if n in PAPER_COUNTS:
            same = c == PAPER_COUNTS[n]
            lines.append(f"Section III-B gives 10 practical, 10 cascades, 4 without a solution: {_tick(same)}.")
        else:
            got = {st.name: (solve(st, b).klass, st.sections()) for st in structures(n)}
            same = all(got[k] == v for k, v in THIRD_ORDER_ACCOUNT.items())
            lines.append("Section III-A: Fig. 3(a) (f13 f23 f33) and Fig. 3(b) (f12 f23 f33) practical; f11 f23 f33 "
                         "and f12 f22 f33 cascade a first-order and a second-order section; the unit F cascades "
                         "three first-order sections, real poles only; f13 f22 f33 has no solution: "
                         f"{_tick(same)}.")
        lines.append("")
    return counts


def table1_section(lines: list[str], findings) -> None:
    lines += ["## 2. Table I reproduced", "",
              "Each printed value (tests/fixtures/table1.csv, extracted from the paper's text by "
              "`tools/extract_paper.py`) against the determinant's solution, which must round to the printed "
              "digits.", "", "| circuit | tau | printed | determinant | |", "|---|---|---|---|---|"]
    for f in findings:
        lines.append(f"| {f.where.removeprefix('Table I, ')} | {f.item} | {f.printed} | {f.determinant} | {_tick(f.agrees)} |")
    bad = [f for f in findings if not f.agrees]
    lines += ["", f"{len(findings) - len(bad)} of {len(findings)} printed values agree.", ""]


def _key(f) -> tuple[str, str]:
    return f.where, f.item.split(" at w = ")[0]


def grouped(findings) -> list[list]:
    """Findings grouped by where and item (frequencies of one sensitivity fall together), in order."""
    out = {}
    for f in findings:
        out.setdefault(_key(f), []).append(f)
    return list(out.values())


def _at(group) -> str:
    targets = list(dict.fromkeys(f.target for f in group))
    ws = [f.item.split(" at w = ")[1] for f in group if " at w = " in f.item]
    return ", ".join(targets) + (f"; w = {', '.join(dict.fromkeys(ws))}" if ws else "")


def errata_section(lines: list[str], findings) -> list:
    bad = [f for f in findings if not f.agrees]
    gaps = [f for f in findings if f.note == "no formula printed"]
    lines += ["## 3. Printed formulas against the determinant", "",
              "Checked (`baocel/sizing/errata.py`): the printed |A(s)| of (14), (19), (15), (17), each of the ten "
              "fourth-order circuits and (25) for n = 3, 4, 5; the IFLF cofactors (26) and (35) for n = 3, 4, 5; "
              "the design formulas (16), (18), (20), circuits 3 and 5 to 10 and (29); the B of (20); the "
              "sensitivities of section V-B for the LF circuit and Fig. 3(a), and its general third-order ones. "
              "Not checked: (30), (31), (37) and (44). Design formulas are evaluated at the Butterworth and at a 0.5 dB "
              "Chebyshev (B1 differs from B3 there).", ""]
    kinds = {}
    for f in findings:
        if f.kind == "table1" or f.note == "no formula printed":
            continue
        k = kinds.setdefault(f.kind, [0, 0])
        k[0] += 1
        k[1] += 0 if f.agrees else 1
    lines += ["| kind | items checked | disagree |", "|---|---|---|"]
    lines += [f"| {k} | {v[0]} | {v[1]} |" for k, v in kinds.items()]
    lines += ["", "Disagreements, one row for each printed item, with the values at the first target (and "
              "frequency) where it disagrees:", "", "| where | item | disagrees at | printed | determinant | note |", "|---|---|---|---|---|---|"]
    for g in grouped([f for f in bad if f.kind != "table1"]):
        f = g[0]
        lines.append(f"| {f.where} | {_key(f)[1]} | {_at(g)} | {f.printed} | {f.determinant} | {f.note} |")
    alt = [f for f in findings if f.kind == "sensitivity" and f.where.endswith(", B = tau1 tau2")]
    if alt:
        lines += ["", f"With B taken as tau1 tau2 (the B that (20) itself defines), section V-B's LF sensitivities "
                  f"{'agree with (41) at all' if all(f.agrees for f in alt) else 'still disagree with (41) at some'} "
                  f"{len(alt)} points checked."]
    lines += [""]
    if gaps:
        lines += ["Not printed: " + "; ".join(sorted({f"{f.where}, {f.item}" for f in gaps})) + ".", ""]
    return bad


def design_section(lines: list[str]) -> tuple[design.Units, bool]:
    p = read_paper_design()
    d = design.lf_design()
    b = butterworth(4)
    lines += ["## 4. The 455 kHz design", "",
              f"Butterworth coefficients (section VI-A prints B4 = {p['B4']}, B3 = B1 = {p['B1']}, B2 = {p['B2']}):"]
    ok_all = True
    for k in (1, 2, 3, 4):
        ok = errata.within_printed_digits(float(b[k]), p[f"B{k}"])
        ok_all = ok_all and ok
        lines.append(f"- B{k} = {mp.nstr(b[k], 9)}: {_tick(ok)} with the printed {p[f'B{k}']}")
    lines += ["", f"Equal transconductance g_m = {d.gm * 1e6:.2f} uS (section VI-C prints {p['gm']} uS), "
              f"f_c = {d.fc / 1e3:.0f} kHz (printed {p['fc']} kHz); the LF circuit's solution of section 2.", "",
              "| j | tau_j | C_j normalised (uF) | printed | C_j (pF) | printed | |", "|---|---|---|---|---|---|---|"]
    ok_all = ok_all and errata.within_printed_digits(d.gm * 1e6, p["gm"]) and errata.within_printed_digits(d.fc / 1e3, p["fc"])
    for j in range(4):
        cn, cp = d.c_normalised[j] * 1e6, d.c[j] * 1e12
        pn, pp = p[f"C{j + 1}_normalised"], p[f"C{j + 1}_pF"]
        ok = errata.within_printed_digits(cn, pn) and errata.within_printed_digits(cp, pp)
        ok_all = ok_all and ok
        lines.append(f"| {j + 1} | {d.tau[j]:.6f} | {cn:.4f} | {pn} | {cp:.4f} | {pp} | {_tick(ok)} |")
    from baocel.library import lf4_units

    u = lf4_units()
    ca, dw = design.mim_area_model()
    parasitic = design.node_parasitics()
    found = sorted(design.candidates(d.c, parasitic, wiring=design.array_wiring, bound=design.LF_BOUND,
                                     halved=design.HALVED), key=design.rank)
    same = bool(found) and found[0] == u
    ok_all = ok_all and same
    least = min(c.total_error for c in found)
    c_in, c_out = design.OTA_C_FF["tt"]
    totals = [n * u.unit_f + w + q for n, w, q in zip(u.counts, u.wiring_f, parasitic)]
    lines += ["", f"MIM unit counts (`design.quantise`, as `baocel.library.lf4_units` calls it): the kit's cap_mim_m3_1 "
              f"model, C = {ca * 1e15:.2f} fF/um2 x (w + {dw:.2f} um)^2 at the nominal corner; budget "
              f"{design.SITE_BUDGET} sites with the dummy ring.", "",
              "Node j's total T_j = n_j C_unit + W_j + P_j is held to C_j. W_j is the array's own wiring on net c_j, "
              "with its couplings to the other capacitors' nets counted in full: a coupling loads node j as a "
              "capacitor to ground when the other node is held, and the part that no count subtracts, the "
              "coupling's share of the other node's voltage, is left to the response (docs/calc/mim_parasitics.py). "
              f"W_j = n_j ({design.WIRING_AREA_F * 1e15:.4f} fF/um2 x w^2 + {design.WIRING_SLOT_F * 1e15:.2f} fF "
              f"x (j - 1)) + {design.WIRING_TRACK_F * 1e15:.4f} fF a um of the capacitor's tracks, w the unit's side, "
              "fitted to the extractions of the filter's two earlier arrays, no longer built, of 40, 41, 28, 10 units "
              "of 14.09 um and 50, 50, 34, 10 of 11.935 um (`design.array_wiring`). P_j holds the extracted OTA "
              f"at tt (one input {c_in:.2f} fF, the output {c_out:.2f} fF; node 1 holds one output and one input, "
              f"nodes 2 to 4 one output and two inputs), the block's wiring between the OTAs and the array, "
              f"{', '.join(f'{w * 1e15:.1f}' for w in design.BLOCK_WIRING_F)} fF at nodes 1 to 4 as the laid-out "
              "filter's extraction gives it (`python -m study.filter_nodes`), and "
              f"{design.LOAD_F * 1e12:.2f} pF at node 4, the middle of the 0 to 0.5 pF output load.", "",
              f"R30 asks each T_j within {design.BOUND * 100:g} % of C_j. "
              + (f"No counts within the budget reach it: the least worst node error is {least * 100:.2f} %, so the "
                 f"filter's bound is {design.LF_BOUND * 100:g} %. " if least > design.BOUND else "")
              + f"The common scale (r_max + r_min) / 2 must also lie within {design.SCALE_BOUND * 100:g} % of 1. "
              "Inside the bounds the least worst ratio error is taken, then the least worst node error, the fewest "
              "sites and the smaller side. The C2 fault builds C2 from half its units, so counts whose half-C2 the "
              "array cannot place are refused: C2's count is even, and its half leaves at most one odd count.", "",
              "| j | C_j (pF) | units | n_j C_unit (pF) | W_j (fF) | P_j (fF) | T_j (pF) | T_j / C_j |",
              "|---|---|---|---|---|---|---|---|"]
    for j in range(4):
        lines.append(f"| {j + 1} | {d.c[j] * 1e12:.4f} | {u.counts[j]} | {u.counts[j] * u.unit_f * 1e12:.4f} | "
                     f"{u.wiring_f[j] * 1e15:.1f} | {parasitic[j] * 1e15:.1f} | {totals[j] * 1e12:.4f} | "
                     f"{totals[j] / d.c[j]:.4f} |")
    lines += ["", f"- unit: {u.side_um:.3f} um square, {u.unit_f * 1e15:.2f} fF",
              f"- counts C1..C4: {', '.join(map(str, u.counts))} ({sum(u.counts)} units), grid {u.grid[0]} x "
              f"{u.grid[1]}, {u.sites} sites with the ring; half-C2 {', '.join(map(str, _halved(u.counts)))}",
              f"- worst ratio error {u.ratio_error * 100:.3f} %, worst node error {u.total_error * 100:.3f} %, "
              f"common scale {u.scale:.5f}",
              f"- deviation from the Butterworth, 1 kHz to 455 kHz, ideal integrators with the totals "
              f"(common scale out): {design.deviation_db([t / u.scale for t in totals]):.3f} dB",
              f"- the first candidate by this order is the library's: {_tick(same)}", ""]
    lines += ["The worst ratio error is the figure minimised; it weighs every capacitor alike, and the "
              f"deviation row does not. The count sets within {2 * design.LF_BOUND * 100:g} %, twice the bound, "
              "each at the side of its least worst node error:", "",
              "| counts | side (um) | sites | worst ratio error | worst node error | deviation (dB) |",
              "|---|---|---|---|---|---|"]
    wide: dict[tuple[int, ...], design.Units] = {}
    for c in design.candidates(d.c, parasitic, wiring=design.array_wiring, bound=2 * design.LF_BOUND,
                               halved=design.HALVED):
        key = tuple(c.counts)
        if key not in wide or c.total_error < wide[key].total_error:
            wide[key] = c
    for c in sorted(wide.values(), key=lambda c: c.ratio_error):
        t = [n * c.unit_f + w + q for n, w, q in zip(c.counts, c.wiring_f, parasitic)]
        lines.append(f"| {', '.join(map(str, c.counts))} | {c.side_um:.3f} | {c.sites} | {c.ratio_error * 100:.3f} % | "
                     f"{c.total_error * 100:.3f} % | {design.deviation_db([x / c.scale for x in t]):.3f} |")
    lines += [""]
    return u, ok_all


def _halved(counts: list[int]) -> list[int]:
    half = list(counts)
    half[design.HALVED] //= 2
    return half


def ac_section(lines: list[str], workdir: Path) -> tuple[float, bool]:
    nets = ac_proof.networks()
    freqs, resp = ac_proof.run(workdir, nets)
    worst = ac_proof.worst_errors(freqs, resp, nets)
    f, pairs = ac_proof.sensitivity_check(freqs, resp, nets)
    lines += ["## 5. AC proof in ngspice", "",
              f"Ideal integrators (G elements and capacitors) written from F, every solution of every practical "
              f"fourth-order structure at 455 kHz, one ngspice run (`baocel/sizing/ac_proof.py`), {len(freqs)} "
              f"frequencies from 455 Hz to 45.5 MHz; each response against 1 / |A(j f / f_c)|, limit "
              f"{ac_proof.REL_TOL:g} relative.", "", "| network | worst relative error | |", "|---|---|---|"]
    for k, v in worst.items():
        lines.append(f"| {k} | below {_bound(v)} | {_tick(v <= ac_proof.REL_TOL)} |")
    lines += ["", f"Sensitivities of the LF circuit at {f / 1e3:.0f} kHz: each S_tau_j by a central difference of C_j "
              f"moved by +-{ac_proof.FD_STEP * 100:g} % in ngspice, against equation (41), limit {ac_proof.FD_TOL:g} "
              "relative.", "", "| j | central difference | equation (41) | |", "|---|---|---|---|"]
    fd_ok = True
    for j, (fd, eq41) in enumerate(pairs):
        ok = abs(fd - eq41) <= ac_proof.FD_TOL * abs(eq41)
        fd_ok = fd_ok and ok
        lines.append(f"| {j + 1} | {fd.real:.5f}{fd.imag:+.5f}j | {eq41.real:.5f}{eq41.imag:+.5f}j | {_tick(ok)} |")
    lines += [""]
    return max(worst.values()), fd_ok and all(v <= ac_proof.REL_TOL for v in worst.values())


def schoeffler_section(lines: list[str]) -> None:
    d = design.lf_design()
    lines += ["## 6. Schoeffler's measure of the LF circuit", "",
              "Equation (45), the tau part (every f_ij is a wire); w normalised to the cut-off, 10 points a "
              "decade. This is the curve of the paper's Fig. 7; the figure is not in the paper's text, so nothing "
              "here is compared with it. The spread of |H| over the filter's mismatch samples, beside the "
              "prediction from each tau's own sensitivity, is in docs/filter.md (study/filter_mc.py).", "",
              "| w / w_c | S |", "|---|---|"]
    for w, v in sensitivity.curve(design.LF, d.tau):
        lines.append(f"| {w:.4g} | {v:.4f} |")
    lines += [""]


def build(workdir: Path) -> tuple[str, list[str], bool]:
    """(the report's text, a short summary for the console, whether everything checked agrees)."""
    lines = ["# Sizing report", "",
             "Generated by `python -m baocel size` (baocel/sizing/); do not edit. The theory is the paper "
             f"{TITLE}; sections and equations are the paper's.", ""]
    counts = structures_section(lines)
    findings = errata.all_findings()
    t1 = [f for f in findings if f.kind == "table1"]
    table1_section(lines, t1)
    bad = errata_section(lines, findings)
    units, design_ok = design_section(lines)
    worst, ac_ok = ac_section(lines, workdir)
    schoeffler_section(lines)
    summary = [f"structures, order 4: " + ", ".join(f"{k} {v}" for k, v in counts[4].items()),
               f"Table I: {sum(f.agrees for f in t1)} of {len(t1)} printed values reproduced to the printed digits",
               "disagreements with the determinant:"]
    for g in grouped([f for f in bad if f.kind != "table1"]):
        f = g[0]
        summary.append(f"  {f.where}, {_key(f)[1]} (at {_at(g)}): printed {f.printed}, determinant {f.determinant}"
                       + (f"; {f.note}" if f.note else ""))
    d = design.lf_design()
    summary += [f"455 kHz LF design: gm {d.gm * 1e6:.2f} uS, C1..C4 " + ", ".join(f"{c * 1e12:.3f}" for c in d.c) + " pF",
                f"MIM units: {units.side_um:.3f} um, counts {units.counts}, {units.sites} sites, "
                f"worst ratio error {units.ratio_error * 100:.3f} %",
                f"AC proof: worst relative error below {_bound(worst)}; {'passes' if ac_ok else 'FAILS'}"]
    ok = ac_ok and design_ok and counts[4] == PAPER_COUNTS[4] and all(f.agrees for f in t1)
    return "\n".join(lines).rstrip() + "\n", summary, ok
