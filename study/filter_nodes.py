"""The integrator nodes of lf4_filter as extracted: each node's total against C_j, and the couplings
between nodes with what each costs in deviation.

PYTHONPATH=. .venv/bin/python -m study.filter_nodes [--filter F] [--array A] [--ota O] writes
build/study/filter/nodes.md. F is signoff's extraction of the block (`signoff extract signoff/filter.toml
lf4_filter`), A the array's (`signoff run signoff/primitives.toml`), O the OTA's.

A node's total is its units, the array's own wiring on c_j (to ground and its couplings, counted in full),
the OTAs' input and output capacitance as ota_small measures it on the extracted OTA, the block's wiring
and, at node 4, the middle of the output load. The block's wiring is what the filter's extraction puts on
the node beyond the array's and the OTAs' own extractions, so that nothing is counted twice.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from baocel.blocks.lf4_filter import TAPS
from baocel.library import LF4_MIM
from baocel.sizing import design
from study import load

ROOT = Path(__file__).resolve().parent.parent
FILTER = ROOT / "build" / "extracted" / "lf4_filter.spice"
ARRAY = ROOT / "build" / "signoff" / "primitives" / "netlists" / f"{LF4_MIM}.spice"
OTA = ROOT / "build" / "extracted" / "ota_deg.spice"
OUT = ROOT / "build" / "study" / "filter" / "nodes.md"
NODES = ("v1", "v2", "v3", "out")           # the filter's names of nodes 1 to 4
TRIM = ("t0", "t1", "t2", "t3", "t4")
WATCHED = NODES + ("in", *TRIM)
GROUND = {"vss", "0", "untied_substrate"}
REPORTED_F = 1e-15
MIM = "sky130_fd_pr__cap_mim_m3_1"


def _calc():
    """docs/calc/mim_parasitics.py: the LF network with a capacitance matrix, and the trim's scale."""
    return load("mim_parasitics", ROOT / "docs" / "calc" / "mim_parasitics.py")


def net_of(name: str) -> str:
    """A piece of an "rc" extraction (inp__label2xt4) is its net's (inp)."""
    return name.split("__")[0]


def read(path: Path) -> tuple[dict[str, int], float, dict[str, float], dict[tuple[str, str], float]]:
    """(MIM units by top-plate net, unit side um, each net's parasitic total in F, couplings in F between
    two nets that are not ground) of an extracted netlist."""
    if not path.is_file():
        raise SystemExit(f"{path}: no extracted netlist")
    units: dict[str, int] = {}
    sides = set()
    total: dict[str, float] = {}
    coupling: dict[tuple[str, str], float] = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].upper()
        if kind == "C":
            a, b, value = net_of(words[1]), net_of(words[2]), float(words[3])
            if a == b:
                continue
            for net in (a, b):
                if net not in GROUND:
                    total[net] = total.get(net, 0.0) + value
            if a not in GROUND and b not in GROUND:
                key = tuple(sorted((a, b)))
                coupling[key] = coupling.get(key, 0.0) + value
        elif kind == "X" and MIM in words:
            params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
            top = net_of(words[1])
            # units to ground only: the OTAs' lead capacitors and the bias's decoupling are other sizes
            if net_of(words[2]) in GROUND:
                sides.add((float(params["w"]), float(params["l"])))
                if top not in GROUND:
                    units[top] = units.get(top, 0) + int(float(params.get("m", 1)))
        elif kind not in "XRM":
            raise SystemExit(f"{path}: an unread line: {line}")
    if len(sides) > 1:
        raise SystemExit(f"{path}: MIM units of several sizes {sorted(sides)}")
    side = sides.pop()[0] if sides else 0.0
    return units, side, total, coupling


def ota_pins(total: dict[str, float]) -> tuple[float, float, float]:
    """The extracted OTA's parasitic totals on inp, inn and out."""
    try:
        return total["inp"], total["inn"], total["out"]
    except KeyError as missing:
        raise SystemExit(f"the OTA's extraction has no net {missing}") from None


def node_table(filter_path: Path = FILTER, array_path: Path = ARRAY, ota_path: Path = OTA,
               corner: str = "tt") -> dict:
    units, side, total, coupling = read(filter_path)
    array_units, array_side, array_total, _ = read(array_path)
    _, _, ota_total, _ = read(ota_path)
    inp, inn, out = ota_pins(ota_total)
    if abs(side - array_side) > 1e-9:
        raise SystemExit(f"{filter_path}: units of {side} um, the array's of {array_side} um")
    unit_f = design.mim_unit(side)
    c_in, c_out = (x * 1e-15 for x in design.OTA_C_FF[corner])
    c_f = design.lf_design().c
    rows = []
    for j, net in enumerate(NODES, start=1):
        if units.get(net, 0) != array_units.get(f"c{j}", -1):
            raise SystemExit(f"node {net}: {units.get(net, 0)} units in the filter, "
                             f"{array_units.get(f'c{j}', 0)} in the array")
        pins = [(port, k) for k, tap in enumerate(TAPS, start=1) for port, n in zip(("inp", "inn", "out"), tap)
                if n == ("v4" if net == "out" else net)]
        inputs = sum(1 for port, _ in pins if port != "out")
        own = sum({"inp": inp, "inn": inn, "out": out}[port] for port, _ in pins)
        array_w = array_total.get(f"c{j}", 0.0)
        block_w = total.get(net, 0.0) - array_w - own
        load = design.LOAD_F if j == 4 else 0.0
        ota = inputs * c_in + c_out
        t = units[net] * unit_f + array_w + ota + block_w + load
        rows.append({"node": net, "c": c_f[j - 1], "units": units[net], "unit_f": unit_f, "ota": ota,
                     "inputs": inputs, "array_wiring": array_w, "block_wiring": block_w, "load": load,
                     "total": t, "ratio": t / c_f[j - 1]})
    r = [row["ratio"] for row in rows]
    scale = (max(r) + min(r)) / 2
    watched = {k: v for k, v in coupling.items() if k[0] in WATCHED and k[1] in WATCHED and v > REPORTED_F}
    trim = {(bit, node): coupling.get(tuple(sorted((bit, node))), 0.0) for bit in TRIM for node in (*NODES, "in")}
    return {"rows": rows, "scale": scale, "ratio_error": (max(r) - min(r)) / (max(r) + min(r)),
            "couplings": watched, "side": side, "trim": trim}


def coupling_costs(table: dict) -> dict[tuple[str, str], float]:
    """Deviation (dB) with each node-to-node coupling floating, less with it counted as capacitance to
    ground at both nodes (as the totals count it); trimmed to 455 kHz either way."""
    calc = _calc()
    totals = [row["total"] for row in table["rows"]]
    base = np.diag(totals)
    reference = calc.deviation_db(base / calc.trimmed(base))
    costs = {}
    for (a, b), c in table["couplings"].items():
        if a not in NODES or b not in NODES:
            continue
        i, j = NODES.index(a), NODES.index(b)
        k = base.copy()
        k[i, j] -= c
        k[j, i] -= c
        costs[(a, b)] = calc.deviation_db(k / calc.trimmed(k)) - reference
    return costs


def report(table: dict, costs: dict) -> str:
    fmt = lambda f: f"{f * 1e15:.1f}"
    lines = [f"| node | C_j (fF) | units of {table['side']:g} um | units (fF) | OTA in/out (fF) | array wiring (fF) | "
             "block wiring (fF) | load (fF) | total (fF) | total / C_j |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in table["rows"]:
        lines.append(f"| {row['node']} | {fmt(row['c'])} | {row['units']} x {fmt(row['unit_f'])} | "
                     f"{fmt(row['units'] * row['unit_f'])} | {fmt(row['ota'])} ({row['inputs']} in, 1 out) | "
                     f"{fmt(row['array_wiring'])} | {fmt(row['block_wiring'])} | {fmt(row['load'])} | "
                     f"{fmt(row['total'])} | {row['ratio']:.4f} |")
    lines += ["", f"Common scale {table['scale']:.4f}, worst ratio error {100 * table['ratio_error']:.3f} %.", "",
              "| coupling | fF | deviation cost (dB) |", "|---|---|---|"]
    for key, c in sorted(table["couplings"].items(), key=lambda kv: -kv[1]):
        cost = f"{costs[key]:+.4f}" if key in costs else "not a node pair"
        lines.append(f"| {key[0]}-{key[1]} | {fmt(c)} | {cost} |")
    nodes = (*NODES, "in")
    lines += ["", "Each trim line's coupling to the integrator nodes and the input (fF; none extracted reads 0.00):",
              "", "| line | " + " | ".join(nodes) + " |", "|---|" + "---|" * len(nodes)]
    for bit in TRIM:
        lines.append(f"| {bit} | " + " | ".join(f"{table['trim'][(bit, n)] * 1e15:.2f}" for n in nodes) + " |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.filter_nodes")
    ap.add_argument("--filter", type=Path, default=FILTER)
    ap.add_argument("--array", type=Path, default=ARRAY)
    ap.add_argument("--ota", type=Path, default=OTA)
    args = ap.parse_args(argv)
    table = node_table(args.filter, args.array, args.ota)
    text = report(table, coupling_costs(table))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
