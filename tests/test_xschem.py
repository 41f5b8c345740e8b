import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import filter_decks  # noqa: E402
from baocel.cli import schematic_ports  # noqa: E402

NETLISTED = ROOT / "build" / "xschem" / "lf4_filter_tb.spice"


@pytest.fixture(scope="module")
def netlisted():
    proc = subprocess.run(["make", "--no-print-directory", "xschem-netlist"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return NETLISTED.read_text()


def test_committed_views_are_the_generators():
    for name, text in filter_decks.xschem_views().items():
        assert (ROOT / "xschem" / name).read_text() == text, name


def test_symbol_pins_are_the_schematic_ports_in_order():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", filter_decks.xschem_symbol(), re.M)
    assert pins == schematic_ports("lf4_filter")


def test_netlisted_bench_is_the_ac_bench(netlisted):
    # the circuit and the control block, as the ac bench has them; the model comes from the schematic netlist
    ac = (ROOT / "benches" / "lf4" / "ac.sp").read_text().splitlines()
    circuit = [ln for ln in ac[1:ac.index(".control")] if not ln.startswith("*")]
    control = ac[ac.index(".control"):ac.index(".endc") + 1]
    lines = [re.sub(r" m=1$", "", ln) for ln in netlisted.splitlines()]
    assert sorted(ln for ln in lines if ln.split()[:1] and ln.split()[0] in {c.split()[0] for c in circuit}) == \
        sorted(circuit)
    start = lines.index(".control")
    assert lines[start:lines.index(".endc") + 1] == control
    assert re.search(r"^\.include \S+/netlists/lf4_filter\.spice$", netlisted, re.M)


def figures(stdout: str, bench: str) -> dict[str, float]:
    line = re.search(rf"^{bench} tt: (.+)$", stdout, re.M)
    assert line, stdout[-2000:]
    return {k: float(v) for k, v in (part.split("=", 1) for part in line[1].split(", "))}


def test_signoff_runs_the_netlisted_bench_as_the_ac_bench(netlisted, tmp_path):
    proc = subprocess.run(["signoff", "sim", "signoff/filter.toml", "ac", "xschem_ac", "--schematic", "--corner", "tt",
                           "-j", "2", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    ac, xschem = figures(proc.stdout, "ac"), figures(proc.stdout, "xschem_ac")
    assert xschem["trim_code"] == ac["trim_code"]
    # fc within 0.01 % of the ac bench's
    assert abs(xschem["fc_error_pct"] - ac["fc_error_pct"]) <= 0.01 * (1 + ac["fc_error_pct"] / 100)
