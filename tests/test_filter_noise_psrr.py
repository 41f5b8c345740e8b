import cmath
import math

import numpy as np
import pytest

from study import filter_noise, filter_psrr

K_T = 1.380649e-23 * 300.15


# noise shares from the integrated plot

def test_shares_keep_each_device_total_and_drop_its_sources():
    values = {"onoise_total": 5e-6,
              "onoise_total.m.xdut.xota1.xpair.xma.msky": 3e-6,
              "onoise_total.m.xdut.xota1.xpair.xma.msky.id": 2.9e-6,
              "onoise_total.m.xdut.xota1.xpair.xma.msky.1overf": 0.5e-6,
              "onoise_total_r.xdut.xota1.xdegeneration.xsegment1.x0.rbody": 4e-6,
              "onoise_total_r.xdut.xota1.xdegeneration.xsegment1.x0.rbody_thermal": 4e-6}
    got = filter_noise.shares(values)
    assert got == {"m.xdut.xota1.xpair.xma.msky": 3e-6, "r.xdut.xota1.xdegeneration.xsegment1.x0.rbody": 4e-6}
    assert filter_noise.grouped(got)["OTA1"] == pytest.approx(5e-6)


@pytest.mark.parametrize("bad", [-1e-9, math.nan])
def test_a_negative_or_missing_share_fails(bad):
    with pytest.raises(filter_noise.NoiseError):
        filter_noise.shares({"onoise_total.m.xdut.xbias.xms2.msky": bad, "onoise_total.m.xdut.xota1.x.m": 1e-6})


def test_no_shares_fail():
    with pytest.raises(filter_noise.NoiseError):
        filter_noise.shares({"onoise_total": 1e-6})


def test_groups_by_block():
    got = filter_noise.grouped({"m.xdut.xota4.xload.xm1.msky": 3e-6, "m.xdut.xota4.xpair.xma.msky": 4e-6,
                                "m.xdut.xbias.xtails.xm7.msky": 1e-6, "m.xdut.xota10.x.msky": 2e-6})
    assert got["OTA4"] == pytest.approx(5e-6)
    assert got["bias"] == pytest.approx(1e-6)
    assert got["OTA1"] == 0
    assert got["other"] == pytest.approx(2e-6)


def test_share_of_a_cut_name_must_be_one_device():
    shares = {"m.xdut.xbias.xms2.msky130_fd_pr__nfet": 3e-9, "m.xdut.xbias.xms.msky130_fd_pr__nfet": 1e-9}
    assert filter_noise.share_of("m.xdut.xbias.xms2.msk", shares) == "3"
    with pytest.raises(filter_noise.NoiseError):
        filter_noise.share_of("m.xdut.xbias.xms", shares)


def test_linear_devices_pick_only_those_below_saturation_that_conduct():
    devices = [{"name": "sw", "vds": 0.001, "vdsat": 0.9, "id": 5e-7},
               {"name": "sat", "vds": 1.0, "vdsat": 0.05, "id": 2.7e-6},
               {"name": "off", "vds": 0.0, "vdsat": 0.04, "id": 2e-15}]
    assert [d["name"] for d in filter_noise.linear_devices(devices)] == ["sw"]


# the estimate on the ideal network

def test_one_integrator_closed_on_itself_gives_kt_over_c():
    # white 4kT gm into C with gm across it: the output noise is kT/C; the transimpedance of node 4 alone
    # with the other nodes held by huge capacitors stands in for it
    gm, c = 30e-6, 4e-12
    f = np.logspace(0, 10, 4001)
    k4 = filter_noise.node_factors([1.0, 1.0, 1.0, c], gm, f)[3]
    assert k4 == pytest.approx(1.0, rel=0.01)


def test_white_estimate_is_the_sum_of_n_k_kt_over_c():
    gm, n = 30.14e-6, 3.0
    c = [16.2e-12, 16.5e-12, 11.5e-12, 3.8e-12]
    f = np.logspace(2, 9, 3001)
    s_i = np.full(len(f), 4 * K_T * n * gm)
    factors = filter_noise.node_factors(c, gm, f)
    expected = math.sqrt(sum(n * k * K_T / cj for k, cj in zip(factors, c)))
    assert filter_noise.estimate(f, s_i, c, gm) == pytest.approx(expected, rel=1e-9)
    # an integrator's share is near kT/C: a V-for-V^2 slip or a lost factor of 4 is far outside
    assert expected == pytest.approx(math.sqrt(n * K_T * sum(1 / cj for cj in c)), rel=0.05)


@pytest.mark.parametrize("f, d", [([1.0], [1.0]), ([2.0, 1.0], [1.0, 1.0]), ([1.0, 2.0], [1.0, math.nan])])
def test_integrate_refuses_a_bad_grid(f, d):
    with pytest.raises(filter_noise.NoiseError):
        filter_noise.integrate(np.array(f), np.array(d))


def test_integrate_a_line():
    f = np.linspace(0, 10, 11)
    assert filter_noise.integrate(f, 2 * f) == pytest.approx(100.0)


def test_spectrum_file_garbled_or_missing_fails(tmp_path):
    with pytest.raises(filter_noise.NoiseError):
        filter_noise.read_spectrum(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 2e-12\n2e3 nan-ish\n")
    with pytest.raises(filter_noise.NoiseError):
        filter_noise.read_spectrum(bad)


# supply paths

def test_rejection_in_db():
    assert filter_psrr.rejection_db(1.0, 0.01) == pytest.approx(40.0)
    assert filter_psrr.rejection_db(0.01, 1.0) == pytest.approx(-40.0)


def test_superposition_error():
    parts = {"a": 1 + 0j, "b": 1j}
    assert filter_psrr.superposition(parts, 1 + 1j) == pytest.approx(0.0)
    assert filter_psrr.superposition(parts, 1 + 0j) == pytest.approx(1.0)
    with pytest.raises(filter_psrr.PathError):
        filter_psrr.superposition(parts, 0j)


def test_largest_path_in_both_orders():
    assert filter_psrr.largest({"bias": 2e-3, "wiring": cmath.rect(1e-3, 1)}) == "bias"
    assert filter_psrr.largest({"wiring": cmath.rect(3e-3, 1), "bias": 2e-3}) == "wiring"
    with pytest.raises(filter_psrr.PathError):
        filter_psrr.largest({})


def test_phasor_missing_fails():
    assert filter_psrr.phasor({"all_re": 1.0, "all_im": -2.0}, "all") == 1 - 2j
    with pytest.raises(filter_psrr.PathError):
        filter_psrr.phasor({"all_re": 1.0}, "all")


def test_split_filter_keeps_the_block_connection():
    # the split subcircuit wires the OTAs as lf4_filter does, each on its own supply
    lines = filter_psrr.split_filter()
    otas = [ln.split() for ln in lines if ln.startswith("xota")]
    assert [o[1:4] for o in otas] == [["in", "v2", "v1"], ["v1", "v3", "v2"], ["v2", "out", "v3"],
                                      ["v3", "out", "out"]]
    assert [o[7] for o in otas] == ["vdd_ota1", "vdd_ota2", "vdd_ota3", "vdd_ota4"]
