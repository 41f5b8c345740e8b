"""lf4_filter's output noise at tt: the devices that are on without saturating, each device's share of the
integrated noise, and the estimate from the node capacitances and the OTA's own output noise.

PYTHONPATH=. .venv/bin/python -m study.filter_noise writes build/study/filter/noise/report.md; it reads signoff's
extraction of lf4_filter and ota_deg (signoff extract signoff/filter.toml lf4_filter ota_deg).
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from study.crossings import RES_CELLS
from study.gm_span import table
from study.lf4_ota import ROOT, corner_header, corners, run

sys.path.insert(0, str(ROOT / "benches"))
import filter_decks  # noqa: E402
from margin import listing  # noqa: E402

K_B = 1.380649e-23
SCHEMATIC = ROOT / "netlists" / "lf4_filter.spice"
EXTRACTED = ROOT / "build" / "extracted" / "lf4_filter.spice"
EXTRACTED_OTA = ROOT / "build" / "extracted" / "ota_deg.spice"
WORK = ROOT / "build" / "study" / "filter" / "noise"
CORNER = "tt"
CODE = 15                  # signoff's trim code at tt
SPOT = 100e3               # white-noise point of the OTA
ON_MARGIN = 0.0            # V: |vds| below |vdsat| by more than this counts as linear
BLOCKS = (("xota1", "OTA1"), ("xota2", "OTA2"), ("xota3", "OTA3"), ("xota4", "OTA4"), ("xbias", "bias"))


class NoiseError(ValueError):
    pass


def band_line() -> str:
    start, stop = filter_decks.NOISE_BAND
    return f"noise v(out) vin dec {filter_decks.NOISE_POINTS} {start:g} {stop:g} 1"


def filter_deck(netlist: Path, code: int = CODE) -> str:
    """The filter at the code, its operating point listed, then the noise with each device's share."""
    c = corners()[CORNER]
    lines = [f"lf4_filter noise breakdown at {CORNER}, code {code}", corner_header(c, extra=(RES_CELLS,)).rstrip(),
             f".include {netlist}", "vdd vdd 0 {vdd}", "vin in 0 {vdd/2} ac 1",
             "xdut in out t0 t1 t2 t3 t4 vdd 0 lf4_filter"]
    lines += [f"vt{b} t{b} 0 {c['vdd'] * (code >> b & 1):g}" for b in range(filter_decks.BITS)]
    lines += [".control", "set num_threads=1", "op", "show m : vgs vth vds vdsat id", band_line(),
              "print onoise_total", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def ota_deck(itail: float, netlist: Path) -> str:
    """ota_deg alone with noiseless bench sinks, the output held at vdd/2: its output current noise, read
    through a noiseless 1 Ohm copy of i(vout), and gm_eff."""
    c = corners()[CORNER]
    lines = [f"ota_deg output current noise at {CORNER}, {itail * 1e6:.3f} uA a tail",
             corner_header(c, extra=(RES_CELLS,)).rstrip(), f".include {netlist}",
             "vdd vdd 0 {vdd}", "xdut inp inn out ta tb vcasc vdd 0 ota_deg",
             "xrep vcasc vcasc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=15 nf=1 m=2 mult=2",
             f"irep vcasc 0 {itail:.6e}", f"ita ta 0 {itail:.6e}", f"itb tb 0 {itail:.6e}",
             "vinp inp 0 {vdd/2} ac 1", "vinn inn 0 {vdd/2}", "vout out 0 {vdd/2}",
             "fsense sense 0 vout 1", "rsense sense 0 1 noisy=0",
             ".control", "set num_threads=1", "op", f"ac lin 1 {SPOT:g} {SPOT:g}",
             "let gm_eff_us = 1e6*mag(i(vout))", "print gm_eff_us",
             f"noise v(sense) vinp dec {filter_decks.NOISE_POINTS} {filter_decks.NOISE_BAND[0]:g} "
             f"{filter_decks.NOISE_BAND[1]:g}",
             "setplot previous", "wrdata ota_noise.txt onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def linear_devices(devices: list[dict], margin: float = ON_MARGIN) -> list[dict]:
    """Devices below saturation, |vds| < |vdsat|, that carry current: the switches and pull-ups."""
    return [d for d in devices if abs(d["vds"]) < abs(d["vdsat"]) - margin and abs(d["id"]) > 1e-12]


def shares(values: dict[str, float]) -> dict[str, float]:
    """Each device's integrated output noise (V rms) from the integrated plot: MOSFETs print as
    onoise_total.DEVICE and resistors as onoise_total_DEVICE, each followed by its own sources (DEVICE.id,
    DEVICE_thermal, ...), which are left to the device's total."""
    names = {m[1]: v for name, v in values.items() if (m := re.fullmatch(r"onoise_total[._](.+)", name))}
    out = {}
    for device, v in names.items():
        parent = re.match(r"(.+)[._][^._]+$", device)
        if parent and parent[1] in names:
            continue
        out[device] = v
    if not out:
        raise NoiseError("no device's share in the integrated noise plot")
    bad = {d: v for d, v in out.items() if not math.isfinite(v) or v < 0}
    if bad:
        raise NoiseError(f"shares that are negative or not finite: {bad}")
    return out


def share_of(shown: str, device_shares: dict[str, float]) -> str:
    found = [v for d, v in device_shares.items() if d.startswith(shown)]
    if len(found) != 1:
        raise NoiseError(f"{len(found)} devices in the noise plot begin {shown}")
    return f"{found[0] * 1e9:.3g}"


def grouped(device_shares: dict[str, float]) -> dict[str, float]:
    """Quadrature sums by block (the four OTAs, the bias, anything else), in V rms."""
    sums = {label: 0.0 for _, label in BLOCKS} | {"other": 0.0}
    for device, v in device_shares.items():
        label = next((lb for key, lb in BLOCKS if f".xdut.{key}." in f".{device.split('.', 1)[-1]}."), "other")
        sums[label] += v * v
    return {k: math.sqrt(s) for k, s in sums.items()}


def transimpedances(f: np.ndarray, c: list[float], gm: float) -> np.ndarray:
    """|Z_j(f)|^2 from a current into node j to V4 on the ideal LF network, shape (len(f), 4)."""
    out = np.empty((len(f), 4))
    for n, fk in enumerate(f):
        y = 2j * math.pi * fk * np.array(c)
        a = np.array([[y[0], gm, 0, 0], [-gm, y[1], gm, 0], [0, -gm, y[2], gm], [0, 0, -gm, y[3] + gm]])
        out[n] = abs(np.linalg.inv(a)[3]) ** 2
    return out


def integrate(f: np.ndarray, density: np.ndarray) -> float:
    """Trapezoid in f of a density over the grid."""
    if len(f) < 2 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("the spectrum is not on a rising grid of finite values")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f)))


def node_factors(c: list[float], gm: float, f: np.ndarray) -> list[float]:
    """K_j = 4 gm C_j times the integral of |Z_j|^2: white current noise 4kT n gm into node j gives
    n K_j kT/C_j at the output (K = 1 for one integrator closed on itself)."""
    z2 = transimpedances(f, c, gm)
    return [4 * gm * c[j] * integrate(f, z2[:, j]) for j in range(4)]


def estimate(f: np.ndarray, s_i: np.ndarray, c: list[float], gm: float) -> float:
    """Output noise in V rms: the OTA's own current noise density s_i (A^2/Hz over f) into every node."""
    z2 = transimpedances(f, c, gm)
    return math.sqrt(integrate(f, s_i * z2.sum(axis=1)))


def read_spectrum(path: Path) -> tuple[np.ndarray, np.ndarray]:
    rows = []
    try:
        for line in path.read_text().splitlines():
            words = line.split()
            if words:
                rows.append((float(words[0]), float(words[1])))
    except (OSError, ValueError, IndexError) as e:
        raise NoiseError(f"{path}: {e}") from e
    if len(rows) < 2:
        raise NoiseError(f"{path} holds no spectrum")
    f, v = np.array(rows).T
    return f, v


def main(argv: list[str] | None = None) -> int:
    from baocel.sizing import design
    from study.lf4_ota import built_totals

    argparse.ArgumentParser(prog="study.filter_noise").parse_args(argv)
    for path in (SCHEMATIC, EXTRACTED, EXTRACTED_OTA):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
    start = time.monotonic()

    # the breakdown on the schematic, whose devices keep their names
    values, folder = run(filter_deck(SCHEMATIC), WORK / "schematic")
    total = values.get("onoise_total")
    if total is None:
        raise NoiseError("the schematic's run printed no onoise_total")
    block = (folder / "run.log").read_text().split("onoise_total =", 1)[0]
    devices = listing(block, ("vgs", "vth", "vds", "vdsat", "id"))
    linear = linear_devices(devices)
    device_shares = shares(values)
    groups = grouped(device_shares)
    summed = math.sqrt(sum(v * v for v in device_shares.values()))
    if abs(summed / total - 1) > 0.01:
        raise NoiseError(f"the shares add up to {summed * 1e6:.2f} uVrms in quadrature, the total is "
                         f"{total * 1e6:.2f}")
    pair = [d for d in devices if ".xota1.xpair." in d["name"]]
    if not pair:
        raise NoiseError("no input pair device of OTA1 in the listing")
    itail = abs(pair[0]["id"])

    extracted = run(filter_deck(EXTRACTED), WORK / "extracted")[0].get("onoise_total")
    if extracted is None:
        raise NoiseError("the extraction's run printed no onoise_total")

    # the OTA's own noise, extracted, at the tail current of the filter at its code
    ota_values, ota_folder = run(ota_deck(itail, EXTRACTED_OTA), WORK / "ota")
    gm = ota_values["gm_eff_us"] * 1e-6
    f, density = read_spectrum(ota_folder / "ota_noise.txt")
    s_i = density ** 2
    temp = corners()[CORNER]["temp"] + 273.15
    spot = int(np.argmin(abs(np.log(f / SPOT))))
    n_spot = s_i[spot] / (4 * K_B * temp * gm)

    # the extracted totals; the noise bench has no load on out
    c = built_totals()[0]
    c[3] -= design.LOAD_F
    factors = node_factors(c, gm, f)
    per_node = [math.sqrt(n_spot * k * K_B * temp / cj) for k, cj in zip(factors, c)]
    white = math.sqrt(sum(v * v for v in per_node))
    plain = math.sqrt(sum(n_spot * K_B * temp / cj for cj in c))
    colored = estimate(f, s_i, c, gm)
    bias_fraction = groups["bias"] ** 2 / total ** 2
    otas_alone = extracted * math.sqrt(1 - bias_fraction)
    elapsed = time.monotonic() - start

    band = (f"from {filter_decks.NOISE_BAND[0]:g} Hz to {filter_decks.NOISE_BAND[1]:g} Hz, "
            f"{filter_decks.NOISE_POINTS} points a decade")
    parts = ["# lf4_filter noise at tt",
             f"lf4_filter at {CORNER}, code {CODE}, input at vdd/2, no load on out, the noise integrated {band}. "
             f"Extraction (build/extracted/lf4_filter.spice): {1e6 * extracted:.2f} uVrms. Schematic "
             f"(netlists/lf4_filter.spice): {1e6 * total:.2f} uVrms.",
             "## Devices below saturation",
             "On the schematic. ngspice's `show` cuts the names short; the share is that of the device whose "
             "name begins so.",
             table(["device", "vgs (V)", "vth (V)", "vds (V)", "vdsat (V)", "id (A)", "share (nVrms)"],
                   [[d["name"], f"{d['vgs']:.3f}", f"{d['vth']:.3f}", f"{d['vds']:.3f}", f"{d['vdsat']:.3f}",
                     f"{d['id']:.3e}", share_of(d["name"], device_shares)] for d in linear]),
             "## Shares by block",
             f"On the schematic: the shares of all {len(device_shares)} devices add up to {1e6 * summed:.2f} "
             "uVrms in quadrature. The estimate puts the extracted OTA's own white current noise, 4kT n gm_eff, "
             "into node j, where it gives n K_j kT/C_j at the output, with the extracted node totals; the "
             "schematic's units lack their wiring share, so its nodes are 4 to 8 % lighter and its kT/C noise "
             "2 to 4 % higher in volts. The OTA's run has noiseless bench tails, so the tail sinks stand in the bias's "
             "share.",
             table(["block", "uVrms", "share of the power (%)", "estimate (uVrms)"],
                   [[k, f"{1e6 * v:.2f}", f"{100 * v * v / total ** 2:.1f}",
                     f"{1e6 * per_node[int(k[-1]) - 1]:.2f}" if k.startswith("OTA") else ""]
                    for k, v in groups.items()]),
             "## Largest devices", table(["device", "uVrms"], [[d, f"{1e6 * v:.2f}"] for d, v in sorted(
                 device_shares.items(), key=lambda kv: -kv[1])[:12]]),
             "## Estimate", table(["quantity", "value"], [
                 ["tail current (uA)", f"{itail * 1e6:.3f}"], ["gm_eff at 100 kHz (uS)", f"{gm * 1e6:.3f}"],
                 ["OTA output noise at 100 kHz (pA/rtHz)", f"{1e12 * density[spot]:.3f}"],
                 ["excess noise factor n at 100 kHz", f"{n_spot:.3f}"],
                 *[[f"C{j + 1} (pF), K{j + 1}", f"{cj * 1e12:.3f}, {k:.3f}"] for j, (cj, k) in
                   enumerate(zip(c, factors))],
                 ["sqrt(sum n kT/C_j) (uVrms)", f"{1e6 * plain:.2f}"],
                 ["sqrt(sum n K_j kT/C_j) (uVrms)", f"{1e6 * white:.2f}"],
                 ["the OTA's own spectrum into every node (uVrms)", f"{1e6 * colored:.2f}"],
                 ["the extraction's run less the bias's share of the schematic (uVrms)", f"{1e6 * otas_alone:.2f}"],
                 ["the extraction's run (uVrms)", f"{1e6 * extracted:.2f}"]]),
             f"Four runs in {elapsed:.0f} s."]
    text = "\n\n".join(parts) + "\n"
    (WORK / "report.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
