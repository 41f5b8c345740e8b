import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from baocel import spice  # noqa: E402
import margin  # noqa: E402

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "ota_margin_tt.ngspice.txt").read_text()


def listing(*devices):
    names = " ".join(d[0] for d in devices)
    rows = [f"device {names}", "model " + " ".join("phv" for _ in devices)]
    for k, key in enumerate(("vds", "vdsat", "vgs"), start=1):
        rows.append(f"{key} " + " ".join(str(d[k]) for d in devices))
    return "\n".join(rows)


def log(first, second):
    return f"margins at 1.2 uA\n{first}\nmargins at 8.6 uA\n{second}\n"


def test_recorded_log():
    value, where = margin.least_margin(LOG)
    assert value == pytest.approx(0.2295, abs=1e-4)
    assert "xm1" in where and "1.2 uA" in where


@pytest.mark.parametrize("order", [0, 1])
def test_least_in_either_order(order):
    a, b = ("ma", 1.0, 0.1, 1.0), ("mb", 0.5, 0.45, 1.0)
    pair = (a, b) if order == 0 else (b, a)
    value, where = margin.least_margin(log(listing(*pair), listing(("mc", 2.0, 0.2, 1.0))))
    assert value == pytest.approx(0.05)
    assert "mb" in where


@pytest.mark.parametrize("order", [0, 1])
def test_least_across_points(order):
    low, high = listing(("ma", 1.0, 0.5, 1.0)), listing(("ma", 1.0, 0.8, 1.0))
    text = log(low, high) if order == 0 else log(high, low)
    value, where = margin.least_margin(text)
    assert value == pytest.approx(0.2)
    assert where.endswith("8.6 uA" if order == 0 else "1.2 uA")


def test_negative_vds_of_pmos_counts_by_magnitude():
    value, _ = margin.least_margin(log(listing(("mp", -0.3, -0.25, -1.2)), listing(("mp", -1.0, -0.2, -1.2))))
    assert value == pytest.approx(0.05)


def test_dummy_left_out_but_not_a_biased_device_at_zero_vds():
    text = log(listing(("dummy", 0.0, 0.05, 0.0), ("ma", 1.0, 0.1, 1.0)),
               listing(("mtri", 0.0, 0.3, 1.5)))
    value, where = margin.least_margin(text)
    assert value == pytest.approx(-0.3)
    assert "mtri" in where


@pytest.mark.parametrize("text", [
    "",
    "margins at 1.2 uA\n" + listing(("ma", 1.0, 0.1, 1.0)),
    log(listing(("ma", 1.0, 0.1, 1.0)), listing(("ma", 1.0, 0.1, 1.0))).replace("vdsat 0.1", "vdsat nan?", 1),
    log(listing(("ma", 1.0, 0.1, 1.0)), "device ma mb\nvds 1.0 1.0\nvdsat 0.1\nvgs 1 1"),
    log(listing(("dummy", 0.0, 0.0, 0.0)), listing(("ma", 1.0, 0.1, 1.0))),
])
def test_garbled_logs_fail(text):
    with pytest.raises(margin.LogError):
        margin.least_margin(text)


def test_missing_log_exits_nonzero(tmp_path):
    proc = subprocess.run([sys.executable, str(Path(margin.__file__)), str(tmp_path / "run.log")],
                          capture_output=True, text=True)
    assert proc.returncode != 0 and "margin_v" not in proc.stdout


def test_against_probed_vdsat(tmp_path):
    # second computation: the same bench with each device's vds and vdsat probed by name
    from study import lf4_ota

    k = lf4_ota.CANDIDATES["load_3l6"]
    bench = (Path(__file__).resolve().parents[1] / "benches" / "ota_margin.sp").read_text().split("\n")
    probes = []
    for dev, kind in [("ma", "n"), ("mb", "n"), ("m1", "p"), ("m2", "p"), ("m3", "p"), ("m4", "p")]:
        at = f"@m.xdut.x{dev}.msky130_fd_pr__{kind}fet_g5v0d10v5"
        probes.append(f"let m_{dev} = abs({at}[vds]) - abs({at}[vdsat])\nprint m_{dev}")
    body = "\n".join(bench[1:]).replace("show m : vds vdsat vgs", "show m : vds vdsat vgs\n" + "\n".join(probes))
    deck = bench[0] + "\n" + lf4_ota.header("tt") + lf4_ota.ota_subckt(k).replace(f"ota_{k.name}", "ota_deg") + body
    out = spice.run(deck, tmp_path)
    probed = [float(v) for v in re.findall(r"^m_\w+ = (\S+)", out, re.M)]
    assert len(probed) == 12
    value, _ = margin.least_margin(out)
    assert value == pytest.approx(min(probed), abs=1e-6)


@pytest.mark.parametrize("vgs, counted", [(0.9e-3, False), (1.1e-3, True)])
def test_dummy_threshold(vgs, counted):
    text = log(listing(("dummy", 0.0, 0.2, vgs), ("ma", 1.0, 0.1, 1.0)), listing(("ma", 1.0, 0.1, 1.0)))
    value, where = margin.least_margin(text)
    assert (value == pytest.approx(-0.2)) is counted
    assert ("dummy" in where) is counted
