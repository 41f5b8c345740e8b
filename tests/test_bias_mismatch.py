"""The trim's steps with mismatch: the 32-code sweep of benches/bias_trim.sp at tt, ten fixed seeds, on the
schematics. Without mismatch every step lies between 2.3 % and 2.8 % (the rows); with it, the binary
transitions of the ratio stage (codes 7 to 8, 15 to 16, 27 to 28) open steps past 3 % in most samples:
seven of these ten seeds, at most 3.75 %, and 28 of seeds 1 to 40 (at most 5.39 %, a run of the same deck
once). The smallest step is 0.78 %, so the law stays monotonic. Listed in docs/misses.md.
"""

import shutil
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
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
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
