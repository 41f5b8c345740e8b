"""Release 1, sizing: the multiple-loop-feedback algebra, the classes of section III, Table I, the printed
formulas, the 455 kHz design and its unit counts. The paper is "Structure Generation and Design of
Multiple Loop Feedback OTA-Grounded Capacitor Filters" (Sun and Fidler)."""

from __future__ import annotations

import math
from pathlib import Path

import mpmath as mp
import pytest
import sympy as sp

from baocel.primitives import mim_array
from baocel.sizing import design, errata, paper
from baocel.sizing.butterworth import butterworth, chebyshev
from baocel.sizing.mlf import Structure, general_matrix, response, structures, system_matrix
from baocel.sizing.report import read_paper_design
from baocel.sizing.sensitivity import s_tau, schoeffler
from baocel.sizing.solve import CASCADE, NO_SOLUTION, PRACTICAL, solve

FIXTURES = Path(__file__).resolve().parent / "fixtures"
LF = Structure.parse("f12 f23 f34 f44")


# --- F and A(s) ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [1, 2, 3, 4, 5])
def test_every_structure_has_a1n_one_and_unit_constant_term(n):
    sts = structures(n)
    assert len(sts) == math.factorial(n)
    for st in sts:
        assert st.coefficients()[0] == 1   # A_1n = 1 is asserted inside system_matrix


@pytest.mark.parametrize("rows, says", [
    ([[0, 1, 0], [1, 0, 0], [0, 0, 1]], "below the diagonal"),          # not upper triangular
    ([[1, 1, 0], [0, 1, 0], [0, 0, 1]], "holds 2 units"),               # two units in a row
    ([[0, 2, 0], [0, 1, 0], [0, 0, 1]], "holds only 0 and 1"),          # a 2 in it
    ([[0, 0, 0], [0, 1, 0], [0, 0, 1]], "holds 0 units"),               # a grounded inverting input
    ([[0, 1], [0, 1], [0, 1]], "square"),
    ([[0.5, 0], [0, 1]], "holds only 0 and 1"),
    ([[True, False], [False, True]], "holds only 0 and 1"),
    ([[0, 1.0], [0, 1]], "holds only 0 and 1"),
])
def test_wrong_f_is_refused_with_its_reason(rows, says):
    with pytest.raises(ValueError, match=says):
        Structure.from_matrix(rows)


def test_f_read_as_rows_or_as_the_papers_names():
    assert Structure.from_matrix([[0, 1, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1], [0, 0, 0, 1]]) == LF
    assert LF.name == "f12 f23 f34 f44"
    for bad in ("f12 f23 f34", "f12 f21 f34 f44", "g12 f23 f34 f44", "f12 f23 f34 f4x", "f12 f13 f23 f33"):
        with pytest.raises(ValueError):
            Structure.parse(bad)
    with pytest.raises(ValueError, match="upper triangular"):
        system_matrix(sp.Matrix([[0, 0], [1, 1]]))


def test_general_determinant_holds_the_feedback_symbols():
    det = sp.expand(system_matrix(general_matrix(3)).det())
    assert sp.Poly(det, sp.Symbol("s")).coeff_monomial(1) == sp.expand(
        sp.sympify("f11*f22*f33 + f11*f23 + f12*f33 + f13"))


def test_cascade_sections():
    assert Structure.parse("f12 f22 f34 f44").sections() == [2, 2]
    assert Structure.parse("f11 f24 f34 f44").sections() == [1, 3]
    assert LF.sections() == [4]


# --- classes --------------------------------------------------------------------------------------------

def test_fourth_order_counts_are_section_iii_b():
    b = butterworth(4)
    classes = {st.name: solve(st, b).klass for st in structures(4)}
    counts = {k: list(classes.values()).count(k) for k in (PRACTICAL, CASCADE, NO_SOLUTION)}
    assert counts == {PRACTICAL: 10, CASCADE: 10, NO_SOLUTION: 4}
    # the four that section III-B names as without a practical solution
    assert {k for k, v in classes.items() if v == NO_SOLUTION} == {
        "f12 f24 f33 f44", "f13 f24 f33 f44", "f14 f22 f33 f44", "f14 f24 f33 f44"}


def test_third_order_classes_are_section_iii_a():
    b = butterworth(3)
    got = {st.name: solve(st, b) for st in structures(3)}
    assert got["f13 f23 f33"].klass == PRACTICAL and got["f12 f23 f33"].klass == PRACTICAL   # Fig. 3(a), 3(b)
    for cascade in ("f11 f23 f33", "f12 f22 f33"):   # a first-order and a second-order section
        assert got[cascade].structure.sections() in ([1, 2], [2, 1]) and got[cascade].klass == PRACTICAL
    assert got["f11 f22 f33"].klass == CASCADE       # three first-order sections: real poles only
    assert got["f13 f22 f33"].klass == NO_SOLUTION


def test_circuit_1_has_two_solutions_the_sections_swapped():
    sols = solve(Structure.parse("f12 f22 f34 f44"), butterworth(4)).positive
    assert len(sols) == 2
    a, b = sols
    assert all(abs(x - y) < 1e-30 for x, y in zip(a, (b[2], b[3], b[0], b[1])))


def test_every_solution_holds_equation_13_at_another_target():
    b = chebyshev(4, 0.5)
    classes = []
    for st in structures(4):
        r = solve(st, b)   # solve() puts each solution back into (13) and raises if one misses
        assert not r.continuum
        classes.append(r.klass)
    assert classes.count(PRACTICAL) == 10 and classes.count(CASCADE) == 10


def test_a_target_without_positive_solution_is_reported():
    # B = B2 - B1 B4 / B3 = -0.5 < 0: the one real solution has tau2 and tau3 negative
    r = solve(LF, [1, 1, 0.5, 1, 1])
    assert len(r.solutions) == 1 and r.positive == [] and r.klass == NO_SOLUTION
    assert [float(mp.re(x)) for x in r.solutions[0]] == pytest.approx([3, -1 / 6, -2, 1])
    # B = 0: tau3 = B3 / B has no finite value, so (13) has no solution at all
    r = solve(LF, [1, 1, 1, 1, 1])
    assert r.solutions == [] and r.klass == NO_SOLUTION


@pytest.mark.parametrize("b, says", [
    ([1, 2, 3, 2], "B_0 .. B_4"),
    ([2, 2.6, 3.4, 2.6, 1], "B_0 must be 1"),
    ([1, "two", 3.4, 2.6, 1], "not a number"),
    ([1, float("nan"), 3.4, 2.6, 1], "not finite"),
])
def test_garbled_target_fails(b, says):
    with pytest.raises(ValueError, match=says):
        solve(LF, b)


def test_butterworth_magnitude_is_minus_3_db_at_cutoff():
    for n in (2, 3, 4, 5):
        from baocel.sizing.butterworth import magnitude_db
        assert abs(magnitude_db(butterworth(n), 1) + 10 * math.log10(2)) < 1e-12
    b = butterworth(4)
    assert abs(b[2] - (2 + mp.sqrt(2))) < 1e-40 and abs(b[1] - b[3]) < 1e-40


# --- Table I ---------------------------------------------------------------------------------------------

def test_table1_reproduced_to_the_printed_digits():
    found = errata.table1()
    assert len(found) == 44
    assert all(f.agrees for f in found), [f for f in found if not f.agrees]


@pytest.mark.parametrize("printed, value, ok", [
    ("0.667826", 0.6678255 + 1e-12, True),
    ("0.667826", 0.6678255 - 1e-9, False),     # just past half a unit of the last digit, below
    ("0.667826", 0.6678265 + 1e-9, False),     # and above
    ("1.9453", 1.94535 - 1e-9, True),
    ("1.9453", 1.94535 + 1e-9, False),
    ("0.8971", 0.89705 - 1e-9, False),
])
def test_printed_digits_limit(printed, value, ok):
    assert errata.within_printed_digits(value, printed) is ok


def test_a_table_value_just_past_the_printed_digits_fails(tmp_path):
    # circuit 4's tau4 is 0.6678255010; printed 0.667826 holds, 0.667825 is 5.01e-7 off and does not
    text = (FIXTURES / "table1.csv").read_text().replace(",0.667826\n", ",0.667825\n")
    case = tmp_path / "table1.csv"
    case.write_text(text)
    bad = [f for f in errata.table1(errata.read_table1(case)) if not f.agrees]
    assert [(f.where, f.item) for f in bad] == [("Table I, circuit 4", "tau4")]


@pytest.mark.parametrize("edit, error", [
    (lambda t: t.replace("tau4\n", "tau5\n"), ValueError),
    (lambda t: t.replace(",0.382683\n", ",0.38x683\n", 1), ValueError),
    (lambda t: t.replace(",0.8971\n", ",\n", 1), ValueError),
    (lambda t: t.replace("f14 f24 f34 f44", "f14 f24 f34 f43"), ValueError),
    (lambda t: "\n".join(ln for ln in t.splitlines() if ln.startswith("#") or ln.startswith("circuit")), ValueError),
])
def test_garbled_table1_fails(tmp_path, edit, error):
    case = tmp_path / "table1.csv"
    case.write_text(edit((FIXTURES / "table1.csv").read_text()))
    with pytest.raises(error):
        errata.read_table1(case)


def test_missing_table1_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        errata.read_table1(tmp_path / "none.csv")


# --- printed formulas -----------------------------------------------------------------------------------

def _disagreements():
    out = set()
    for f in errata.all_findings():
        if not f.agrees:
            out.add((f.kind, f.where, f.item.split(" at w = ")[0]))
    return out


def test_errata_finds_the_printed_slips():
    got = _disagreements()
    assert got == {
        ("design", "(20), Circuit 2", "tau1"), ("design", "(20), Circuit 2", "tau2"),
        ("design", "(20), Circuit 2", "tau3"),
        ("design", "Circuit 5", "tau1"), ("design", "Circuit 10", "tau4"),
        ("b_definition", "(20) and section V-B", "B = tau1 tau2"),
        ("b_definition", "(20) against Table I, circuit 2", "B = tau1 tau2"),
        ("sensitivity", "section V-B, LF circuit 2 with (20)", "S_tau1"),
        ("sensitivity", "section V-B, LF circuit 2 with (20)", "S_tau2"),
        ("sensitivity", "section V-B, LF circuit 2 with (20)", "S_tau3"),
    }


def test_b_definition_names_the_determinants_b():
    rows = errata.b_definition()
    assert rows[-1].note == "the determinant gives tau1 tau2 = -B1*B4/B3 + B2"
    assert rows[-1].printed.startswith("2.64884") and rows[-1].determinant.startswith("2.41421")


def test_a_corrected_formula_agrees_and_a_wrong_denominator_is_caught(monkeypatch):
    # Planted in a test, not in the product: circuit 10's tau4 as B4 / B3 agrees with the determinant.
    monkeypatch.setattr(paper, "circuit10", lambda b: [(b[1], b[2] / b[1], b[3] / b[2], b[4] / b[3])])
    monkeypatch.setattr(paper, "DESIGN", [d if d[0] != "Circuit 10" else (d[0], d[1], paper.circuit10)
                                          for d in paper.DESIGN])
    assert all(f.agrees for f in errata.design_formulas() if f.where == "Circuit 10")
    t = sp.symbols("tau1:5", positive=True)
    s = sp.Symbol("s")
    wrong = t[0] * t[1] * t[2] * t[3] * s**4 + t[0] * t[1] * t[2] * s**3 + (t[0] * t[1] + t[2] * t[3]) * s**2 \
        + (t[0] + t[2]) * s + 1    # circuit 3's polynomial printed for circuit 2
    monkeypatch.setattr(paper, "denominators", lambda: [("planted", "f12 f23 f34 f44", wrong)])
    bad = [f for f in errata.denominators() if not f.agrees]
    assert [f.item for f in bad] == ["coefficient of s^2"]


# --- sensitivity ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("structure", ["f12 f23 f34 f44", "f13 f22 f34 f44", "f14 f23 f33 f44"])
@pytest.mark.parametrize("j", [0, 1, 2, 3])
def test_sensitivity_against_a_numerical_derivative(structure, j):
    """S_tau_j of (41) against a central difference of H computed by numpy (a second method), every j:
    A_jn and A_nj differ for most j, so a swapped cofactor shows at j = 1 and 3 of the LF circuit."""
    st = Structure.parse(structure)
    tau = [float(x) for x in solve(st, butterworth(4)).positive[0]]
    sv, d = 0.8j, 1e-6
    up, dn = list(tau), list(tau)
    up[j] *= 1 + d
    dn[j] *= 1 - d
    fd = (response(st, up, sv) - response(st, dn, sv)) / (2 * d * response(st, tau, sv))
    assert abs(complex(s_tau(st, tau, j, mp.mpc(0, 0.8))) - fd) < 1e-6 * abs(fd)


def test_a_swapped_cofactor_is_caught(monkeypatch):
    """Planted in the test: (41) written with A_nj in place of A_jn. S_tau1 of the LF circuit changes sign
    (A_14 = 1, A_41 = -1), so the numpy central difference above no longer agrees with it."""
    import baocel.sizing.sensitivity as sens
    from baocel.sizing.mlf import cofactor, s as s_sym, taus

    def swapped(structure):
        t, a, n = taus(structure.n), structure.a, structure.n
        det = structure.determinant.as_expr()
        return [sp.lambdify((s_sym, *t), -s_sym * t[j] * cofactor(a, n - 1, j) * cofactor(a, 0, j) / det, "mpmath")
                for j in range(n)]

    monkeypatch.setattr(sens, "_functions", swapped)
    tau = [float(x) for x in solve(LF, butterworth(4)).positive[0]]
    d = 1e-6
    up, dn = list(tau), list(tau)
    up[0] *= 1 + d
    dn[0] *= 1 - d
    fd = (response(LF, up, 0.8j) - response(LF, dn, 0.8j)) / (2 * d * response(LF, tau, 0.8j))
    assert abs(complex(sens.s_tau(LF, tau, 0, mp.mpc(0, 0.8))) - fd) > 0.5 * abs(fd)


def test_schoeffler_at_high_frequency_is_n():
    # far above the cut-off H ~ 1 / (tau1 .. tau4 s^4), so each S_tau_j -> -1 and the sum of squares -> 4
    tau = solve(LF, butterworth(4)).positive[0]
    assert abs(schoeffler(LF, tau, 1e4) - 4) < 1e-3
    assert schoeffler(LF, tau, 1e-4) < 1e-6


# --- the 455 kHz design ---------------------------------------------------------------------------------

def test_design_455k_to_the_printed_digits():
    p = read_paper_design()
    d = design.lf_design()
    assert errata.within_printed_digits(d.gm * 1e6, p["gm"]) and errata.within_printed_digits(d.fc / 1e3, p["fc"])
    for j in range(4):
        assert errata.within_printed_digits(d.c_normalised[j] * 1e6, p[f"C{j + 1}_normalised"])
        assert errata.within_printed_digits(d.c[j] * 1e12, p[f"C{j + 1}_pF"])
    # a hand figure: C1 = 30.14 uS x 1.530734 / (2 pi 455 kHz) = 16.138 pF
    assert abs(d.c[0] - 30.14e-6 * 1.530734 / (2 * math.pi * 455e3)) < 1e-17


def test_mim_unit_against_the_hand_figure():
    # kit: 2 fF/um2 x (w + 0.15 um)^2; 10 um: 2 x 10.15^2 = 206.045 fF (architecture section 11: 206 fF)
    assert abs(design.mim_unit(10) - 206.045e-15) < 1e-18
    assert abs(design.mim_unit(20) - 812.045e-15) < 1e-18


def test_sites_with_the_ring():
    assert mim_array.sites([40, 41, 28, 10]) == (11, 11, 169)
    assert mim_array.sites([2, 2]) == (2, 2, 16)
    assert mim_array.sites([3, 2]) == (1, 5, 21)   # one odd count: odd rows and columns, it takes the centre
    # 7 units: 2 x 4 with the ring is 24 sites, but an even row count leaves no centre for the odd count
    assert mim_array.sites([5, 2]) == (3, 3, 25)
    assert mim_array.sites([4, 2]) == (2, 3, 20)
    with pytest.raises(ValueError, match="at most one"):
        mim_array.sites([3, 3])


def test_ratio_error_takes_the_worst_in_either_order():
    c = [1.0, 2.0, 3.0]
    e1, _ = design.ratio_error([1.0, 2.1, 2.9], 1.0, c, [0, 0, 0])
    e2, _ = design.ratio_error([2.9, 2.1, 1.0], 1.0, c[::-1], [0, 0, 0])
    assert abs(e1 - e2) < 1e-15
    # by hand: r = 1, 1.05, 0.9667; (1.05 - 0.9667) / (1.05 + 0.9667) = 0.04132
    assert abs(e1 - (1.05 - 2.9 / 3) / (1.05 + 2.9 / 3)) < 1e-12


def test_quantise_keeps_the_budget_and_subtracts_parasitics():
    d = design.lf_design()
    # no parasitics: 40, 41, 28, 10 units of 14.09 um, 0.52 % the worst node
    u = design.quantise(d.c, bound=0.015)
    assert u.counts == [40, 41, 28, 10] and u.side_um == 14.09
    assert u.sites <= design.SITE_BUDGET and u.ratio_error < 0.01 and u.total_error <= 0.015
    p = [1e-12, 1e-12, 1e-12, 1e-12]
    up = design.quantise(d.c, p, bound=0.015)
    # with 1 pF already at each node, the units hold less: fewer of them, or smaller ones
    assert sum(n * up.unit_f for n in up.counts) < sum(n * u.unit_f for n in u.counts)
    tight = design.quantise(d.c, budget=u.sites - 1, bound=0.015)     # one site short of the best: another design
    assert tight.sites <= u.sites - 1 and tight.ratio_error >= u.ratio_error
    with pytest.raises(ValueError, match="fits"):
        design.quantise(d.c, budget=20, bound=0.015)
    with pytest.raises(ValueError, match="parasitic"):
        design.quantise(d.c, [5e-12] * 4)


# two unit sides 5 nm apart: the second's unit is (14.245 / 14.240)^2 = 1.0007 times the first's
SIDE_A, SIDE_B = 14090, 14095
COUNTS = [40, 42, 28, 10]


def _exact(counts=COUNTS, side_nm=SIDE_A) -> list[float]:
    unit = design.mim_unit(side_nm / 1000)
    return [n * unit for n in counts]


def _heavy(c_f: list[float], by: dict[int, dict[int, float]]):
    """A wiring that puts node j of the side in nm by[side][j] heavy, relative to C_j."""
    return lambda side_um, counts: [by.get(round(side_um * 1000), {}).get(j, 0.0) * c for j, c in enumerate(c_f)]


@pytest.mark.parametrize("heavy, kept", [(0.0029, True), (0.0031, False)])
def test_a_node_just_outside_the_bound_is_refused(heavy, kept):
    c = _exact()
    wiring = _heavy(c, {SIDE_A: {3: heavy}})
    if kept:
        u = design.quantise(c, wiring=wiring, side_range_nm=(SIDE_A, SIDE_A))
        assert u.counts == COUNTS and abs(u.total_error - heavy) < 1e-9
    else:
        with pytest.raises(ValueError, match="within 0.3 % of C_j"):
            design.quantise(c, wiring=wiring, side_range_nm=(SIDE_A, SIDE_A))


def test_the_bound_comes_before_the_ratio_error():
    c = _exact()
    # side A: every node 0.31 % heavy, no ratio error; side B: 0.07 % heavy, C4 0.1 % more
    wiring = _heavy(c, {SIDE_A: dict.fromkeys(range(4), 0.0031), SIDE_B: {3: 0.001}})
    u = design.quantise(c, wiring=wiring, side_range_nm=(SIDE_A, SIDE_B))
    assert u.side_um * 1000 == SIDE_B and u.counts == COUNTS and u.ratio_error > 4e-4
    wiring = _heavy(c, {SIDE_A: dict.fromkeys(range(4), 0.0029), SIDE_B: {3: 0.001}})
    assert design.quantise(c, wiring=wiring, side_range_nm=(SIDE_A, SIDE_B)).side_um * 1000 == SIDE_A


@pytest.mark.parametrize("heavy_a, heavy_b, side", [(0.001, 0.002, SIDE_A), (0.002, 0.001, SIDE_B)])
def test_the_lesser_ratio_error_wins_in_either_order(heavy_a, heavy_b, side):
    c = _exact()
    wiring = _heavy(c, {SIDE_A: {3: heavy_a}, SIDE_B: {3: heavy_b}})
    found = list(design.candidates(c, wiring=wiring, side_range_nm=(SIDE_A, SIDE_B)))
    assert sorted(round(u.side_um * 1000) for u in found) == [SIDE_A, SIDE_B]
    u = design.quantise(c, wiring=wiring, side_range_nm=(SIDE_A, SIDE_B))
    assert u.side_um * 1000 == side and u.counts == COUNTS
    assert u.ratio_error == min(x.ratio_error for x in found)
    # by hand: C4 0.1 % heavy alone, r = 1, 1, 1, 1.001: 0.001 / 2.001
    assert abs(u.ratio_error - 0.001 / (2 + 0.001) * (1 if side == SIDE_A else 1 / 1.0007)) < 2e-7


@pytest.mark.parametrize("counts, says", [
    ([40, 46, 31, 10], "half of capacitor 2"),     # C2's half is 23, odd beside C3's 31 (design review R30)
    ([40, 41, 28, 10], "half of capacitor 2"),     # C2 odd: no half
])
def test_counts_whose_half_c2_the_array_cannot_place_are_refused(counts, says):
    c = _exact(counts)
    assert design.quantise(c, side_range_nm=(SIDE_A, SIDE_A)).counts == counts
    assert not design.placeable(counts, design.HALVED)
    with pytest.raises(ValueError, match=says):
        design.quantise(c, side_range_nm=(SIDE_A, SIDE_A), halved=design.HALVED)
    assert design.placeable([40, 46, 30, 10], design.HALVED) and design.placeable([40, 46, 31, 10])


@pytest.mark.parametrize("kwargs, says", [
    ({"parasitic_f": [1e-13, -1e-15, 0, 0]}, "parasitic"),
    ({"parasitic_f": [0.0] * 3}, "3 parasitic values"),
    ({"parasitic_f": [0.0] * 5}, "5 parasitic values"),
    ({"parasitic_f": [float("nan"), 0, 0, 0]}, "parasitic"),
    ({"bound": 0}, "bound"),
    ({"bound": -0.003}, "bound"),
    ({"halved": 4}, "halved"),
    ({"wiring": lambda side_um, counts: [0.0] * 3}, "wiring"),
    ({"wiring": lambda side_um, counts: [-1e-15] * 4}, "wiring"),
])
def test_garbled_sizing_input_fails(kwargs, says):
    with pytest.raises(ValueError, match=says):
        design.quantise(_exact(), side_range_nm=(SIDE_A, SIDE_A), **kwargs)


def test_node_parasitics_against_the_hand_figure():
    # tt: one input 199.84 fF, the output 81.049 fF; block wiring 12.6, 20.0, 20.2 and 12.8 fF; node 4
    # also 250 fF of load
    p = design.node_parasitics()
    assert p == pytest.approx([293.489e-15, 500.729e-15, 500.929e-15, 743.529e-15], abs=1e-20)
    assert design.node_parasitics(load_f=0.5e-12)[3] == pytest.approx(993.529e-15, abs=1e-20)


@pytest.mark.parametrize("side, counts, extracted", [
    (14.09, [40, 41, 28, 10], [1130.9, 1204.5, 913.9, 380.7]),
    (11.935, [50, 50, 34, 10], [1025.6, 1081.8, 797.3, 294.4]),
])
def test_array_wiring_against_the_extractions_it_was_fitted_to(side, counts, extracted):
    # build/signoff/primitives/netlists/mim_u*.spice of each array: each net's wiring to ground and its
    # couplings to the other capacitors' nets, fF
    model = design.array_wiring(side, counts)
    assert all(abs(m * 1e15 - e) < 9 for m, e in zip(model, extracted)), model


def test_the_filters_counts_hold_every_node():
    from baocel.library import lf4_units

    d = design.lf_design()
    u = lf4_units()
    p = design.node_parasitics()
    totals = [n * u.unit_f + w + q for n, w, q in zip(u.counts, u.wiring_f, p)]
    assert all(abs(t / c - 1) <= design.LF_BOUND for t, c in zip(totals, d.c))
    assert u.counts[design.HALVED] % 2 == 0 and u.sites <= design.SITE_BUDGET
    design.sites([n // 2 if j == design.HALVED else n for j, n in enumerate(u.counts)])
    # R30's 0.3 % admits no counts within the budget
    with pytest.raises(ValueError, match="within 0.3 %"):
        design.quantise(d.c, p, wiring=design.array_wiring, halved=design.HALVED)


def test_deviation_of_a_shifted_fc_is_the_reviews_figure():
    # design review R3 and architecture 7.4: every tau scaled by 1/0.97 reads 0.56 +- 0.01 dB
    d = design.lf_design()
    assert abs(design.deviation_db([c / 0.97 for c in d.c]) - 0.56) < 0.01
    # second review, case 2 (docs/calc/output_load.py): 1 pF more on C4 gives 0.331 dB
    assert abs(design.deviation_db([*d.c[:3], d.c[3] + 1e-12]) - 0.3301) < 0.0005
    assert design.deviation_db(d.c) < 1e-9


def test_missing_paper_design_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_paper_design(tmp_path / "none.csv")
    bad = tmp_path / "paper_design.csv"
    bad.write_text((FIXTURES / "paper_design.csv").read_text().replace("gm,", "gx,"))
    with pytest.raises(ValueError, match="gm"):
        read_paper_design(bad)



@pytest.mark.parametrize("heavy, kept", [(0.0029, True), (0.0031, False)])
def test_a_common_scale_just_outside_its_bound_is_refused(heavy, kept):
    # every node alike heavy: no ratio error, and the node bound opened so that only the scale decides
    c = _exact()
    wiring = _heavy(c, {SIDE_A: dict.fromkeys(range(4), heavy)})
    found = list(design.candidates(c, wiring=wiring, side_range_nm=(SIDE_A, SIDE_A), bound=0.015))
    assert [u.counts for u in found] == ([COUNTS] if kept else [])
    if kept:
        assert abs(found[0].scale - 1 - heavy) < 1e-9


@pytest.mark.xfail(strict=True, reason="no counts within 200 sites bring every node within 0.3 %: the least "
                   "worst node error is 0.72 % (docs/misses.md)")
def test_every_filter_node_within_0p3_pct():
    from baocel.library import lf4_units

    assert lf4_units().total_error <= design.BOUND


def test_filter_counts_hold_the_common_scale():
    from baocel.library import lf4_units

    u = lf4_units()
    assert abs(u.scale - 1) <= design.SCALE_BOUND and u.total_error <= design.LF_BOUND
