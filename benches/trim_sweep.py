"""Steps, span and saturation margin of bias_cgm's trim, read from the log of benches/bias_trim.sp.

Prints step_max_pct, step_min_pct, span_low_codes, span_high_codes and margin_v. The span is counted in
codes of 3 % beyond the gm_eff that the filter needs at this corner (study/bias_targets.csv, the
extracted view); the corner is $SIGNOFF_CORNER. Anything missing or unreadable exits non-zero.
"""

from __future__ import annotations

import csv
import math
import os
import re
import sys
from pathlib import Path

if __package__:
    from .margin import LogError, listing
else:
    from margin import LogError, listing

CODES = 32
CODE_STEP = 1.03
IDLE_A = 1e-9        # below this a device is switched off
LEAST_JUDGED = 20    # biased devices of the bias at each code, at least
BIAS = "m.xdut."
# (w, l) in um of the bias's devices that are switches or start-up devices, not current sources: the
# trim's switches and the steering cascodes, the start-up sense and injection pair, the pull-up stack
SKIP = {(4.0, 0.5): "switch", (4.0, 1.0): "start-up", (0.5, 20.0): "start-up pull-up"}
TARGETS = Path(__file__).resolve().parent.parent / "study" / "bias_targets.csv"
ROWS = ("vds", "vdsat", "vgs", "id", "w", "l")




def gm_by_code(text: str) -> list[float]:
    found: dict[int, float] = {}
    for line in text.splitlines():
        if not line.startswith("trim code"):
            continue
        m = re.fullmatch(r"trim code (\d+) gm_eff (\S+)", line.strip())
        if not m:
            raise LogError(f"unparsed line: {line.strip()!r}")
        code = int(m[1])
        try:
            value = float(m[2])
        except ValueError:
            raise LogError(f"unparsed gm_eff at code {code}: {m[2]!r}") from None
        if code in found:
            raise LogError(f"code {code} appears twice")
        found[code] = value
    missing = [c for c in range(CODES) if c not in found]
    if missing or len(found) != CODES:
        raise LogError(f"{len(found)} codes in the log; missing {missing[:6]}")
    gm = [found[c] for c in range(CODES)]
    if min(gm) <= 0:
        raise LogError(f"gm_eff is not positive at code {gm.index(min(gm))}")
    return gm


def devices(block: str) -> list[dict]:
    return listing(block, ROWS)


def least_margin(text: str) -> tuple[float, str]:
    parts = re.split(r"^margins at code (\d+)$", text, flags=re.M)
    blocks = {int(parts[k]): parts[k + 1] for k in range(1, len(parts), 2)}
    if sorted(blocks) != list(range(CODES)):
        raise LogError(f"operating points for codes {sorted(blocks)[:6]}..., not 0 to {CODES - 1}")
    worst: tuple[float, str] | None = None
    for code, block in blocks.items():
        judged = 0
        for d in devices(block):
            size = (round(d["w"] * 1e6, 3), round(d["l"] * 1e6, 3))
            if not d["name"].startswith(BIAS) or size in SKIP or abs(d["id"]) < IDLE_A:
                continue
            judged += 1
            margin = abs(d["vds"]) - abs(d["vdsat"])
            if worst is None or margin < worst[0]:
                worst = (margin, f"{d['name']} ({size[0]:g}/{size[1]:g}) at code {code}")
        if judged < LEAST_JUDGED:
            raise LogError(f"only {judged} biased devices of the bias at code {code}")
    return worst


def targets(corner: str, path: Path = TARGETS) -> dict[str, float]:
    if not path.is_file():
        raise LogError(f"{path} is missing")
    lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]
    for row in csv.DictReader(lines):
        if row.get("corner") == corner:
            try:
                return {"extracted": float(row["gm_extracted_us"]) * 1e-6,
                        "schematic": float(row["gm_schematic_us"]) * 1e-6}
            except (KeyError, TypeError, ValueError):
                raise LogError(f"{path}: unreadable row for {corner}") from None
    raise LogError(f"{path} has no row for corner {corner!r}")


def codes_beyond(ratio: float) -> float:
    return math.log(ratio) / math.log(CODE_STEP)


def figures(text: str, corner: str, path: Path = TARGETS) -> dict[str, float]:
    gm = gm_by_code(text)
    steps = [gm[c + 1] / gm[c] - 1 for c in range(CODES - 1)]
    need = targets(corner, path)
    margin, where = least_margin(text)
    return {"step_max_pct": 100 * max(steps), "step_min_pct": 100 * min(steps),
            "span_low_codes": codes_beyond(need["extracted"] / gm[0]),
            "span_high_codes": codes_beyond(gm[-1] / need["extracted"]),
            "margin_v": margin, "where": where,
            "schematic_low_codes": codes_beyond(need["schematic"] / gm[0]),
            "schematic_high_codes": codes_beyond(gm[-1] / need["schematic"]),
            "gm": gm}


def main(argv: list[str]) -> int:
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        if not corner:
            raise LogError("SIGNOFF_CORNER is not set")
        f = figures(path.read_text(), corner)
    except (OSError, LogError) as err:
        print(f"trim_sweep.py: {err}", file=sys.stderr)
        return 1
    print("gm_eff by code (uS): " + " ".join(f"{g * 1e6:.3f}" for g in f["gm"]))
    print(f"least margin: {f['where']}")
    print(f"schematic view: {f['schematic_low_codes']:.2f} codes below, {f['schematic_high_codes']:.2f} above")
    for key in ("step_max_pct", "step_min_pct", "span_low_codes", "span_high_codes", "margin_v"):
        print(f"{key} = {f[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
