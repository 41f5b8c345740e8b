"""Which path carries the supply's ripple to lf4_filter's output at 100 kHz: the bias, each OTA's own supply
pins (the load mirror and cascode), or the trim bits, on the schematic with one supply for each part.

PYTHONPATH=. .venv/bin/python -m study.filter_psrr [--corner tt] writes build/study/filter/psrr/report.md.
"""

from __future__ import annotations

import argparse
import cmath
import math
import sys
import time
from pathlib import Path

from study.crossings import RES_CELLS
from study.gm_span import table
from study.lf4_ota import ROOT, corner_header, corners, run

sys.path.insert(0, str(ROOT / "benches"))
import filter_decks  # noqa: E402

SCHEMATIC = ROOT / "netlists" / "lf4_filter.spice"
EXTRACTED = ROOT / "build" / "extracted" / "lf4_filter.spice"
WORK = ROOT / "build" / "study" / "filter" / "psrr"
CODES = {"tt": 15, "tt_cold": 14, "tt_hot": 17, "ss_cold": 25, "ss_hot": 28, "ff_cold": 3, "ff_hot": 5}
# one source each; "all" ripples every one of them, as the bench's single supply does
PATHS = ("bias", "ota1", "ota2", "ota3", "ota4", "bits")


class PathError(ValueError):
    pass


def split_filter() -> list[str]:
    """lf4_filter's own connection with the bias and each OTA on a supply of its own. Each OTA's cascode gate
    keeps vcasc's distance below the bias's supply, but measured from its own, so that a ripple on one OTA's
    pins moves its cascode gate with it, as the shared supply does."""
    lines = [".subckt lf4_split in out t0 t1 t2 t3 t4 vdd_bias vdd_ota1 vdd_ota2 vdd_ota3 vdd_ota4 vss",
             "xbias t0 t1 t2 t3 t4 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vcasc vdd_bias vss bias_cgm"]
    for j, (p, n, o) in enumerate((("in", "v2", "v1"), ("v1", "v3", "v2"), ("v2", "out", "v3"),
                                   ("v3", "out", "out")), start=1):
        lines += [f"ecasc{j} vcasc{j} vdd_ota{j} vcasc vdd_bias 1",
                  f"xota{j} {p} {n} {o} ta{j} tb{j} vcasc{j} vdd_ota{j} vss ota_deg"]
    return lines + ["xcaps v1 v2 v3 out vss mim_u12p06_50_50_34_10", ".ends lf4_split"]


def deck(corner: str, netlist: Path = SCHEMATIC) -> str:
    c = corners()[corner]
    code = CODES[corner]
    high = c["vdd"]
    lines = [f"lf4_filter supply paths at {corner}, code {code}", corner_header(c, extra=(RES_CELLS,)).rstrip(),
             f".include {netlist}", *split_filter(),
             "vdd vdd 0 {vdd}", "vin in 0 {vdd/2} ac 1",
             *(f"v{p} vdd_{p} vdd 0" for p in PATHS if p != "bits"),
             "xdut in out t0 t1 t2 t3 t4 vdd_bias vdd_ota1 vdd_ota2 vdd_ota3 vdd_ota4 0 lf4_split"]
    # a high bit hangs on the supply through its own source, so that its ripple can be switched alone
    lines += [f"vt{b} t{b} {'vdd' if code >> b & 1 else '0'} 0" for b in range(filter_decks.BITS)]
    lines += [".control", "set num_threads=1", "op", f"let high = {high:g}"]
    f = filter_decks.PSRR_F
    lines += [f"ac lin 1 {f:g} {f:g}", "let in_re = real(v(out))", "let in_im = imag(v(out))",
              "print in_re in_im", "alter vin acmag = 0"]

    def ripple(sources: list[str], tag: str) -> list[str]:
        out = [f"alter {s} acmag = 1" for s in sources]
        out += [f"ac lin 1 {f:g} {f:g}", f"let {tag}_re = real(v(out))", f"let {tag}_im = imag(v(out))",
                f"print {tag}_re {tag}_im"]
        return out + [f"alter {s} acmag = 0" for s in sources]

    per_path = {p: ([f"vt{b}" for b in range(filter_decks.BITS) if code >> b & 1] if p == "bits" else [f"v{p}"])
                for p in PATHS}
    for p, sources in per_path.items():
        if sources:
            lines += ripple(sources, p)
    # the bench's case: the supply itself, every part and the high bits with it
    lines += ripple(["vdd"], "all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def whole_deck(corner: str, netlist: Path) -> str:
    """lf4_filter as it stands, one supply, the high bits on it: the bench's two AC runs at the fixed code."""
    c = corners()[corner]
    code = CODES[corner]
    f = filter_decks.PSRR_F
    lines = [f"lf4_filter supply ripple at {corner}, code {code}", corner_header(c, extra=(RES_CELLS,)).rstrip(),
             f".include {netlist}", "vdd vdd 0 dc {vdd} ac 0", "vin in 0 {vdd/2} ac 1",
             "xdut in out t0 t1 t2 t3 t4 vdd 0 lf4_filter",
             *(f"vt{b} t{b} {'vdd' if code >> b & 1 else '0'} 0" for b in range(filter_decks.BITS)),
             ".control", "set num_threads=1", "op", f"ac lin 1 {f:g} {f:g}",
             "let in_re = real(v(out))", "let in_im = imag(v(out))", "print in_re in_im",
             "alter vin acmag = 0", "alter vdd acmag = 1", f"ac lin 1 {f:g} {f:g}",
             "let all_re = real(v(out))", "let all_im = imag(v(out))", "print all_re all_im", ".endc", ".end", ""]
    return "\n".join(lines)


def phasor(values: dict[str, float], tag: str) -> complex:
    try:
        return complex(values[f"{tag}_re"], values[f"{tag}_im"])
    except KeyError:
        raise PathError(f"no {tag}_re and {tag}_im in the run") from None


def rejection_db(signal: complex, ripple: complex) -> float:
    if ripple == 0:
        return math.inf
    return 20 * math.log10(abs(signal) / abs(ripple))


def superposition(parts: dict[str, complex], whole: complex) -> float:
    """|sum of the parts - whole| / |whole|: the paths must add up to the supply's own ripple."""
    if whole == 0:
        raise PathError("the supply's ripple reads zero at the output")
    return abs(sum(parts.values()) - whole) / abs(whole)


def largest(parts: dict[str, complex]) -> str:
    if not parts:
        raise PathError("no path measured")
    return max(parts, key=lambda p: abs(parts[p]))


def study(corner: str) -> dict:
    values, _ = run(deck(corner), WORK / corner)
    signal = phasor(values, "in")
    code = CODES[corner]
    parts = {p: phasor(values, p) for p in PATHS if p != "bits" or code}
    whole = phasor(values, "all")
    plain, _ = run(whole_deck(corner, SCHEMATIC), WORK / corner / "schematic")
    extracted, _ = run(whole_deck(corner, EXTRACTED), WORK / corner / "extracted")
    x_signal, x_whole = phasor(extracted, "in"), phasor(extracted, "all")
    # the extraction's own coupling, as output per volt of ripple, scaled to the schematic's signal gain
    wiring = x_whole * signal / x_signal - whole
    groups = {"bias": parts["bias"], "OTA supplies": sum(parts[f"ota{j}"] for j in range(1, 5)),
              "bits": parts.get("bits", 0j), "wiring": wiring}
    return {"corner": corner, "code": code, "signal": signal, "parts": parts, "whole": whole,
            "psrr_db": rejection_db(signal, whole), "error": superposition(parts, whole), "groups": groups,
            "largest": largest(groups), "extracted_db": rejection_db(x_signal, x_whole), "wiring": wiring,
            "plain_db": rejection_db(phasor(plain, "in"), phasor(plain, "all"))}


def report(results: list[dict], elapsed: float) -> str:
    head = ["corner", "code", "extracted (dB)", "schematic (dB)", "split (dB)", *(f"{p} (dB)" for p in PATHS),
            "OTA supplies (dB)", "wiring (dB)", "largest", "sum of paths / whole - 1"]
    body = []
    for r in results:
        body.append([r["corner"], str(r["code"]), f"{r['extracted_db']:.2f}", f"{r['plain_db']:.2f}",
                     f"{r['psrr_db']:.2f}",
                     *(f"{rejection_db(r['signal'], r['parts'][p]):.1f}" if p in r["parts"] else "none"
                       for p in PATHS), f"{rejection_db(r['signal'], r['groups']['OTA supplies']):.1f}",
                     f"{rejection_db(r['signal'], r['wiring']):.1f}", r["largest"], f"{100 * r['error']:.2f} %"])

    def form(z: complex) -> str:
        return f"{abs(z) * 1e3:.3f} mV at {math.degrees(cmath.phase(z)):+.0f} deg"

    phase = [[r["corner"], *(form(r["parts"][p]) if p in r["parts"] else "none" for p in PATHS),
              form(r["wiring"])] for r in results]
    lead = (f"netlists/lf4_filter.spice rewired with the bias and each OTA on a supply of its own (all at vdd), "
            f"the code fixed at each corner's signoff trim code, {filter_decks.PSRR_F / 1e3:g} kHz. Each OTA's "
            "cascode gate sits vcasc's distance below the bias's supply, measured from the OTA's own. Each part's "
            "column is the rejection with only that part's supply rippled, against the input's gain; the high "
            "trim bits hang on the supply. The split figure ripples every part together, as the bench does, and "
            "the schematic figure is the same on the block as drawn. "
            "The extracted figure is the same two AC runs on build/extracted/lf4_filter.spice (parasitics c), and "
            "wiring is the extraction's output ripple, scaled to the schematic's signal gain, less the "
            "schematic's: the coupling of the supply's wiring into the signal nets.")
    return "\n\n".join(["# lf4_filter supply paths", lead, table(head, body),
                        "Output per volt of ripple on each part:",
                        table(["corner", *PATHS, "wiring"], phase), f"{3 * len(results)} runs in {elapsed:.0f} s."]) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="study.filter_psrr")
    ap.add_argument("--corners", default=",".join(CODES))
    args = ap.parse_args(argv)
    names = args.corners.split(",")
    unknown = [n for n in names if n not in CODES]
    if unknown:
        raise ValueError(f"no trim code for {', '.join(unknown)}")
    start = time.monotonic()
    results = [study(n) for n in names]
    text = report(results, time.monotonic() - start)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "report.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
