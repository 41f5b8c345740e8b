"""Whether bias_cgm's trim still reaches 455 kHz in every mismatch sample: four ota_deg in the LF connection
fed by the bias, all 32 codes in one run of each sample, each sample trimmed to the nearest code.

PYTHONPATH=. .venv/bin/python -m study.bias_reach [--nominal] [--bias PATH] [--samples N] writes
build/study/bias/reach/<cells>/nominal.md or mismatch.md.
"""

from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from study.crossings import RES_CELLS
from study.gm_span import table
from study.lf4_ota import (CANDIDATES, FC, LANDING, ROOT, TAPS, WORK, capacitors, corner_header, corners, deviation,
                           fc_of, mim_side, read_response, run)

CODES = 32
BITS = 5
CODE_STEP = 1.03
DEVIATION_DB = 0.5
MAX_JOBS = 6
END_CORNERS = ("ff_cold", "ss_hot")
REACH = WORK.parent / "bias" / "reach"


def response_name(code: int) -> str:
    return f"code{code:02d}.txt"


def deck(corner: str, seed: int | None, ota: Path, bias: Path, caps_f: list[float]) -> str:
    c = corners()[corner]
    otas = [f"xo{j} {p} {n} {o} ta{j} tb{j} vcasc vdd 0 ota_deg" for j, (p, n, o) in enumerate(TAPS, start=1)]
    caps = [f"xc{j} v{j} 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side(f):.4f} l={mim_side(f):.4f}"
            for j, f in enumerate(caps_f, start=1)]
    what = "nominal" if seed is None else f"sample {seed}"
    lines = [f"LF filter of four ota_deg fed by bias_cgm at {corner}, {what}",
             corner_header(c, mismatch=seed is not None, extra=(RES_CELLS,)).rstrip()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {ota}", f".include {bias}", "vdd vdd 0 {vdd}", "vin in 0 {vdd/2} ac 1",
              "xbias t0 t1 t2 t3 t4 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vcasc vdd 0 bias_cgm", *otas, *caps]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(BITS)]
    lines += [".control", "set num_threads=1"]

    # every code in the same run, so the mismatch sample stays drawn
    for code in range(CODES):
        lines += [f"alter vt{bit} dc = {c['vdd'] * (code >> bit & 1):g}" for bit in range(BITS)]
        lines += ["ac dec 50 455 4.55meg", f"wrdata {response_name(code)} vdb(v4)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_codes(folder: Path) -> list[list[tuple[float, float]]]:
    out = []
    for code in range(CODES):
        path = folder / response_name(code)
        try:
            resp = read_response(path)
        except (OSError, ValueError, RuntimeError) as e:
            raise RuntimeError(f"code {code}: no response read from {path} ({e})") from e
        if not all(math.isfinite(f) and math.isfinite(g) for f, g in resp):
            raise RuntimeError(f"code {code}: {path} holds a value that is not finite")
        out.append(resp)
    return out


def crossings(responses: list[list[tuple[float, float]]]) -> list[float]:
    out = []
    for code, resp in enumerate(responses):
        try:
            out.append(fc_of(resp))
        except RuntimeError as e:
            raise RuntimeError(f"code {code}: {e}") from e
    return out


def nearest(fcs: list[float], target: float = FC) -> int:
    return min(range(len(fcs)), key=lambda code: abs(fcs[code] - target))


def margins(fc_low: float, fc_high: float, target: float = FC) -> tuple[float, float]:
    """Codes of 3 % between the target and fc at code 0 (below) and at the last code (above)."""
    step = math.log(CODE_STEP)
    return math.log(target / fc_low) / step, math.log(fc_high / target) / step


def tag(ota: Path, bias: Path) -> str:
    return "_".join(f"{p.stem}_{p.resolve().parent.name}" for p in (ota, bias))


def sample(corner: str, seed: int | None, ota: Path, bias: Path, caps_f: list[float]) -> dict:
    folder = REACH / tag(ota, bias) / (f"{corner}_nominal" if seed is None else f"{corner}_s{seed}")

    # clear the last run's responses, which would otherwise pass for this one's
    for code in range(CODES):
        (folder / response_name(code)).unlink(missing_ok=True)

    run(deck(corner, seed, ota, bias, caps_f), folder)
    responses = read_codes(folder)
    fcs = crossings(responses)
    code = nearest(fcs)
    return {"corner": corner, "seed": seed, "fcs": fcs, "code": code,
            "error_pct": 100 * (fcs[code] / FC - 1), "deviation_db": deviation(responses[code])}


def nominal_table(rows: list[dict]) -> str:
    body = []
    for r in rows:
        below, above = margins(r["fcs"][0], r["fcs"][-1])
        body.append([r["corner"], f"{r['fcs'][0] / 1e3:.1f}", f"{r['fcs'][-1] / 1e3:.1f}", f"{below:.2f}",
                     f"{above:.2f}", str(r["code"]), f"{r['error_pct']:+.2f}", f"{r['deviation_db']:.3f}"])
    return table(["corner", "fc code 0 (kHz)", f"fc code {CODES - 1} (kHz)", "codes below", "codes above",
                  "nearest code", "fc error (%)", "deviation (dB)"], body)


def worst(values: list[float]) -> float:
    return max(values, key=abs)


def summary_table(rows: list[dict], corner_names: list[str]) -> str:
    body = []
    for corner in corner_names:
        mine = [r for r in rows if r["corner"] == corner]
        landed = sum(abs(r["error_pct"]) <= 100 * LANDING for r in mine)
        flat = sum(r["deviation_db"] <= DEVIATION_DB for r in mine)
        ends = sum(r["code"] in (0, CODES - 1) for r in mine)
        codes = [r["code"] for r in mine]
        body.append([corner, str(len(mine)), str(landed), str(flat), str(ends), f"{min(codes)} to {max(codes)}",
                     f"{worst([r['error_pct'] for r in mine]):+.2f}", f"{max(r['deviation_db'] for r in mine):.3f}"])
    return table(["corner", "samples", f"fc within {100 * LANDING:g} %", f"deviation <= {DEVIATION_DB:g} dB",
                  f"at code 0 or {CODES - 1}", "codes used", "worst fc error (%)", "worst deviation (dB)"], body)


def sample_table(rows: list[dict]) -> str:
    body = [[r["corner"], str(r["seed"]), str(r["code"]), f"{r['error_pct']:+.2f}", f"{r['deviation_db']:.3f}"]
            for r in rows]
    return table(["corner", "seed", "code", "fc error (%)", "deviation (dB)"], body)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.bias_reach")
    ap.add_argument("--ota", type=Path, default=ROOT / "netlists" / "ota_deg.spice")
    ap.add_argument("--bias", type=Path, default=ROOT / "netlists" / "bias_cgm.spice")
    ap.add_argument("--nominal", action="store_true", help="no mismatch, at every corner")
    ap.add_argument("--samples", type=int, default=40)
    ap.add_argument("--corners", help=f"default {','.join(END_CORNERS)}, or every corner with --nominal")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = ap.parse_args(argv)
    ota, bias = args.ota.resolve(), args.bias.resolve()
    for path in (ota, bias):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
    if args.corners:
        corner_names = args.corners.split(",")
    else:
        corner_names = list(corners()) if args.nominal else list(END_CORNERS)
    unknown = [c for c in corner_names if c not in corners()]
    if unknown:
        raise ValueError(f"no corner {', '.join(unknown)} in the specification")
    seeds = [None] if args.nominal else list(range(1, args.samples + 1))
    points = [(c, s) for c in corner_names for s in seeds]

    start = time.monotonic()
    # the first counts, on which the target table was taken; the built array is judged on the filter itself
    caps_f = capacitors(replace(CANDIDATES["load_3l6"], built_array=False), "extracted")
    ex = ThreadPoolExecutor(min(max(args.jobs, 1), MAX_JOBS))
    try:
        rows = list(ex.map(lambda p: sample(p[0], p[1], ota, bias, caps_f), points))
    except BaseException:
        ex.shutdown(wait=True, cancel_futures=True)
        raise
    ex.shutdown()
    elapsed = time.monotonic() - start

    cells = f"OTA: {ota.relative_to(ROOT) if ota.is_relative_to(ROOT) else ota}. " \
            f"Bias: {bias.relative_to(ROOT) if bias.is_relative_to(ROOT) else bias}."
    if args.nominal:
        parts = ["# Trim reach without mismatch", cells,
                 f"Codes below and above count steps of {100 * (CODE_STEP - 1):g} % between 455 kHz and fc at "
                 f"code 0 and at code {CODES - 1}. The nearest code's deviation is against the ideal "
                 "Butterworth from 1 kHz to 455 kHz.", nominal_table(rows)]
    else:
        parts = [f"# Trim reach over {args.samples} mismatch samples", cells,
                 f"Each sample (seeds 1 to {args.samples}) is trimmed to the code whose fc lies nearest 455 kHz.",
                 summary_table(rows, corner_names), sample_table(rows)]
    parts.append(f"{len(points)} runs of {CODES} codes in {elapsed:.0f} s.")
    text = "\n\n".join(parts) + "\n"
    out = REACH / tag(ota, bias) / ("nominal.md" if args.nominal else "mismatch.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
