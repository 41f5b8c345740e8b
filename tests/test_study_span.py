import tomllib

import pytest

from study.crossings import CROSSINGS, LEAST_MARGIN, verdict
from study.gm_span import MARGIN, OutsideSweep, local_exponents, log_sweep, need, trim_span, widened
from study.lf4_ota import LIMITS


def power_law(currents, scale, exponent):
    return [scale * (i / 1e-6) ** exponent for i in currents]


def test_log_sweep_ends_and_ratio():
    currents = log_sweep(0.5e-6, 20e-6, 25)
    assert len(currents) == 25
    assert currents[0] == pytest.approx(0.5e-6) and currents[-1] == pytest.approx(20e-6)
    ratios = {round(b / a, 9) for a, b in zip(currents, currents[1:])}
    assert len(ratios) == 1


def test_need_on_a_power_law_is_exact():
    currents = log_sweep(0.5e-6, 20e-6, 25)
    values = power_law(currents, 10e-6, 0.5)
    current, exponent = need(currents, values, 30e-6)
    assert current == pytest.approx(9e-6, rel=1e-9)
    assert exponent == pytest.approx(0.5, rel=1e-9)
    assert local_exponents(currents, values) == pytest.approx([0.5] * 25)


def test_exponent_between_points_is_interpolated():
    currents = [1e-6, 2e-6, 4e-6, 8e-6]
    values = [1.0, 2.0, 2.0 * 2 ** 0.5, 4.0]
    current, exponent = need(currents, values, 2.0 * 2 ** 0.25)
    assert current == pytest.approx(2e-6 * 2 ** 0.5)
    assert exponent == pytest.approx(0.625)


@pytest.mark.parametrize("goal", [5e-6, 200e-6])
def test_need_outside_the_sweep_raises(goal):
    currents = log_sweep(0.5e-6, 20e-6, 25)
    with pytest.raises(OutsideSweep):
        need(currents, power_law(currents, 10e-6, 0.5), goal)


def test_need_rejects_a_non_positive_value():
    with pytest.raises(ValueError):
        need([1e-6, 2e-6, 4e-6], [1.0, -2.0, 3.0], 1.5)


def test_widened_follows_the_exponent():
    assert widened(2e-6, 0.5, 1.03 ** 2) == pytest.approx(2e-6 * 1.03 ** 4)
    assert widened(2e-6, 0.25, 1 / 1.03 ** 2) == pytest.approx(2e-6 / 1.03 ** 8)
    with pytest.raises(ValueError):
        widened(2e-6, 0.0, 1.03)


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_span_picks_the_ends_in_either_order(order):
    points = {"a": (1.5e-6, 0.6), "b": (2.7e-6, 0.5), "c": (6.0e-6, 0.35)}
    span = trim_span({name: points[name] for name in order})
    assert (span["low"], span["high"]) == ("a", "c")
    assert span["span"] == pytest.approx(4.0)
    assert span["bottom"] == pytest.approx(1.5e-6 * MARGIN ** (-1 / 0.6))
    assert span["top"] == pytest.approx(6.0e-6 * MARGIN ** (1 / 0.35))
    assert span["span_margin"] == pytest.approx(span["top"] / span["bottom"])
    assert span["top_step"] == pytest.approx(1.03 ** (1 / 0.35) - 1)
    assert span["top_step"] > span["bottom_step"]


def test_span_needs_two_corners():
    with pytest.raises(ValueError):
        trim_span({"tt": (2.7e-6, 0.5)})


def test_verdict_at_and_below_the_limit():
    assert verdict(LEAST_MARGIN) == "pass"
    assert verdict(0.25) == "pass"
    assert verdict(0.034) == "fail by 0.066 V"


def test_crossings_lie_in_the_specification_ranges():
    spec = tomllib.loads(LIMITS.read_text())
    temps = {c["temp"] for c in spec["corner"]}
    processes = {c["process"] for c in spec["corner"]}
    for name, c in CROSSINGS.items():
        assert c["process"] in processes and c["temp"] in (min(temps), max(temps)), name
        assert c["res"] == c["cap"] and c["res"] in ("low", "high"), name
        assert c["vdd"] in (3.0, 3.3), name
    listed = {(c["process"], c["res"], c["temp"], c["vdd"]) for c in spec["corner"] if "res" in c}
    assert not listed & {(c["process"], c["res"], c["temp"], c["vdd"]) for c in CROSSINGS.values()}
