"""tools/extract_paper.py on a made-up excerpt in the paper's layout (tests/cases/paper_excerpt.txt), and
on garbled copies of it, which must stop the script and write nothing."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "extract_paper.py"
CASE = ROOT / "tests" / "cases" / "paper_excerpt.txt"


def run(src: Path, out: Path):
    return subprocess.run([sys.executable, str(SCRIPT), str(src), str(out)], capture_output=True, text=True)


def test_excerpt_is_extracted(tmp_path):
    r = run(CASE, tmp_path)
    assert r.returncode == 0, r.stderr
    table = (tmp_path / "table1.csv").read_text().splitlines()
    rows = [ln for ln in table if ln and not ln.startswith("#")]
    assert rows[0] == "circuit,row,f,tau1,tau2,tau3,tau4"
    assert rows[1] == "1,1,f12 f22 f34 f44,0.111111,1.2222,1.33333,0.444444"
    assert rows[2] == "1,2,f12 f22 f34 f44,1.33333,0.444444,0.111111,1.2222"
    assert rows[6] == "5,1,f13 f23 f34 f44,5.1,5.2,5.3,5.4"
    assert len(rows) == 12
    design = (tmp_path / "paper_design.csv").read_text()
    for want in ("B1,9.87654,-", "B2,8.76543,-", "gm,11.11,uS", "fc,123,kHz", "C1_normalised,1.1,uF", "C4_pF,8.8,pF"):
        assert want in design


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("TABLE I Parameter", "TABLE 1 Parameter"), "no 'TABLE I"),
    (lambda t: t.replace("4\t4.1\t4.2", "4\t4.1\t4,2"), "not a number"),
    (lambda t: t.replace("7\t7.1\t7.2\t7.3\t7.4\n", ""), "not circuit 1 twice"),
    (lambda t: t.replace("Circuit 9:", "Circuit nine:"), "Circuits 1 to 10"),
    (lambda t: t.replace("$C_3=7.7$", "$C_2=7.7$"), "out of order"),
    (lambda t: t.replace("Identifying that", "Taking"), "Identifying"),
    (lambda t: t.replace("C. Frequency Performance Simulation", "C. Simulation"), "section VI-C"),
])
def test_garbled_excerpt_fails(tmp_path, edit, says):
    src = tmp_path / "paper.txt"
    src.write_text(edit(CASE.read_text()))
    out = tmp_path / "out"
    r = run(src, out)
    assert r.returncode != 0 and says in r.stderr, r.stderr
    assert not out.exists()


def test_missing_paper_fails(tmp_path):
    r = run(tmp_path / "none.txt", tmp_path)
    assert r.returncode != 0 and "not a file" in r.stderr
