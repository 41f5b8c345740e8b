import math

import pytest

from study.bias_reach import CODES, crossings, margins, nearest, read_codes, response_name
from study.lf4_ota import FC


def rising(first=320e3, step=0.024):
    """fc against code with steps alternating 1.5 step and 0.5 step, so no two steps are equal"""
    out = [first]
    for code in range(1, CODES):
        out.append(out[-1] * (1 + step * (1.5 if code % 2 else 0.5)))
    return out


def write_codes(folder, fcs):
    grid = [455 * 10 ** (k / 50) for k in range(201)]
    for code, fc in enumerate(fcs):
        rows = [f"{f:.8e} {-10 * math.log10(1 + (f / fc) ** 8):.8e}" for f in grid]
        (folder / response_name(code)).write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_nearest_code_of_unequal_steps(order):
    fcs = rising()
    if order == "falling":
        fcs = fcs[::-1]
    errors = [abs(f - FC) for f in fcs]
    assert nearest(fcs) == errors.index(min(errors))
    assert fcs[nearest(fcs)] == pytest.approx(FC, rel=0.024)


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("side", [-1, 1])
def test_nearest_code_either_side_of_the_midpoint(order, side):
    fcs = rising()
    if order == "falling":
        fcs = fcs[::-1]
    pair = next((c, c + 1) for c in range(CODES - 1) if min(fcs[c], fcs[c + 1]) < FC < max(fcs[c], fcs[c + 1]))
    below, above = sorted(pair, key=lambda c: fcs[c])
    middle = (fcs[below] + fcs[above]) / 2
    target = middle * (1 + side * 1e-6)
    assert nearest(fcs, target) == (above if side > 0 else below)


def test_margin_of_two_codes():
    below, above = margins(FC / 1.03 ** 2, FC * 1.03 ** 5)
    assert below == pytest.approx(2.00, abs=1e-9)
    assert above == pytest.approx(5.00, abs=1e-9)


def test_margin_negative_when_the_end_misses():
    below, above = margins(FC * 1.03, FC / 1.03)
    assert below == pytest.approx(-1.0) and above == pytest.approx(-1.0)


def test_crossings_read_back(tmp_path):
    fcs = rising()
    write_codes(tmp_path, fcs)
    found = crossings(read_codes(tmp_path))
    assert [f / g for f, g in zip(found, fcs)] == pytest.approx([1.0] * CODES, abs=2e-3)


def test_missing_response_raises(tmp_path):
    write_codes(tmp_path, rising())
    (tmp_path / response_name(17)).unlink()
    with pytest.raises(RuntimeError, match="code 17"):
        read_codes(tmp_path)


@pytest.mark.parametrize("garble", ["words", "truncated", "nan"])
def test_garbled_response_raises(tmp_path, garble):
    write_codes(tmp_path, rising())
    path = tmp_path / response_name(9)
    lines = path.read_text().splitlines()
    if garble == "words":
        lines[40] = "frequency vdb(v4)"
    elif garble == "truncated":
        lines = lines[:5]
    else:
        lines[40] = "4.55e+03 nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="code 9"):
        read_codes(tmp_path)


def test_flat_response_raises(tmp_path):
    write_codes(tmp_path, rising())
    grid = [455 * 10 ** (k / 50) for k in range(201)]
    (tmp_path / response_name(3)).write_text("".join(f"{f:.8e} -0.1\n" for f in grid))
    with pytest.raises(RuntimeError, match="code 3"):
        crossings(read_codes(tmp_path))
