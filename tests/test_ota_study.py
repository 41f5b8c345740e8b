import math

import numpy as np
import pytest

from study import lf4_ota, network

CHOSEN = lf4_ota.CANDIDATES["load_3l6"]


def test_ideal_network_detuned_three_percent():
    # every tau scaled by 1/0.97: fc 3 % low and 0.56 dB of deviation (architecture 7.4)
    f = network.frequencies(200)
    ideal = np.array(network.TAU) * network.GM / (2 * math.pi * network.FC) / 0.97
    nodes = network.ideal_nodes(f, ideal, np.zeros(len(f)))
    db = 20 * np.log10(abs(network.response(f, np.full(len(f), network.GM), nodes)))
    assert network.fc_of(f, db) / network.FC - 1 == pytest.approx(-0.03, abs=2e-4)
    assert network.deviation(f, db) == pytest.approx(0.56, abs=0.01)


def test_deviation_window_must_end_at_455k():
    f = np.array([1e3, 1e4, 1e5, 4.4e5])
    with pytest.raises(ValueError):
        network.deviation(f, np.zeros(len(f)))


def test_fc_needs_a_crossing():
    f = network.frequencies(20)
    with pytest.raises(ValueError):
        network.fc_of(f, np.zeros(len(f)))


def test_fc_is_the_first_crossing():
    f = np.array([1e3, 1e4, 2e5, 3e5, 4e5, 5e5])
    db = np.array([0.0, 0.0, -4.0, 0.0, -4.0, -10.0])
    assert 1e4 < network.fc_of(f, db) < 2e5


@pytest.mark.parametrize("landing", [0.015, -0.015])
def test_chosen_ota_at_tt_with_landing_error(landing):
    row = lf4_ota.landed(CHOSEN, "tt", "extracted", lf4_ota.FC * (1 + landing), f"test_{landing:+}")
    assert abs(row["fc_khz"] / 455 - 1 - landing) < 1e-3
    assert row["deviation_db"] <= 0.40


def test_network_agrees_with_transistor_run_at_tt():
    check = lf4_ota.network_check(CHOSEN, "tt")
    assert abs(check["network_db"] - check["transistor_db"]) <= 0.1


def test_trim_that_runs_out_of_range_fails():
    f = network.frequencies(50)
    ideal = np.array(network.TAU) * network.GM / (2 * math.pi * network.FC)
    nodes = network.ideal_nodes(f, ideal, np.zeros(len(f)))
    with pytest.raises(ValueError):
        network.landed(f, np.full(len(f), network.GM), nodes, network.FC * 3)


def test_chosen_candidate_is_the_built_cell():
    # the study's subcircuit stands for ota_deg: its sizes must follow the library's
    from baocel import library
    from baocel.sizing.design import mim_unit

    assert library.OTA_LOAD == f"mirror_pfet_w{CHOSEN.wl:g}l{CHOSEN.ll:g}_{CHOSEN.nl}to{CHOSEN.nl}"
    assert (CHOSEN.wc, CHOSEN.lc, CHOSEN.nc) == (library.OTA_CASCODE_W, library.OTA_CASCODE_L,
                                                  library.OTA_CASCODE_FINGERS)
    assert CHOSEN.segments == library.RES_DEGENERATION_SEGMENTS
    assert CHOSEN.lead_pf == pytest.approx(2 * mim_unit(library.OTA_LEAD_SIDE) * 1e12)
    assert CHOSEN.built_array


def test_benches_replica_is_the_candidates():
    from pathlib import Path

    line = (f"xrep vcasc vcasc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={CHOSEN.wl:g} "
            f"l={CHOSEN.ll * CHOSEN.replica:g} nf=1 m={CHOSEN.nl} mult={CHOSEN.nl}")
    benches = Path(__file__).resolve().parents[1] / "benches"
    for name in ("ota_small", "ota_linear", "ota_offset", "ota_margin"):
        assert line in (benches / f"{name}.sp").read_text(), name
