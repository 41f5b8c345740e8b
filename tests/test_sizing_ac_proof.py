"""The AC proof in ngspice (baocel/sizing/ac_proof.py): ideal integrators against 1 / |A(s)|, and the
sensitivity S_tau2 of equation (41) against a central difference of two ngspice runs. One ngspice run
serves every test of this file; the planted networks of the last tests run in a deck of their own."""

from __future__ import annotations

import pytest

from baocel import spice
from baocel.sizing import ac_proof
from baocel.sizing.mlf import Structure


@pytest.fixture(scope="module")
def proof(tmp_path_factory):
    nets = ac_proof.networks()
    freqs, resp = ac_proof.run(tmp_path_factory.mktemp("ac_proof"), nets)
    return nets, freqs, resp


def test_every_practical_network_is_one_over_the_determinant(proof):
    nets, freqs, resp = proof
    assert len(freqs) >= 50 and any(abs(f - ac_proof.FC) < 1e-6 for f in freqs)
    worst = ac_proof.worst_errors(freqs, resp, nets)
    assert len(worst) == 11                      # ten circuits, circuit 1 twice
    assert max(worst.values()) <= ac_proof.REL_TOL, worst


def test_sensitivity_by_central_difference(proof):
    nets, freqs, resp = proof
    f, pairs = ac_proof.sensitivity_check(freqs, resp, nets)
    assert abs(f - 455e3 * 10 ** -0.1) < 1 and len(pairs) == 4     # the grid point nearest 0.8 f_c
    for fd, eq41 in pairs:
        assert abs(fd - eq41) <= ac_proof.FD_TOL * abs(eq41)
        # a factor of 2 or a sign would be off by 1 or more
        assert abs(2 * fd - eq41) > 0.5 * abs(eq41) and abs(-fd - eq41) > 0.5 * abs(eq41)


def test_a_wrong_network_is_caught(tmp_path):
    """Planted in the test: the LF solution simulated on circuit 3's wiring, and the LF network with C2
    moved by 5 ppm (about |S_tau2| x 5e-6 = 1e-5 of H near f_c, just past the 1e-6 limit)."""
    lf = next(n for n in ac_proof.networks() if n.structure == ac_proof.LF and not n.scale)
    wired = ac_proof.Network("wired", Structure.parse("f12 f24 f34 f44"), lf.tau)
    moved = ac_proof.Network("moved", ac_proof.LF, lf.tau, (1, 1 + 5e-6, 1, 1))
    freqs, resp = ac_proof.run(tmp_path, [wired, moved])
    for net in (wired, moved):
        worst = max(abs(h - ac_proof.theory(ac_proof.LF, lf.tau, f)) / abs(ac_proof.theory(ac_proof.LF, lf.tau, f))
                    for f, h in zip(freqs, resp[net.label]))
        assert worst > ac_proof.REL_TOL, (net.label, worst)


@pytest.mark.parametrize("where", [0, -1])
def test_worst_error_is_found_at_either_end(where):
    lf = next(n for n in ac_proof.networks() if n.structure == ac_proof.LF and not n.scale)
    freqs = [455.0 * 10 ** (k / 10) for k in range(51)]
    resp = [ac_proof.theory(ac_proof.LF, lf.tau, f) for f in freqs]
    resp[where] *= 1 + 2e-6      # just past the 1e-6 limit, at the first or the last frequency
    resp[len(resp) // 2] *= 1 + 1e-7
    worst = ac_proof.worst_errors(freqs, {lf.label: resp}, [lf])[lf.label]
    assert abs(worst - 2e-6) < 1e-9 and worst > ac_proof.REL_TOL


def test_garbled_or_short_output_fails():
    row = " ".join(["1.0"] * 5)
    with pytest.raises(ValueError, match="a row of 5"):
        ac_proof.parse(row + "\n", ["a", "b", "c"])
    with pytest.raises(ValueError, match="fewer than 50"):
        ac_proof.parse(row + "\n", ["a", "b"])
    with pytest.raises(ValueError):
        ac_proof.parse("1.0 x 2.0\n" * 60, ["a"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="not on PATH"):
        ac_proof.run(tmp_path)


def test_a_failing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ac_proof, "deck", lambda nets: "broken deck\nq1 a b c nomodel\n.end\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ac_proof.run(tmp_path)
