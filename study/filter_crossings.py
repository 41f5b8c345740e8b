"""lf4_filter's ac, deviation_loaded and trim_span benches at the crossings that lie between the seven corners,
judged against the filter's rows.

PYTHONPATH=. .venv/bin/python -m study.filter_crossings [--extracted] writes build/study/filter/crossings.md, or
crossings_extracted.md on signoff's extraction of the laid-out block (build/extracted/lf4_filter.spice).
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from study.crossings import CROSSINGS, RES_CELLS
from study.gm_span import table
from study.lf4_ota import ROOT, corner_header, run

NETLIST = ROOT / "netlists" / "lf4_filter.spice"
EXTRACTED = ROOT / "build" / "extracted" / "lf4_filter.spice"
CONFIG = ROOT / "signoff" / "filter.toml"
BENCHES = ("ac", "deviation_loaded", "trim_span")
WORK = ROOT / "build" / "study" / "filter"
MAX_JOBS = 2


def rows() -> list[dict]:
    """The filter's rows that these benches measure, leaving out the mismatch and stretch rows."""
    config = tomllib.loads(CONFIG.read_text())
    specs = tomllib.loads((ROOT / config["include"]).read_text())["spec"] if "include" in config else []
    specs += config.get("spec", [])
    out = [s for s in specs if s["figure"].split(".")[0] in BENCHES and not s.get("samples")
           and not s.get("stretch")]
    if not out:
        raise ValueError(f"{CONFIG} holds no row on {', '.join(BENCHES)}")
    return out


def judge(row: dict, figures: dict[str, float]) -> tuple[bool, str]:
    """(met, a note) for one row; a figure that is missing or not a number misses the row."""
    value = figures.get(row["figure"])
    if value is None or not math.isfinite(value):
        return False, f"{row['name']} (no {row['figure']})"
    if "min" in row and value < row["min"]:
        return False, f"{row['name']} ({value:.3g} < {row['min']:g})"
    if "max" in row and value > row["max"]:
        return False, f"{row['name']} ({value:.3g} > {row['max']:g})"
    return True, ""


def flat_probes(text: str) -> str:
    """Inner nets named as in the schematic, v(xdut.xbias.r), as a flat extraction names them,
    v(xdut.xbias_r), which is what signoff does for a bench on an extraction."""
    return re.sub(r"xdut\.((?:x\w+\.)+)(\w+)", lambda m: "xdut." + m[1].replace(".", "_") + m[2], text)


def bench_deck(bench: str, corner: dict, where: str, netlist=NETLIST, seed: int | None = None) -> str:
    """A bench of benches/lf4 on the netlist, with the kit's models at the corner, as signoff would run it."""
    text = (ROOT / "benches" / "lf4" / f"{bench}.sp").read_text()
    if netlist == EXTRACTED:
        text = flat_probes(text)
    lines = text.split("\n")
    head = corner_header(corner, mismatch=seed is not None, extra=(RES_CELLS,)).rstrip()
    sample = [] if seed is None else [f".option seed={seed}"]
    return "\n".join([f"{lines[0]}, {where}", head, *sample, f".include {netlist}", *lines[1:]])


def deck(name: str, bench: str, netlist=NETLIST) -> str:
    return bench_deck(bench, CROSSINGS[name], f"at the crossing {name}", netlist)


def crossing_bench(point: tuple[str, str, Path]) -> dict[str, float]:
    name, bench, netlist = point
    view = "crossings" if netlist == NETLIST else "crossings_extracted"
    values, _ = run(deck(name, bench, netlist), WORK / view / name / bench)
    return {f"{bench}.{k}": v for k, v in values.items()}


def limit(row: dict) -> str:
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    return f">= {row['min']:g} {unit}" if "min" in row else f"<= {row['max']:g} {unit}"


def report(figures: dict[str, dict[str, float]], judged: dict[str, list[str]], elapsed: float,
           netlist: Path = NETLIST) -> str:
    def value(name: str, figure: str, form: str) -> str:
        v = figures[name].get(figure)
        return "none" if v is None else format(v, form)

    body = []
    for name in figures:
        c = CROSSINGS[name]
        body.append([name, f"{c['process']}, R/C {c['res']}, {c['temp']} C, {c['vdd']:g} V",
                     value(name, "ac.trim_code", ".0f"), value(name, "ac.fc_error_pct", "+.2f"),
                     value(name, "ac.gain_10k_db", "+.3f"), value(name, "ac.atten_910k_db", ".2f"),
                     value(name, "ac.deviation_db", ".3f"), value(name, "deviation_loaded.deviation_db", ".3f"),
                     f"{value(name, 'trim_span.span_low_codes', '+.2f')} / "
                     f"{value(name, 'trim_span.span_high_codes', '+.2f')}",
                     ", ".join(judged[name]) or "none"])
    counts = re.search(r"^\.subckt (mim_\S+)", NETLIST.read_text(), re.M | re.I)
    limits = ", ".join(f"{r['name']} {limit(r)}" for r in rows())
    lead = (f"The benches of benches/lf4 on {netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist} "
            f"({counts[1] if counts else 'no MIM array found'}), the kit's continuous models at each crossing. "
            f"The rows judged: {limits}. Each bench runs its own trim search.")
    head = ["crossing", "conditions", "trim code", "fc error (%)", "gain 10 kHz (dB)", "atten 910 kHz (dB)",
            "deviation (dB)", "deviation loaded (dB)", "span low / high (codes)", "rows missed"]
    return "\n\n".join(["# Filter at the crossings", lead, table(head, body),
                        f"{len(figures) * len(BENCHES)} runs in {elapsed:.0f} s."]) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.filter_crossings")
    ap.add_argument("--crossings", default=",".join(CROSSINGS))
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--extracted", action="store_true", help=f"on {EXTRACTED.relative_to(ROOT)}")
    args = ap.parse_args(argv)
    netlist = EXTRACTED if args.extracted else NETLIST
    names = args.crossings.split(",")
    unknown = [n for n in names if n not in CROSSINGS]
    if unknown:
        raise ValueError(f"no crossing {', '.join(unknown)} in study/crossings.py")
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing (make netlists CELLS=lf4_filter, or signoff extract)")
    judged_rows = rows()

    start = time.monotonic()
    points = [(n, b, netlist) for n in names for b in BENCHES]
    with ThreadPoolExecutor(min(max(args.jobs, 1), MAX_JOBS)) as ex:
        results = list(ex.map(crossing_bench, points))
    figures = {n: {} for n in names}
    for (n, _, _), values in zip(points, results):
        figures[n].update(values)
    judged = {n: [note for met, note in (judge(r, figures[n]) for r in judged_rows) if not met] for n in names}

    text = report(figures, judged, time.monotonic() - start, netlist)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ("crossings_extracted.md" if args.extracted else "crossings.md")).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
