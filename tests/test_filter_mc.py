import math
import random
import statistics

import pytest

from baocel.sizing import ac_proof
from baocel.sizing.design import FC, LF, lf_design
from study import filter_mc as mc
from study.filter_crossings import bench_deck
from study.lf4_ota import corners

GRID = [1e3, 2e3, 4e3, 8e3]


def sample(seed, fc_error_pct, deviation_db=0.1):
    return {"seed": seed, "fc_error_pct": fc_error_pct, "deviation_db": deviation_db, "code": 15}


def write(path, lines):
    path.write_text("".join(f" {f:.10e} {g:.10e} \n" for f, g in lines))
    return path


# sensitivities

@pytest.mark.parametrize("w", [0.1, 0.5, 1.0, 2.0, 5.0])
def test_sensitivities_sum_to_the_slope_of_ln_h(w):
    total = sum(mc.sensitivities(w))
    assert abs(total - mc.slope(w)) < 1e-6 * max(1.0, abs(total))


@pytest.mark.parametrize("w", [0.5, 1.0, 2.0])
def test_slope_of_the_butterworth_by_hand(w):
    # |H|^2 = 1 / (1 + w^8), so d ln|H| / d ln w = -4 w^8 / (1 + w^8)
    assert sum(mc.sensitivities(w)).real == pytest.approx(-4 * w ** 8 / (1 + w ** 8), abs=1e-9)


def test_one_tau_moved_by_one_percent_in_ngspice(tmp_path):
    """The ideal LF network of baocel/sizing/ac_proof.py, each C_j (so tau_j) 1 % up against the design,
    one ngspice run: 20 log10 |H| moves by 8.686 Re S_tau_j x 0.01."""
    tau = lf_design().tau
    nets = [ac_proof.Network("lf", LF, tau)]
    nets += [ac_proof.Network(f"lf_c{j + 1}", LF, tau, tuple(1.01 if k == j else 1.0 for k in range(LF.n)))
             for j in range(LF.n)]
    freqs, resp = ac_proof.run(tmp_path, nets)
    checked, signs = 0, set()
    for target in (0.5, 1.0, 2.0):
        k = min(range(len(freqs)), key=lambda i: abs(freqs[i] / FC - target))
        s = mc.sensitivities(freqs[k] / FC)
        for j in range(LF.n):
            if abs(s[j].real) < 0.3:
                continue
            moved = 20 * math.log10(abs(resp[f"lf_c{j + 1}"][k] / resp["lf"][k]))
            assert moved == pytest.approx(mc.DB * s[j].real * 0.01, rel=0.05), (target, j)
            checked += 1
            signs.add(s[j].real > 0)
    assert checked >= 6 and signs == {True, False}


# the prediction's terms

def test_independent_and_common_terms_by_hand():
    s = [complex(1, 2), complex(0, -0.5), complex(0.3, 0), complex(-0.2, 7)]
    sigmas = [0.01, 0.02, 0.03, 0.04]
    hand = 8.685889638 * math.sqrt(0.01 ** 2 + 0 + (0.3 * 0.03) ** 2 + (0.2 * 0.04) ** 2)
    assert mc.independent_db(s, sigmas) == pytest.approx(hand, rel=1e-9)
    assert mc.common_db(s, 0.01) == pytest.approx(8.685889638 * 1.1 * 0.01, rel=1e-9)
    assert mc.total_db(3.0, 4.0) == pytest.approx(5.0)
    assert mc.landing_sigma(0.03) == pytest.approx(0.03 / math.sqrt(12))


def test_independent_term_needs_a_sigma_for_each_tau():
    with pytest.raises(ValueError):
        mc.independent_db([1j, 1j], [0.01])


def test_pair_part_against_drawn_tails():
    rng = random.Random(7)
    ratios, pairs = [], []
    for _ in range(20000):
        tails = [1 + rng.gauss(0, 0.01) for _ in range(8)]
        ratios.append(tails[1] / tails[0] - 1)
        pairs.append((tails[0] + tails[1]) / 2 / statistics.mean(tails) - 1)
    assert mc.pair_part(statistics.stdev(ratios)) == pytest.approx(statistics.stdev(pairs), rel=0.03)


def test_node_part_by_hand():
    # 50 units of 1 % each, 300 fF, in a 16 pF node: their sum's 1 % / sqrt(50), diluted by 15 pF / 16 pF
    assert mc.node_part(0.01, 50, 300e-15, 16e-12) == pytest.approx(0.01 / math.sqrt(50) * 15 / 16)


def test_exponent_of_a_power_law_and_a_bent_one():
    currents = [2.7e-6 * 1.03 ** k for k in range(-3, 4)]
    assert mc.exponent(currents, [5 * i ** 0.6 for i in currents], 2.7e-6) == pytest.approx(0.6)
    bent = [math.exp(0.5 * math.log(i / 2.7e-6) + 0.2 * math.log(i / 2.7e-6) ** 2) for i in currents]
    assert mc.exponent(currents, bent, 2.7e-6) == pytest.approx(0.5)


def test_exponent_outside_the_sweep_raises():
    with pytest.raises(ValueError):
        mc.exponent([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 4.0)


# sigma over samples

def test_sigma_of_known_samples():
    assert mc.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(ValueError):
        mc.sigma([1.0])


def test_spread_over_samples_at_each_frequency():
    responses = [[(f, -1.0 + k * (f / 1e3)) for f in GRID] for k in (0, 1, 2)]
    out = mc.spread(responses, band=(1.5e3, 8e3))
    assert [f for f, _ in out] == GRID[1:]
    assert [v for _, v in out] == pytest.approx([2.0, 4.0, 8.0])


def test_spread_at_a_frequency_between_points():
    # halfway in log f between 1 and 2 kHz each sample reads the mean of its two points
    responses = [[(f, k * (1.0 if f < 1.5e3 else 3.0)) for f in GRID] for k in (0, 1, 2)]
    assert mc.spread_at(responses, math.sqrt(2) * 1e3) == pytest.approx(2.0)


def test_spread_refuses_one_sample_and_mixed_grids():
    r = [(f, 0.0) for f in GRID]
    with pytest.raises(ValueError):
        mc.spread([r])
    with pytest.raises(ValueError):
        mc.spread([r, [(f * 1.01, 0.0) for f in GRID]])


# yield

@pytest.mark.parametrize("error, landed, within", [
    (1.4999, 1, 1), (-1.4999, 1, 1), (1.5001, 0, 1), (-1.5001, 0, 1),
    (3.9999, 0, 1), (-3.9999, 0, 1), (4.0001, 0, 0), (-4.0001, 0, 0),
])
def test_landing_counts_either_side_of_each_limit(error, landed, within):
    n = mc.landing_counts([sample(1, error)])
    assert (n["samples"], n["landed"], n["within"]) == (1, landed, within)


@pytest.mark.parametrize("deviation, flat", [(0.4999, 1), (0.5, 1), (0.5001, 0)])
def test_deviation_count_either_side_of_its_limit(deviation, flat):
    assert mc.landing_counts([sample(1, 0.0, deviation)])["flat"] == flat


def test_landing_counts_of_several_samples():
    n = mc.landing_counts([sample(1, 0.2), sample(2, -2.0, 0.6), sample(3, 4.5), sample(4, -1.0, 0.45)])
    assert n == {"samples": 4, "landed": 2, "within": 3, "flat": 3}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_both_orders(order):
    near_fc = sample(3, -3.0, 0.2)        # 0.75 of the fc row
    near_flat = sample(9, 0.5, 0.45)      # 0.90 of the deviation row
    assert mc.worst([near_fc, near_flat][::order])["seed"] == 9
    far = sample(4, 3.9, 0.1)             # 0.975 of the fc row
    assert mc.worst([near_flat, far][::order])["seed"] == 4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_of_a_tie_is_the_lower_seed(order):
    assert mc.worst([sample(7, 2.0), sample(5, -2.0)][::order])["seed"] == 5


def test_worst_of_no_samples_raises():
    with pytest.raises(ValueError):
        mc.worst([])


# reading runs

def test_response_read_back(tmp_path):
    path = write(tmp_path / "r.txt", [(f, -0.5) for f in GRID])
    assert mc.read_response(path, GRID) == [(f, -0.5) for f in GRID]


def test_missing_response_raises(tmp_path):
    with pytest.raises(mc.RunError, match="missing"):
        mc.read_response(tmp_path / "none.txt", GRID)


@pytest.mark.parametrize("text", [
    " 1.0e+03 -5.0e-01 \n 2.0e+03 oops \n 4.0e+03 -5.0e-01 \n 8.0e+03 -5.0e-01 \n",
    " 1.0e+03 -5.0e-01 1.0 \n 2.0e+03 -5.0e-01 \n 4.0e+03 -5.0e-01 \n 8.0e+03 -5.0e-01 \n",
    " 1.0e+03 -5.0e-01 \n 2.0e+03 nan \n 4.0e+03 -5.0e-01 \n 8.0e+03 -5.0e-01 \n",
    " 1.0e+03 -5.0e-01 \n 2.0e+03 -5.0e-01 \n 4.0e+03 -5.0e-01 \n",
    " 1.0e+03 -5.0e-01 \n 2.5e+03 -5.0e-01 \n 4.0e+03 -5.0e-01 \n 8.0e+03 -5.0e-01 \n",
    "",
])
def test_garbled_response_raises(tmp_path, text):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(mc.RunError):
        mc.read_response(path, GRID)


def test_figures_missing_from_a_log_raise():
    log = "trim_code = 1.5000000000e+01\nfc_error_pct = 9.6689270916e-01\n"
    assert mc.figures(log, ("trim_code",), "run")["trim_code"] == 15.0
    with pytest.raises(mc.RunError, match="deviation_db"):
        mc.figures(log, ("trim_code", "deviation_db"), "run")


def test_tail_ratio_from_the_bias_tails_log():
    log = "tails -2.73265E-06 -2.76023E-06 A, R 22515.5 Ohm\ntail_offset_mv = -3.1e-01\n"
    assert mc.tail_ratio(log, "run") == pytest.approx(2.76023 / 2.73265 - 1)


@pytest.mark.parametrize("log", ["tail_offset_mv = -3.1e-01\n", "tails -2.7E-06 x A\n", "tails 0 -2.7E-06 A\n",
                                 "tails -2.7E-06 -2.7E-06 A\ntails -2.7E-06 -2.7E-06 A\n"])
def test_garbled_tails_line_raises(log):
    with pytest.raises(mc.RunError):
        mc.tail_ratio(log, "run")


def test_signoff_samples_missing_raise(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "run.log").write_text("tails -2.7E-06 -2.8E-06 A\n")
    assert len(mc.signoff_runs(tmp_path, mc.tail_ratio, samples=1)) == 1
    with pytest.raises(mc.RunError, match="tt_sample_2"):
        mc.signoff_runs(tmp_path, mc.tail_ratio, samples=2)


def test_signoff_value_of_a_missing_row_or_file_raises(tmp_path):
    path = tmp_path / "values.csv"
    with pytest.raises(mc.RunError):
        mc.signoff_value("bias_tail_mc_sigma", path)
    path.write_text('row,where,value,unit,netlist\nbias_tail_mc_sigma,"tt, sigma/mean of 40 samples",0.0171,,layout\n')
    assert mc.signoff_value("bias_tail_mc_sigma", path) == 0.0171
    with pytest.raises(mc.RunError):
        mc.signoff_value("bias_tail_offset_sigma", path)


def test_deviation_read_again_from_a_response():
    grid = mc.fine_grid()
    flat = [(f, -10 * math.log10(1 + (f / FC) ** 8)) for f in grid]
    assert mc.deviation_db(flat) == pytest.approx(0.0, abs=1e-12)
    lifted = [(f, g + (0.3 if f < 2e3 else 0.0) - (0.35 if f > 470e3 else 0.0)) for f, g in flat]
    assert mc.deviation_db(lifted) == pytest.approx(0.3)


def test_local_step_is_none_at_the_last_code():
    assert mc.local_step({"fc_code_hz": 448450.0, "fc_next_hz": 459399.0}) == pytest.approx(math.log(459399 / 448450))
    assert mc.local_step({"fc_code_hz": 448450.0, "fc_next_hz": 0.0}) is None


# decks

def test_sample_deck_places_the_bench_as_signoff_benches_are_placed():
    ac = (mc.ROOT / "benches" / "lf4" / "ac.sp").read_text().split("\n")
    assert mc.place(ac, "tt", 7, mc.FILTER, "at tt") == bench_deck("ac", corners()["tt"], "at tt", mc.FILTER, 7)


def test_sample_deck_sweeps_the_fixed_code_before_the_searches():
    deck = mc.sample_deck("tt", 3, 15)
    assert "mc_mm_switch=1" in deck and ".option seed=3" in deck and "cload out 0 0.5p" in deck
    fixed, search, trimmed = deck.index(f"wrdata {mc.FIXED}"), deck.index("* trim:"), deck.index(f"wrdata {mc.TRIMMED}")
    unloaded, light = deck.index("alter cload c = 1e-18"), deck.index(f"wrdata {mc.LIGHT}")
    assert fixed < search < trimmed < unloaded < light
    assert deck[:fixed].count("alter vt") == 5
    assert deck.count("* trim:") == 2 and deck.count(mc.LIGHT_MARK) == 1
    nominal = mc.sample_deck("ff_cold", None, None)
    assert "mc_mm_switch=0" in nominal and ".option seed" not in nominal and mc.FIXED not in nominal


def test_gm_sweep_moves_every_sink_together():
    deck = mc.ota_sweep_deck()
    for name in ("ita", "itb", "irep"):
        assert deck.count(f"alter {name} dc = ") == len(mc.TAIL_STEPS)
    assert deck.count("print gm_") == len(mc.TAIL_STEPS)


def test_plot_is_six_by_four_inches(tmp_path):
    f = [1e3, 1e4, 1e5, 1e6]
    c = {k: [0.01, 0.02, 0.05, 0.1] for k in ("mc_fixed", "mc_trimmed", "fixed", "trimmed", "independent")}
    mc.plot({"f": f, **c}, tmp_path / "p.png")
    head = (tmp_path / "p.png").read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")) == (600, 400)


def test_restored_sensitivities_vanish_at_fc():
    at_fc = mc.sensitivities(1.0)
    assert mc.restored(at_fc, at_fc) == pytest.approx([0.0] * LF.n, abs=1e-12)


def test_restored_sensitivities_by_hand():
    # only tau1 moves fc here: the trim's rescaling takes sum Re S(jw) times tau1's change back
    s, at_fc = [complex(-1.0, 5), complex(-0.5, 0)], [complex(-2.0, 1), complex(0, 0)]
    assert mc.restored(s, at_fc) == pytest.approx([-1.0 + 1.5, -0.5])


def test_log_slope_of_a_butterworth_at_twice_fc():
    grid = mc.fine_grid()
    resp = [(f, -10 * math.log10(1 + (f / FC) ** 8)) for f in grid]
    assert mc.log_slope(resp, 2 * FC) == pytest.approx(-4 * 256 / 257, rel=1e-3)


def test_log_split_at_the_light_end():
    log = f"deviation_db = 0.2\n{mc.LIGHT_MARK}\ndeviation_db = 0.4\n"
    heavy, light = mc.split_log(log, "run")
    assert mc.figures(heavy, ("deviation_db",), "h") == {"deviation_db": 0.2}
    assert mc.figures(light, ("deviation_db",), "l") == {"deviation_db": 0.4}


@pytest.mark.parametrize("log", ["deviation_db = 0.2\n", f"{mc.LIGHT_MARK}\nx = 1\n{mc.LIGHT_MARK}\n"])
def test_log_without_one_light_end_raises(log):
    with pytest.raises(mc.RunError):
        mc.split_log(log, "run")


@pytest.mark.parametrize("order", [1, -1])
def test_light_end_count_and_worst_in_both_orders(order):
    samples = [dict(sample(1, 0.0), light_deviation_db=0.4999), dict(sample(2, 0.0), light_deviation_db=0.5001),
               dict(sample(3, 0.0), light_deviation_db=0.5)]
    met, worst = mc.light_counts(samples[::order])
    assert met == 2 and worst["seed"] == 2


def test_signoff_value_at_one_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndeviation_loaded,tt,0.25,dB,layout\n"
                    "deviation_loaded,ff_cold,0.48,dB,layout\n")
    assert mc.signoff_value("deviation_loaded", path, "ff_cold") == 0.48
    with pytest.raises(mc.RunError):
        mc.signoff_value("deviation_loaded", path, "ss_hot")
