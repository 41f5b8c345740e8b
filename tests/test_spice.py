import re
import subprocess
from pathlib import Path

import pytest

from baocel import pdk, spice
from study.filter_crossings import bench_deck
from study.lf4_ota import corners

ROOT = Path(__file__).resolve().parent.parent
DIVIDER = "divider\nr1 a b 1k\nr2 b 0 3k\nva a 0 4\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"


def test_the_kit_init_is_written_and_read(tmp_path):
    log = spice.run(DIVIDER, tmp_path)
    init = (tmp_path / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in init and "set num_threads=1" in init
    assert "Compatibility modes selected: hs a" in log
    assert spice.values(log)["vb"] == pytest.approx(3.0)
    assert (tmp_path / "run.log").read_text() == log


def test_a_missing_kit_init_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pdk, "SPICE_INIT", tmp_path / "nokit" / "spinit")
    with pytest.raises(FileNotFoundError, match="init"):
        spice.run(DIVIDER, tmp_path / "run")
    assert not (tmp_path / "run" / "run.log").exists()


def test_an_init_that_ngspice_does_not_read_fails(tmp_path, monkeypatch):
    # a bare 'set' line leaves no compatibility mode to name
    monkeypatch.setattr(spice, "init_text", lambda: "* nothing\nset ngbehavior_absent\n* ngbehavior\n")
    with pytest.raises(spice.SpiceError, match="did not read"):
        spice.run(DIVIDER, tmp_path)


def test_a_failing_deck_fails_unless_the_caller_judges(tmp_path):
    broken = "broken\nq1 a b c nomodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(broken, tmp_path / "checked")
    log = spice.run(broken, tmp_path / "unchecked", check=False)
    assert re.search(r"^\s*error", log, re.I | re.M)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(DIVIDER, tmp_path)


def test_values_leave_out_garbled_lines():
    log = "a = 1.5\nb = 2e-3\nc = garbled\nd = nan\ne_pct = -4\nerror = 7\na = 2.5\n"
    assert spice.values(log) == {"a": 2.5, "b": 2e-3, "e_pct": -4.0, "error": 7.0}


def test_a_printed_figure_named_error_is_not_an_error_line(tmp_path):
    log = spice.run("named\nr1 a 0 1k\nva a 0 1\n.control\nop\nlet error = v(a)\nprint error\n.endc\n.end\n",
                    tmp_path)
    assert spice.values(log)["error"] == pytest.approx(1.0)


def test_a_study_deck_reads_as_signoff_sim_at_ff_hot(tmp_path):
    """fc at codes 0 and 31 of the extracted block at ff_hot, by the study's deck and by signoff's trim_span
    bench on signoff's own extraction. Without the kit's init the study's deck reads fc at code 0 1.75 %
    high here (409.50 against 402.45 kHz, a run of this deck)."""
    out = tmp_path / "signoff"
    proc = subprocess.run(["signoff", "sim", "signoff/filter.toml", "trim_span", "--corner", "ff_hot", "--samples",
                           "0", "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = re.search(r"^trim_span ff_hot: (.+)$", proc.stdout, re.M)
    assert line, proc.stdout[-2000:] + proc.stderr[-2000:]
    theirs = {k: float(v) for k, v in (part.split("=", 1) for part in line[1].split(", "))}
    cells = out / "spec" / "trim_span" / "ff_hot" / "cells.spice"
    assert "lf4_filter" in cells.read_text()
    ours = spice.values(spice.run(bench_deck("trim_span", corners()["ff_hot"], "at ff_hot", cells), tmp_path / "study"))
    for figure in ("fc_code0_khz", "fc_code31_khz"):
        assert ours[figure] == pytest.approx(theirs[figure], rel=1e-3), figure
