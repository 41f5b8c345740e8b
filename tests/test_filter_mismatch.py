import subprocess
from pathlib import Path

import pytest

from baocel import spice
from study.filter_crossings import bench_deck
from study.lf4_ota import corners

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """signoff's own extraction of lf4_filter, from a short signoff sim."""
    out = tmp_path_factory.mktemp("signoff")
    proc = subprocess.run(["signoff", "sim", "signoff/filter.toml", "trim_span", "--corner", "ff_cold", "--samples",
                           "0", "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    cells = out / "spec" / "trim_span" / "ff_cold" / "cells.spice"
    assert cells.is_file(), proc.stdout[-2000:] + proc.stderr[-2000:]
    return cells


@pytest.mark.xfail(strict=True, reason="deviation_loaded at ff_cold keeps 0.021 dB without mismatch; the study's "
                   "seed 36 lands fc 1.46 % high at code 4 and reads 0.677 dB (docs/misses.md)")
def test_deviation_loaded_at_ff_cold_with_mismatch(extracted, tmp_path):
    deck = bench_deck("deviation_loaded", corners()["ff_cold"], "at ff_cold, seed 36", extracted, seed=36)
    v = spice.values(spice.run(deck, tmp_path))
    assert v["deviation_db"] <= 0.5, v
