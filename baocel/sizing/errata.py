"""Each printed formula of "Structure Generation and Design of Multiple Loop Feedback OTA-Grounded
Capacitor Filters" (Sun and Fidler), held against the determinant of A(s) and against Table I.

- Denominators (|A(s)| as printed, for a general F or one circuit's F): the printed polynomial minus the
  determinant's, expanded; any term left is a disagreement, listed by power of s.
- Design formulas (tau from B): evaluated at two targets, the fourth-order (or third-order) Butterworth
  and a 0.5 dB Chebyshev, whose B_1 differs from B_3; each tau is compared with the determinant's
  positive solution at 1e-20 relative. Where every printed formula of a circuit is a closed form and the
  determinant's solution is unique, the determinant's own expression is printed beside a disagreement.
- The B of (20): printed as B_2 - B_1 B_4 / B_2; (20) itself sets tau_2 = B / tau_1, so B = tau_1 tau_2,
  which the determinant's solution and Table I's row both give.
- Sensitivities of section V-B: against equation (41) at the determinant's solution, at three frequencies.
- Table I: each printed value against the determinant's solution rounded to the printed digits.
"""

from __future__ import annotations

import csv
from dataclasses import dataclass
from pathlib import Path

import mpmath as mp
import sympy as sp

from baocel.sizing import paper
from baocel.sizing.butterworth import butterworth, chebyshev
from baocel.sizing.mlf import Structure, general_matrix, s, system_matrix, taus
from baocel.sizing.sensitivity import s_tau
from baocel.sizing.solve import solve

ROOT = Path(__file__).resolve().parents[2]
TABLE1 = ROOT / "tests" / "fixtures" / "table1.csv"
AGREE = mp.mpf(10) ** -20     # relative, printed formula against the determinant
CHEBYSHEV_DB = 0.5


@dataclass
class Finding:
    kind: str          # denominator, design, b_definition, sensitivity, table1
    where: str         # where the paper prints it
    item: str          # which term or tau
    target: str        # the B it was evaluated at, or "any" for a polynomial identity
    printed: str
    determinant: str
    agrees: bool
    note: str = ""


def _fmt(x, digits=9) -> str:
    if x is None:
        return "not printed"
    if isinstance(x, (mp.mpc, complex)) and abs(mp.im(x)) > 1e-30 * abs(x):
        return f"{mp.nstr(mp.re(x), digits)}{'+' if mp.im(x) >= 0 else '-'}{mp.nstr(abs(mp.im(x)), digits)}j"
    return mp.nstr(mp.re(x) if isinstance(x, mp.mpc) else x, digits)


def _close(a, b, tol=AGREE) -> bool:
    return abs(a - b) <= tol * max(abs(a), abs(b), mp.mpf(10) ** -40)


# --- denominators -----------------------------------------------------------------------------------

def denominators() -> list[Finding]:
    out = []
    for where, f, printed in paper.denominators():
        if f is None:
            n = 3 if "n = 3" in where else 4
            det = system_matrix(general_matrix(n)).det(method="berkowitz")
        else:
            det = Structure.parse(f).determinant.as_expr()
        diff = sp.Poly(sp.expand(printed - det), s)
        if diff.is_zero:
            out.append(Finding("denominator", where, "|A(s)|", "any", "as the determinant", "", True))
            continue
        pp, dp = sp.Poly(sp.expand(printed), s), sp.Poly(sp.expand(det), s)
        for (k,), _ in diff.terms():
            out.append(Finding("denominator", where, f"coefficient of s^{k}", "any",
                               str(pp.coeff_monomial(s**k)), str(dp.coeff_monomial(s**k)), False))
    return out


def iflf_cofactors(orders=(3, 4, 5)) -> list[Finding]:
    """(26) A_1j and (35) A_jn of the IFLF circuit against the cofactors of its A(s)."""
    from baocel.sizing.mlf import cofactor

    out = []
    for n in orders:
        a = Structure(tuple([n - 1] * n)).a
        for j in range(1, n + 1):
            pairs = [("(35)", f"A_{j}{n}", paper.eq35(n, j), cofactor(a, j - 1, n - 1))]
            if j < n:
                pairs.append(("(26)", f"A_1{j}", paper.eq26(n, j), cofactor(a, 0, j - 1)))
            for where, item, printed, det in pairs:
                ok = sp.expand(printed - det) == 0
                out.append(Finding("denominator", f"{where}, IFLF, n = {n}", item, "any",
                                   str(sp.expand(printed)), "" if ok else str(sp.expand(det)), ok))
    return out


# --- design formulas ----------------------------------------------------------------------------------

def targets(n: int) -> list[tuple[str, list]]:
    return [(f"Butterworth n = {n}", butterworth(n)), (f"Chebyshev {CHEBYSHEV_DB} dB n = {n}", chebyshev(n, CHEBYSHEV_DB))]


def _best_pair(candidates, solutions):
    best, score = None, -1
    for c in candidates:
        for sol in solutions:
            k = sum(1 for x, y in zip(c, sol) if x is not None and _close(x, y))
            if k > score:
                best, score = (c, sol), k
    return best


def _symbolic_solution(structure: Structure):
    """The determinant's solution in terms of B_1 .. B_n, if sympy gives exactly one."""
    n = structure.n
    bs = sp.symbols(f"B1:{n + 1}", positive=True)
    g = structure.coefficients()
    sol = sp.solve([g[k] - bs[k - 1] for k in range(1, n + 1)], taus(n), dict=True)
    if len(sol) != 1:
        return None
    return {k: _short(v) for k, v in sol[0].items()}


def _show(expr) -> str:
    return str(expr).replace("**", "^")


def _short(e):
    cands = [sp.simplify(e), sp.expand(e), sp.apart(sp.simplify(e), sp.Symbol("B1", positive=True))]
    return min(cands, key=lambda x: len(str(x)))


def design_formulas() -> list[Finding]:
    out = []
    for where, fname, formula in paper.DESIGN:
        st = Structure.parse(fname)
        symbolic = None
        for tname, b in targets(st.n):
            sols = solve(st, b).positive
            cands = [tuple(None if x is None else mp.mpmathify(x) for x in c) for c in formula(b)]
            if not sols:
                out.append(Finding("design", where, "all", tname, "", "no positive solution", False))
                continue
            closed = len(cands) == 1      # no printed quadratic or cubic to pick a root of
            c, sol = _best_pair(cands, sols)
            for j, (x, y) in enumerate(zip(c, sol)):
                ok = x is not None and _close(x, y)
                note = ""
                if not ok and x is not None and closed:
                    if symbolic is None:
                        symbolic = _symbolic_solution(st) or {}
                    expr = symbolic.get(taus(st.n)[j])
                    note = f"the determinant gives tau{j + 1} = {_show(expr)}" if expr is not None else ""
                out.append(Finding("design", where, f"tau{j + 1}", tname, _fmt(x), _fmt(y),
                                   ok if x is not None else True, note if x is not None else "no formula printed"))
    return out


def b_definition(table_rows=None) -> list[Finding]:
    """The printed B of (20) against tau_1 tau_2 of the determinant's solution and of Table I's row."""
    st = Structure.parse("f12 f23 f34 f44")
    out = []
    for tname, b in targets(4):
        sol = solve(st, b).positive[0]
        printed = paper.eq20_b(b)
        out.append(Finding("b_definition", "(20) and section V-B", "B = tau1 tau2", tname, _fmt(printed),
                           _fmt(sol[0] * sol[1]), _close(printed, sol[0] * sol[1])))
    rows = table_rows if table_rows is not None else read_table1()
    row = next(r for r in rows if r["f"] == st.name)
    table_b = mp.mpf(row["tau"][0]) * mp.mpf(row["tau"][1])
    printed = paper.eq20_b(butterworth(4))
    # Table I prints six digits; its product holds about five.
    ok = abs(printed - table_b) <= mp.mpf("2e-5") * table_b
    out.append(Finding("b_definition", "(20) against Table I, circuit 2", "B = tau1 tau2", "Butterworth n = 4",
                       _fmt(printed), f"{_fmt(table_b, 6)} (Table I)", ok))
    sym = _symbolic_solution(st)
    if sym is not None:
        t = taus(4)
        out[-1].note = f"the determinant gives tau1 tau2 = {_show(sp.expand(sp.simplify(sym[t[0]] * sym[t[1]])))}"
    return out


# --- sensitivities ------------------------------------------------------------------------------------

def general_third_order_sensitivities() -> list[Finding]:
    """Section V-B's S_tau_h = -H(s) [bracket] for any F of order 3, against (41): the bracket must equal
    s tau_h A_h3(s) A_1h(s), since H = 1 / |A|. A polynomial identity in the taus and the f_ij."""
    from baocel.sizing.mlf import cofactor

    a = system_matrix(general_matrix(3))
    t = taus(3)
    out = []
    for h, printed in enumerate(paper.third_order_sensitivity_brackets()):
        det = sp.expand(s * t[h] * cofactor(a, h, 2) * cofactor(a, 0, h))
        ok = sp.expand(printed - det) == 0
        out.append(Finding("sensitivity", "section V-B, third order, any F", f"S_tau{h + 1}", "any",
                           str(sp.expand(printed)), "" if ok else str(det), ok))
    return out


def sensitivities(omegas=(0.5, 1.0, 2.0)) -> list[Finding]:
    """Section V-B against (41). The LF expressions are also evaluated with B = tau_1 tau_2 of the
    determinant's solution (the B that (20) itself defines): what still disagrees then is an error of the
    expressions, not of B."""
    out = []
    tol = mp.mpf(10) ** -15
    for where, fname, formula in paper.SENSITIVITY:
        st = Structure.parse(fname)
        for tname, b in targets(st.n):
            sol = solve(st, b).positive[0]
            variants = [(where, {})]
            if formula is paper.lf_sensitivity:
                variants.append((f"{where}, B = tau1 tau2", {"bb": sol[0] * sol[1]}))
            for label, kw in variants:
                for w in omegas:
                    sv = mp.mpc(0, w)
                    printed = formula(b, sv, **kw)
                    det = [s_tau(st, sol, j, sv) for j in range(st.n)]
                    for j, (x, y) in enumerate(zip(printed, det)):
                        ok = abs(x - y) <= tol * max(abs(x), abs(y), 1)
                        out.append(Finding("sensitivity", label, f"S_tau{j + 1} at w = {w}", tname, _fmt(x, 6),
                                           _fmt(y, 6), ok))
    return out


# --- Table I ------------------------------------------------------------------------------------------

def read_table1(path: Path = TABLE1) -> list[dict]:
    """The fixture's rows: circuit, row, f, tau (strings as printed). Fails on a garbled file."""
    if not path.is_file():
        raise FileNotFoundError(f"Table I fixture {path} is missing (tools/extract_paper.py writes it)")
    lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]
    reader = csv.DictReader(lines)
    want = ["circuit", "row", "f", "tau1", "tau2", "tau3", "tau4"]
    if reader.fieldnames != want:
        raise ValueError(f"{path}: columns {reader.fieldnames}, not {want}")
    rows = []
    for r in reader:
        if None in r or any(v is None or v == "" for v in r.values()):
            raise ValueError(f"{path}: a row with a missing field: {r}")
        taus_ = [r[f"tau{j}"] for j in range(1, 5)]
        for v in taus_:
            try:
                float(v)
            except ValueError:
                raise ValueError(f"{path}: {v!r} is not a number (circuit {r['circuit']})") from None
        Structure.parse(r["f"])
        rows.append({"circuit": int(r["circuit"]), "row": int(r["row"]), "f": r["f"], "tau": taus_})
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def within_printed_digits(value, printed: str) -> bool:
    """True when value rounds to the printed number: |value - printed| <= half a unit of its last digit."""
    decimals = len(printed.split(".")[1]) if "." in printed else 0
    half = mp.mpf(5) * mp.mpf(10) ** -(decimals + 1)
    return abs(mp.mpf(value) - mp.mpf(printed)) <= half * (1 + mp.mpf(10) ** -12)


def table1(rows=None) -> list[Finding]:
    rows = rows if rows is not None else read_table1()
    b = butterworth(4)
    out = []
    cache = {}
    for r in rows:
        st = Structure.parse(r["f"])
        sols = cache.setdefault(st, solve(st, b).positive)
        where = f"Table I, circuit {r['circuit']}" + (f" row {r['row']}" if r["circuit"] == 1 else "")
        if not sols:
            out.append(Finding("table1", where, "all", "Butterworth n = 4", ", ".join(r["tau"]),
                               "no positive solution", False))
            continue
        sol = min(sols, key=lambda x: sum(abs(a - mp.mpf(p)) for a, p in zip(x, r["tau"])))
        for j, (x, p) in enumerate(zip(sol, r["tau"])):
            out.append(Finding("table1", where, f"tau{j + 1}", "Butterworth n = 4", p, _fmt(x, 9),
                               within_printed_digits(x, p)))
    return out


def all_findings() -> list[Finding]:
    return (denominators() + iflf_cofactors() + design_formulas() + b_definition() + sensitivities()
            + general_third_order_sensitivities() + table1())
