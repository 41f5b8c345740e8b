"""Where the mismatch of the tail current that bias_cgm's eight tails share comes from, at tt.

PYTHONPATH=. .venv/bin/python -m study.bias_mismatch [--bias NETLIST] prints the sigma of the mean tail over
40 samples at codes 0, 15 and 31, and each device's share at code 15: its Pelgrom sigma of V_T from the
kit's matching constants, times the tail's sensitivity to its V_T, by hand from the operating point and
by a 1 mV shift of its gate in ngspice.
"""

from __future__ import annotations

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from study.crossings import RES_CELLS
from study.lf4_ota import LIB, ROOT, corner_header, corners, run

WORK = ROOT / "build" / "study" / "bias" / "mismatch"
TAILS = ("ta1", "tb1", "ta2", "tb2", "ta3", "tb3", "ta4", "tb4")
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p"}
SHIFT = 1e-3


def matching() -> dict[str, float]:
    """The kit's V_T matching constants of the two thick-oxide devices, in mV um."""
    text = (LIB / "models_global.spice").read_text()
    out = {}
    for model, kind in MODELS.items():
        m = re.search(rf"sw_mm_vth0_{model}\s*=\s*(\S+)", text)
        if not m:
            raise ValueError(f"no matching constant of {model} in {LIB / 'models_global.spice'}")
        out[kind] = float(m[1]) * 1e3
    return out


@dataclass(frozen=True)
class Mos:
    path: tuple[str, ...]      # instance names from bias_cgm down
    model: str
    w: float
    l: float
    mult: int
    nodes: tuple[str, ...]     # d g s b inside its subcircuit

    @property
    def name(self) -> str:
        return ".".join(p.removeprefix("x") for p in self.path)

    @property
    def kind(self) -> str:
        return MODELS[self.model]

    @property
    def probe(self) -> str:
        return "m.xdut." + ".".join(self.path) + f".m{self.model}"


def subcircuits(text: str) -> dict[str, list[tuple[str, list[str], str, dict[str, str]]]]:
    """Each subcircuit's instances: (name, nodes, model or subcircuit, parameters)."""
    out, current, lines = {}, None, []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = re.sub(r"'[^']*'", lambda m: m[0].replace(" ", ""), line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            current = words[1]
            out[current] = []
        elif words[0].upper() == ".ENDS":
            current = None
        elif current and words[0].lower().startswith("x"):
            params = dict(re.findall(r"(\w+)='?([^'\s]+)'?", " ".join(w for w in words if "=" in w)))
            plain = [w for w in words[1:] if "=" not in w]
            out[current].append((words[0], plain[:-1], plain[-1], params))
    return out


def devices(text: str, top: str = "bias_cgm") -> list[Mos]:
    cells = subcircuits(text)
    if top not in cells:
        raise ValueError(f"the netlist defines no {top}")
    found = []

    def walk(cell: str, path: tuple[str, ...]) -> None:
        for name, nodes, master, params in cells[cell]:
            if master in MODELS:
                found.append(Mos(path + (name,), master, float(params["w"]), float(params["l"]),
                                 int(float(params.get("mult", "1"))), tuple(nodes)))
            elif master in cells:
                walk(master, path + (name,))

    walk(top, ())
    return found


def shifted(text: str, mos: Mos, volts: float) -> str:
    """The netlist with mos's V_T raised by `volts`: a source in series with its gate."""
    cell = "bias_cgm" if len(mos.path) == 1 else next(
        master for name, _, master, _ in subcircuits(text)["bias_cgm"] if name == mos.path[0])
    out, inside, done = [], False, False
    lines = text.split("\n")
    k = 0
    while k < len(lines):
        line = lines[k]
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
        if inside and words[:1] == [mos.path[-1]]:
            gate = mos.nodes[1]
            out.append(line)
            k += 1
            node_line = lines[k].split()
            node_line[2] = "shifted_gate"
            out.append(" ".join(node_line))
            k += 1
            while k < len(lines) and lines[k].startswith("+"):
                out.append(lines[k])
                k += 1
            # the gate lowered by volts for an nfet, raised for a pfet
            sign = 1 if mos.kind == "n" else -1
            out.append(f"vshift {gate} shifted_gate {sign * volts}")
            done = True
            continue
        out.append(line)
        k += 1
    if not done:
        raise ValueError(f"{mos.name} not found in {cell}")
    return "\n".join(out)


def deck(netlist: str, code: int, seed: int | None = None, probes: tuple[str, ...] = (), corner: str = "tt") -> str:
    bits = "\n".join(f"vt{k} t{k} 0 {'{vdd}' if code >> k & 1 else 0}" for k in range(5))
    tails = "\n".join(f"v{t} {t} 0 0.6" for t in TAILS)
    sample = "" if seed is None else f".option seed={seed}\n"
    prints = "\n".join(f"print @{p}[gm] @{p}[gmbs] @{p}[id]" for p in probes)
    return f"""tail current of bias_cgm at code {code}, {corner}
{corner_header(corners()[corner], mismatch=seed is not None, extra=(RES_CELLS,))}{sample}{netlist}
vdd vdd 0 {{vdd}}
xdut t0 t1 t2 t3 t4 {' '.join(TAILS)} vcasc vdd 0 bias_cgm
{bits}
{tails}
.control
set num_threads=1
op
let tail_ua = -1e6*({' + '.join(f'i(v{t})' for t in TAILS)})/8
print tail_ua
print v(xdut.r)
{"print v(xdut.rc)" if re.search(r"^xrc$", netlist, re.M) else ""}
{prints}
.endc
.end
"""


def tail(values: dict[str, float], where: Path) -> float:
    if "tail_ua" not in values:
        raise RuntimeError(f"no tail_ua in {where}/run.log")
    return values["tail_ua"]


def sample_sigma(netlist: str, tag: str, code: int, samples: int, jobs: int, corner: str = "tt") -> tuple[float, float]:
    """(mean in uA, sigma over mean in %) of the mean tail over seeds 1..samples."""
    def one(seed: int) -> float:
        v, where = run(deck(netlist, code, seed, corner=corner), WORK / tag / f"{corner}_c{code}_s{seed}")
        return tail(v, where)

    with ThreadPoolExecutor(jobs) as ex:
        values = list(ex.map(one, range(1, samples + 1)))
    mean = statistics.mean(values)
    return mean, 100 * statistics.stdev(values) / mean


def by_hand(mos: Mos, op: dict[str, dict[str, float]], r_b: float, r_c: float, code: int) -> float | None:
    """d ln(tail) / d V_T in 1/V from the operating point's gm, gmbs and id; None where the device sets
    no share of its own (switches, steering, start-up, cascodes)."""
    def g(name: str) -> tuple[float, float, float]:
        o = op[name]
        return o["gm"], o["gmbs"], abs(o["id"])

    gm_a, _, _ = g("ma")
    gm_b, gmb_b, i_b = g("mb")
    # the loop: I_a = I_b, V_GS,a = V_GS,b + I_b R_B, so an offset between ma and mb moves the current
    # by gm_b / (1 - gm_b / gm_a + (gm_b + gmb_b) R_B) a volt
    core = gm_b / i_b / (1 - gm_b / gm_a + (gm_b + gmb_b) * r_b)
    name = mos.name
    if name == "ma":
        # without R_C, mc copies ma's gate in weak inversion and ma's offset counts twice
        return core + (0 if r_c else gm_a / abs(op["ma"]["id"]))
    if name in ("mirror.mr", "mirror.m1"):
        # a mirror error eps moves mb's current by eps (gm_b / gm_a) / (1 - gm_b / gm_a + (gm_b + gmb_b) R_B);
        # without R_C, mc copies ma, whose current carries eps itself
        gm_p, _, i_p = g(name)
        eps = core * i_b / gm_a + (0 if r_c else 1)
        return (1 if name == "mirror.mr" else -1) * gm_p / i_p * eps
    gm_c, gmb_c, i_c = g("mc")
    copy = gm_c / i_c / (1 + (gm_c + gmb_c) * r_c)
    if name == "mb":
        # mb's offset also moves n1, which mc copies through R_C
        return -core + (copy if r_c else 0)
    if name == "mc":
        return -copy
    # parallel parts of the ratio stage's diode and of its output into the master count by their share
    # of the current
    if re.fullmatch(r"df|ds\d", name):
        gm, _, i = g(name)
        return i / abs(op["mc"]["id"]) * gm / i
    if re.fullmatch(r"ob|ol\d", name):
        if name != "ob" and not code >> int(name[2]) & 1:
            return 0.0
        gm, _, i = g(name)
        return -i / abs(op["tails.mr"]["id"]) * gm / i
    if name == "tails.mr":
        gm, _, i = g(name)
        return gm / i
    if re.fullmatch(r"tails\.m[1-8]", name):
        gm, _, i = g(name)
        return -gm / i / 8
    return None


def contributions(netlist: str, tag: str, jobs: int, code: int = 15) -> list[dict]:
    k = matching()
    mos = devices(netlist)
    probes = tuple(m.probe for m in mos)
    values, where = run(deck(netlist, code, probes=probes), WORK / tag / f"c{code}_nominal")
    nominal = tail(values, where)
    log = (where / "run.log").read_text()
    op = {}
    for m in mos:
        op[m.name] = {}
        for q in ("gm", "gmbs", "id"):
            found = re.search(rf"^@{re.escape(m.probe)}\[{q}\] = (\S+)", log, re.M | re.I)
            if not found:
                raise RuntimeError(f"no {q} of {m.name} in {where}/run.log")
            op[m.name][q] = float(found[1])
    r_b = values["v(xdut.r)"] / abs(op["mb"]["id"])
    r_c = values["v(xdut.rc)"] / abs(op["mc"]["id"]) if "v(xdut.rc)" in values else 0.0

    def shift(m: Mos) -> float:
        v, w = run(deck(shifted(netlist, m, SHIFT), code), WORK / tag / f"shift_{m.name}")
        return (tail(v, w) / nominal - 1) / SHIFT

    with ThreadPoolExecutor(jobs) as ex:
        simulated = list(ex.map(shift, mos))
    rows = []
    for m, s in zip(mos, simulated):
        sigma_vt = k[m.kind] / math.sqrt(m.w * m.l * m.mult) * 1e-3
        hand = by_hand(m, op, r_b, r_c, code)
        rows.append({"device": m.name, "size": f"{m.kind} {m.w:g}/{m.l:g} x{m.mult}", "sigma_vt_mv": 1e3 * sigma_vt,
                     "gm_over_i": op[m.name]["gm"] / abs(op[m.name]["id"]) if op[m.name]["id"] else 0.0,
                     "hand_pct_mv": None if hand is None else hand / 10, "sim_pct_mv": s / 10,
                     "share_pct": 100 * s * sigma_vt})
    return rows


def table(rows: list[dict], mc: dict[tuple[str, int], tuple[float, float]]) -> str:
    out = ["| corner | code | mean tail (uA) | sigma over mean (%) |", "|---|---|---|---|"]
    out += [f"| {corner} | {c} | {m:.3f} | {s:.2f} |" for (corner, c), (m, s) in mc.items()]
    out += ["", "| device | size (um) | sigma V_T (mV) | gm/I (1/V) | by hand (%/mV) | 1 mV shift (%/mV) | share (%) |",
            "|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: -abs(r["share_pct"])):
        if abs(r["share_pct"]) < 0.02:
            continue
        hand = "" if r["hand_pct_mv"] is None else f"{r['hand_pct_mv']:+.3f}"
        out.append(f"| {r['device']} | {r['size']} | {r['sigma_vt_mv']:.3f} | {r['gm_over_i']:.1f} | {hand} | "
                   f"{r['sim_pct_mv']:+.3f} | {r['share_pct']:+.3f} |")
    rss = math.sqrt(sum(r["share_pct"] ** 2 for r in rows))
    hand_rss = math.sqrt(sum((10 * r["hand_pct_mv"] * r["sigma_vt_mv"] / 10) ** 2 for r in rows
                             if r["hand_pct_mv"] is not None))
    out.append(f"\nroot sum of squares: {rss:.2f} % (1 mV shifts), {hand_rss:.2f} % (by hand, the devices with a "
               f"hand figure)")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.bias_mismatch")
    ap.add_argument("--bias", type=Path, default=ROOT / "netlists" / "bias_cgm.spice")
    ap.add_argument("--samples", type=int, default=40)
    ap.add_argument("--jobs", type=int, default=6)
    ap.add_argument("--corners", default="tt", help="corners of the sampled sigma; the shares are at tt")
    args = ap.parse_args(argv)
    netlist = args.bias.read_text()
    tag = f"{args.bias.parent.name}_{args.bias.stem}"
    mc = {(corner, code): sample_sigma(netlist, tag, code, args.samples, args.jobs, corner)
          for corner in args.corners.split(",") for code in (0, 15, 31)}
    print(table(contributions(netlist, tag, args.jobs), mc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
