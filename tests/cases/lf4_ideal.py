"""An ideal lf4_filter for the benches' own tests: the LF network of Release 1 on ideal integrators.

Each OTA is a current source gm (V+ - V-) into a grounded C_j of the 455 kHz design. gm follows the trim
code as gm0 ratio^(code - centre), the code read from t0..t4 against vdd; ratio 1 leaves it fixed. OTA j
has an input offset offsets_mv[j - 1], added to V+ - V-. scale multiplies every C_j (every tau), c2
multiplies C2 alone, and C4 leaves out the bench's load_pf. The supply draws idle + step x code, and a
stand-in bias holds its node r at vdd/2 through two 1 MOhm.
"""

from __future__ import annotations

import math
from pathlib import Path

from baocel import spice
from baocel.blocks.lf4_filter import TAPS as BLOCK_TAPS
from baocel.sizing.design import GM, lf_design

# the block's connection, V4 being the port out
TAPS = tuple(tuple("out" if node == "v4" else node for node in tap) for tap in BLOCK_TAPS)


def subckt(scale: float = 1.0, c2: float = 1.0, load_pf: float = 0.0, gm0: float = GM, ratio: float = 1.0,
           centre: float = 0.0, offsets_mv: tuple[float, ...] = (0, 0, 0, 0), idle_ua: float = 50.0,
           step_ua: float = 2.0) -> str:
    caps = [c * scale for c in lf_design().c]
    caps[1] *= c2
    caps[3] -= load_pf * 1e-12
    code = "(v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4))/v(vdd)"
    gm = f"{gm0:.10g}*exp({math.log(ratio):.10g}*(v(code) - {centre:g}))"
    lines = [".subckt lf4_filter in out t0 t1 t2 t3 t4 vdd vss",
             f"bcode code vss v = {code}"]
    for j, (plus, minus, node) in enumerate(TAPS, start=1):
        offset = offsets_mv[j - 1] * 1e-3
        lines.append(f"bota{j} vss {node} i = {gm}*(v({plus}) - v({minus}) + {offset:g})")
    lines += [f"c{j} {node} vss {c:.10g}" for j, (_, _, node) in enumerate(TAPS, start=1) for c in [caps[j - 1]]]
    lines += [f"bidd vdd vss i = {idle_ua * 1e-6:g} + {step_ua * 1e-6:g}*v(code)",
              "xbias vdd vss fake_bias", ".ends",
              ".subckt fake_bias vdd vss", "r1 vdd r 1meg", "r2 r vss 1meg", ".ends"]
    return "\n".join(lines) + "\n"


def deck(bench: Path, network: str, folder: Path, header: str = ".param vdd=3.3") -> Path:
    """The bench with the ideal filter in place of the project's, ready for ngspice -b."""
    title, rest = bench.read_text().split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ideal.sp").write_text(network)
    path = folder / "run.sp"
    path.write_text(f"{title}\n{header}\n.include ideal.sp\n{rest}")
    return path


def run(bench: Path, network: str, folder: Path, header: str = ".param vdd=3.3") -> tuple[dict[str, float], str]:
    """(figures printed as name = value, ngspice's output) of one run of the bench on the network."""
    path = deck(bench, network, folder, header)
    out = spice.run(path.read_text(), folder, name=path.stem, timeout=120, check=False)
    return spice.values(out), out
