"""Transistor-level runs of ota_deg candidates in the filter's LF connection: the OTA study of docs/ota.md.

Four OTAs with their tails fed by bench sinks and one cascode replica, at each node a capacitor of the node's
total less its OTA capacitance (the first sizing's counts, or the built array), at the specification's
corners. The tail current is searched at each corner until fc is 455 kHz, then landed 1.5 % high and low,
and the deviation read at each landing.
PYTHONPATH=. .venv/bin/python -m study.lf4_ota [--candidates ...] [--leads ...] [--offset N] [--network] writes
build/study/ota/ and prints the tables. Without --leads each candidate runs at its own lead.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

from baocel import spice
from baocel.blocks import lf4_filter
from baocel.pdk import PDK_ROOT, mim_area_model
from baocel.sizing.butterworth import butterworth, magnitude_db

ROOT = Path(__file__).resolve().parent.parent
LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous"
LIMITS = ROOT / "signoff" / "filter.limits.toml"
WORK = ROOT / "build" / "study" / "ota"

FC = 455e3
LANDING = 0.015
VDD = 3.3
# C1..C4 of the first sizing, units of 14.09 um, on which the loads were compared; the built array is
# library.LF4_MIM
COUNTS = (40, 41, 28, 10)
UNIT_SIDE = 14.09
SCHEMATIC_LIGHT = 0.075     # the schematic lacks each unit's wiring share, 26 to 35 fF of 405.6 fF


@dataclass(frozen=True)
class Candidate:
    name: str
    wl: float = 3.0         # load finger
    ll: float = 6.0
    nl: int = 2
    wc: float = 8.0         # cascode finger
    lc: float = 0.5
    nc: int = 2
    segments: int = 4       # degeneration, segments of 1.41 x 23.2 um
    pair_fingers: int = 6   # input pair, fingers of 10/2 a device
    lead_pf: float = 0.81   # two anti-parallel MIM units
    replica: float = 2.5    # replica length over the load's
    feedforward_pf: float = 0.0   # MIM from the mirror's diode node da to the source tb
    built_array: bool = False     # C1..C4 of the built array, else the first counts


@lru_cache(maxsize=None)
def corners() -> dict[str, dict]:
    spec = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in spec["corner"]}


def corner_header(c: dict, mismatch: bool = False, extra: tuple[Path, ...] = ()) -> str:
    """The kit's continuous models at a corner given as process, res, cap, temp and vdd."""
    res, cap = c.get("res", "nom"), c.get("cap", "nom")
    lines = [f".param mc_mm_switch={int(mismatch)} mc_pr_switch=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
    names = (f"parameters_fet_{c['process']}", f"parameters_res_{res}", f"parameters_cap_{cap}",
             "models_global", "models_fet", "models_diodes", "models_resistors", "models_capacitors")
    for path in [LIB / f"{name}.spice" for name in names] + list(extra):
        if not path.is_file():
            raise FileNotFoundError(f"the kit file {path} is missing (PDK_ROOT?)")
        lines.append(f".include {path}")
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def header(corner: str, mismatch: bool = False) -> str:
    """corner_header of one of the specification's corners"""
    return corner_header(corners()[corner], mismatch)


def mim_side(c_farad: float) -> float:
    """The square MIM side (um) of c_farad at the nominal corner, from the kit's area model."""
    ca, dw = mim_area_model("nom")
    return math.sqrt(c_farad / ca) - dw


def junctions(w: float) -> str:
    """Drain and source areas and perimeters of one finger, as the schematic generator writes them."""
    return f"ad={w * 0.29:g} as={w * 0.29:g} pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g}"


def feedforward(k: Candidate) -> str:
    if not k.feedforward_pf:
        return ""
    side = mim_side(k.feedforward_pf * 1e-12)
    return f"xcf da tb sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}\n"


def ota_subckt(k: Candidate) -> str:
    lead = ""
    if k.lead_pf:
        side = mim_side(k.lead_pf * 1e-12 / 2)
        lead = (f"xca ta tb sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}\n"
                f"xcb tb ta sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}\n")
    res = [f"xr{i} r{i} r{i + 1} vss sky130_fd_pr__res_high_po w=1.41 l=23.2" for i in range(k.segments)]
    res = "\n".join(res).replace(" r0 ", " ta ").replace(f" r{k.segments} ", " tb ")
    return f"""
.subckt ota_{k.name} inp inn out ta tb vcasc vdd vss
xma da inp ta vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 m={k.pair_fingers} mult={k.pair_fingers} ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb out inn tb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 m={k.pair_fingers} mult={k.pair_fingers} ad=2.9 as=2.9 pd=20.58 ps=20.58
{res}
{lead}{feedforward(k)}xm1 p1 da vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={k.wl} l={k.ll} nf=1 m={k.nl} mult={k.nl} {junctions(k.wl)}
xm2 p2 da vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={k.wl} l={k.ll} nf=1 m={k.nl} mult={k.nl} {junctions(k.wl)}
xm3 da vcasc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={k.wc} l={k.lc} nf=1 m={k.nc} mult={k.nc} {junctions(k.wc)}
xm4 out vcasc p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w={k.wc} l={k.lc} nf=1 m={k.nc} mult={k.nc} {junctions(k.wc)}
.ends
"""


def replica(k: Candidate, node: str = "vcasc", sink: str = "irep", current: str = "{itail}",
            name: str = "xrep") -> str:
    """The cascode replica, a diode of the load's width and k.replica times its length, and its sink."""
    return (f"{name} {node} {node} vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={k.wl} l={k.ll * k.replica:g} "
            f"nf=1 m={k.nl} mult={k.nl}\n{sink} {node} 0 {current}\n")


# OTA j: non-inverting input, inverting input, output (the LF connection, F: f12 = f23 = f34 = f44 = 1)
TAPS = lf4_filter.TAPS

# node j: OTA j's output, and the inputs that V_j drives
NODE_LOAD = {1: ("out1", "inp2"), 2: ("out2", "inn1", "inp3"), 3: ("out3", "inn2", "inp4"),
             4: ("out4", "inn3", "inn4")}


def one_ota(k: Candidate, itail: float) -> str:
    """One OTA on the supply, its tails and replica at itail."""
    return f""".param itail={itail}
vdd vdd 0 {{vdd}}
xo inp inn out ta tb vcasc vdd 0 ota_{k.name}
{replica(k)}ita ta 0 {{itail}}
itb tb 0 {{itail}}
"""


def node_caps_deck(k: Candidate, corner: str, itail: float) -> str:
    """One OTA biased at balance; its input and output capacitance at 455 kHz, printed in fF."""
    return f"""node capacitance of ota_{k.name}
{header(corner)}{ota_subckt(k)}
{one_ota(k, itail)}vinp inp 0 {{vdd/2}} ac 1
vinn inn 0 {{vdd/2}}
vout out 0 {{vdd/2}}
.control
set num_threads=1
ac lin 1 455k 455k
let c_inp_ff = 1e15*imag(-i(vinp))/(2*pi*455e3)
print c_inp_ff
alter vinp ac=0
alter vout ac=1
ac lin 1 455k 455k
let c_out_ff = 1e15*imag(-i(vout))/(2*pi*455e3)
print c_out_ff
.endc
.end
"""


def lf_deck(k: Candidate, corner: str, itail: float, caps_f: list[float], points: int = 200) -> str:
    otas = "\n".join(f"xo{j + 1} {p} {n} {o} ta{j + 1} tb{j + 1} vcasc vdd 0 ota_{k.name}\n"
                     f"ita{j + 1} ta{j + 1} 0 {{itail}}\nitb{j + 1} tb{j + 1} 0 {{itail}}"
                     for j, (p, n, o) in enumerate(TAPS))
    caps = "\n".join(f"xc{j + 1} v{j + 1} 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side(c):.4f} l={mim_side(c):.4f}"
                     for j, c in enumerate(caps_f))
    return f"""LF filter of four ota_{k.name}
{header(corner)}{ota_subckt(k)}
.param itail={itail}
vdd vdd 0 {{vdd}}
vin in 0 {{vdd/2}} ac 1
{otas}
{replica(k)}{caps}
.control
set num_threads=1
op
print v(v4) v(vcasc)
ac dec {points} 455 4.55meg
wrdata lf.txt vdb(v4)
.endc
.end
"""


def admittance_deck(k: Candidate, corner: str, itail: float, points: int = 200) -> str:
    """One OTA at balance: Gm(jf) with the output held, its output and one input's admittance."""
    return f"""small-signal admittances of ota_{k.name}
{header(corner)}{ota_subckt(k)}
{one_ota(k, itail)}vinp inp 0 {{vdd/2}} ac 0.5
vinn inn 0 {{vdd/2}} ac -0.5
vout out 0 {{vdd/2}} ac 0
.control
set num_threads=1
set wr_singlescale
ac dec {points} 455 4.55meg
wrdata gm.txt i(vout)
alter vinp ac = 0
alter vinn ac = 0
alter vout ac = 1
ac dec {points} 455 4.55meg
wrdata yout.txt -i(vout)
alter vout ac = 0
alter vinp ac = 1
ac dec {points} 455 4.55meg
wrdata yin.txt -i(vinp)
.endc
.end
"""


def read_complex(path: Path) -> tuple[list[float], list[complex]]:
    f, v = [], []
    for line in path.read_text().split("\n"):
        parts = line.split()
        if len(parts) == 3:
            f.append(float(parts[0]))
            v.append(complex(float(parts[1]), float(parts[2])))
    if len(f) < 10:
        raise RuntimeError(f"{path} holds {len(f)} points")
    return f, v


def network_check(k: Candidate, corner: str = "tt", view: str = "extracted") -> dict:
    """The transistor-level deviation at the centre landing beside the network's, computed from the
    OTA's own Gm(jf), output and input admittances with the same capacitors, retrimmed to 455 kHz."""
    import numpy as np

    from study import network

    point = landed(k, corner, view, FC, "centre")
    itail = point["itail_ua"] * 1e-6
    _, where = run(admittance_deck(k, corner, itail), WORK / k.name / f"{corner}_{view}_admittances")
    f, gm = read_complex(where / "gm.txt")
    _, y_out = read_complex(where / "yout.txt")
    _, y_in = read_complex(where / "yin.txt")
    f, gm, y_out, y_in = map(np.array, (f, gm, y_out, y_in))
    level = {"high": "high", "low": "low"}.get(corners()[corner].get("cap", "nom"), "nom")
    ca, dw = mim_area_model(level)
    mims = np.array([ca * (mim_side(c) + dw) ** 2 for c in capacitors(k, view)])
    nodes = 2j * math.pi * f[:, None] * mims[None, :] + y_out[:, None] \
        + np.array(network.DRIVEN)[None, :] * y_in[:, None]
    scale, db = network.landed(f, gm, nodes, FC)
    return {"itail_ua": point["itail_ua"], "transistor_db": point["deviation_db"],
            "network_db": network.deviation(f, db), "network_scale": scale,
            "network_worst_db": network.worst(f, gm, nodes)}


def run(deck: str, folder: Path) -> tuple[dict[str, float], Path]:
    return spice.values(spice.run(deck, folder, timeout=300)), folder


def read_response(path: Path) -> list[tuple[float, float]]:
    out = []
    for line in path.read_text().split("\n"):
        parts = line.split()
        if len(parts) == 2:
            out.append((float(parts[0]), float(parts[1])))
    if len(out) < 10:
        raise RuntimeError(f"{path} holds {len(out)} points")
    return out


def fc_of(resp: list[tuple[float, float]]) -> float:
    """The first crossing 3.01 dB below the gain at 10 kHz, above 10 kHz, interpolated in log f."""
    ref = min(resp, key=lambda p: abs(math.log(p[0] / 10e3)))[1]
    level = ref - 3.01
    prev = None
    for f, g in resp:
        if f > 10e3 and prev and prev[1] >= level > g:
            t = (prev[1] - level) / (prev[1] - g)
            return math.exp(math.log(prev[0]) + t * math.log(f / prev[0]))
        prev = (f, g)
    raise RuntimeError("the response never falls 3.01 dB below its 10 kHz gain")


def deviation(resp: list[tuple[float, float]]) -> float:
    b = butterworth(4)
    window = [(f, g) for f, g in resp if 1e3 <= f <= FC * (1 + 1e-6)]
    if abs(window[-1][0] - FC) > 1.0:
        raise RuntimeError(f"the window ends at {window[-1][0]} Hz, not at 455 kHz")
    return max(abs(g - magnitude_db(b, f / FC)) for f, g in window)


@lru_cache(maxsize=None)
def node_caps(k: Candidate) -> tuple[float, float]:
    """(input, output) capacitance of one OTA at tt and 2.7 uA, in F."""
    v, _ = run(node_caps_deck(k, "tt", 2.7e-6), WORK / k.name / f"node_caps_{os.getpid()}")
    return v["c_inp_ff"] * 1e-15, v["c_out_ff"] * 1e-15


def built_totals() -> tuple[list[float], list[float]]:
    """Each node's total in the built filter (the array's units and wiring, the extracted OTAs, the block's
    wiring, the middle of the output load) and the schematic's units with that load, in F."""
    from baocel import library
    from baocel.sizing import design

    array = library.lf4_units()
    load = [0.0] * (len(array.counts) - 1) + [design.LOAD_F]
    units = [n * array.unit_f for n in array.counts]
    totals = [u + w + p for u, w, p in zip(units, array.wiring_f, design.node_parasitics("tt"))]
    return totals, [u + x for u, x in zip(units, load)]


def capacitors(k: Candidate, view: str) -> list[float]:
    """The MIM device at each node: the node's total less its OTA capacitance. On the first counts the
    total is the units alone, and the schematic's units lack their wiring share and sit light; on the
    built array the schematic view holds the units and the load, the OTAs adding their own."""
    c_in, c_out = node_caps(k)
    ota = [c_out + c_in * (len(NODE_LOAD[j]) - 1) for j in range(1, len(COUNTS) + 1)]
    if k.built_array:
        totals, schematic = built_totals()
        return schematic if view == "schematic" else [t - c for t, c in zip(totals, ota)]
    ca, dw = mim_area_model("nom")
    unit = ca * (UNIT_SIDE + dw) ** 2
    out = []
    for n, c in zip(COUNTS, ota):
        mim = n * unit - c
        out.append(mim * (1 - SCHEMATIC_LIGHT) if view == "schematic" else mim)
    return out


def landed(k: Candidate, corner: str, view: str, target: float, tag: str) -> dict:
    """Tail current searched (secant in log I against log fc) until fc is target within 0.05 %."""
    caps = capacitors(k, view)
    folder = WORK / k.name / f"{corner}_{view}_{tag}"
    history = []
    itail = 2.7e-6
    for step in range(12):
        _, where = run(lf_deck(k, corner, itail, caps), folder / f"step{step}")
        resp = read_response(where / "lf.txt")
        fc = fc_of(resp)
        history.append((itail, fc))
        if abs(fc / target - 1) < 5e-4:
            return {"itail_ua": itail * 1e6, "fc_khz": fc / 1e3, "deviation_db": deviation(resp),
                    "steps": step + 1}
        if len(history) < 2:
            slope = 0.5
        else:
            (i0, f0), (i1, f1) = history[-2], history[-1]
            slope = math.log(f1 / f0) / math.log(i1 / i0) if i1 != i0 and f1 != f0 else 0.5
            slope = min(max(slope, 0.1), 1.5)
        itail = min(max(itail * (target / fc) ** (1 / slope), 0.2e-6), 40e-6)
    raise RuntimeError(f"{k.name} {corner} {view}: fc did not land at {target} Hz: {history}")


def study_point(args: tuple) -> dict:
    k, corner, view = args
    row = {"candidate": k.name, "corner": corner, "view": view}
    centre = landed(k, corner, view, FC, "centre")
    high = landed(k, corner, view, FC * (1 + LANDING), "high")
    low = landed(k, corner, view, FC * (1 - LANDING), "low")
    row.update(itail_ua=centre["itail_ua"], dev_centre=centre["deviation_db"],
               dev_high=high["deviation_db"], dev_low=low["deviation_db"],
               dev_worst=max(centre["deviation_db"], high["deviation_db"], low["deviation_db"]),
               itail_high_ua=high["itail_ua"], itail_low_ua=low["itail_ua"])
    return row


def offset_deck(k: Candidate, seed: int, itail: float = 2.7e-6) -> str:
    """One mismatch sample of one OTA, output held at vdd/2: I_out over gm_eff, in mV."""
    return f"""offset of ota_{k.name}, sample {seed}
{header("tt", mismatch=True)}.option seed={seed}
{ota_subckt(k)}
{one_ota(k, itail)}vinp inp 0 {{vdd/2}} ac 0.5
vinn inn 0 {{vdd/2}} ac -0.5
vout out 0 {{vdd/2}}
.control
set num_threads=1
op
let iout = i(vout)
ac lin 1 1k 1k
let offset_mv = 1e3*op1.iout/real(i(vout))
print offset_mv
.endc
.end
"""


def offset_sample(args: tuple) -> float:
    k, seed = args
    v, _ = run(offset_deck(k, seed), WORK / k.name / "offset" / f"s{seed}")
    return v["offset_mv"]


def offset_sigma(k: Candidate, samples: int = 200, jobs: int = 2) -> tuple[float, float]:
    """(mean, sigma) in mV of the OTA's offset over seeds 1..samples."""
    import statistics

    with ProcessPoolExecutor(jobs) as ex:
        values = list(ex.map(offset_sample, [(k, seed) for seed in range(1, samples + 1)]))
    return statistics.mean(values), statistics.stdev(values)


def built_lead_pf() -> float:
    from baocel import library
    from baocel.sizing.design import mim_unit

    return 2 * mim_unit(library.OTA_LEAD_SIDE) * 1e12


CANDIDATES = {
    "review_2l6": Candidate("review_2l6", wl=2, ll=6, replica=2.5),
    # the built cell: its lead grew from 0.81 to 0.88 pF (two units of 14.7 um) when the filter was laid out
    "load_3l6": Candidate("load_3l6", lead_pf=built_lead_pf(), built_array=True),
    "load_3l6_first": Candidate("load_3l6_first"),
    "load_3l6_r3": Candidate("load_3l6_r3", segments=3),
    "pair120_3l6": Candidate("pair120_3l6", pair_fingers=12),
    "load_2l10": Candidate("load_2l10", wl=2, ll=10, replica=2.0),
    "load_3l8": Candidate("load_3l8", wl=3, ll=8, replica=2.5),
    "load_3l7": Candidate("load_3l7", wl=3, ll=7),
    "load_2p5l7": Candidate("load_2p5l7", wl=2.5, ll=7, replica=2.0, wc=16),
    "load_2p5l6p5": Candidate("load_2p5l6p5", wl=2.5, ll=6.5, replica=2.3, wc=16),
    "review_20l8x4": Candidate("review_20l8x4", wl=5, ll=8, nl=4, replica=2.5),
}


def network_point(args: tuple) -> dict:
    k, corner = args
    return {"candidate": k.name, "corner": corner, **network_check(k, corner)}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.lf4_ota")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--candidates", default=",".join(CANDIDATES))
    ap.add_argument("--leads", help="pF, a list; each candidate's own lead if left out")
    ap.add_argument("--feedforward", default="0", help="pF from da to ta, a list")
    ap.add_argument("--corners", default=",".join(corners()))
    ap.add_argument("--views", default="extracted,schematic")
    ap.add_argument("--offset", type=int, default=0, help="offset samples of each candidate load, then stop")
    ap.add_argument("--network", action="store_true",
                    help="the network's deviation beside the transistor run's, extracted view, then stop")
    args = ap.parse_args(argv)
    if args.offset:
        print("candidate,offset_mean_mv,offset_sigma_mv")
        for name in args.candidates.split(","):
            mean, sigma = offset_sigma(CANDIDATES[name], args.offset, args.jobs)
            print(f"{name},{mean:.3f},{sigma:.3f}")
        return 0
    candidates = []
    for name in args.candidates.split(","):
        for lead in map(float, args.leads.split(",")) if args.leads else [None]:
            for ff in map(float, args.feedforward.split(",")):
                k = CANDIDATES[name]
                tag = name if lead is None else f"{name}_c{lead:g}"
                tag += f"_f{ff:g}" if ff else ""
                lead_pf = k.lead_pf if lead is None else lead
                candidates.append(replace(k, name=tag.replace(".", "p"), lead_pf=lead_pf, feedforward_pf=ff))
    if args.network:
        points = [(k, c) for k in candidates for c in args.corners.split(",")]
        with ProcessPoolExecutor(args.jobs) as ex:
            rows = list(ex.map(network_point, points))
        print("candidate,corner,itail_ua,transistor_db,network_db,network_worst_db")
        for r in rows:
            print(f"{r['candidate']},{r['corner']},{r['itail_ua']:.3f},{r['transistor_db']:.3f},"
                  f"{r['network_db']:.3f},{r['network_worst_db']:.3f}")
        return 0
    points = [(k, c, view) for k in candidates for view in args.views.split(",") for c in args.corners.split(",")]
    with ProcessPoolExecutor(args.jobs) as ex:
        rows = list(ex.map(study_point, points))
    print("candidate,corner,view,itail_ua,itail_low_ua,itail_high_ua,dev_low,dev_centre,dev_high,dev_worst")
    for r in rows:
        print(f"{r['candidate']},{r['corner']},{r['view']},{r['itail_ua']:.3f},{r['itail_low_ua']:.3f},"
              f"{r['itail_high_ua']:.3f},{r['dev_low']:.3f},{r['dev_centre']:.3f},{r['dev_high']:.3f},"
              f"{r['dev_worst']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
