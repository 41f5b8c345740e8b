import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "benches"))

import filter_decks  # noqa: E402
import lf4_ideal  # noqa: E402
from baocel.sizing.design import GM, lf_design  # noqa: E402
from study import network  # noqa: E402

BENCHES = ROOT / "benches" / "lf4"
HEAVY_PF = filter_decks.LOAD_RANGE_PF[1]
STEP = 1.03


def butterworth_db(x: float) -> float:
    return -10 * math.log10(1 + x ** 8)


def first_crossing(c2: float = 1.0) -> float:
    """fc of the ideal network at gm = GM over 455 kHz, on a fine grid of numpy's own."""
    f = 455.0 * 10 ** (np.arange(0, 4 * 2000 + 1) / 2000)
    c = np.array(lf_design().c)
    c[1] *= c2
    nodes = network.ideal_nodes(f, c, np.zeros(len(f)))
    db = 20 * np.log10(abs(network.response(f, np.full(len(f), GM, dtype=complex), nodes)))
    return network.fc_of(f, db) / filter_decks.FC


@pytest.fixture(scope="module")
def scaled(tmp_path_factory):
    """Every tau scaled by 1/0.97 with gm fixed: the search runs to code 31 and measures the network."""
    out = {}
    for bench, load in (("ac", HEAVY_PF), ("deviation_loaded", 0.0)):
        network_text = lf4_ideal.subckt(scale=1 / 0.97, load_pf=load)
        out[bench], _ = lf4_ideal.run(BENCHES / f"{bench}.sp", network_text, tmp_path_factory.mktemp(bench))
    return out


@pytest.mark.parametrize("bench", ["ac", "deviation_loaded"])
def test_measures_on_the_scaled_network(scaled, bench):
    v = scaled[bench]
    assert v["trim_code"] == 31
    assert v["deviation_db"] == pytest.approx(0.56, abs=0.01)
    assert v["fc_error_pct"] == pytest.approx(-3.0, abs=0.02)
    assert v["gain_10k_db"] == pytest.approx(0.0, abs=1e-3)
    assert v["atten_910k_db"] == pytest.approx(-butterworth_db(2 / 0.97), abs=0.02)


def law_scale(code: float) -> float:
    """gm0 / GM that puts 455 kHz at code on a law of 3 % a code from code 0."""
    return STEP ** -code


def midpoint_scale(code: int) -> float:
    """gm0 / GM that puts 455 kHz halfway, in Hz, between fc at code and at code + 1."""
    return 2 / (STEP ** code * (1 + STEP))


@pytest.mark.parametrize("nudge, expected", [(1.002, 13), (0.998, 14)])
def test_search_keeps_the_nearer_code(tmp_path, nudge, expected):
    # 455 kHz just below the midpoint is nearer code 13, just above it nearer 14: a search that rounds
    # one way fails one of the two
    text = lf4_ideal.subckt(gm0=GM * midpoint_scale(13) * nudge, ratio=STEP, load_pf=HEAVY_PF)
    v, _ = lf4_ideal.run(BENCHES / "ac.sp", text, tmp_path)
    assert v["trim_code"] == expected
    fc = midpoint_scale(13) * nudge * STEP ** expected
    assert v["fc_error_pct"] == pytest.approx(100 * (fc - 1), abs=0.02)


def test_search_at_code_31_skips_code_32(tmp_path):
    # fc at code 31 still 1 % below 455 kHz: the search ends at 31 without trying 32
    text = lf4_ideal.subckt(gm0=GM * law_scale(31) * 0.99, ratio=STEP, load_pf=HEAVY_PF)
    v, out = lf4_ideal.run(BENCHES / "ac.sp", text, tmp_path)
    assert v["trim_code"] == 31
    assert v["fc_error_pct"] == pytest.approx(-1.0, abs=0.02)
    assert "Error" not in out


def test_search_takes_the_first_of_three_crossings(tmp_path):
    # C2 at half its value: the response crosses -3.01 dB three times; trimmed on the first
    x = first_crossing(c2=0.5)
    assert x == pytest.approx(0.757, abs=0.002)
    text = lf4_ideal.subckt(c2=0.5, ratio=STEP, load_pf=HEAVY_PF)
    v, _ = lf4_ideal.run(BENCHES / "ac.sp", text, tmp_path)
    fcs = [x * STEP ** code for code in range(32)]
    nearest = min(range(32), key=lambda code: abs(fcs[code] - 1))
    assert v["trim_code"] == nearest
    # the dip bends the response more than a Butterworth's: the parabola reads 0.08 % off here
    assert v["fc_error_pct"] == pytest.approx(100 * (fcs[nearest] - 1), abs=0.1)
    assert v["deviation_db"] > 1.5
    assert v["atten_910k_db"] < 21


def test_offset_bench_trims_on_the_coarse_sweep_alone(tmp_path):
    # fc at code 20 lies 1.0 % below 455 kHz and code 21 2.0 % above: the bits keep 20, and no code + 1
    # run follows, though 21 is nearer
    text = lf4_ideal.subckt(gm0=GM * law_scale(20) * 0.99, ratio=STEP)
    v, _ = lf4_ideal.run(BENCHES / "offset.sp", text, tmp_path)
    assert v["trim_code"] == 20


def test_offset_is_os1_plus_os3(tmp_path):
    # OTA2's and OTA4's offsets move inner nodes only
    text = lf4_ideal.subckt(offsets_mv=(1.0, 5.0, 2.0, 7.0))
    v, _ = lf4_ideal.run(BENCHES / "offset.sp", text, tmp_path)
    assert v["offset_mv"] == pytest.approx(3.0, abs=1e-3)
    text = lf4_ideal.subckt(offsets_mv=(-1.5, 0.0, 0.0, 0.0))
    v, _ = lf4_ideal.run(BENCHES / "offset.sp", text, tmp_path / "negative")
    assert v["offset_mv"] == pytest.approx(-1.5, abs=1e-3)


def test_span_codes(tmp_path):
    # fc at code 0 is 455 kHz x 1.03^-4, at code 31 455 kHz x 1.03^27
    text = lf4_ideal.subckt(gm0=GM * law_scale(4), ratio=STEP)
    v, _ = lf4_ideal.run(BENCHES / "trim_span.sp", text, tmp_path)
    assert v["span_low_codes"] == pytest.approx(4.0, abs=0.01)
    assert v["span_high_codes"] == pytest.approx(27.0, abs=0.01)
    assert v["fc_code0_khz"] == pytest.approx(455 / STEP ** 4, rel=1e-4)


def test_supply_at_the_code_and_at_31(tmp_path):
    from study.lf4_ota import header

    # the ideal filter draws 50 uA + 2 uA a code, and its stand-in bias 1.65 uA through two 1 MOhm that
    # hold r at vdd/2
    text = lf4_ideal.subckt(gm0=GM * law_scale(9), ratio=STEP)
    v, _ = lf4_ideal.run(BENCHES / "supply.sp", text, tmp_path, header=header("tt"))
    assert v["trim_code"] == 9
    assert v["idd_ua"] == pytest.approx(50 + 2 * 9 + 1.65, abs=0.01)
    assert v["idd_code31_ua"] == pytest.approx(50 + 2 * 31 + 1.65, abs=0.01)
    # R_B's twelve segments by hand: 67.45 kOhm at tt (signoff/primitives.toml, res_bias_value)
    assert v["bias_ua"] == pytest.approx(1.65 / 67.45e3 * 1e6, rel=0.01)


@pytest.mark.parametrize("start, voids", [(455.0005, False), (455.002, True)])
def test_window_must_end_at_455_khz(tmp_path, monkeypatch, start, voids):
    # the fine sweep moved so that its point near 455 kHz lies 0.5 Hz or 2 Hz off: 1 Hz is the bound
    monkeypatch.setattr(filter_decks, "FINE", (50, start, start * 1e4))
    (tmp_path / "ac.sp").write_text(filter_decks.ac_deck(HEAVY_PF, "lf4_filter, moved sweep"))
    v, out = lf4_ideal.run(tmp_path / "ac.sp", lf4_ideal.subckt(load_pf=HEAVY_PF), tmp_path / "run")
    assert ("deviation_db" not in v) == voids
    assert ("Error: the deviation window ends" in out) == voids
    assert "fc_error_pct" in v


def test_no_crossing_reads_far_off(tmp_path):
    # a filter whose response never falls 3 dB in the sweep: fc stays at its 1e12 mark, far outside
    v, _ = lf4_ideal.run(BENCHES / "ac.sp", lf4_ideal.subckt(gm0=GM * 1e7, load_pf=HEAVY_PF), tmp_path)
    assert v["trim_code"] == 0
    assert v["fc_error_pct"] > 1e6


def test_committed_decks_are_the_generators(tmp_path):
    filter_decks.main(["--out", str(tmp_path)])
    for name in filter_decks.decks():
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name
