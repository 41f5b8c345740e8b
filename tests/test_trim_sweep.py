import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET = 30e-6


def targets_file(tmp_path, corner="tt", gm_us=TARGET * 1e6):
    path = tmp_path / "targets.csv"
    path.write_text("# generated\ncorner,itail_extracted_ua,itail_schematic_ua,gm_extracted_us,gm_schematic_us\n"
                    f"{corner},2.7,2.3,{gm_us},{gm_us * 0.92}\n")
    return path


def listing(devices):
    """devices: (name, vds, vdsat, id, w_um, l_um)"""
    rows = ["device " + " ".join(d[0] for d in devices), "model " + " ".join("nhv" for _ in devices)]
    for key, k in (("vds", 1), ("vdsat", 2)):
        rows.append(f"{key} " + " ".join(str(d[k]) for d in devices))
    rows.append("vgs " + " ".join("1.0" for _ in devices))
    rows.append("id " + " ".join(str(d[3]) for d in devices))
    rows.append("w " + " ".join(f"{d[4] * 1e-6:g}" for d in devices))
    rows.append("l " + " ".join(f"{d[5] * 1e-6:g}" for d in devices))
    return "\n".join(rows)


def filler(n=trim_sweep.LEAST_JUDGED):
    return [(f"m.xdut.mf{k}", 1.0, 0.2, 1e-6, 6, 8) for k in range(n)]


def log(gm, devices_at=None):
    lines = []
    for code, g in enumerate(gm):
        extra = (devices_at or {}).get(code, [])
        lines += [f"margins at code {code}", listing(filler() + extra), f"trim code {code} gm_eff {g:.12e}"]
    return "\n".join(lines) + "\n"


def geometric(first, ratio, codes=trim_sweep.CODES):
    return [first * ratio ** k for k in range(codes)]


def test_steps_of_a_geometric_law(tmp_path):
    f = trim_sweep.figures(log(geometric(20e-6, 1.025)), "tt", targets_file(tmp_path))
    assert f["step_max_pct"] == pytest.approx(2.5, abs=1e-6)
    assert f["step_min_pct"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("where", [0, 30])
def test_largest_and_smallest_step_found_at_either_end(tmp_path, where):
    gm = geometric(20e-6, 1.02)
    for k in range(where + 1, 32):
        gm[k] *= 1.015          # one step of 3.53 %
    other = 29 if where == 0 else 1
    for k in range(other + 1, 32):
        gm[k] *= 1 / 1.015      # one step of 0.49 %
    f = trim_sweep.figures(log(gm), "tt", targets_file(tmp_path))
    assert f["step_max_pct"] == pytest.approx(100 * (1.02 * 1.015 - 1), abs=1e-6)
    assert f["step_min_pct"] == pytest.approx(100 * (1.02 / 1.015 - 1), abs=1e-6)


def test_a_step_down_reads_negative(tmp_path):
    gm = geometric(20e-6, 1.02)
    gm[16:] = [g * 0.97 for g in gm[16:]]
    assert trim_sweep.figures(log(gm), "tt", targets_file(tmp_path))["step_min_pct"] < 0


def test_span_in_codes_by_hand(tmp_path):
    gm = geometric(TARGET / 1.03 ** 2.5, 1.03)
    f = trim_sweep.figures(log(gm), "tt", targets_file(tmp_path))
    assert f["span_low_codes"] == pytest.approx(2.5, abs=1e-6)
    assert f["span_high_codes"] == pytest.approx(31 - 2.5, abs=1e-6)
    gm = geometric(TARGET * 1.03 ** 0.5, 1.01)
    f = trim_sweep.figures(log(gm), "tt", targets_file(tmp_path))
    assert f["span_low_codes"] == pytest.approx(-0.5, abs=1e-6)
    assert f["span_high_codes"] == pytest.approx(math.log(1.03 ** 0.5 * 1.01 ** 31) / math.log(1.03), abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_in_either_order(tmp_path, order):
    a = ("m.xdut.ma", 0.5, 0.38, 2e-6, 6, 8)
    b = ("m.xdut.mb", 0.5, 0.41, 2e-6, 6, 8)
    pair = [a, b] if order == 0 else [b, a]
    f = trim_sweep.figures(log(geometric(20e-6, 1.02), {7: pair}), "tt", targets_file(tmp_path))
    assert f["margin_v"] == pytest.approx(0.09)
    assert "m.xdut.mb" in f["where"] and "code 7" in f["where"]


def test_switches_idle_devices_and_the_ota_are_left_out(tmp_path):
    left_out = [("m.xdut.mswitch", 0.001, 0.3, 1e-6, 4, 0.5),
                ("m.xdut.mpullup", 0.3, 1.8, 4e-7, 0.5, 20),
                ("m.xdut.msense", 0.016, 0.05, 4e-7, 4, 1),
                ("m.xdut.moff", 0.0, 0.06, 1e-13, 4, 2),
                ("m.xota.mload", 0.1, 0.3, 2e-6, 3, 6)]
    f = trim_sweep.figures(log(geometric(20e-6, 1.02), {3: left_out}), "tt", targets_file(tmp_path))
    assert f["margin_v"] == pytest.approx(0.8)


def test_a_current_source_just_under_the_idle_threshold_is_judged(tmp_path):
    weak = [("m.xdut.mweak", 0.05, 0.06, 2e-9, 4, 2)]
    f = trim_sweep.figures(log(geometric(20e-6, 1.02), {5: weak}), "tt", targets_file(tmp_path))
    assert f["margin_v"] == pytest.approx(-0.01)


def test_missing_code_fails(tmp_path):
    text = log(geometric(20e-6, 1.02)).replace("trim code 12 gm_eff", "trim kode 12 gm_eff")
    with pytest.raises(trim_sweep.LogError, match="missing"):
        trim_sweep.figures(text, "tt", targets_file(tmp_path))


def test_garbled_gm_fails(tmp_path):
    text = log(geometric(20e-6, 1.02)).replace("trim code 4 gm_eff 2", "trim code 4 gm_eff x2")
    with pytest.raises(trim_sweep.LogError):
        trim_sweep.figures(text, "tt", targets_file(tmp_path))


def test_duplicate_code_fails(tmp_path):
    text = log(geometric(20e-6, 1.02)) + "trim code 4 gm_eff 2e-05\n"
    with pytest.raises(trim_sweep.LogError, match="twice"):
        trim_sweep.figures(text, "tt", targets_file(tmp_path))


def test_missing_operating_point_fails(tmp_path):
    text = log(geometric(20e-6, 1.02)).replace("margins at code 9\n", "")
    with pytest.raises(trim_sweep.LogError):
        trim_sweep.figures(text, "tt", targets_file(tmp_path))


def test_too_few_judged_devices_fail(tmp_path):
    text = log(geometric(20e-6, 1.02))
    cut = text.replace("m.xdut.mf0 ", "m.xota.mf0 ")
    with pytest.raises(trim_sweep.LogError, match="biased devices"):
        trim_sweep.figures(cut, "tt", targets_file(tmp_path))


def test_corner_without_target_fails(tmp_path):
    with pytest.raises(trim_sweep.LogError, match="no row"):
        trim_sweep.figures(log(geometric(20e-6, 1.02)), "ss_hot", targets_file(tmp_path, corner="tt"))


def test_committed_targets_cover_the_specification():
    import tomllib
    spec = tomllib.loads((ROOT / "signoff" / "filter.limits.toml").read_text())
    for corner in spec["corner"]:
        need = trim_sweep.targets(corner["name"])
        assert 20e-6 < need["schematic"] < need["extracted"] < 40e-6


def test_script_exits_non_zero_without_corner_or_log(tmp_path):
    script = ROOT / "benches" / "trim_sweep.py"
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    r = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_CORNER" in r.stderr
    r = subprocess.run([sys.executable, str(script)], env=env | {"SIGNOFF_CORNER": "tt"}, capture_output=True,
                       text=True)
    assert r.returncode != 0


def test_skipped_sizes_are_the_bias_switches_and_start_up_only():
    """Every MOSFET of the schematic by (w, l): the skipped sizes hold the switches, the cascodes that steer,
    and the start-up devices, and nothing else."""
    import re

    text = (ROOT / "netlists" / "bias_cgm.spice").read_text()
    sizes: dict[tuple[float, float], set[str]] = {}
    for name, model, w, l in re.findall(r"^x(\w+)\n\+ [^\n]*\n\+ (sky130_fd_pr__[np]fet\w+)\n\+ w='([\d.]+)' l='([\d.]+)'",
                                        text, re.M):
        sizes.setdefault((float(w), float(l)), set()).add(re.sub(r"\d+$", "", name))
    switches = {"ss", "on", "dp", "cb", "pu", "ms"}
    for size, names in sizes.items():
        assert (size in trim_sweep.SKIP) == bool(names & switches), (size, names)
        if size in trim_sweep.SKIP:
            assert names <= switches, (size, names)
    assert set(trim_sweep.SKIP) <= set(sizes)
