"""bias_cgm's reference current, tail current and the OTA's gm_eff by hand, against ngspice at tt.

In weak inversion the beta multiplier (M_a of 2 fingers, M_b of 16, R_B of twelve segments in M_b's source)
settles where n U_T ln K = I R_B, so

    I_ref = n U_T ln K / R_B = 1.35 x 25.87 mV x ln 8 / 67.45 kOhm = 1.076 uA,   gm_a = ln K / R_B = 30.83 uS

with n = 1.35 taken as typical, not fitted. M_c (12 fingers, sixteen segments of R_C in its source) runs at
M_b's current density and copies 3/4 of its current into the ratio stage, whose steered legs over its
switched diode give (62 + c) / (42 - c); the tail array copies the master 1 : 1:

    I_tail(15) = I_ref x 3/4 x 77/27 = 2.302 uA.

The pair in weak inversion has gm = I_tail / (n U_T) = gm_a x I_tail / I_ref = 65.9 uS, and the
degeneration of 22.48 kOhm gives gm_eff = gm / (1 + gm R / 2) = 37.9 uS. The weak-inversion gm reads high
for the 60/2 pair, which sits in moderate inversion; the band below is about a factor of 1.35 each way,
so that half or twice any figure fails.
"""

import math
import re
from pathlib import Path

import pytest

from baocel import spice
from baocel.library import BIAS_BASE, BIAS_FIXED
from study.crossings import RES_CELLS
from study.lf4_ota import corner_header, corners

ROOT = Path(__file__).resolve().parent.parent
N = 1.35
UT = 1.380649e-23 * 300.15 / 1.602176634e-19
K = 8
R_B = 67452.15
R_DEG = 22484.05
CODE = 15
BAND = 1.35


def hand(code: int = CODE) -> dict[str, float]:
    iref = N * UT * math.log(K) / R_B
    tail = iref * 3 / 4 * (BIAS_BASE + code) / (BIAS_FIXED + 31 - code)
    gm = math.log(K) / R_B * tail / iref
    return {"iref": iref, "tail": tail, "gm_eff": gm / (1 + gm * R_DEG / 2)}


def test_hand_figures():
    h = hand()
    assert h["iref"] == pytest.approx(1.076e-6, rel=2e-3)
    assert h["tail"] == pytest.approx(2.302e-6, rel=2e-3)
    assert h["gm_eff"] == pytest.approx(37.87e-6, rel=2e-3)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    bits = " ".join("{vdd}" if CODE >> k & 1 else "0" for k in range(5))
    tails = ("ta1", "tb1", "ta2", "tb2", "ta3", "tb3", "ta4", "tb4")
    deck = f"""bias_cgm and one ota_deg at code {CODE}
{corner_header(corners()["tt"], extra=(RES_CELLS,))}{(ROOT / "netlists" / "bias_cgm.spice").read_text()}
{(ROOT / "netlists" / "ota_deg.spice").read_text()}
vdd vdd 0 {{vdd}}
{chr(10).join(f"vt{k} t{k} 0 {b}" for k, b in enumerate(bits.split()))}
xdut t0 t1 t2 t3 t4 {" ".join(tails)} vcasc vdd 0 bias_cgm
xota inp inn out ta1 tb1 vcasc vdd 0 ota_deg
{chr(10).join(f"v{t} {t} 0 0.6" for t in tails[2:])}
vinp inp 0 {{vdd/2}} ac 0.5
vinn inn 0 {{vdd/2}} ac -0.5
vout out 0 {{vdd/2}}
.control
set num_threads=1
op
let iref = v(xdut.r)/{R_B}
let tail = -i(vta2)
print iref tail
ac lin 1 1k 1k
let gm_eff = real(i(vout))
print gm_eff
.endc
.end
"""
    log = spice.run(deck, tmp_path_factory.mktemp("bias_hand"), timeout=120)
    values = spice.values(log)
    missing = {"iref", "tail", "gm_eff"} - set(values)
    assert not missing, f"ngspice printed no {missing}: {log[-2000:]}"
    return values


@pytest.mark.parametrize("figure", ["iref", "tail", "gm_eff"])
def test_ngspice_within_the_band_of_the_hand_figure(simulated, figure):
    ratio = simulated[figure] / hand()[figure]
    assert 1 / BAND < ratio < BAND, (figure, simulated[figure], hand()[figure])


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_band_refuses_half_and_twice(factor):
    assert not 1 / BAND < factor < BAND


@pytest.mark.parametrize("bench", ["bias_op.sp", "bias_startup.sp"])
def test_benches_copy_r_b_segment_for_segment(bench):
    """The reference is V(R_B) over a copy of R_B: the copy must have R_B's segments, or every reference
    row reads off by their ratio."""
    from baocel.library import RES_BIAS_SEGMENTS

    deck = (ROOT / "benches" / bench).read_text()
    copy = re.findall(r"^xr\d+ \S+ \S+ 0 sky130_fd_pr__res_high_po w=1\.41 l=23\.2$", deck, re.M)
    assert len(copy) == RES_BIAS_SEGMENTS, (bench, len(copy))
