import math

import pytest

from study.filter_crossings import judge, rows
from study.filter_sweep import BENCH, CODES, circuit, crossings, deck, nearest

GRID = [455 * 10 ** (k / 200) for k in range(801)]


def response(gain):
    return [(f, gain(f)) for f in GRID]


def row(name):
    return next(r for r in rows() if r["name"] == name)


@pytest.mark.parametrize("fcs, code", [
    ([450e3, 461e3], 0),
    ([461e3, 450e3], 1),
    ([449e3, 460e3], 1),
    ([460e3, 449e3], 0),
])
def test_nearest_code_of_unequal_distances(fcs, code):
    assert nearest(fcs) == code


def test_nearest_code_of_a_tie_is_the_lower():
    assert nearest([440e3, 450e3, 460e3, 470e3]) == 1


def test_fc_is_the_first_of_three_crossings():
    def wavy(f):
        if f < 50e3 or f > 400e3:
            return 0.0
        return -5 * math.sin(3 * math.pi * math.log(f / 50e3) / math.log(8))

    first = 50e3 * 8 ** (math.asin(3.01 / 5) / (3 * math.pi))
    assert crossings([response(wavy)])[0] == pytest.approx(first, rel=1e-3)


def test_fc_of_a_response_that_never_crosses():
    with pytest.raises(RuntimeError, match="code 0"):
        crossings([response(lambda f: -2 * f / GRID[-1])])


def test_fc_of_a_butterworth():
    fc = 455e3 * 1.0123
    fcs = crossings([response(lambda f: -10 * math.log10(1 + (f / fc) ** 8))])
    assert fcs[0] == pytest.approx(fc, rel=5e-4)


@pytest.mark.parametrize("name", ["fc_error", "atten_910k", "deviation_loaded", "trim_span_low"])
def test_judge_either_side_of_each_limit(name):
    r = row(name)
    for bound, inward in (("min", 1), ("max", -1)):
        if bound in r:
            assert judge(r, {r["figure"]: r[bound] + inward * 1e-3})[0]
            assert not judge(r, {r["figure"]: r[bound] - inward * 1e-3})[0]


@pytest.mark.parametrize("value", [None, math.nan])
def test_judge_fails_a_missing_figure(value):
    r = row("deviation")
    figures = {} if value is None else {r["figure"]: value}
    met, note = judge(r, figures)
    assert not met and "deviation" in note


def test_rows_leave_out_mismatch_and_stretch():
    names = {r["name"] for r in rows()}
    assert {"fc_error", "gain_10k", "atten_910k", "deviation", "deviation_loaded", "trim_span_low",
            "trim_span_high"} <= names
    assert not any(r.get("samples") or r.get("stretch") for r in rows())


def test_sweep_deck_drives_every_code():
    text = deck("tt")
    assert text.count("wrdata ") == CODES
    assert "alter vt4 dc = 3.3" in text and ".control" not in circuit(BENCH)
    assert any(line.startswith("xdut ") for line in circuit(BENCH))


def test_the_signed_off_crossing_is_the_studys():
    """The crossing that signoff/filter.toml adds as a corner reads the conditions of the crossings study."""
    import tomllib

    from study.crossings import CROSSINGS
    from study.filter_crossings import CONFIG

    added = {c["name"]: c for c in tomllib.loads(CONFIG.read_text()).get("corner", [])}
    assert added, f"{CONFIG} adds no corner"
    for name, corner in added.items():
        assert {k: corner[k] for k in ("process", "res", "cap", "temp", "vdd")} == CROSSINGS[name], name


def test_flat_probes_name_inner_nets_as_the_extraction_does():
    from study.filter_crossings import EXTRACTED, bench_deck, flat_probes

    assert flat_probes("v(xdut.xbias.r) v(xdut.v1) v(out)") == "v(xdut.xbias_r) v(xdut.v1) v(out)"
    assert flat_probes("v(xdut.xota1.xpair.s)") == "v(xdut.xota1_xpair_s)"
    corner = {"process": "tt", "temp": 27, "vdd": 3.3}
    assert "v(xdut.xbias_r)" in bench_deck("supply", corner, "at tt", EXTRACTED)
    assert "v(xdut.xbias.r)" in bench_deck("supply", corner, "at tt")
