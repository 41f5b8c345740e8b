"""bias_cgm's trim curve and supply current at the seven corners, for docs/bias.md.

PYTHONPATH=. .venv/bin/python -m study.bias_curve writes build/study/bias/curve.md. It runs
benches/bias_trim.sp, read by benches/trim_sweep.py, and a supply deck at codes 15 and 31, on the extracted
netlists of bias_cgm and ota_deg (`signoff extract signoff/filter.toml bias_cgm ota_deg`), or on the
schematics with --schematic.
"""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.trim_sweep import figures
from study.bias_crossings import run_deck
from study.lf4_ota import ROOT, WORK, corners

OUT = ROOT / "build" / "study" / "bias" / "curve.md"
TAILS = ("ta1", "tb1", "ta2", "tb2", "ta3", "tb3", "ta4", "tb4")
SUPPLY = f"""bias_cgm's supply current at codes 15 and 31, tails held at 0.6 V
vdd vdd 0 {{vdd}}
xdut t0 t1 t2 t3 t4 {" ".join(TAILS)} vcasc vdd 0 bias_cgm
{chr(10).join(f"vt{k} t{k} 0 {{vdd}}" for k in range(4))}
vt4 t4 0 0
{chr(10).join(f"v{t} {t} 0 0.6" for t in TAILS)}
.csparam high={{vdd}}
.control
set num_threads=1
op
let bias_15_ua = -1e6*i(vdd)
let tail_15_ua = -1e6*i(vta1)
print bias_15_ua tail_15_ua
alter vt4 dc = $&high
op
let bias_31_ua = -1e6*i(vdd)
let tail_31_ua = -1e6*i(vta1)
print bias_31_ua tail_31_ua
.endc
.end
"""


def cells(schematic: bool) -> list[Path]:
    folder = ROOT / ("netlists" if schematic else "build/extracted")
    paths = [folder / "bias_cgm.spice", folder / "ota_deg.spice"]
    for p in paths:
        if not p.is_file():
            raise FileNotFoundError(f"{p} is missing")
    return paths


def corner_run(args: tuple[str, list[Path]]) -> dict:
    corner, netlists = args
    c = corners()[corner]
    _, log = run_deck(ROOT / "benches" / "bias_trim.sp", c, netlists, WORK.parent / "bias" / "curve" / f"trim_{corner}")
    found = figures(log.read_text(), corner)
    deck = WORK.parent / "bias" / "curve" / "supply.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(SUPPLY)
    supply, _ = run_deck(deck, c, netlists[:1], WORK.parent / "bias" / "curve" / f"supply_{corner}")
    missing = {"bias_15_ua", "tail_15_ua", "bias_31_ua", "tail_31_ua"} - set(supply)
    if missing:
        raise RuntimeError(f"{corner}: the supply deck printed no {missing}")
    return found | supply


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.bias_curve")
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    netlists = cells(args.schematic)
    names = list(corners())
    with ThreadPoolExecutor(args.jobs) as ex:
        found = dict(zip(names, ex.map(corner_run, [(c, netlists) for c in names])))
    view = "schematic" if args.schematic else "extracted"
    out = [f"# bias_cgm: trim curve and supply ({view} netlists)\n",
           "## gm_eff of one ota_deg (uS) against the code\n",
           "| code | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 1)]
    for code in range(32):
        out.append(f"| {code} | " + " | ".join(f"{found[c]['gm'][code] * 1e6:.2f}" for c in names) + " |")
    out += ["\n## Steps, span and margin\n",
            "| corner | largest step (%) | smallest step (%) | codes below the need | codes above | "
            "schematic view: below / above | least margin (V) |", "|---|---|---|---|---|---|---|"]
    for c in names:
        f = found[c]
        out.append(f"| {c} | {f['step_max_pct']:.2f} | {f['step_min_pct']:.2f} | {f['span_low_codes']:.2f} | "
                   f"{f['span_high_codes']:.2f} | {f['schematic_low_codes']:.2f} / {f['schematic_high_codes']:.2f} | "
                   f"{f['margin_v']:.3f} |")
    out += ["\n## Supply current\n",
            "The bias's own current from vdd with the tails held at 0.6 V, and the filter's estimate: the bias "
            "and eight tails, since each OTA draws its two tails from vdd.\n",
            "| corner | code 15: bias (uA) | tail (uA) | bias and 8 tails (uA) | code 31: bias (uA) | tail (uA) | "
            "bias and 8 tails (uA) |", "|---|---|---|---|---|---|---|"]
    for c in names:
        f = found[c]
        out.append(f"| {c} | {f['bias_15_ua']:.2f} | {f['tail_15_ua']:.2f} | {f['bias_15_ua'] + 8 * f['tail_15_ua']:.1f} | "
                   f"{f['bias_31_ua']:.2f} | {f['tail_31_ua']:.2f} | {f['bias_31_ua'] + 8 * f['tail_31_ua']:.1f} |")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(out) + "\n")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
