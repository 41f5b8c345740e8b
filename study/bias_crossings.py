"""bias_cgm's reference-current and start-up benches at the crossings that the specification's ranges allow.

PYTHONPATH=. .venv/bin/python -m study.bias_crossings writes build/study/bias/crossings.md. The cell is
the extracted netlist (build/extracted/bias_cgm.spice, from `signoff extract signoff/filter.toml
bias_cgm`) unless --schematic is given.
"""

from __future__ import annotations

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from baocel import spice
from study.crossings import CROSSINGS, RES_CELLS
from study.lf4_ota import ROOT, WORK, corner_header

BENCHES = {"bias_op": ROOT / "benches" / "bias_op.sp", "bias_startup": ROOT / "benches" / "bias_startup.sp"}
FIGURES = {"bias_op": ("iref_ua", "tail_ua", "tail_spread_pct", "vcasc_v", "vcasc_error_mv"),
           "bias_startup": ("ref_fast_ua", "ref_slow_ua", "start_vdd_v", "ref_up_ua", "ref_down_ua", "startup_pct")}
CONFIG = ROOT / "signoff" / "filter.toml"
OUT = ROOT / "build" / "study" / "bias" / "crossings.md"


def cell(schematic: bool) -> Path:
    path = ROOT / ("netlists/bias_cgm.spice" if schematic else "build/extracted/bias_cgm.spice")
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return path


def run_deck(deck_path: Path, corner: dict, netlists: list[Path], folder: Path,
             seed: int | None = None) -> tuple[dict[str, float], Path]:
    """A bench deck after the kit's models at `corner` and the cells; the printed figures and the log.
    A seed draws that mismatch sample."""
    title, body = deck_path.read_text().split("\n", 1)
    cells = "".join(f".include {n}\n" for n in netlists)
    sample = "" if seed is None else f".option seed={seed}\n"
    deck = f"{title}\n{corner_header(corner, mismatch=seed is not None, extra=(RES_CELLS,))}{sample}{cells}{body}"
    return spice.values(spice.run(deck, folder)), folder / "run.log"


def run_bench(bench: str, crossing: str, netlist: Path) -> dict[str, float]:
    folder = WORK.parent / "bias" / "crossings" / f"{bench}_{crossing}"
    values, _ = run_deck(BENCHES[bench], CROSSINGS[crossing], [netlist], folder)
    missing = [f for f in FIGURES[bench] if f not in values]
    if missing:
        raise RuntimeError(f"{bench} at {crossing} printed no {missing}")
    return {f: values[f] for f in FIGURES[bench]}


def limits() -> dict[str, tuple[float | None, float | None]]:
    """The rows of signoff/filter.toml on these benches' figures, by figure name."""
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    out = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench in BENCHES and "samples" not in row and "corners" not in row:
            out[figure] = (row.get("min"), row.get("max"))
    if not out:
        raise ValueError(f"{CONFIG} has no rows on {', '.join(BENCHES)}")
    return out


def misses(values: dict[str, float]) -> list[str]:
    out = []
    for name, (low, high) in limits().items():
        v = values[name]
        if (low is not None and v < low) or (high is not None and v > high):
            out.append(f"{name} {v:.4g}")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.bias_crossings")
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    netlist = cell(args.schematic)
    points = [(b, c) for c in CROSSINGS for b in BENCHES]
    with ThreadPoolExecutor(args.jobs) as ex:
        found = dict(zip(points, ex.map(lambda p: run_bench(p[0], p[1], netlist), points)))
    names = FIGURES["bias_op"] + FIGURES["bias_startup"]
    lines = [f"# bias_cgm at the crossings\n\nCell: {netlist.relative_to(ROOT)}.\n",
             "| crossing | " + " | ".join(names) + " | misses |", "|" + "---|" * (len(names) + 2)]
    for c in CROSSINGS:
        values = found["bias_op", c] | found["bias_startup", c]
        missed = misses(values)
        lines.append(f"| {c} | " + " | ".join(f"{values[n]:.4g}" for n in names) + f" | {', '.join(missed) or 'none'} |")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
