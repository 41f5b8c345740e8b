"""lf4_filter's trim found a second way: fc at all 32 codes in one run of the schematic, the code nearest
455 kHz, set against the code that the ac bench's search picks under signoff.

PYTHONPATH=. .venv/bin/python -m study.filter_sweep [--corners tt,ff_cold] writes build/study/filter/sweep.md.
"""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from study.bias_reach import BITS, CODES, crossings, nearest, read_codes, response_name
from study.crossings import RES_CELLS
from study.gm_span import table
from study.lf4_ota import FC, ROOT, corner_header, corners, run

NETLIST = ROOT / "netlists" / "lf4_filter.spice"
BENCH = ROOT / "benches" / "lf4" / "ac.sp"
CONFIG = ROOT / "signoff" / "filter.toml"
WORK = ROOT / "build" / "study" / "filter"
SWEEP = "ac dec 200 455 4.55meg"
DEFAULT_CORNERS = ("tt", "ff_cold")
MAX_JOBS = 2


def circuit(bench: Path) -> list[str]:
    """The bench's instances and sources, between its title line and .control, without comments."""
    lines = bench.read_text().split("\n")[1:]
    out = []
    for line in lines:
        if line.strip().lower() == ".control":
            return out
        if line.strip() and not line.startswith("*"):
            out.append(line)
    raise ValueError(f"{bench} has no .control section")


def deck(corner: str) -> str:
    c = corners()[corner]
    lines = [f"lf4_filter at all {CODES} codes at {corner}",
             corner_header(c, extra=(RES_CELLS,)).rstrip(), f".include {NETLIST}", *circuit(BENCH),
             ".control", "set num_threads=1"]
    for code in range(CODES):
        lines += [f"alter vt{bit} dc = {c['vdd'] * (code >> bit & 1):g}" for bit in range(BITS)]
        lines += [SWEEP, f"wrdata {response_name(code)} vdb(out)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(corner: str) -> list[float]:
    folder = WORK / "sweep" / corner

    # clear the last run's responses, which would otherwise pass for this one's
    for code in range(CODES):
        (folder / response_name(code)).unlink(missing_ok=True)

    run(deck(corner), folder)
    return crossings(read_codes(folder))


def search(corner: str) -> dict[str, float]:
    """The ac bench at one corner as signoff runs it, in a folder of this study's own."""
    folder = WORK / "signoff" / corner
    proc = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "ac", "--schematic", "--corner",
                           corner, "-j", "1", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(proc.stdout + proc.stderr)
    line = re.search(rf"^ac {re.escape(corner)}: (.+)$", proc.stdout, re.M)
    if not line:
        raise RuntimeError(f"{corner}: signoff printed no ac figures (exit {proc.returncode}), "
                           f"see {folder / 'signoff.log'}")
    figures = dict(part.split("=", 1) for part in line[1].split(", "))
    missing = [k for k in ("trim_code", "fc_error_pct") if k not in figures]
    if missing:
        raise RuntimeError(f"{corner}: signoff's ac line lacks {', '.join(missing)}")
    return {k: float(v) for k, v in figures.items()}


def corner_result(corner: str) -> dict:
    start = time.monotonic()
    fcs = sweep(corner)
    swept = time.monotonic() - start
    found = search(corner)
    code = nearest(fcs)
    return {"corner": corner, "fcs": fcs, "code": code, "searched": int(round(found["trim_code"])),
            "searched_error_pct": found["fc_error_pct"], "sweep_s": swept,
            "search_s": time.monotonic() - start - swept}


def error_pct(fc: float) -> str:
    return f"{100 * (fc / FC - 1):+.3f}"


def khz(fcs: list[float], code: int) -> str:
    return f"{fcs[code] / 1e3:.2f}" if 0 <= code < len(fcs) else "none"


def report(rows: list[dict], elapsed: float) -> str:
    body = []
    for r in rows:
        fcs, code, searched = r["fcs"], r["code"], r["searched"]
        body.append([r["corner"], str(code), error_pct(fcs[code]), str(searched), f"{r['searched_error_pct']:+.3f}",
                     error_pct(fcs[searched]), khz(fcs, code - 1), khz(fcs, code), khz(fcs, code + 1),
                     "yes" if code == searched else "no", f"{r['sweep_s']:.0f} + {r['search_s']:.0f}"])
    counts = re.search(r"^\.subckt (mim_\S+)", NETLIST.read_text(), re.M | re.I)
    lead = (f"The sweep runs {NETLIST.relative_to(ROOT)} ({counts[1] if counts else 'no MIM array found'}) in "
            f"the circuit of {BENCH.relative_to(ROOT)} at all {CODES} codes, `{SWEEP}`, on the kit's continuous "
            "models. fc is the first crossing 3.01 dB below the 10 kHz gain, linear in log f, and the sweep's "
            "code is the one whose fc lies nearest 455 kHz. The search's code and fc error are the ac bench's "
            "own under `signoff sim --schematic`, on signoff's model set, and the next column is the sweep's "
            "fc error at that code. The three fc columns are the sweep's code and its neighbours.")
    head = ["corner", "sweep code", "fc error (%)", "search code", "fc error (%)", "sweep at search code (%)",
            "fc code - 1 (kHz)", "fc code (kHz)", "fc code + 1 (kHz)", "agree", "time, sweep + search (s)"]
    return "\n\n".join(["# Trim by sweep and by search", lead, table(head, body),
                        f"{len(rows)} corners in {elapsed:.0f} s."]) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.filter_sweep")
    ap.add_argument("--corners", default=",".join(DEFAULT_CORNERS), help="or 'all'")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = ap.parse_args(argv)
    names = list(corners()) if args.corners == "all" else args.corners.split(",")
    unknown = [c for c in names if c not in corners()]
    if unknown:
        raise ValueError(f"no corner {', '.join(unknown)} in the specification")
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing (make netlists CELLS=lf4_filter)")

    start = time.monotonic()
    with ThreadPoolExecutor(min(max(args.jobs, 1), MAX_JOBS)) as ex:
        rows = list(ex.map(corner_result, names))
    text = report(rows, time.monotonic() - start)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "sweep.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
