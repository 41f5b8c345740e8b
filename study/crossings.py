"""ota_deg at the crossings of process, passives, temperature and supply that lie between the seven corners.

PYTHONPATH=. .venv/bin/python -m study.crossings writes build/study/ota/crossings.md.
"""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from baocel.pdk import COMBINED
from benches.margin import least_margin
from study.gm_span import GM_TT, MAX_JOBS, SWEEP, cap_ratio, log_sweep, need, table
from study.lf4_ota import CANDIDATES, ROOT, WORK, corner_header, ota_subckt, replica, run

CROSSINGS = {
    "ss_cold_3v0": {"process": "ss", "res": "high", "cap": "high", "temp": -40, "vdd": 3.0},
    "ff_hot_3v0": {"process": "ff", "res": "low", "cap": "low", "temp": 125, "vdd": 3.0},
    "ss_low_rc_cold": {"process": "ss", "res": "low", "cap": "low", "temp": -40, "vdd": 3.3},
    "ss_low_rc_hot": {"process": "ss", "res": "low", "cap": "low", "temp": 125, "vdd": 3.3},
    "ff_high_rc_cold": {"process": "ff", "res": "high", "cap": "high", "temp": -40, "vdd": 3.3},
    "ff_high_rc_hot": {"process": "ff", "res": "high", "cap": "high", "temp": 125, "vdd": 3.3},
}
DESIGN = 2.7e-6
ENDS = (1.2e-6, 8.6e-6)
LEAST_MARGIN = 0.1
NETLIST = ROOT / "netlists" / "ota_deg.spice"
# the netlist calls res_high_po_1p41, whose per-width subcircuits sit outside the continuous models
RES_CELLS = COMBINED / "rescap" / "sky130_fd_pr__model__res.model.spice"
CANDIDATE = CANDIDATES["load_3l6"]


def crossing_header(c: dict) -> str:
    return corner_header(c, extra=(RES_CELLS,))


def ota(source: str) -> str:
    if source == "study":
        return ota_subckt(replace(CANDIDATE, name="deg"))
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing (make netlists), or run with --ota study")
    return f".include {NETLIST}\n"


def deck(name: str, source: str, currents: list[float]) -> str:
    k = CANDIDATE
    sources = ("irep", "ita", "itb")
    lines = [f"ota_deg at the crossing {name}", crossing_header(CROSSINGS[name]).rstrip(), ota(source).strip(),
             "vdd vdd 0 {vdd}", "xdut inp inn out ta tb vcasc vdd 0 ota_deg",
             replica(k, current=f"{DESIGN:.6e}").strip()]
    lines += [f"{s} {node} 0 {DESIGN:.6e}" for s, node in zip(sources[1:], ("ta", "tb"))]
    lines += ["vinp inp 0 {vdd/2} ac 0.5", "vinn inn 0 {vdd/2} ac -0.5", "vout out 0 {vdd/2}",
              ".control", "set num_threads=1", "ac lin 1 1k 1k", "let gm_design = real(i(vout))",
              "print gm_design"]

    # sweep for the needed current
    for n, current in enumerate(currents):
        lines += [f"alter {s} dc = {current:.6e}" for s in sources]
        lines += ["ac lin 1 1k 1k", f"let gm_{n:02d} = real(i(vout))", f"print gm_{n:02d}"]

    # margins, in the listing that benches/margin.py reads
    for current in ENDS:
        lines += [f"alter {s} dc = {current:.6e}" for s in sources]
        lines += ["op", f'echo "margins at {current * 1e6:g} uA"', "show m : vds vdsat vgs"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def crossing(name: str, source: str, currents: list[float]) -> dict:
    values, folder = run(deck(name, source, currents), WORK / "crossings" / source / name)
    keys = ["gm_design"] + [f"gm_{n:02d}" for n in range(len(currents))]
    missing = [key for key in keys if key not in values]
    if missing:
        raise RuntimeError(f"{name}: ngspice printed no {', '.join(missing[:4])}")
    target = GM_TT * cap_ratio(CROSSINGS[name]["cap"])
    current, exponent = need(currents, [values[f"gm_{n:02d}"] for n in range(len(currents))], target)
    margin, where = least_margin((folder / "run.log").read_text())
    device, at = where.rsplit(" at ", 1)
    return {"gm": values["gm_design"], "target": target, "need": current, "exponent": exponent,
            "margin": margin, "device": device, "at": at}


def verdict(margin: float) -> str:
    return "pass" if margin >= LEAST_MARGIN else f"fail by {LEAST_MARGIN - margin:.3f} V"


def report(results: dict[str, dict], source: str) -> str:
    rows = []
    for name, r in results.items():
        c = CROSSINGS[name]
        rows.append([name, f"{c['process']}, R/C {c['res']}, {c['temp']} C, {c['vdd']:g} V",
                     f"{r['gm'] * 1e6:.2f}", f"{r['target'] * 1e6:.2f}", f"{r['need'] * 1e6:.2f}",
                     f"{r['exponent']:.3f}", f"{r['margin']:.3f}", r["device"], r["at"],
                     verdict(r["margin"])])
    ota_text = NETLIST.relative_to(ROOT) if source == "netlist" else "the study's load_3l6 subcircuit"
    lead = (f"ota_deg from {ota_text}, ideal tails, the replica fed with the tail current. gm_eff is taken at "
            f"{DESIGN * 1e6:g} uA a tail, at 1 kHz with the output held at vdd/2. The target is "
            f"{GM_TT * 1e6:.2f} uS scaled by the crossing's MIM capacitance, and the needed current gives it "
            "(p is the local exponent there). The margin is the least |vds| - |vdsat| over every device at "
            f"{ENDS[0] * 1e6:g} and {ENDS[1] * 1e6:g} uA a tail, against {LEAST_MARGIN} V. The degeneration "
            "carries no bias current between split tails, so the margins follow process, temperature and supply "
            "alone.")
    return "\n\n".join(["# Crossings", lead, table(
        ["crossing", "conditions", "gm_eff (uS)", "target (uS)", "needed current (uA)", "p", "least margin (V)",
         "device", "tail current", "result"], rows)]) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.crossings")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--ota", choices=("netlist", "study"), default="netlist")
    args = ap.parse_args(argv)
    currents = log_sweep(*SWEEP)
    with ThreadPoolExecutor(min(max(args.jobs, 1), MAX_JOBS)) as ex:
        results = dict(zip(CROSSINGS, ex.map(lambda n: crossing(n, args.ota, currents), CROSSINGS)))
    text = report(results, args.ota)
    name = "crossings.md" if args.ota == "netlist" else "crossings_study.md"
    (WORK / name).write_text(text)
    print(text)
    return 0 if all(r["margin"] >= LEAST_MARGIN for r in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
