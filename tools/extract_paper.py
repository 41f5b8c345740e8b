"""Writes the paper's printed numbers as test fixtures, read from its text, so that none is retyped.

    python3.11 tools/extract_paper.py PAPER_TEXT [OUT_DIR]

PAPER_TEXT is the text of "Structure Generation and Design of Multiple Loop Feedback OTA-Grounded
Capacitor Filters" (Sun and Fidler); OUT_DIR defaults to tests/fixtures. It writes:

- table1.csv: Table I ("Parameter Values for Normalized Fourth-Order Butterworth Filter"), one line a
  printed row (circuit 1 has two), each with the circuit's F as section III-B prints it ("Circuit 2:
  f12 = f23 = f34 = f44 = 1"). Values keep their printed digits; the spaces that group digits go.
- paper_design.csv: the Butterworth coefficients of section VI-A and the 455 kHz LF design of
  section VI-C (g_m, the normalised and the denormalised capacitances), each with its unit as printed.

It stops with a message when the text does not hold what it looks for, and writes nothing then.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

TITLE = ('"Structure Generation and Design of Multiple Loop Feedback OTA-Grounded Capacitor Filters" '
         "(Sun and Fidler)")
NUMBER = r"\d+(?:\.\d+(?: \d+)*)?"


def fail(msg: str) -> None:
    sys.exit(f"extract_paper: {msg}")


def circuits_f(text: str) -> dict[int, str]:
    """Circuit number to its F, from 'Circuit N:' and the first f_{ij} = ... = 1 after it."""
    out = {}
    for m in re.finditer(r"^Circuit (\d+):", text, re.M):
        rest = text[m.end(): m.end() + 400]
        eq = re.search(r"(f_\{\d\d\}(?:\s*=\s*f_\{\d\d\})*)\s*=\s*1", rest)
        if not eq:
            fail(f"no F follows 'Circuit {m.group(1)}:'")
        out[int(m.group(1))] = " ".join(f"f{ij}" for ij in re.findall(r"f_\{(\d\d)\}", eq.group(1)))
    if sorted(out) != list(range(1, 11)):
        fail(f"expected Circuits 1 to 10 in section III-B, found {sorted(out)}")
    return out


def table1(text: str, fs: dict[int, str]) -> list[list[str]]:
    start = re.search(r"^TABLE I Parameter Values for Normalized Fourth-Order Butterworth Filter\s*$", text, re.M)
    if not start:
        fail("no 'TABLE I Parameter Values for Normalized Fourth-Order Butterworth Filter' line")
    rows, circuit, row = [], None, 0
    for line in text[start.end():].splitlines():
        if not line.strip():
            if rows:
                break
            continue
        if line.startswith("Circuit"):
            continue
        cells = line.split("\t")
        if len(cells) != 5:
            fail(f"Table I line with {len(cells)} tab-separated cells, not 5: {line!r}")
        if cells[0].strip():
            if not cells[0].strip().isdigit():
                fail(f"Table I line does not start with a circuit number: {line!r}")
            circuit, row = int(cells[0]), 1
        elif circuit is None:
            fail(f"Table I continues a row before any circuit: {line!r}")
        else:
            row += 1
        values = []
        for c in cells[1:]:
            if not re.fullmatch(NUMBER, c.strip()):
                fail(f"Table I value {c!r} is not a number")
            values.append(c.strip().replace(" ", ""))
        rows.append([str(circuit), str(row), fs[circuit], *values])
    if [r[0] for r in rows] != ["1", "1"] + [str(i) for i in range(2, 11)]:
        fail(f"Table I rows are {[r[0] for r in rows]}, not circuit 1 twice and 2 to 10")
    return rows


def design(text: str) -> list[list[str]]:
    out = []
    m = re.search(r"Identifying that \$B_4=(\S+?)\$, \$B_3=B_1=(\S+?)\$, and \$B_2=(\S+?)\$", text)
    if not m:
        fail("no 'Identifying that B_4 = ..., B_3 = B_1 = ..., and B_2 = ...' in section VI-A")
    out += [["B4", m.group(1), "-"], ["B3", m.group(2), "-"], ["B1", m.group(2), "-"], ["B2", m.group(3), "-"]]
    at = text.find("C. Frequency Performance Simulation")
    if at < 0:
        fail("no section 'C. Frequency Performance Simulation' (section VI-C)")
    vic = text[at:]
    gm = re.search(r"\$g_m=(\S+?)\\,\\mu\\text\{S\}\$", vic)
    fc = re.search(r"fourth-order (\d+) kHz unity gain Butterworth", vic)
    caps = re.findall(r"\$C_(\d)=(\S+?)(?:\\,\\mu\\text\{F\}|\\,)?\$", vic)
    if not gm or not fc or len(caps) < 8:
        fail("section VI-C does not give g_m, the 455 kHz and eight capacitances")
    out += [["fc", fc.group(1), "kHz"], ["gm", gm.group(1), "uS"]]
    for k, (j, v) in enumerate(caps[:8]):
        if int(j) != k % 4 + 1:
            fail(f"section VI-C's capacitances are out of order: C_{j} at place {k + 1}")
        out.append([f"C{j}_{'normalised' if k < 4 else 'pF'}", v, "uF" if k < 4 else "pF"])
    return out


def write(path: Path, head: list[str], columns: str, rows: list[list[str]]) -> None:
    lines = [f"# {h}" for h in head] + [columns] + [",".join(r) for r in rows]
    path.write_text("\n".join(lines) + "\n")
    print(path)


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        fail("usage: python3.11 tools/extract_paper.py PAPER_TEXT [OUT_DIR]")
    src = Path(argv[0])
    if not src.is_file():
        fail(f"{src} is not a file")
    text = src.read_text()
    out = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent.parent / "tests" / "fixtures"
    made = "Generated by `python3.11 tools/extract_paper.py PAPER_TEXT` from the paper's text; do not edit."
    t1 = table1(text, circuits_f(text))
    d = design(text)
    out.mkdir(parents=True, exist_ok=True)
    write(out / "table1.csv", [f"Table I of {TITLE}:", "Parameter Values for Normalized Fourth-Order Butterworth Filter,",
                               "each circuit's F as section III-B prints it; values as printed.", made],
          "circuit,row,f,tau1,tau2,tau3,tau4", t1)
    write(out / "paper_design.csv", [f"Printed figures of {TITLE}: section VI-A's Butterworth",
                                     "coefficients and section VI-C's 455 kHz LF design; values as printed.", made],
          "name,value,unit", d)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
