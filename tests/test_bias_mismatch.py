"""The trim's steps with mismatch: the 32-code sweep of benches/bias_trim.sp at tt, ten fixed seeds, on the
schematics. Without mismatch every step lies between 2.4 % and 2.9 % (the rows); with it, the binary
transitions of the ratio stage open steps past 3 % in five of these ten seeds, at most 3.42 %, and in 26 of
seeds 1 to 40 (at most 3.96 %, a run of the same deck once). The smallest step is 0.93 %, so the law stays
monotonic. Listed in docs/misses.md.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from study.bias_crossings import run_deck
from study.lf4_ota import corners

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(1, 11)


def sweep(seed: int, folder: Path) -> dict:
    netlists = [ROOT / "netlists" / n for n in ("ota_deg.spice", "bias_cgm.spice")]
    _, log = run_deck(ROOT / "benches" / "bias_trim.sp", corners()["tt"], netlists, folder, seed=seed)
    return trim_sweep.figures(log.read_text(), "tt")


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    root = tmp_path_factory.mktemp("bias_mismatch")
    with ThreadPoolExecutor(2) as ex:
        return list(ex.map(lambda s: sweep(s, root / f"s{s}"), SEEDS))


def test_samples_differ_from_the_nominal_sweep(samples):
    assert len({round(f["step_max_pct"], 6) for f in samples}) == len(SEEDS)


def test_monotonic_in_every_sample(samples):
    assert min(f["step_min_pct"] for f in samples) > 0.5


@pytest.mark.xfail(strict=True, reason="binary transitions of the ratio stage open steps past 3 % with "
                                       "mismatch (docs/misses.md)")
def test_every_step_at_most_3_pct_in_every_sample(samples):
    assert max(f["step_max_pct"] for f in samples) <= 3.0


# the sources of the common tail mismatch (study/bias_mismatch.py)

from study import bias_mismatch  # noqa: E402

NETLIST = (ROOT / "netlists" / "bias_cgm.spice").read_text()


def test_devices_read_from_the_netlist():
    found = {m.name: m for m in bias_mismatch.devices(NETLIST)}
    assert (found["ma"].w, found["ma"].l, found["ma"].mult) == (20, 4, 2)
    assert (found["mb"].mult, found["mc"].mult) == (16, 12)
    assert found["mc"].nodes == ("g2", "n1", "rc", "vss")
    assert found["tails.mr"].kind == "n" and found["mirror.m1"].kind == "p"


def test_netlist_without_the_bias_fails():
    with pytest.raises(ValueError, match="bias_cgm"):
        bias_mismatch.devices(NETLIST.replace("bias_cgm", "nokit_cell"))


@pytest.mark.parametrize("name, volts, gate", [("ma", 1e-3, "n1"), ("mirror.mr", -1e-3, "g")])
def test_shift_lowers_an_nfet_gate_and_raises_a_pfet_gate(name, volts, gate):
    mos = next(m for m in bias_mismatch.devices(NETLIST) if m.name == name)
    text = bias_mismatch.shifted(NETLIST, mos, 1e-3)
    assert f"vshift {gate} shifted_gate {volts}" in text
    assert text.count("shifted_gate") == 2


def test_shift_of_a_device_not_there_fails():
    mos = bias_mismatch.Mos(("xnone",), "sky130_fd_pr__nfet_g5v0d10v5", 1, 1, 1, ("d", "g", "s", "b"))
    with pytest.raises(ValueError, match="none"):
        bias_mismatch.shifted(NETLIST, mos, 1e-3)


def test_matching_constants_are_the_kits():
    assert bias_mismatch.matching() == {"n": pytest.approx(8.2), "p": pytest.approx(12.0)}


def test_shares_by_hand_against_the_gate_shifts(tmp_path, monkeypatch):
    """The hand figure of each share from the operating point against a 1 mV shift of the device's gate
    in ngspice, within 10 %; twice or half a figure fails."""
    monkeypatch.setattr(bias_mismatch, "WORK", tmp_path)
    rows = {r["device"]: r for r in bias_mismatch.contributions(NETLIST, "test", 2)}
    for name in ("ma", "mb", "mc", "mirror.mr", "df", "ob", "tails.mr"):
        hand, shift = rows[name]["hand_pct_mv"], rows[name]["sim_pct_mv"]
        assert abs(hand / shift - 1) < 0.10, (name, hand, shift)
    total = sum(r["share_pct"] ** 2 for r in rows.values()) ** 0.5
    assert 1.2 < total < 2.0, total
