import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import lf4_ideal  # noqa: E402
from baocel import spice  # noqa: E402
from baocel.blocks.lf4_filter import TAPS  # noqa: E402
from baocel.sizing.design import GM, lf_design  # noqa: E402
from benches.filter_decks import head, tail, thd_deck  # noqa: E402
from study import filter_linearity as lin  # noqa: E402

F = 100e3
NODE_TOL = 1e-5


def ideal_deck(body: list[str], network: str) -> str:
    title, rest = "\n".join(body).split("\n", 1)
    return f"{title}\n.param vdd=3.3\n{network}\n{rest}"


def cubic_network(chords: tuple[float, ...]) -> str:
    """The ideal LF network with OTA j's current gm (d - k_j d^3), k_j from its chord."""
    caps = lf_design().c
    lines = [".subckt lf4_filter in out t0 t1 t2 t3 t4 vdd vss"]
    for j, (plus, minus, node) in enumerate(lf4_ideal.TAPS, start=1):
        d = f"(v({plus}) - v({minus}))"
        k = lin.cubic(chords[j - 1])
        lines += [f"bota{j} vss {node} i = {GM!r}*({d} - {k!r}*{d}*{d}*{d})", f"c{j} {node} vss {caps[j - 1]!r}"]
    return "\n".join(lines + [".ends"]) + "\n"


# hand node gains against ngspice

@pytest.fixture(scope="module")
def ideal_nodes(tmp_path_factory):
    deck = ideal_deck(head("ideal LF network, node gains", ["gm fixed"]) + lin.ac_probe(F) + tail(),
                      lf4_ideal.subckt())
    v = spice.values(spice.run(deck, tmp_path_factory.mktemp("nodes")))
    return {"in": 1.0, **{n: complex(v[f"{n}_re"], v[f"{n}_im"]) for n in lin.NODES}}


def test_hand_node_gains_against_ngspice(ideal_nodes):
    hand = lin.hand_nodes(F)
    for n in lin.NODES:
        assert abs(hand[n] - ideal_nodes[n]) < NODE_TOL * abs(hand[n]), n
    # a node taken for another, or a gain off by 2, lies far outside the tolerance
    for a in lin.NODES:
        assert abs(2 * hand[a] - ideal_nodes[a]) > 1e4 * NODE_TOL
        for b in lin.NODES:
            if a != b:
                assert abs(hand[a] - ideal_nodes[b]) > 100 * NODE_TOL, (a, b)


def test_differential_inputs_follow_the_block(ideal_nodes):
    # the inputs as the block wires them, against the study's own table
    sim = {j: ideal_nodes[plus] - ideal_nodes[minus] for j, (plus, minus, _) in enumerate(TAPS, 1)}
    hand = lin.differential(lin.hand_nodes(F))
    for j in sim:
        assert abs(hand[j] - sim[j]) < 2 * NODE_TOL, j
        for other in sim:
            if other != j:
                assert abs(hand[j] - sim[other]) > 100 * NODE_TOL, (j, other)
    assert lin.largest({j: abs(z) for j, z in hand.items()}) == 2


def test_differential_needs_every_node():
    nodes = lin.hand_nodes(F)
    del nodes["v3"]
    with pytest.raises(KeyError, match="v3"):
        lin.differential(nodes)


# the largest input

@pytest.mark.parametrize("amplitudes, named", [
    ({1: 0.340, 2: 0.350, 3: 0.239, 4: 0.084}, 2),
    ({1: 0.350, 2: 0.340, 3: 0.239, 4: 0.084}, 1),
    ({4: 0.084, 3: 0.239, 2: 0.340, 1: 0.350}, 1),
    ({4: 0.351, 3: 0.239, 2: 0.350, 1: 0.340}, 4),
])
def test_largest_in_either_order(amplitudes, named):
    assert lin.largest(amplitudes) == named


@pytest.mark.parametrize("amplitudes", [{}, {1: 0.3, 2: float("nan")}, {1: 0.3, 2: -0.4}, {1: 0.3, 2: None},
                                        {1: 0.35, 2: 0.35, 3: 0.2}])
def test_largest_refuses(amplitudes):
    with pytest.raises(ValueError):
        lin.largest(amplitudes)


# third harmonic from the chord

def test_open_loop_hd3_against_an_fft():
    # i = v - k v^3 sampled over one period of a 35 mV sine, chord -20 % at 100 mV
    k, peak = lin.cubic(-20.0), 0.035
    assert k == pytest.approx(20.0)
    t = np.arange(1024) / 1024
    spectrum = abs(np.fft.rfft(peak * np.cos(2 * np.pi * t) - k * (peak * np.cos(2 * np.pi * t)) ** 3))
    assert lin.open_loop_hd3(-20.0, peak) == pytest.approx(spectrum[3] / spectrum[1], rel=1e-9)
    # the ota_linear row's own reading: under -44 dB
    assert lin.db(lin.open_loop_hd3(-20.0, peak)) == pytest.approx(-44.1, abs=0.05)


# The expected H3 is first order in the cubic: at 200 mVpp with OTA2's chord at -8 % the network's own
# compression already moves it 0.4 dB, so the runs stay at 50 mVpp.
VPP = 0.05
H3_TOL_DB = 0.1


@pytest.fixture(scope="module")
def cubic_runs(tmp_path_factory):
    out = {}
    for label, chords in (("all", (-5.0, -5.0, -5.0, -5.0)), ("ota2", (0.0, -8.0, 0.0, 0.0))):
        deck = ideal_deck(lin.thd_text(VPP).split("\n"), cubic_network(chords))
        log = spice.run(deck, tmp_path_factory.mktemp(label))
        out[label] = (chords, lin.thd_figures(log, VPP))
    return out


@pytest.mark.parametrize("label", ["all", "ota2"])
def test_expected_h3_against_ngspice(cubic_runs, label):
    chords, figures = cubic_runs[label]
    expected = lin.db(lin.closed_loop_h3(F, VPP / 2, chords))
    assert figures["h3_db"] == pytest.approx(expected, abs=H3_TOL_DB)
    # the cubic put in OTA1 or OTA4 instead, or twice as strong, lies outside the tolerance
    if label == "ota2":
        for moved in ((-8.0, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, -8.0), (0.0, -16.0, 0.0, 0.0)):
            assert abs(lin.db(lin.closed_loop_h3(F, VPP / 2, moved)) - expected) > 5 * H3_TOL_DB, moved


def test_transient_inputs_against_hand(cubic_runs):
    _, figures = cubic_runs["all"]
    hand = lin.differential(lin.hand_nodes(F))
    for j in hand:
        assert figures["inputs_tran"][j] == pytest.approx(abs(hand[j]), rel=0.01), j
    assert figures["nodes"]["v4"] == pytest.approx(lin.hand_nodes(F)["v4"], rel=NODE_TOL)


def test_cubic_of_a_garbled_chord():
    with pytest.raises(ValueError):
        lin.cubic(float("nan"))
    with pytest.raises(ValueError):
        lin.db(0.0)


# the deck

def test_deck_at_200_mvpp_is_the_thd_bench():
    added = set(lin.ac_probe() + lin.input_fourier() + ["* node gains at the code"])
    ours = [ln for ln in lin.thd_text(0.2).split("\n") if ln not in added]
    bench = thd_deck().split("\n")
    assert ours[2:] == bench[2:]
    assert "sin({vdd/2} 0.2 100000)" in lin.thd_text(0.4)


def test_chord_deck_moves_every_tail():
    text = lin.chord_text(1.5e-6)
    assert "2.7u" not in text
    assert text.count(" 1.5e-06") == 3
    assert "print gm_eff" in text


# parsing

def fourier_block(name: str, norms: list[float], fundamental: float = 0.1, thd_pct: float | None = None) -> str:
    if thd_pct is None:
        thd_pct = 100 * math.sqrt(sum(x * x for x in norms[2:]))
    rows = [f" {k}       {k * 100000:<11g} {x * fundamental:<11.6g} 0           {x:<11.6g} 0"
            for k, x in enumerate(norms)]
    return "\n".join([f"Fourier analysis for {name}:",
                      f"  No. Harmonics: {len(norms)}, THD: {thd_pct:g} %, Gridsize: 200, Interpolation Degree: 1",
                      "", "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
                      "-------- ---------   ---------   -----       ---------   -----------", *rows, ""])


OUT = [0.0, 1.0, 2.0e-3, 1.0e-3, 1.4e-5, 1.0e-5]


def good_log(thd_db: float | None = None) -> str:
    summed = 20 * math.log10(math.sqrt(sum(x * x for x in OUT[2:])))
    lines = ["trim_code = 1.500000e+01"]
    lines += [f"{n}_{p} = 5.000000e-01" for n in lin.NODES for p in ("re", "im")]
    lines += [fourier_block("v(out)", OUT), f"thd_db = {summed if thd_db is None else thd_db:.6e}"]
    lines += [fourier_block(f"ota{j}", [0, 1, 1e-3, 1e-3, 1e-5, 1e-5], 0.034) for j in range(1, 5)]
    return "\n".join(lines) + "\n"


def test_parse_a_good_log():
    v = lin.thd_figures(good_log(), 0.2)
    assert v["trim_code"] == 15
    assert v["h2_db"] == pytest.approx(20 * math.log10(2e-3))
    assert v["h3_db"] == pytest.approx(-60.0)
    assert v["inputs_tran"][2] == pytest.approx(0.34)
    assert v["nodes"]["v3"] == 0.5 + 0.5j


@pytest.mark.parametrize("offset_db, raises", [(0.009, False), (0.011, True), (-0.011, True)])
def test_thd_must_agree_with_its_harmonics(offset_db, raises):
    summed = 20 * math.log10(math.sqrt(sum(x * x for x in OUT[2:])))
    log = good_log(summed + offset_db)
    if raises:
        with pytest.raises(ValueError, match="sum to"):
            lin.thd_figures(log, 0.2)
    else:
        lin.thd_figures(log, 0.2)


@pytest.mark.parametrize("damage", [
    lambda s: s.replace("thd_db = ", "thd_db = abc #"),
    lambda s: s.replace("v2_im = 5.000000e-01\n", ""),
    lambda s: s.replace("trim_code = 1.500000e+01", "trim_code = nan"),
    lambda s: s.replace("Fourier analysis for ota3:", "Fourier analysis for ota5:"),
    lambda s: s.replace(" 3       300000      0.0001      0", " 3       300000      0.0001x     0"),
    lambda s: s.replace(" 3       300000      0.0001      0           0.001       0\n", ""),
    lambda s: s * 2,
], ids=["garbled_thd", "missing_node", "nan_code", "missing_block", "garbled_row", "missing_row", "two_blocks"])
def test_damaged_log_raises(damage):
    log = damage(good_log())
    assert log != good_log()
    with pytest.raises(ValueError):
        lin.thd_figures(log, 0.2)


@pytest.mark.parametrize("log", ["gm_chord_pct = -5.7\n", "gm_eff = 3e-05\n", "gm_chord_pct = x\ngm_eff = 3e-05\n",
                                 "gm_chord_pct = -5.7\ngm_eff = -3e-05\n"])
def test_chord_log_missing_or_garbled(log):
    with pytest.raises(ValueError):
        lin.chord_figures(log)


def test_chord_at_the_filter_gm():
    # gm_eff as the square root of the current, the chord falling 2 % a uA
    currents = [1e-6, 2e-6, 3e-6, 4e-6]
    gms = [30e-6 * math.sqrt(i / 2.7e-6) for i in currents]
    chords = [-10 + 2e6 * i for i in currents]
    current, chord = lin.chord_at(currents, gms, chords, 30e-6)
    assert current == pytest.approx(2.7e-6, rel=0.01)
    t = math.log(current / 2e-6) / math.log(1.5)
    assert chord == pytest.approx(chords[1] + t * (chords[2] - chords[1]))
    with pytest.raises(ValueError):
        lin.chord_at(currents, gms, chords, 50e-6)
