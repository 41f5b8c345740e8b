import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import fit_model as fm

ROOT = Path(__file__).resolve().parent.parent

CURRENTS = [1.41e-6, 2.69e-6, 7.71e-6]
QUADRATIC = (3.4, 0.8, -0.13)


def law_currents(k=0.93e-6, a=64.8, b=42.5):
    codes = np.arange(32)
    return codes, k * (a + codes) / (b - codes)


# quadratic in ln I

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (2, 1, 0)])
def test_quadratic_through_three_points_in_any_order(order):
    values = [fm.from_quadratic(QUADRATIC, i) for i in CURRENTS]
    got = fm.quadratic_in_log([CURRENTS[k] for k in order], [values[k] for k in order])
    assert got == pytest.approx(QUADRATIC, rel=1e-9)


def test_quadratic_by_hand_at_one_point():
    # ln y = 3.4 + 0.8 ln 2 - 0.13 ln^2 2 at 2 uA
    level = math.log(2)
    assert fm.from_quadratic(QUADRATIC, 2e-6) == pytest.approx(math.exp(3.4 + 0.8 * level - 0.13 * level ** 2))


@pytest.mark.parametrize("currents, values", [
    (CURRENTS, [1e-9, -2e-9, 3e-9]),            # a tau that fitted negative
    (CURRENTS, [1e-9, 0.0, 3e-9]),
    (CURRENTS, [1e-9, math.nan, 3e-9]),
    ([1e-6, 1e-6, 2e-6], [1.0, 2.0, 3.0]),      # two currents alike
    (CURRENTS[:2], [1.0, 2.0]),
])
def test_quadratic_refuses_bad_points(currents, values):
    with pytest.raises(fm.FitError):
        fm.quadratic_in_log(currents, values)


# the bias's law and the supply

@pytest.mark.parametrize("truth", [(0.93e-6, 64.8, 42.5), (1.2e-6, 70.0, 45.0), (0.7e-6, 55.0, 40.0)])
def test_bias_law_recovers_a_known_law(truth):
    codes, currents = law_currents(*truth)
    got = fm.bias_law(codes, currents)
    assert (got["k"], got["a"], got["b"]) == pytest.approx(truth, rel=1e-6)
    assert got["max_pct"] < 1e-6


def test_bias_law_reports_its_residual():
    codes, currents = law_currents()
    currents = currents * np.where(codes == 7, 1.01, 1.0)
    got = fm.bias_law(codes, currents)
    assert 0.5 < got["max_pct"] < 1.0


@pytest.mark.parametrize("bad", [0.0, -1e-6, math.nan])
def test_bias_law_refuses_a_bad_current(bad):
    codes, currents = law_currents()
    currents[5] = bad
    with pytest.raises(fm.FitError):
        fm.bias_law(codes, currents)


def test_supply_fit_recovers_a_line():
    _, currents = law_currents()
    got = fm.supply_fit(currents, 4.8e-6 + 9.89 * currents)
    assert (got["idd0"], got["idd1"]) == pytest.approx((4.8e-6, 9.89), rel=1e-9)


def test_supply_fit_refuses_a_flat_current():
    with pytest.raises(fm.FitError):
        fm.supply_fit([2e-6] * 5, [20e-6] * 5)


# Gm(jf)

F = np.logspace(4, math.log10(2e6), 93)


def test_zero_pole_recovers_gm_and_both_taus():
    h = fm.zero_pole_response(F, 30e-6, 26e-9, 20e-9)
    got = fm.zero_pole(F, h)
    assert (got["gm"], got["tz"], got["tp"]) == pytest.approx((30e-6, 26e-9, 20e-9), rel=1e-6)
    assert got["db_max"] < 1e-6 and got["deg_max"] < 1e-6


def test_a_lag_alone_gives_no_zero():
    got = fm.zero_pole(F, fm.zero_pole_response(F, 20e-6, 0.0, 12e-9))
    assert abs(got["tz"]) < 1e-13
    assert got["tp"] == pytest.approx(12e-9, rel=1e-6)


def test_held_tau_p_recovers_tau_z():
    got = fm.zero_pole(F, fm.zero_pole_response(F, 35e-6, 37e-9, 30e-9), tau_p=30e-9)
    assert (got["gm"], got["tz"], got["tp"]) == pytest.approx((35e-6, 37e-9, 30e-9), rel=1e-6)


def test_zero_pole_phase_by_hand():
    # atan(w 26 ns) - atan(w 20 ns) at 455 kHz
    w = 2 * math.pi * 455e3
    assert fm.phase_deg(30e-6, 26e-9, 20e-9) == pytest.approx(math.degrees(math.atan(w * 26e-9) - math.atan(w * 20e-9)))


def test_zero_pole_reports_what_it_cannot_fit():
    h = fm.zero_pole_response(F, 30e-6, 26e-9, 20e-9) * np.exp(-2j * np.pi * F * 5e-9)   # a 5 ns delay
    got = fm.zero_pole(F, h, tau_p=30e-9)
    assert got["deg_max"] > 0.1


@pytest.mark.parametrize("bad", ["nan", "zero", "short", "mismatched"])
def test_zero_pole_refuses_garbled_data(bad):
    f, h = F.copy(), fm.zero_pole_response(F, 30e-6, 26e-9, 20e-9)
    if bad == "nan":
        h[10] = math.nan
    elif bad == "zero":
        h[10] = 0
    elif bad == "short":
        f, h = f[:3], h[:3]
    else:
        f = f[:-1]
    with pytest.raises(fm.FitError):
        fm.zero_pole(f, h)


def point(db, deg, tz=20e-9, tp=30e-9):
    return {"db_max": db, "deg_max": deg, "tz": tz, "tp": tp}


@pytest.mark.parametrize("fit, warned", [
    (point(fm.POOR_DB * 0.99, fm.POOR_DEG * 0.99), False),
    (point(fm.POOR_DB * 1.01, 0.0), True),
    (point(0.0, fm.POOR_DEG * 1.01), True),
    (point(0.0, 0.0, tz=-1e-9), True),
])
def test_a_poor_fit_or_a_negative_tau_is_named(fit, warned):
    assert bool(fm.fit_warnings("tt", {15: fit})) == warned


# the tanh

@pytest.mark.parametrize("vl", [0.127, 0.2316, 0.656])
def test_vl_from_a_known_chord(vl):
    chord = 100 * (vl * math.tanh(0.1 / vl) / 0.1 - 1)
    assert fm.vl_from_chord(chord) == pytest.approx(vl, rel=1e-9)


def test_vl_by_hand():
    # a chord 10 % low: tanh(x)/x = 0.9 at x = 0.5838 (1 - x^2/3 + 2 x^4/15 - 17 x^6/315)
    assert fm.vl_from_chord(-10.0) == pytest.approx(0.1 / 0.5838, rel=1e-3)


@pytest.mark.parametrize("chord", [0.0, 0.5, -100.0, math.nan])
def test_vl_refuses_a_chord_without_a_limit(chord):
    with pytest.raises(fm.FitError):
        fm.vl_from_chord(chord)


def test_noise_factor_by_hand():
    k_t = 1.380649e-23 * 300.15
    density = math.sqrt(4 * k_t * 3.0 * 30e-6)
    assert fm.noise_factor(density, 30e-6, 27) == pytest.approx(3.0)
    with pytest.raises(fm.FitError):
        fm.noise_factor(0.0, 30e-6, 27)


# the worst code of the quadratics

def points_for(row, errors):
    out = {}
    for code, current in zip((0, 15, 31), CURRENTS):
        gm = fm.from_quadratic([row[f"gm_{i}"] for i in range(3)], current)
        tz = fm.from_quadratic([row[f"tz_{i}"] for i in range(3)], current)
        tp = fm.from_quadratic([row[f"tp_{i}"] for i in range(3)], current)
        h = fm.zero_pole_response([fm.FC], gm, tz, tp)[0] * cmath.exp(1j * math.radians(errors.get(code, 0.0)))
        out[code] = {"itail": current, "gm_1k": gm, "gm_455k": h,
                     "a0": fm.from_quadratic([row[f"a0_{i}"] for i in range(3)], current),
                     "n": fm.from_quadratic([row[f"n_{i}"] for i in range(3)], current)}
    return out


@pytest.mark.parametrize("errors, worst", [({0: 0.1, 31: -0.3}, 31), ({0: -0.3, 31: 0.1}, 0)])
def test_interpolation_takes_the_largest_phase_error_in_both_orders(errors, worst):
    # a measured phase that leads the model's by x reads as an error of -x
    row = full_row("tt")
    got = fm.interpolation(row, points_for(row, errors))
    assert got["phase_deg"][0] == pytest.approx(-errors[worst])
    assert got["phase_deg"][1] == worst
    assert abs(got["gm_pct"][0]) < 1e-9


# the table

def full_row(corner):
    row = {c: 1.0 + i * 1e-3 for i, c in enumerate(fm.COLUMNS)}
    row.update(corner=corner, code=fm.TRIM_CODES[corner], gm_0=-10.8, gm_1=0.8, gm_2=-0.13, tz_0=-17.3,
               tz_1=0.7, tz_2=-0.15, tp_0=math.log(30e-9), tp_1=0.0, tp_2=-0.0, a0_0=6.9, a0_1=0.16, a0_2=-0.05,
               n_0=0.97, n_1=0.18, n_2=-0.006)
    return row


def test_the_columns_are_the_models():
    sys.path.insert(0, str(ROOT / "benches"))
    import model_check

    assert fm.COLUMNS == ["corner", "code", "k", "a", "b", "idd0", "idd1", "gm_0", "gm_1", "gm_2", "tz_0", "tz_1",
                          "tz_2", "tp_0", "tp_1", "tp_2", "a0_0", "a0_1", "a0_2", "n_0", "n_1", "n_2", "cin", "cout",
                          "cpn", "cnp", "c1", "c2", "c3", "c4", "vl"]
    assert set(model_check.PARAMETER_NAMES) <= set(fm.COLUMNS)
    parameters = re.findall(r"^\s*parameter real (\w+)", (ROOT / "models" / "lf4_filter.va").read_text(), re.M)
    assert sorted(parameters) == sorted((*model_check.PARAMETER_NAMES, "offset"))


def test_table_written_and_read_back(tmp_path):
    path = tmp_path / "params.csv"
    rows = [full_row(c) for c in fm.TRIM_CODES]
    fm.write_params(rows, path)
    text = path.read_text().splitlines()
    assert text[0] == fm.NOTE
    assert text[1] == ",".join(fm.COLUMNS)
    assert "-0," not in path.read_text()
    got = fm.read_params(path)
    assert list(got) == list(fm.TRIM_CODES)
    for row in rows:
        for column in fm.COLUMNS[1:]:
            assert got[row["corner"]][column] == pytest.approx(row[column], rel=1e-9)


def test_a_row_without_a_column_is_not_written(tmp_path):
    row = full_row("tt")
    del row["vl"]
    with pytest.raises(fm.FitError):
        fm.write_params([row], tmp_path / "params.csv")


@pytest.mark.parametrize("edit", ["missing column", "garbled number", "short row", "twice", "empty", "no file"])
def test_a_bad_table_is_refused(tmp_path, edit):
    path = tmp_path / "params.csv"
    fm.write_params([full_row("tt"), full_row("ss_hot")], path)
    lines = path.read_text().splitlines()
    if edit == "missing column":
        lines[1] = lines[1].replace(",vl", "")
    elif edit == "garbled number":
        lines[2] = lines[2].replace(",15,", ",1x5,")
    elif edit == "short row":
        lines[3] = lines[3].rsplit(",", 1)[0]
    elif edit == "twice":
        lines.append(lines[2])
    elif edit == "empty":
        lines = lines[:2]
    path.write_text("\n".join(lines) + "\n")
    if edit == "no file":
        path.unlink()
    with pytest.raises(fm.FitError):
        fm.read_params(path)


def test_the_committed_table_holds_every_corner():
    table = fm.read_params()
    assert list(table) == list(fm.TRIM_CODES)
    for name, row in table.items():
        assert row["code"] == fm.TRIM_CODES[name]
        assert row["b"] > 31 and row["k"] > 0
        assert 2e-12 < row["c4"] < row["c3"] < row["c1"] < 20e-12


# the measurement's inputs

def bias_log(codes=range(32)):
    return "\n".join(f"code {c} idd 1.8E-05 tails " + " ".join(["1.4E-06"] * 8) for c in codes)


def test_bias_log_read():
    got = fm.read_bias(bias_log())
    assert sorted(got) == list(range(32)) and got[3]["tails"] == [1.4e-6] * 8


@pytest.mark.parametrize("log", [bias_log(range(31)), bias_log().replace("1.4E-06", "-1.4E-06", 1),
                                 bias_log().replace("tails 1.4E-06", "tails nan", 1), ""])
def test_a_short_or_garbled_bias_log_is_refused(log):
    with pytest.raises(fm.FitError):
        fm.read_bias(log)


def test_each_node_counts_its_own_pins():
    got = fm.ota_pins(c_inp=200.0, c_inn=170.0, c_out=80.0, c_self=230.0)
    assert got == [200.0 + 80.0, 170.0 + 200.0 + 80.0, 170.0 + 200.0 + 80.0, 170.0 + 230.0]


def test_a_bench_without_its_feeds_is_refused(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\nita ta 0 2.7u\nitb tb 0 2.7u\n.end\n")
    with pytest.raises(fm.FitError):
        fm.bench_deck(bench, {"name": "tt", "process": "tt", "temp": 27, "vdd": 3.3}, 2e-6)
    with pytest.raises(FileNotFoundError):
        fm.bench_deck(tmp_path / "none.sp", {"name": "tt"}, 2e-6)


def test_a_bench_gets_the_current():
    deck = fm.bench_deck(fm.OTA_LINEAR, fm.corner_list()["ss_hot"], 6.646e-6)
    assert deck.count("6.646000e-06") == 3 and "2.7u" not in deck
    assert ".temp 125" in deck and f".include {fm.OTA}" in deck
