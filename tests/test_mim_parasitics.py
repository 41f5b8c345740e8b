"""docs/calc/mim_parasitics.py, the study behind design review D1: its reading of an extracted array,
its capacitance-matrix network against the sizing's own network, and its trim."""

import math
from pathlib import Path

import numpy as np
import pytest

from baocel.sizing.design import FC, GM, LF, deviation_db, lf_design
from baocel.sizing.mlf import response
from study import load

ROOT = Path(__file__).resolve().parent.parent


def _load():
    return load("mim_parasitics", ROOT / "docs" / "calc" / "mim_parasitics.py")


calc = _load()
DESIGN = lf_design().c


def extracted(tmp_path: Path, extra: list[str], counts=(40, 41, 28, 10), side=14.09) -> Path:
    lines = ["* a made-up extraction", ".subckt a c1 c2 c3 c4 vss"]
    for k, n in enumerate(counts):
        lines += [f"X{k}_{i} c{k + 1} vss sky130_fd_pr__cap_mim_m3_1 l={side} w={side}" for i in range(n)]
    lines += ["X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=14.09 w=14.09", *extra, "Rsub untied_substrate 0 1m", ".ends a"]
    path = tmp_path / "a.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_matrix_network_is_the_sizings_network_when_diagonal():
    """A second path to the same response: grounded capacitors only, against baocel.sizing.mlf."""
    k = np.diag(DESIGN)
    tau = [c * 2 * math.pi * FC / GM for c in DESIGN]
    for f in (1e3, 0.8 * FC, FC, 2 * FC):
        assert abs(calc.response(k, f) / response(LF, tau, 1j * f / FC) - 1) < 1e-12


def test_trim_finds_the_common_scale():
    assert abs(calc.trimmed(np.diag(DESIGN)) - 1) < 1e-9
    assert abs(calc.trimmed(np.diag(DESIGN) * 1.03) - 1.03) < 1e-9
    assert abs(calc.trimmed(np.diag(DESIGN) / 1.05) - 1 / 1.05) < 1e-9
    # untrimmed, every tau 1/0.97: the sizing's measure reads 0.56 dB (design review R3); the two agree
    scaled = [c / 0.97 for c in DESIGN]
    assert abs(calc.deviation_db(np.diag(scaled)) - deviation_db(scaled)) < 1e-9
    assert 0.55 < calc.deviation_db(np.diag(scaled)) < 0.57


def test_a_coupling_enters_the_matrix_on_both_sides():
    k = calc.matrix([1, 1, 1, 1], 1.0, [0.0] * 4, {(0, 1): 0.25})
    assert k[0, 0] == k[1, 1] == 1.25 and k[0, 1] == k[1, 0] == -0.25 and k[2, 2] == 1.0


def test_reads_units_wiring_and_couplings_in_either_order(tmp_path):
    path = extracted(tmp_path, ["C0 c1 vss 1e-13", "C1 vss c1 2e-14", "C2 c1 untied_substrate 5e-15",
                                "C3 c3 c2 4e-14", "C4 c2 c3 1e-14", "C5 untied_substrate vss 1e-12"])
    units, ground, coupling, side = calc.read_extracted(path)
    assert units == [40, 41, 28, 10] and side == 14.09
    assert ground[0] == pytest.approx(1.25e-13) and ground[1:] == [0.0, 0.0, 0.0]
    assert coupling == {(1, 2): pytest.approx(5e-14)}


@pytest.mark.parametrize("extra", [["C0 c1 c9 1e-15"], ["C0 c1 vdd 1e-15"], ["this is not spice"],
                                   ["X99 c1 c2 sky130_fd_pr__cap_mim_m3_1 l=14.09 w=14.09"],
                                   ["X99 c1 vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=1"],
                                   ["X99 c1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10"]])
def test_garbled_or_unknown_input_fails(tmp_path, extra):
    with pytest.raises(SystemExit):
        calc.read_extracted(extracted(tmp_path, extra))


def test_missing_file_and_other_counts_fail(tmp_path):
    with pytest.raises(SystemExit):
        calc.read_extracted(tmp_path / "none.spice")
    with pytest.raises(SystemExit):
        calc.main([str(extracted(tmp_path, [], counts=(40, 41, 28, 12)))])
