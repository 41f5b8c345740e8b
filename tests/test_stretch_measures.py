import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import filter_decks  # noqa: E402
from baocel import spice  # noqa: E402

K_B = 1.380649e-23
T_27 = 300.15


def run(tmp_path: Path, title: str, circuit: list[str], control: list[str]) -> dict[str, float]:
    deck = "\n".join([title, *circuit, ".control", "set num_threads=1", *control, ".endc", ".end", ""])
    return spice.values(spice.run(deck, tmp_path, timeout=120))


def harmonic_source(k: int, fraction: float) -> list[str]:
    f = filter_decks.THD_F
    return [f"bout out 0 v = 1.65 + 0.1*sin(2*pi*{f:g}*time) + {0.1 * fraction:g}*sin(2*pi*{k * f:g}*time)",
            "rload out 0 100k"]


# fourier on a known spectrum

@pytest.mark.parametrize("percent, expected_db", [(1.0, -40.0), (1.1, -39.172), (0.9, -40.915)])
def test_thd_reads_a_second_harmonic(tmp_path, percent, expected_db):
    v = run(tmp_path, "second harmonic", harmonic_source(2, percent / 100),
            [filter_decks.thd_tran(), *filter_decks.thd_measure()])
    assert v["thd_db"] == pytest.approx(expected_db, abs=0.02)


def test_thd_counts_the_fifth_and_not_the_sixth(tmp_path):
    fifth = run(tmp_path / "5", "fifth", harmonic_source(5, 0.01), [filter_decks.thd_tran(),
                                                                  *filter_decks.thd_measure()])
    sixth = run(tmp_path / "6", "sixth", harmonic_source(6, 0.01), [filter_decks.thd_tran(),
                                                                  *filter_decks.thd_measure()])
    assert fifth["thd_db"] == pytest.approx(-40.0, abs=0.05)
    assert sixth["thd_db"] < -80


def test_thd_without_a_transient_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "no transient", harmonic_source(2, 0.01), ["op", *filter_decks.thd_measure()])


# noise integral on an RC low-pass

def rc(c_pf: float) -> list[str]:
    # corner at 100 kHz: the band from 1 kHz to 10 MHz holds all but 1.3 % of the noise power
    r = 1 / (2 * math.pi * 100e3 * c_pf * 1e-12)
    return ["vin in 0 dc 0 ac 1", f"r1 in out {r:.6g}", f"c1 out 0 {c_pf:g}p"]


@pytest.mark.parametrize("c_pf", [10.0, 40.0])
def test_noise_reads_kt_over_c(tmp_path, c_pf):
    v = run(tmp_path, "rc noise", rc(c_pf), ["op", *filter_decks.noise_measure()])
    expected = 1e6 * math.sqrt(K_B * T_27 / (c_pf * 1e-12))
    assert v["noise_uvrms"] == pytest.approx(expected, rel=0.02)


def test_noise_without_its_input_source_fails(tmp_path):
    circuit = [ln.replace("vin in", "vsrc in") for ln in rc(10.0)]
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "rc noise, no vin", circuit, ["op", *filter_decks.noise_measure()])


# supply rejection on a divider

def divider(r_in: float, r_vdd: float) -> list[str]:
    return ["vin in 0 dc 1.65 ac 1", "vdd vdd 0 dc 3.3 ac 0", f"r1 in out {r_in:g}", f"r2 out vdd {r_vdd:g}"]


@pytest.mark.parametrize("r_in, r_vdd", [(1e3, 99e3), (99e3, 1e3), (1e3, 101e3)])
def test_psrr_on_a_divider(tmp_path, r_in, r_vdd):
    # from the input the gain is r_vdd / (r_in + r_vdd), from the supply r_in / (r_in + r_vdd)
    v = run(tmp_path, "divider", divider(r_in, r_vdd),
            ["setplot const", "let g_in = 0", "let g_vdd = 0", *filter_decks.psrr_measure()])
    assert v["psrr_db"] == pytest.approx(20 * math.log10(r_vdd / r_in), abs=1e-3)


def test_psrr_bits_follow_the_supply(tmp_path):
    # code 5: t0 and t2 high, so those two sources carry the supply's ripple and the others none
    circuit = divider(1e3, 99e3) + [f"vt{b} t{b} 0 dc 0" for b in range(filter_decks.BITS)] + \
        [f"rt{b} t{b} 0 1k" for b in range(filter_decks.BITS)]
    control = ["setplot const", "let code = 5", "let g_in = 0", "let g_vdd = 0",
               *filter_decks.psrr_measure(bits=True),
               *(f"let ripple_t{b} = mag(v(t{b}))" for b in range(filter_decks.BITS)),
               "print " + " ".join(f"ripple_t{b}" for b in range(filter_decks.BITS))]
    v = run(tmp_path, "bits", circuit, control)
    assert [v[f"ripple_t{b}"] for b in range(filter_decks.BITS)] == pytest.approx([1, 0, 1, 0, 0], abs=1e-9)
    assert v["psrr_db"] == pytest.approx(20 * math.log10(99), abs=1e-3)


def test_psrr_without_a_supply_source_fails(tmp_path):
    circuit = [ln.replace("vdd vdd", "vpos vdd") for ln in divider(1e3, 99e3)]
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "no vdd", circuit, ["setplot const", "let g_in = 0", "let g_vdd = 0",
                                          *filter_decks.psrr_measure()])


# the trimmed bench on a linear filter

def test_thd_bench_on_the_ideal_network_reads_its_numerical_floor(tmp_path):
    # ideal integrators are linear: whatever the bench reads is the transient's own error, and it must sit
    # far under the row's -40 dB
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import lf4_ideal

    network = lf4_ideal.subckt(gm0=lf4_ideal.GM * 1.03 ** -13, ratio=1.03)
    v, _ = lf4_ideal.run(ROOT / "benches" / "lf4" / "thd.sp", network, tmp_path)
    assert v["trim_code"] == 13
    assert v["thd_db"] < -90
