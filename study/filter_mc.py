"""lf4_filter's spread of |H| over mismatch samples beside the Schoeffler sensitivities of its LF structure,
and the trim's yield with mismatch, on signoff's extraction of the block.

PYTHONPATH=. .venv/bin/python -m study.filter_mc [--samples 40] [--jobs 4] [--plot] writes the runs and
schoeffler_mc.md under build/study/filter/mc/; with --plot it also writes docs/schoeffler_mc.png, whose PNG
text names this generator. --from-runs rebuilds the report (and the plot) from the runs already there.

The sensitivities are equation (41) of "Structure Generation and Design of Multiple Loop Feedback
OTA-Grounded Capacitor Filters" (Sun and Fidler), section V, on the 455 kHz design's taus. Re S_tau_j(jw)
is d ln|H| / d ln tau_j, so independent taus of relative sigma sigma_j spread |H| by
8.686 sqrt(sum_j (Re S_tau_j)^2 sigma_j^2) dB, and a relative change shared by every tau by
8.686 |sum_j Re S_tau_j| times its sigma. H depends on s tau_j alone, so sum_j S_tau_j = d ln H / d ln w.
"""

from __future__ import annotations

import argparse
import csv
import json
import math
import re
import statistics
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import mpmath as mp
import numpy as np

from baocel import spice
from baocel.library import lf4_units
from baocel.sizing.design import FC, LF, lf_design
from baocel.sizing.mlf import response as lf_response
from baocel.sizing.sensitivity import s_tau
from study.crossings import RES_CELLS
from study.gm_span import table
from study.lf4_ota import ROOT, corner_header, corners

sys.path.insert(0, str(ROOT / "benches"))
import filter_decks  # noqa: E402

FILTER = ROOT / "build" / "extracted" / "lf4_filter.spice"
OTA = ROOT / "build" / "extracted" / "ota_deg.spice"
PAIR = ROOT / "netlists" / "pair_abba_w60l2_split.spice"
MIM = ROOT / "netlists" / "mim_u12p06_4_2.spice"
OTA_BENCH = ROOT / "benches" / "ota_small.sp"
PAIR_BENCH = ROOT / "benches" / "pair_gm.sp"
MIM_BENCH = ROOT / "benches" / "mim_unit.sp"
SIGNOFF = ROOT / "build" / "signoff"
FILTER_VALUES = SIGNOFF / "filter" / "spec" / "values.csv"
TAIL_RUNS = SIGNOFF / "filter" / "spec" / "bias_tails"
MIRROR_RUNS = SIGNOFF / "primitives" / "spec" / "mirror_tail"
WORK = ROOT / "build" / "study" / "filter" / "mc"
PLOT = ROOT / "docs" / "schoeffler_mc.png"

MAX_JOBS = 4
FIXED_CODE = 15                     # the tt trim code without mismatch (signoff's run)
CORNERS = ("tt", "ff_cold", "ss_hot")
LOAD_PF = filter_decks.LOAD_RANGE_PF[1]
BAND = (1e3, 2e6)
POINTS = (0.1, 0.5, 1.0, 2.0)       # f / fc of the table
AGREE = 0.30
LANDING_PCT = 1.5
FC_ERROR_PCT = 4.0
DEVIATION_DB = 0.5
DB = 20 / math.log(10)              # 8.686 dB a neper

TAIL = 2.7e-6                       # the OTA's design current a tail
TAIL_STEPS = tuple(1.03 ** k for k in range(-3, 4))
OUTPUTS = 8                         # tails that share the common current
MIM_UNITS_MEASURED = 4              # units on c1 of the mim_unit bench
MM_CMIM = 4.7e-3                   # the kit's sw_mm_cmim: a unit's sigma times its side in um
MIM_DW_UM = 0.15                   # the kit's sw_cap_mim_dw at nom, added to the side

FIXED = "fixed.txt"
TRIMMED = "trimmed.txt"
LIGHT = "light.txt"
LIGHT_MARK = "light end of the load range"
REPORT = "schoeffler_mc.md"
SHAPE = ("trim_code", "fc_error_pct", "gain_10k_db", "atten_910k_db", "deviation_db")
STEP = ("fc_code_hz", "fc_next_hz")


class RunError(RuntimeError):
    pass


# reading runs

def fine_grid() -> list[float]:
    return filter_decks.grid(filter_decks.FINE)


def read_response(path: Path, grid: list[float] | None = None) -> list[tuple[float, float]]:
    """(f, dB) as wrdata wrote them. A missing file, a line that is not two numbers, a value that is not
    finite or a frequency off the fine sweep raises."""
    grid = fine_grid() if grid is None else grid
    if not path.is_file():
        raise RunError(f"{path} is missing")
    out = []
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            f, g = (float(x) for x in line.split())
        except ValueError:
            raise RunError(f"{path}, line {n}: {line.strip()!r} is not a frequency and a gain") from None
        if not (math.isfinite(f) and math.isfinite(g)):
            raise RunError(f"{path}, line {n}: a value that is not finite")
        out.append((f, g))
    if len(out) != len(grid):
        raise RunError(f"{path} holds {len(out)} points, not the {len(grid)} of the sweep")
    for (f, _), expected in zip(out, grid):
        if abs(f / expected - 1) > 1e-6:
            raise RunError(f"{path}: a point at {f:g} Hz where the sweep has {expected:g} Hz")
    return out


def figures(log: str, names: tuple[str, ...], where: str) -> dict[str, float]:
    values = spice.values(log)
    missing = [n for n in names if n not in values]
    if missing:
        raise RunError(f"{where}: the log prints no {', '.join(missing)}")
    return {n: values[n] for n in names}


TAILS_LINE = re.compile(r"^tails (\S+) (\S+) A", re.M)


def tail_ratio(log: str, where: str) -> float:
    """I_tb1 / I_ta1 - 1 from the line that benches/bias_tails.sp echoes."""
    found = TAILS_LINE.findall(log)
    if len(found) != 1:
        raise RunError(f"{where}: {len(found)} tails lines, not one")
    try:
        a, b = (float(x) for x in found[0])
    except ValueError:
        raise RunError(f"{where}: the tails line does not read as two currents") from None
    if not (a and b and math.isfinite(a) and math.isfinite(b)):
        raise RunError(f"{where}: a tail current of {a} or {b} A")
    return b / a - 1


def signoff_runs(folder: Path, read, samples: int = 40) -> list[float]:
    """One figure from each of signoff's samples at tt (folders tt_sample_1 ..)."""
    out = []
    for seed in range(1, samples + 1):
        log = folder / f"tt_sample_{seed}" / "run.log"
        if not log.is_file():
            raise RunError(f"{log} is missing: signoff's samples of that bench have not run")
        out.append(read(log.read_text(), str(log)))
    return out


def signoff_value(row: str, path: Path, where: str | None = None) -> float:
    """A row's figure in signoff's values.csv, at one corner where the row has several."""
    if not path.is_file():
        raise RunError(f"{path} is missing: signoff has not run")
    with path.open() as f:
        for r in csv.DictReader(f):
            if r["row"] == row and where in (None, r["where"]):
                return float(r["value"])
    raise RunError(f"{path} holds no row {row}" + (f" at {where}" if where else ""))


# statistics over samples

def sigma(values: list[float]) -> float:
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise ValueError(f"a sigma needs two samples or more, not {len(values)}")
    return statistics.stdev(values)


def interpolate(resp: list[tuple[float, float]], f: float) -> float:
    """dB at f, straight in log f between the points about it."""
    for (f0, g0), (f1, g1) in zip(resp, resp[1:]):
        if f0 <= f <= f1:
            return g0 + (g1 - g0) * math.log(f / f0) / math.log(f1 / f0)
    raise ValueError(f"{f:g} Hz lies outside the response, {resp[0][0]:g} to {resp[-1][0]:g} Hz")


def spread(responses: list[list[tuple[float, float]]], band=BAND) -> list[tuple[float, float]]:
    """(f, sigma of |H| in dB over the samples) at each point of the common grid inside band."""
    if len(responses) < 2:
        raise ValueError(f"a spread needs two samples or more, not {len(responses)}")
    freqs = [f for f, _ in responses[0]]
    if any([f for f, _ in r] != freqs for r in responses[1:]):
        raise ValueError("the samples lie on different frequency grids")
    return [(f, sigma([r[k][1] for r in responses])) for k, f in enumerate(freqs) if band[0] <= f <= band[1]]


def spread_at(responses: list[list[tuple[float, float]]], f: float) -> float:
    return sigma([interpolate(r, f) for r in responses])


# prediction

def design_tau() -> tuple[float, ...]:
    return lf_design().tau


def sensitivities(w: float, tau=None) -> list[complex]:
    """S_tau_j(j w) of the LF structure, equation (41), w normalised to the cut-off."""
    tau = design_tau() if tau is None else tau
    return [complex(s_tau(LF, tau, j, mp.mpc(0, w))) for j in range(LF.n)]


def slope(w: float, tau=None, step: float = 1e-5) -> complex:
    """d ln H / d ln w by a central difference of H(j w) solved numerically (baocel.sizing.mlf.response)."""
    tau = design_tau() if tau is None else tau
    up = lf_response(LF, tau, 1j * w * math.exp(step))
    down = lf_response(LF, tau, 1j * w * math.exp(-step))
    return complex(np.log(up / down)) / (2 * step)


def independent_db(s: list[complex], sigmas: list[float]) -> float:
    """8.686 sqrt(sum_j (Re S_j)^2 sigma_j^2)."""
    if len(s) != len(sigmas):
        raise ValueError(f"{len(s)} sensitivities against {len(sigmas)} sigmas")
    return DB * math.sqrt(sum((x.real * g) ** 2 for x, g in zip(s, sigmas)))


def common_db(s: list[complex], shared: float) -> float:
    """8.686 |sum_j Re S_j| shared, for one relative change that every tau takes."""
    return DB * abs(sum(x.real for x in s)) * shared


def total_db(*terms: float) -> float:
    return math.sqrt(sum(t * t for t in terms))


def landing_sigma(step: float) -> float:
    """sigma of a landing spread evenly over one step: s / sqrt(12)."""
    return step / math.sqrt(12)


def pair_part(ratio_sigma: float, outputs: int = OUTPUTS) -> float:
    """Relative sigma of one OTA's tail current (the mean of its two tails) against the mean of all the
    tails, from the sigma of the ratio of its two tails. Each tail holds ratio_sigma / sqrt(2) of its own;
    the mean of two less the mean of all keeps (1/2 - 1/outputs) of one tail's variance."""
    return ratio_sigma / math.sqrt(2) * math.sqrt(0.5 - 1 / outputs)


def node_part(unit_sigma: float, units: int, unit_f: float, total_f: float) -> float:
    """Relative sigma of a node of `units` MIM units, each of relative sigma unit_sigma, in its total."""
    return unit_sigma * math.sqrt(units) * unit_f / total_f


def exponent(currents: list[float], values: list[float], at: float) -> float:
    """d ln value / d ln current at `at`: the slope there of a parabola in ln current fitted to every point."""
    if len(currents) != len(values) or len(currents) < 3:
        raise ValueError(f"{len(currents)} currents against {len(values)} values; three or more are needed")
    if not min(currents) < at < max(currents):
        raise ValueError(f"{at:g} lies outside the sweep, {min(currents):g} to {max(currents):g}")
    if min(values) <= 0:
        raise ValueError("a log-log slope needs positive values")
    x = np.log(np.array(currents) / at)
    c = np.polyfit(x, np.log(values), 2)
    return float(c[1])


def restored(s: list[complex], at_fc: list[complex]) -> list[float]:
    """Re S_tau_j once a trim has put fc back: the taus' own changes less the common scaling that
    restores the 3 dB point. A change d_j moves ln fc by -sum_j Re S_j(j1) d_j / Re sum_k S_k(j1), and
    that shift, taken by every tau, comes off: Re S_j(jw) - Re sum S(jw) Re S_j(j1) / Re sum S(j1)."""
    whole = sum(x.real for x in s)
    scale = sum(x.real for x in at_fc)
    return [x.real - whole * y.real / scale for x, y in zip(s, at_fc)]


def predictions(w: float, sigmas: list[float], fixed_shared: float, landing: float, measured_landing: float,
                tau=None) -> dict:
    s = sensitivities(w, tau)
    independent = independent_db(s, sigmas)
    fixed, trimmed = common_db(s, fixed_shared), common_db(s, landing)
    kept = independent_db([complex(x) for x in restored(s, sensitivities(1.0, tau))], sigmas)
    landed = common_db(s, measured_landing)
    return {"s": s, "independent": independent, "fixed_common": fixed, "trimmed_common": trimmed,
            "fixed": total_db(independent, fixed), "trimmed": total_db(independent, trimmed),
            "restored": kept, "landed": landed, "refined": total_db(kept, landed),
            "sum_s": sum(s), "slope": slope(w, tau)}


# yield

def landing_counts(samples: list[dict]) -> dict[str, int]:
    """Samples with fc within +-1.5 % and +-4 % and with the deviation row met, limits inclusive."""
    return {"samples": len(samples),
            "landed": sum(abs(s["fc_error_pct"]) <= LANDING_PCT for s in samples),
            "within": sum(abs(s["fc_error_pct"]) <= FC_ERROR_PCT for s in samples),
            "flat": sum(s["deviation_db"] <= DEVIATION_DB for s in samples)}


def used(sample: dict) -> float:
    """The share of its limit that the sample uses, the larger of the fc error row's and the deviation row's."""
    return max(abs(sample["fc_error_pct"]) / FC_ERROR_PCT, sample["deviation_db"] / DEVIATION_DB)


def worst(samples: list[dict]) -> dict:
    """The sample that comes nearest a limit of either row; a tie goes to the lower seed."""
    if not samples:
        raise ValueError("no samples")
    return max(samples, key=lambda s: (used(s), -s["seed"]))


def light_counts(samples: list[dict]) -> tuple[int, dict]:
    """Samples that meet the deviation row at the light end of the load range, and the one with the
    largest deviation there (a tie to the lower seed)."""
    if not samples:
        raise ValueError("no samples")
    met = sum(s["light_deviation_db"] <= DEVIATION_DB for s in samples)
    return met, max(samples, key=lambda s: (s["light_deviation_db"], -s["seed"]))


# decks

def place(lines: list[str], corner: str, seed: int | None, netlist: Path, where: str = "") -> str:
    """Title, the kit's models at the corner (mismatch on and the seed for a sample), the netlist and the
    rest of the deck, as study.filter_crossings.bench_deck places a bench of benches/lf4."""
    head = corner_header(corners()[corner], mismatch=seed is not None, extra=(RES_CELLS,)).rstrip()
    sample = [] if seed is None else [f".option seed={seed}"]
    title = f"{lines[0]}, {where}" if where else lines[0]
    return "\n".join([title, head, *sample, f".include {netlist}", *lines[1:]])


def sample_deck(corner: str, seed: int | None, fixed: int | None, netlist: Path = FILTER) -> str:
    """The ac bench on one sample: the fine sweep at the fixed code first, then the search and the ac
    bench's figures at the sample's own code, then the same again with the load taken off, as the
    deviation_loaded bench runs. Every response is written out."""
    what = "nominal" if seed is None else f"sample {seed}"
    notes = [f"{LOAD_PF:g} pF on out, as the ac bench", "one run a sample, so the mismatch stays drawn"]
    body = ["let fc_fixed = 0", "set numdgt=10"]
    if fixed is not None:
        body += ["* the fixed code", *filter_decks.set_code(str(fixed)), filter_decks.ac_line(filter_decks.FINE),
                 f"wrdata {FIXED} vdb(out)", *filter_decks.crossing(filter_decks.FINE, "fc_fixed"),
                 "let fc_fixed_hz = const.fc_fixed", "print fc_fixed_hz"]
    body += filter_decks.trim() + filter_decks.shape()
    body += [f"wrdata {TRIMMED} vdb(out)", "let fc_code_hz = const.fc_code", "let fc_next_hz = const.fc_next",
             "print fc_code_hz fc_next_hz"]
    # 1 aF against the 4 pF of node 4 stands for no load, and the run keeps its draw
    body += [f"echo \"{LIGHT_MARK}\"", "alter cload c = 1e-18", *filter_decks.trim(), *filter_decks.shape(),
             f"wrdata {LIGHT} vdb(out)"]
    lines = filter_decks.head("lf4_filter Monte Carlo of the ac bench", notes, LOAD_PF) + body + filter_decks.tail()
    return place(lines, corner, seed, netlist, f"{corner}, {what}")


def circuit(bench: Path) -> list[str]:
    """A bench's lines up to its control block."""
    lines = bench.read_text().split("\n")
    if ".control" not in lines:
        raise ValueError(f"{bench} has no .control line")
    return lines[:lines.index(".control")]


def gm_sweep_deck(bench: Path, sinks: tuple[str, ...], measure: str, netlist: Path) -> str:
    """A bench's circuit at tt without mismatch, its sinks moved together about the OTA's design current
    through TAIL_STEPS, measure printed as gm_k at each."""
    control = [".control", "set num_threads=1"]
    for k, step in enumerate(TAIL_STEPS):
        control += [f"alter {s} dc = {TAIL * step:.6e}" for s in sinks]
        control += ["ac lin 1 1k 1k", f"let gm_{k} = {measure}", f"print gm_{k}"]
    return place(circuit(bench) + control + [".endc", ".end", ""], "tt", None, netlist)


def ota_sweep_deck() -> str:
    # the replica's feed moves with the tails, as the bias's ninth output does
    return gm_sweep_deck(OTA_BENCH, ("ita", "itb", "irep"), "1e6*real(i(vout))", OTA)


def pair_sweep_deck() -> str:
    return gm_sweep_deck(PAIR_BENCH, ("ita", "itb"), "1e6*real(i(vdb) - i(vda))", PAIR)


def bench_deck(bench: Path, seed: int, netlist: Path) -> str:
    return place(bench.read_text().split("\n"), "tt", seed, netlist, f"tt, sample {seed}")


# runs

class Clock:
    """Core seconds and runs over the threads that share it."""

    def __init__(self) -> None:
        self.core = 0.0
        self.runs = 0
        self._lock = threading.Lock()

    def run(self, deck: str, folder: Path, stale: tuple[str, ...] = ()) -> str:
        for name in stale:
            (folder / name).unlink(missing_ok=True)
        start = time.monotonic()
        log = spice.run(deck, folder, timeout=900)
        with self._lock:
            self.core += time.monotonic() - start
            self.runs += 1
        return log


def sample_folder(corner: str, seed: int | None) -> Path:
    return WORK / "samples" / corner / ("nominal" if seed is None else f"s{seed:02d}")


def read_sample(corner: str, seed: int | None, fixed: int | None, log: str | None = None) -> dict:
    folder = sample_folder(corner, seed)
    if log is None:
        path = folder / "run.log"
        if not path.is_file():
            raise RunError(f"{path} is missing")
        log = path.read_text()
    heavy, light = split_log(log, str(folder))
    names = SHAPE + STEP + (("fc_fixed_hz",) if fixed is not None else ())
    out = {"corner": corner, "seed": seed, **figures(heavy, names, str(folder))}
    out.update({f"light_{k}": v for k, v in figures(light, SHAPE, f"{folder}, no load").items()})
    out["code"] = int(round(out["trim_code"]))
    out["light_code"] = int(round(out["light_trim_code"]))
    out["trimmed"] = read_response(folder / TRIMMED)
    out["light"] = read_response(folder / LIGHT)
    out["fixed"] = read_response(folder / FIXED) if fixed is not None else None
    return out


def split_log(log: str, where: str) -> tuple[str, str]:
    """The log before and after the line that starts the light end's search."""
    parts = re.split(rf"^{re.escape(LIGHT_MARK)}\s*$", log, flags=re.M)
    if len(parts) != 2:
        raise RunError(f"{where}: {len(parts) - 1} lines that start the light end, not one")
    return parts[0], parts[1]


def run_sample(clock: Clock, corner: str, seed: int | None, fixed: int | None) -> dict:
    log = clock.run(sample_deck(corner, seed, fixed), sample_folder(corner, seed), stale=(FIXED, TRIMMED, LIGHT))
    return read_sample(corner, seed, fixed, log)


def run_figure(clock: Clock, deck: str, folder: Path, name: str) -> float:
    return figures(clock.run(deck, folder), (name,), str(folder))[name]


def run_sweep(clock: Clock, deck: str, folder: Path) -> list[float]:
    names = tuple(f"gm_{k}" for k in range(len(TAIL_STEPS)))
    v = figures(clock.run(deck, folder), names, str(folder))
    return [v[n] for n in names]


def deviation_db(resp: list[tuple[float, float]]) -> float:
    """The ac bench's deviation computed again from the written response."""
    low, high = filter_decks.WINDOW
    return max(abs(g + 10 * math.log10(1 + (f / FC) ** 8)) for f, g in resp if low <= f <= high)


def log_slope(resp: list[tuple[float, float]], f: float, ratio: float = 1.02) -> float:
    """d ln|H| / d ln f of a response at f, by a central difference over f / ratio to f ratio."""
    return (interpolate(resp, f * ratio) - interpolate(resp, f / ratio)) / (2 * math.log(ratio)) / DB


def local_step(sample: dict) -> float | None:
    """ln of fc's ratio from the code that the search reached to the next, or None at the last code."""
    low, high = sample["fc_code_hz"], sample["fc_next_hz"]
    if not (0 < low < 1e11 and 0 < high < 1e11):
        return None
    return math.log(high / low)


# report

def pct(x: float, digits: int = 2) -> str:
    return f"{100 * x:.{digits}f} %"


def cplx(z: complex, digits: int = 4) -> str:
    return f"{z.real:+.{digits}f} {z.imag:+.{digits}f}j"


def ratio_text(mc: float, predicted: float) -> str:
    if predicted <= 0:
        return "none"
    r = mc / predicted
    return f"{r:.2f}" + ("" if abs(r - 1) <= AGREE else " *")


def per_tau_table(m: dict) -> str:
    body = [[f"tau{j + 1}", f"{100 * m['gm_sigma']:.3f}", f"{100 * m['pair_gm_sigma']:.3f}",
             f"{100 * m['node_sigmas'][j]:.4f}", f"{100 * m['tau_sigmas'][j]:.3f}"] for j in range(LF.n)]
    return table(["tau", "gm_eff, ideal tails (%)", "own tail pair, in gm_eff (%)", "C_j, its MIM units (%)",
                  "tau_j (%)"], body)


def points_table(rows: list[dict]) -> str:
    body = [[f"{r['w']:g}", f"{r['mc_fixed']:.4f}", f"{r['mc_trimmed']:.4f}", f"{r['independent']:.4f}",
             f"{r['fixed_common']:.4f}", f"{r['fixed']:.4f}", ratio_text(r["mc_fixed"], r["fixed"]),
             f"{r['trimmed_common']:.4f}", f"{r['trimmed']:.4f}", ratio_text(r["mc_trimmed"], r["trimmed"])]
            for r in rows]
    return table(["f / fc", "MC, fixed code", "MC, retrimmed", "independent", "common, fixed", "total, fixed",
                  "MC / total, fixed", "common, retrimmed", "total, retrimmed", "MC / total, retrimmed"], body)


def refined_table(rows: list[dict]) -> str:
    body = [[f"{r['w']:g}", f"{r['mc_trimmed']:.4f}", f"{r['restored']:.4f}", f"{r['landed']:.4f}",
             f"{r['refined']:.4f}", ratio_text(r["mc_trimmed"], r["refined"])] for r in rows]
    return table(["f / fc", "MC, retrimmed", "independent, fc restored", "landing, measured", "total",
                  "MC / total"], body)


def sensitivity_table(rows: list[dict]) -> str:
    body = [[f"{r['w']:g}", *(cplx(x) for x in r["s"]), cplx(r["sum_s"], 5), cplx(r["slope"], 5)] for r in rows]
    return table(["f / fc", "S_tau1", "S_tau2", "S_tau3", "S_tau4", "sum", "d ln H / d ln w"], body)


def yield_table(results: dict[str, list[dict]]) -> str:
    body = []
    for corner, samples in results.items():
        n = landing_counts(samples)
        w = worst(samples)
        body.append([corner, str(n["samples"]), str(n["landed"]), str(n["within"]), str(n["flat"]), str(w["seed"]),
                     str(w["code"]), f"{w['fc_error_pct']:+.2f}", f"{w['deviation_db']:.3f}"])
    return table(["corner", "samples", "fc within 1.5 %", "fc within 4 %", "deviation met", "worst seed",
                  "its code", "its fc error (%)", "its deviation (dB)"], body)


def light_table(results: dict[str, list[dict]], nominal: dict[str, dict], signed_off: dict[str, float]) -> str:
    body = []
    for corner, samples in results.items():
        met, w = light_counts(samples)
        nom = nominal[corner]
        signed = signed_off[corner]
        body.append([corner, f"{nom['light_code']}, {nom['light_deviation_db']:.3f}", f"{signed:.3f}",
                     str(len(samples)), str(met),
                     str(w["seed"]), str(w["light_code"]), f"{w['light_fc_error_pct']:+.2f}",
                     f"{w['light_deviation_db']:.3f}"])
    return table(["corner", "nominal code, deviation (dB)", "signoff's deviation_loaded (dB)", "samples",
                  "deviation met", "worst seed", "its code",
                  "its fc error (%)", "its deviation (dB)"], body)


def spread_table(results: dict[str, list[dict]], nominal: dict[str, dict]) -> str:
    body = []
    for corner, samples in results.items():
        errors = [s["fc_error_pct"] for s in samples]
        devs = [s["deviation_db"] for s in samples]
        codes = [s["code"] for s in samples]
        nom = nominal[corner]
        body.append([corner, str(nom["code"]), f"{nom['fc_error_pct']:+.2f}", f"{nom['deviation_db']:.3f}",
                     f"{min(codes)} to {max(codes)}", f"{min(errors):+.2f} to {max(errors):+.2f}",
                     f"{sigma(errors):.2f}", f"{min(devs):.3f} to {max(devs):.3f}"])
    return table(["corner", "nominal code", "nominal fc error (%)", "nominal deviation (dB)", "samples' codes",
                  "samples' fc error (%)", "sigma (%)", "samples' deviation (dB)"], body)


def sample_table(results: dict[str, list[dict]]) -> str:
    body = []
    for corner, samples in results.items():
        for s in samples:
            fixed = "" if s["fixed"] is None else f"{100 * (s['fc_fixed_hz'] / FC - 1):+.2f}"
            body.append([corner, str(s["seed"]), fixed, str(s["code"]), f"{s['fc_error_pct']:+.2f}",
                         f"{s['deviation_db']:.3f}", str(s["light_code"]), f"{s['light_fc_error_pct']:+.2f}",
                         f"{s['light_deviation_db']:.3f}"])
    return table(["corner", "seed", f"fc error at code {FIXED_CODE} (%)", "code", "fc error (%)", "deviation (dB)",
                  "no load: code", "fc error (%)", "deviation (dB)"], body)


def curves(fixed: list, trimmed: list, m: dict) -> dict[str, list[float]]:
    """The Monte Carlo and predicted sigmas over the band, for the plot and the raw output."""
    mc_fixed, mc_trimmed = spread(fixed), spread(trimmed)
    freqs = [f for f, _ in mc_fixed]
    pred = [predictions(f / FC, m["tau_sigmas"], m["fixed_shared"], m["landing"], m["landing_measured"])
            for f in freqs]
    return {"f": freqs, "mc_fixed": [v for _, v in mc_fixed], "mc_trimmed": [v for _, v in mc_trimmed],
            **{k: [p[k] for p in pred] for k in ("fixed", "trimmed", "independent", "refined")}}


def plot(c: dict[str, list[float]], path: Path = PLOT) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    x = [f / 1e3 for f in c["f"]]
    ax.loglog(x, c["mc_fixed"], color="tab:blue", label=f"Monte Carlo, code {FIXED_CODE}")
    ax.loglog(x, c["fixed"], color="tab:blue", linestyle="--", label=f"Schoeffler, code {FIXED_CODE}")
    ax.loglog(x, c["mc_trimmed"], color="tab:red", label="Monte Carlo, retrimmed")
    ax.loglog(x, c["trimmed"], color="tab:red", linestyle="--", label="Schoeffler, retrimmed")
    ax.loglog(x, c["independent"], color="gray", linestyle=":", label="independent taus alone")
    ax.axvline(FC / 1e3, color="black", linewidth=0.5)
    ax.set_ylim(1e-4, 1)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("sigma of |H| (dB)")
    ax.set_title("lf4_filter at tt, extracted, mismatch samples", fontsize=10)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100, metadata={"Software": "study/filter_mc.py (matplotlib)",
                                         "Description": "generated by study/filter_mc.py --plot; do not edit"})
    plt.close(fig)


# the study

def measure_taus(clock: Clock, samples: int, jobs: int) -> dict:
    """The per-tau sigmas and p: the OTA's gm_eff and the MIM unit over the study's own seeds, the tail
    pair and the common tail current from signoff's samples, p from a sweep of the OTA's tails."""
    seeds = list(range(1, samples + 1))
    with ThreadPoolExecutor(jobs) as ex:
        gms = ex.map(lambda s: run_figure(clock, bench_deck(OTA_BENCH, s, OTA), WORK / "gm" / f"s{s:02d}",
                                          "gm_eff_us"), seeds)
        units = ex.map(lambda s: run_figure(clock, bench_deck(MIM_BENCH, s, MIM), WORK / "unit" / f"s{s:02d}",
                                            "unit_ff"), seeds)
        ota_gm = ex.submit(run_sweep, clock, ota_sweep_deck(), WORK / "exponent" / "ota")
        pair_gm = ex.submit(run_sweep, clock, pair_sweep_deck(), WORK / "exponent" / "pair")
        gms, units, ota_gm, pair_gm = list(gms), list(units), ota_gm.result(), pair_gm.result()

    currents = [TAIL * k for k in TAIL_STEPS]
    p = exponent(currents, ota_gm, TAIL)
    p_pair = exponent(currents, pair_gm, TAIL)
    # gm_eff = gm / (1 + k gm) with k fixed gives d ln gm_eff = (gm_eff / gm) d ln gm
    middle = TAIL_STEPS.index(1.0)
    p_hand = p_pair * ota_gm[middle] / pair_gm[middle]

    ratios = signoff_runs(TAIL_RUNS, tail_ratio)
    mirror = signoff_runs(MIRROR_RUNS, lambda log, where: figures(log, ("pair_ratio_err_pct",), where)
                          ["pair_ratio_err_pct"] / 100)
    shared = signoff_value("bias_tail_mc_sigma", FILTER_VALUES)
    loaded = {c: signoff_value("deviation_loaded", FILTER_VALUES, c) for c in CORNERS}

    gm_sigma = sigma(gms) / statistics.mean(gms)
    pair_gm_sigma = p * pair_part(sigma(ratios))
    unit_sigma = sigma(units) / statistics.mean(units) * math.sqrt(MIM_UNITS_MEASURED)
    design = lf4_units()
    node_sigmas = [node_part(unit_sigma, n, design.unit_f, c) for n, c in zip(design.counts, lf_design().c)]
    return {"gms": gms, "units": units, "currents": currents, "ota_gm": ota_gm, "pair_gm": pair_gm,
            "p": p, "p_pair": p_pair, "p_hand": p_hand, "ratios": ratios, "mirror": mirror, "shared": shared,
            "signoff_loaded": loaded,
            "gm_sigma": gm_sigma, "pair_gm_sigma": pair_gm_sigma, "unit_sigma": unit_sigma,
            "unit_sigma_kit": MM_CMIM / (design.side_um + MIM_DW_UM), "counts": design.counts,
            "node_sigmas": node_sigmas, "tau_sigmas": [total_db(gm_sigma, pair_gm_sigma, x) for x in node_sigmas],
            "fixed_shared": p * shared}


def fixed_code(corner: str) -> int | None:
    return FIXED_CODE if corner == "tt" else None


def study(args) -> str:
    clock = Clock()
    jobs = min(max(args.jobs, 1), MAX_JOBS)
    seeds = list(range(1, args.samples + 1))
    start = time.monotonic()

    if args.from_runs:
        m = json.loads((WORK / "measured.json").read_text())
        timing = json.loads((WORK / "timing.json").read_text())
        nominal = {c: read_sample(c, None, fixed_code(c)) for c in CORNERS}
        results = {c: [read_sample(c, s, fixed_code(c)) for s in seeds] for c in CORNERS}
    else:
        m = measure_taus(clock, args.samples, jobs)
        WORK.mkdir(parents=True, exist_ok=True)
        (WORK / "measured.json").write_text(json.dumps(m, indent=1))
        measured = time.monotonic()
        points = [(c, s) for c in CORNERS for s in [None, *seeds]]
        with ThreadPoolExecutor(jobs) as ex:
            done = list(ex.map(lambda x: run_sample(clock, x[0], x[1], fixed_code(x[0])), points))
        nominal = {r["corner"]: r for r in done if r["seed"] is None}
        results = {c: [r for r in done if r["corner"] == c and r["seed"] is not None] for c in CORNERS}
        timing = {"measure_wall": measured - start, "filter_wall": time.monotonic() - measured,
                  "core": clock.core, "runs": clock.runs, "jobs": jobs,
                  "command": " ".join(["--samples", str(args.samples), "--jobs", str(args.jobs)])}
        (WORK / "timing.json").write_text(json.dumps(timing, indent=1))

    tt = results["tt"]
    steps = [x for x in (local_step(s) for s in tt) if x is not None]
    m["step"] = statistics.median(steps)
    m["nominal_step"] = local_step(nominal["tt"])
    m["landing"] = landing_sigma(m["step"])
    m["fc_fixed"] = sigma([math.log(s["fc_fixed_hz"]) for s in tt])
    m["landing_measured"] = sigma([math.log(1 + s["fc_error_pct"] / 100) for s in tt])
    m["gain_spread"] = sigma([s["gain_10k_db"] for s in tt])

    # the bench's deviation, read again from the written response, ties the responses to the figures
    rechecked = max(max(abs(deviation_db(s["trimmed"]) - s["deviation_db"]),
                        abs(deviation_db(s["light"]) - s["light_deviation_db"])) for c in CORNERS for s in results[c])
    if rechecked > 1e-3:
        raise RunError(f"a written response reads {rechecked:.4f} dB of deviation off its bench figure")

    fixed = [s["fixed"] for s in tt]
    trimmed = [s["trimmed"] for s in tt]
    rows = []
    for w in POINTS:
        r = {"w": w, "mc_fixed": spread_at(fixed, w * FC), "mc_trimmed": spread_at(trimmed, w * FC),
             **predictions(w, m["tau_sigmas"], m["fixed_shared"], m["landing"], m["landing_measured"])}
        if abs(r["sum_s"] - r["slope"]) > 1e-6 * max(1.0, abs(r["slope"])):
            raise RunError(f"at {w:g} fc the sensitivities sum to {r['sum_s']}, d ln H / d ln w is {r['slope']}")
        rows.append(r)
    c = curves(fixed, trimmed, m)
    (WORK / "curves.json").write_text(json.dumps(c, indent=1))
    if args.plot:
        plot(c)

    text = report(m, rows, c, results, nominal, timing, args)
    (WORK / REPORT).write_text(text)
    return text


def report(m: dict, rows: list[dict], c: dict, results: dict, nominal: dict, timing: dict, args) -> str:
    n = args.samples
    two = next(r for r in rows if r["w"] == 2.0)
    hand = DB * abs(two["sum_s"].real) * m["fc_fixed"]
    first = 0
    top = c["f"][-1] / 1.02
    command = f"PYTHONPATH=. .venv/bin/python -m study.filter_mc {timing['command']}" + (" --plot" if args.plot else "")
    parts = [
        "# Schoeffler against Monte Carlo, and the trim's yield with mismatch",
        f"Generated by `{command}` (study/filter_mc.py){', read again from its runs' if args.from_runs else ''}. "
        f"The filter's samples are the study's own draw, seeds 1 to {n} with the kit's mismatch switch on, not "
        f"signoff's samples, on {FILTER.relative_to(ROOT)} with {LOAD_PF:g} pF on out. At tt each sample is "
        f"swept at code {FIXED_CODE} and then retrimmed by the ac bench's search in the same run; at ff_cold and "
        "ss_hot it is retrimmed only. Each corner has one run without mismatch.",
        "## Per-tau sigmas",
        per_tau_table(m),
        f"- gm_eff with ideal tails: ota_small on {OTA.relative_to(ROOT)} at tt, the study's seeds 1 to {n}, "
        f"mean {statistics.mean(m['gms']):.3f} uS, sigma {pct(m['gm_sigma'], 3)}.",
        f"- own tail pair: signoff's 40 samples of bias_tails (row bias_tail_offset_sigma, the bias's tail array at "
        f"code 15), sigma of I_tb1 / I_ta1 {pct(sigma(m['ratios']), 3)}; the pair's mean against the eight tails' "
        f"mean {pct(pair_part(sigma(m['ratios'])), 3)} in current, times p in gm_eff. The primitives' row "
        f"mirror_tail_pair_ratio reads {pct(sigma(m['mirror']), 3)} over its 40 samples.",
        f"- MIM unit: mim_unit on {MIM.relative_to(ROOT)} at tt, seeds 1 to {n}, {pct(m['unit_sigma'], 4)} a "
        f"unit; the kit's sw_mm_cmim over the unit's side gives {pct(m['unit_sigma_kit'], 4)}. C1..C4 hold "
        f"{', '.join(str(k) for k in m['counts'])} units.",
        f"- p = d ln gm_eff / d ln I at {TAIL * 1e6:g} uA, tt, tails and replica moved together (ota_small): "
        f"{m['p']:.3f}. By hand from the pair alone (pair_gm, sources joined), its exponent {m['p_pair']:.3f} "
        f"times gm_eff / gm gives {m['p_hand']:.3f}.",
        f"- common tail current: bias_tail_mc_sigma {pct(m['shared'], 3)} (signoff's 40 samples), so "
        f"{pct(m['fixed_shared'], 3)} in every gm_eff at a fixed code.",
        f"- step s: ln of fc's ratio from the search's code to the next, median {pct(m['step'], 3)} over the tt "
        f"samples, {'none' if m['nominal_step'] is None else pct(m['nominal_step'], 3)} without mismatch; "
        f"s / sqrt(12) = {pct(m['landing'], 3)}.",
        "## Spread of |H| at tt",
        f"Sigma of |H| in dB over the {n} samples (n - 1), each sample read at f in log f, against the prediction "
        "from the sensitivities; fc = 455 kHz. A ratio marked * lies more than 30 % from 1.",
        points_table(rows),
        f"The trim also takes back the fc shift that the independent taus make, and the landing does not spread "
        f"evenly over a step. With their fc shift taken out (zero at fc) and the samples' own landing sigma, "
        f"{pct(m['landing_measured'], 3)}, for s / sqrt(12):",
        refined_table(rows),
        f"Sigma of ln fc over the tt samples: {pct(m['fc_fixed'], 3)} at code {FIXED_CODE} against "
        f"{pct(m['fixed_shared'], 3)} from p and bias_tail_mc_sigma; 8.686 |Re d ln H / d ln w| at 2 fc times it "
        f"gives {hand:.4f} dB by hand. At {c['f'][first] / 1e3:.2f} kHz the spread reads {c['mc_fixed'][first]:.5f} "
        f"dB at code {FIXED_CODE} and {c['mc_trimmed'][first]:.5f} dB retrimmed where the taus give "
        f"{c['independent'][first]:.1e} dB; gain_10k_db spreads by {m['gain_spread']:.5f} dB.",
        f"Above 2 fc the spread outgrows the prediction, {c['mc_fixed'][-1]:.3f} against {c['fixed'][-1]:.3f} dB at "
        f"{c['f'][-1] / 1e6:.2f} MHz at code {FIXED_CODE}: d ln|H| / d ln w of the nominal response reads "
        f"{log_slope(nominal['tt']['fixed'], 2 * FC):.2f} at 2 fc and {log_slope(nominal['tt']['fixed'], top):.2f} "
        f"at {top / 1e6:.2f} MHz, where the ideal network's is {sum(sensitivities(2.0)).real:.2f} and "
        f"{sum(sensitivities(top / FC)).real:.2f}, so a common shift of fc moves |H| further there.",
        sensitivity_table(rows),
        "S_tau_j of equation (41) on the design's taus, their sum against d ln H / d ln w by a central difference "
        "of H(jw) solved numerically.",
        "## Yield",
        "Every sample retrimmed by the ac bench's search. The worst sample is the one nearest a limit, fc error "
        "against 4 % or deviation against 0.5 dB, as a share of it.",
        yield_table(results),
        spread_table(results, nominal),
        "The same samples with the load taken off (the deviation_loaded bench's end of the range), searched "
        "again in the same run:",
        light_table(results, nominal, m["signoff_loaded"]),
        f"Wall time {timing['measure_wall']:.0f} s for the per-tau runs and {timing['filter_wall']:.0f} s for the "
        f"filter's; {timing['runs']} runs took {timing['core']:.0f} core-seconds on {timing['jobs']} jobs.",
        "## Samples",
        sample_table(results),
    ]
    return "\n\n".join(parts) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.filter_mc")
    ap.add_argument("--samples", type=int, default=40)
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(ROOT)}")
    ap.add_argument("--from-runs", action="store_true", help="read the runs already in build/study/filter/mc")
    args = ap.parse_args(argv)
    if args.samples < 2:
        raise ValueError("a spread needs two samples or more")
    for path in (FILTER, OTA, PAIR, MIM):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
    print(study(args))
    return 0


if __name__ == "__main__":
    sys.exit(main())
