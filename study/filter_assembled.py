"""lf4_filter assembled from the extracted ota_deg, bias_cgm and MIM array with an estimate of the block's wiring,
the estimate of the extracted view that stood before the layout, set against the schematic on the same benches.

PYTHONPATH=. .venv/bin/python -m study.filter_assembled [--corners tt,ff_cold] [--samples 40] writes
build/study/filter/assembled.md.
"""

from __future__ import annotations

import argparse
import math
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from study.filter_crossings import BENCHES, CONFIG, bench_deck, judge, limit, rows
from study.gm_span import table
from study.lf4_ota import ROOT, corners, run

SCHEMATIC = ROOT / "netlists" / "lf4_filter.spice"
TOP = "lf4_filter"
EXTRACTED = ROOT / "build" / "extracted"
REPLACED = {
    "ota_deg": EXTRACTED / "ota_deg.spice",
    "bias_cgm": EXTRACTED / "bias_cgm.spice",
    "mim_u12p06_50_50_34_10": ROOT / "build" / "signoff" / "primitives" / "netlists" / "mim_u12p06_50_50_34_10.spice",
}
WIRED_NODES = ("v1", "v2", "v3", "out")
WORK = ROOT / "build" / "study" / "filter"
ASSEMBLED = WORK / "assembled" / "lf4_filter.spice"
REACH = {"ff_cold": "span_low_codes", "ss_hot": "span_high_codes"}
REACH_MIN = 1.0
MAX_JOBS = 3
# the block's wiring as estimated before the layout: 20 fF a node (the laid-out filter measures 12.6 to
# 20.2 fF, baocel.sizing.design.BLOCK_WIRING_F)
BLOCK_WIRING_F = 20e-15


def cards(text: str) -> list[str]:
    """The netlist's lines with each continuation joined to its card; comment lines stand alone."""
    out: list[str] = []
    last = None
    for line in text.split("\n"):
        if line.startswith("+"):
            if last is None:
                raise ValueError(f"a continuation line with nothing to continue: {line!r}")
            out[last] += " " + line[1:].strip()
            continue
        out.append(line.rstrip())
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(out) - 1
    return out


def callee(card: str) -> str | None:
    """The subckt or model that an x card calls: the last word before the first parameter."""
    if not card[:1].lower() == "x":
        return None
    words = card.split()[1:]
    names = []
    for w in words:
        if "=" in w:
            break
        names.append(w)
    return names[-1].lower() if names else None


def definitions(text: str, source: str) -> dict[str, dict]:
    """The subckts of a netlist by lower-case name: ports, cards (the .subckt card to .ends) and calls."""
    out: dict[str, dict] = {}
    current = None
    for card in cards(text):
        word = card.split()[0].lower() if card.strip() else ""
        if word == ".subckt":
            if current is not None:
                raise ValueError(f"{source}: .subckt {card.split()[1]} opens inside {current['name']}")
            parts = card.split()
            ports = [p for p in parts[2:] if "=" not in p]
            current = {"name": parts[1], "ports": ports, "cards": [card], "calls": set(), "source": source}
        elif current is not None:
            current["cards"].append(card)
            if word == ".ends":
                key = current["name"].lower()
                if key in out:
                    raise ValueError(f"{source} defines {current['name']} twice")
                out[key] = current
                current = None
            elif (name := callee(card)) is not None:
                current["calls"].add(name)
        elif word and not word.startswith("*") and word != ".end":
            raise ValueError(f"{source}: {card!r} stands outside any subckt")
    if current is not None:
        raise ValueError(f"{source}: {current['name']} has no .ends")
    return out


def wiring(nodes: tuple[str, ...], farad: float) -> list[str]:
    return [f"cwiring_{n} {n} vss {farad:g}" for n in nodes]


def assemble(schematic: str, replacements: dict[str, Path], top: str = TOP,
             nodes: tuple[str, ...] = WIRED_NODES, farad: float = BLOCK_WIRING_F) -> str:
    """The schematic with the named subckts taken from their extracted netlists and a capacitor from each of
    nodes to vss inside top. Only the subckts that top reaches are written, each once."""
    cells = definitions(schematic, "the schematic")
    if top.lower() not in cells:
        raise ValueError(f"the schematic has no subckt {top}")
    taken: dict[str, dict] = {}
    for name, path in replacements.items():
        if name.lower() not in cells:
            raise ValueError(f"the schematic has no subckt {name} to replace")
        if not path.is_file():
            raise FileNotFoundError(f"the extracted {name} ({path}) is missing")
        found = definitions(path.read_text(), str(path))
        if name.lower() not in found:
            raise ValueError(f"{path} defines no subckt {name}")
        ours, theirs = cells[name.lower()]["ports"], found[name.lower()]["ports"]
        if [p.lower() for p in ours] != [p.lower() for p in theirs]:
            raise ValueError(f"{name}: the schematic's ports ({' '.join(ours)}) differ from those of {path} "
                             f"({' '.join(theirs)})")
        for key, cell in found.items():
            if key in taken:
                raise ValueError(f"{cell['name']} is defined by both {taken[key]['source']} and {path}")
            taken[key] = cell

    # the netlist's own nets only: a renamed node would take a capacitor to a net of its own
    body = cells[top.lower()]
    nets = {w.lower() for c in body["cards"][1:-1] if c[:1].lower() == "x" for w in c.split()[1:]}
    missing = [n for n in nodes if n.lower() not in nets]
    if missing:
        raise ValueError(f"{top} has no net {', '.join(missing)} for the block wiring")
    top_cell = dict(body, cards=body["cards"][:-1] + wiring(nodes, farad) + body["cards"][-1:])

    # callees before callers, from the top down
    order: list[dict] = []
    seen: set[str] = set()

    def visit(key: str) -> None:
        if key in seen:
            return
        seen.add(key)
        cell = top_cell if key == top.lower() else taken.get(key) or cells.get(key)
        if cell is None:
            return
        if key in taken and key in cells and key not in {n.lower() for n in replacements}:
            raise ValueError(f"{cell['name']} is defined by both the schematic and {cell['source']}")
        for name in sorted(cell["calls"]):
            visit(name)
        order.append(cell)

    visit(top.lower())
    head = [f"* {top} assembled by study/filter_assembled.py: " + ", ".join(
        f"{n} from {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}" for n, p in replacements.items()),
        f"* and {farad * 1e15:g} fF of block wiring from each of {', '.join(nodes)} to vss"]
    return "\n".join(head + [line for cell in order for line in ["", *cell["cards"]]]) + "\n"


def fresh(cells: tuple[str, ...] = ("ota_deg", "bias_cgm")) -> None:
    """Extract the cells again when their netlists are missing or older than their layout."""
    stale = [c for c in cells if not (EXTRACTED / f"{c}.spice").is_file()
             or (ROOT / "build" / "gds" / f"{c}.gds").stat().st_mtime > (EXTRACTED / f"{c}.spice").stat().st_mtime]
    if stale:
        # signoff's default --out, build/signoff/filter, is emptied first and would take a sign-off run's results
        proc = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), *cells,
                               "--out", str(WORK / "extract")], cwd=ROOT, capture_output=True, text=True)
        if proc.returncode:
            raise RuntimeError(f"signoff extract failed:\n{proc.stdout}{proc.stderr}")
    array = REPLACED["mim_u12p06_50_50_34_10"]
    if not array.is_file():
        raise FileNotFoundError(f"{array} is missing (signoff run signoff/primitives.toml)")


def deck(netlist: Path, corner: str, bench: str, seed: int | None = None) -> str:
    return bench_deck(bench, corners()[corner], f"at {corner}", netlist, seed)


def one(point: tuple[str, Path, str, str, int | None]) -> dict[str, float]:
    view, netlist, corner, bench, seed = point
    folder = WORK / "assembled" / view / corner / (bench if seed is None else f"{bench}_s{seed}")
    values, _ = run(deck(netlist, corner, bench, seed), folder)
    return {f"{bench}.{k}": v for k, v in values.items()}


def corner_table(figures: dict[str, dict[str, float]], judged: dict[str, list[str]]) -> str:
    def value(name: str, figure: str, form: str) -> str:
        v = figures[name].get(figure)
        return "none" if v is None else format(v, form)

    body = [[name, value(name, "ac.trim_code", ".0f"), value(name, "ac.fc_error_pct", "+.2f"),
             value(name, "ac.gain_10k_db", "+.3f"), value(name, "ac.atten_910k_db", ".2f"),
             value(name, "ac.deviation_db", ".3f"), value(name, "deviation_loaded.deviation_db", ".3f"),
             value(name, "trim_span.span_low_codes", "+.2f"), value(name, "trim_span.span_high_codes", "+.2f"),
             ", ".join(judged[name]) or "none"] for name in figures]
    head = ["corner", "trim code", "fc error (%)", "gain 10 kHz (dB)", "atten 910 kHz (dB)", "deviation (dB)",
            "deviation loaded (dB)", "span low (codes)", "span high (codes)", "rows missed"]
    return table(head, body)


def reach_table(samples: dict[tuple[str, str], list[float]]) -> str:
    body = []
    for (view, corner), values in samples.items():
        body.append([view, corner, REACH[corner], f"{min(values):+.2f}", f"{statistics.mean(values):+.2f}",
                     f"{statistics.stdev(values):.2f}" if len(values) > 1 else "none",
                     f"{sum(v < REACH_MIN for v in values)} of {len(values)}"])
    head = ["view", "corner", "figure", "min (codes)", "mean (codes)", "sigma (codes)", f"under {REACH_MIN:g} code"]
    return table(head, body)


def report(tables: dict[str, str], reach: str, samples: int, runs: int, elapsed: float) -> str:
    limits = ", ".join(f"{r['name']} {limit(r)}" for r in rows())
    lead = (f"lf4_filter with ota_deg, bias_cgm and the MIM array taken from their extracted netlists "
            f"({', '.join(str(p.relative_to(ROOT)) for p in REPLACED.values())}) and "
            f"{BLOCK_WIRING_F * 1e15:g} fF from each of {', '.join(WIRED_NODES)} to vss for the wiring between "
            f"the cells as estimated before the layout, written to "
            f"{ASSEMBLED.relative_to(ROOT)}; beside it the schematic, {SCHEMATIC.relative_to(ROOT)}, unchanged. "
            f"Both run the benches of benches/lf4 on the kit's continuous models at the seven corners of "
            f"signoff/filter.limits.toml, each bench with its own trim search. The rows judged: {limits}.")
    reach_lead = (f"The trim's reach, trim_span with mismatch (seeds 1 to {samples}) at ff_cold (code 0) and "
                  f"ss_hot (code 31): the rows trim_reach_low and trim_reach_high ask for at least "
                  f"{REACH_MIN:g} code in every sample.")
    parts = ["# Filter assembled from its extracted cells", lead]
    for view, text in tables.items():
        parts += [f"## {view}", text]
    parts += ["## Reach under mismatch", reach_lead, reach, f"{runs} runs in {elapsed:.0f} s."]
    return "\n\n".join(parts) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.filter_assembled")
    ap.add_argument("--corners", default=",".join(corners()))
    ap.add_argument("--samples", type=int, default=40)
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = ap.parse_args(argv)
    names = args.corners.split(",")
    unknown = [n for n in names if n not in corners()]
    if unknown:
        raise ValueError(f"no corner {', '.join(unknown)} in signoff/filter.limits.toml")
    if not SCHEMATIC.is_file():
        raise FileNotFoundError(f"{SCHEMATIC} is missing (make netlists CELLS=lf4_filter)")
    judged_rows = [r for r in rows() if not r.get("corners") or set(r["corners"]) & set(names)]

    fresh()
    ASSEMBLED.parent.mkdir(parents=True, exist_ok=True)
    ASSEMBLED.write_text(assemble(SCHEMATIC.read_text(), REPLACED))
    views = {"schematic": SCHEMATIC, "assembled": ASSEMBLED}

    start = time.monotonic()
    points = [(v, p, c, b, None) for v, p in views.items() for c in names for b in BENCHES]
    reach_points = [(v, p, c, "trim_span", s) for v, p in views.items() for c in REACH if c in names
                    for s in range(1, args.samples + 1)]
    failed = []

    def guarded(point):
        try:
            return one(point)
        except (RuntimeError, subprocess.TimeoutExpired) as e:
            failed.append(f"{point[0]} {point[2]} {point[3]}{'' if point[4] is None else f' seed {point[4]}'}: {e}")
            return {}

    with ThreadPoolExecutor(min(max(args.jobs, 1), MAX_JOBS)) as ex:
        results = list(ex.map(guarded, points + reach_points))

    tables = {}
    for view in views:
        figures = {c: {} for c in names}
        for (v, _, c, _, _), values in zip(points, results):
            if v == view:
                figures[c].update(values)
        judged = {c: [note for r in judged_rows if (not r.get("corners") or c in r["corners"])
                      for met, note in [judge(r, figures[c])] if not met] for c in names}
        tables[view] = corner_table(figures, judged)
    samples: dict[tuple[str, str], list[float]] = {}
    for (v, _, c, _, _), values in zip(reach_points, results[len(points):]):
        figure = values.get(f"trim_span.{REACH[c]}")
        if figure is not None and math.isfinite(figure):
            samples.setdefault((v, c), []).append(figure)

    text = report(tables, reach_table(samples) if samples else "no sample ran", args.samples,
                  len(points) + len(reach_points), time.monotonic() - start)
    if failed:
        text += "\nFailed runs:\n\n" + "\n".join(f"- {f}" for f in failed) + "\n"
    (WORK / "assembled.md").write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
