import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_check as mc  # noqa: E402
from baocel import spice  # noqa: E402
from baocel.sizing.design import GM, lf_design  # noqa: E402

GRID = [455.0 * 10 ** (k / 50) for k in range(201)]


def butterworth(fc: float = 455e3, shift_db: float = 0.0, above: float = 0.0) -> list[tuple[float, float]]:
    """A fourth-order Butterworth's |H| in dB, moved by shift_db at and above `above` Hz."""
    return [(f, -10 * math.log10(1 + (f / fc) ** 8) + (shift_db if f >= above else 0.0)) for f in GRID]


def write(path: Path, resp: list[tuple[float, float]]) -> None:
    path.write_text("".join(f" {f:.9e}  {db:.9e}\n" for f, db in resp))


# the window and the largest error

@pytest.mark.parametrize("shift, expected", [(0.19, 0.19), (0.21, 0.21)])
def test_h_error_reads_the_shift(shift, expected):
    assert mc.h_error(butterworth(), butterworth(shift_db=shift)) == pytest.approx(expected, abs=1e-9)


def test_h_error_ends_at_the_blocks_own_fc():
    # a code whose fc is 236.5 kHz: a difference above it does not count, one below it does
    block = butterworth(fc=236.5e3)
    assert mc.h_error(block, butterworth(fc=236.5e3, shift_db=1.0, above=250e3)) == 0
    assert mc.h_error(block, butterworth(fc=236.5e3, shift_db=1.0, above=200e3)) == pytest.approx(1.0)


def test_h_error_ends_at_455_khz_when_fc_is_higher():
    block = butterworth(fc=600e3)
    assert mc.h_error(block, butterworth(fc=600e3, shift_db=0.5, above=460e3)) == 0
    assert mc.h_error(block, butterworth(fc=600e3, shift_db=0.5, above=455e3)) == pytest.approx(0.5)


def test_h_error_refuses_two_grids():
    with pytest.raises(mc.CheckError):
        mc.h_error(butterworth(), butterworth()[1:] + [(5e6, -100.0)])


def test_fc_of_a_butterworth():
    assert mc.fc_of(butterworth(fc=455e3)) == pytest.approx(455e3, rel=1e-4)


@pytest.mark.parametrize("values, expected", [([0.5, -0.7], -0.7), ([-0.7, 0.5], -0.7), ([0.7, -0.5], 0.7),
                                              ([-0.5, 0.7], 0.7)])
def test_signed_largest_in_both_orders(values, expected):
    assert mc.signed_largest(values) == expected


def test_compare_takes_the_worst_code(tmp_path):
    write(tmp_path / "block_15.txt", butterworth())
    write(tmp_path / "model_15.txt", butterworth(fc=455e3 * 1.011))
    write(tmp_path / "block_0.txt", butterworth(fc=300e3))
    write(tmp_path / "model_0.txt", butterworth(fc=300e3 * 0.995))
    block = {"idd_15": 30e-6, "idd_0": 20e-6, "noise_15": 80e-6}
    model = {"idd_15": 31.2e-6, "idd_0": 18.9e-6, "noise_15": 90e-6}
    got = mc.compare(tmp_path, [15, 0], 15, block, model)
    assert got["fc_error_pct"] == pytest.approx(1.1, abs=0.02)
    assert got["idd_error_pct"] == pytest.approx(-5.5, abs=1e-6)
    assert got["noise_error_db"] == pytest.approx(20 * math.log10(90 / 80))
    assert got["h_error_db"] > 0.1


@pytest.mark.parametrize("text", ["", "1e3 -0.0\n2e3 oops\n", "1e3\n" * 20, "1e3 nan\n" * 20])
def test_a_garbled_or_empty_response_fails(tmp_path, text):
    (tmp_path / "r.txt").write_text(text)
    with pytest.raises(mc.CheckError):
        mc.read_response(tmp_path / "r.txt")


def test_a_missing_response_or_figure_fails(tmp_path):
    with pytest.raises(mc.CheckError):
        mc.read_response(tmp_path / "none.txt")
    with pytest.raises(mc.CheckError):
        mc.figure({"idd_15": 1.0}, "idd_0", "the block")


# parameters and decks

def test_parameters_of_a_corner(tmp_path):
    path = tmp_path / "p.csv"
    path.write_text("# generated\ncorner,code,k\ntt,15,1e-6\nss_hot,28,2e-6\n")
    assert mc.parameters("ss_hot", path) == {"code": 28.0, "k": 2e-6}
    with pytest.raises(mc.CheckError):
        mc.parameters("ff_cold", path)
    path.write_text("corner,code,k\ntt,15,one\n")
    with pytest.raises(mc.CheckError):
        mc.parameters("tt", path)
    with pytest.raises(mc.CheckError):
        mc.parameters("tt", tmp_path / "none.csv")


def test_the_committed_parameters_hold_every_corner():
    for corner in ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_high_rc_hot"):
        mc.model_card(mc.parameters(corner))


def test_a_model_card_without_a_parameter_fails():
    p = {n: 1.0 for n in mc.PARAMETER_NAMES}
    assert mc.model_card(p).startswith(".model lf4m lf4_filter k=1")
    del p["tz_1"]
    with pytest.raises(mc.CheckError):
        mc.model_card(p)


def test_one_hot_codes_at_tt_only():
    assert mc.codes("tt", 15) == [15, 0, 31, 1, 2, 4, 8, 16]
    assert mc.codes("ss_hot", 28) == [28, 0, 31]


def test_a_missing_osdi_fails(tmp_path, monkeypatch):
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                       ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(mc, "OSDI", tmp_path / "none.osdi")
    assert mc.main(["model_check.py", "filter"]) == 1


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert mc.main(["model_check.py", "filter"]) == 1


def test_model_phase_by_hand():
    p = {"tz_0": math.log(1e-9), "tz_1": 0.0, "tz_2": 0.0, "tp_0": math.log(0.5e-9), "tp_1": 0.0, "tp_2": 0.0}
    w = 2 * math.pi * 455e3
    assert mc.model_phase(p) == pytest.approx(math.degrees(math.atan(w * 1e-9) - math.atan(w * 0.5e-9)))


# the model itself, compiled

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    folder = tmp_path_factory.mktemp("va")
    out = {}
    source = (ROOT / "models" / "lf4_filter.va").read_text()
    swapped = folder / "swapped"
    swapped.mkdir()
    subprocess.run(["cp", "-r", str(ROOT / "models"), str(swapped)], check=True)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "model_bits_swapped.patch")],
                   cwd=swapped, check=True)
    for name, path in (("model", ROOT / "models" / "lf4_filter.va"), ("swapped", swapped / "models" / "lf4_filter.va")):
        osdi = folder / f"{name}.osdi"
        subprocess.run(["openvaf", str(path), "-o", str(osdi)], check=True, capture_output=True)
        out[name] = osdi
    assert source == (ROOT / "models" / "lf4_filter.va").read_text()
    return out


def ideal_card(gm: float = GM, code: int = 15, exponent: float = 0.0) -> str:
    """gm at the code, going as I^exponent, no zero or pole to speak of, A0 of 1e6, the design's C_j."""
    c = lf_design().c
    k = 1e-6 * (42 - code) / (62 + code)
    p = {n: 0.0 for n in mc.PARAMETER_NAMES} | {"k": k, "a": 62, "b": 42, "gm_0": math.log(gm),
                                                 "gm_1": exponent, "tz_0": -40,
                                                 "tp_0": -40, "a0_0": math.log(1e6), "vl": 1.0, "idd1": 9,
                                                 "c1": c[0], "c2": c[1], "c3": c[2], "c4": c[3]}
    return mc.model_card(p)


def test_model_fc_at_tt_is_gm_over_c_by_hand(compiled, tmp_path, monkeypatch):
    # with gm = 30.14 uS on the design's C_j the LF network is the 455 kHz Butterworth
    monkeypatch.setattr(mc, "OSDI", compiled["model"])
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    text = mc.deck("model", str(header), ideal_card(), [15], 3.3, 15).replace(f"cload out 0 {mc.LOAD_PF:g}p",
                                                                               "cload out 0 1e-18")
    v = spice.values(spice.run(text, tmp_path))
    assert mc.fc_of(mc.read_response(tmp_path / "model_15.txt")) == pytest.approx(455e3, rel=2e-3)
    assert v["idd_15"] == pytest.approx(9e-6, rel=1e-6)


def test_the_one_hot_codes_catch_t0_and_t4_exchanged(compiled, tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    responses = {}
    for name in ("model", "swapped"):
        monkeypatch.setattr(mc, "OSDI", compiled[name])
        folder = tmp_path / name
        spice.run(mc.deck("model", str(header), ideal_card(exponent=0.5), [0, 31, 1, 16], 3.3, 0), folder)
        responses[name] = {c: mc.read_response(folder / f"model_{c}.txt") for c in (0, 31, 1, 16)}
    for code in (0, 31):
        assert mc.h_error(responses["model"][code], responses["swapped"][code]) < 1e-6
    for code in (1, 16):
        assert mc.h_error(responses["model"][code], responses["swapped"][code]) > 0.2


def test_the_phase_check_runs_ota_small_at_its_current():
    deck = mc.ota_deck("h.spice", "n.spice")
    assert deck.splitlines()[1:3] == [".include h.spice", ".include n.spice"]
    assert deck.endswith((ROOT / "benches" / "ota_small.sp").read_text().split("\n", 1)[1])
    # the model's phase is taken at the bench's own tail current
    for source in ("irep", "ita", "itb"):
        assert re.search(rf"^{source} \S+ 0 {mc.OTA_CURRENT * 1e6:g}u$", deck, re.M), source
