"""Least saturation margin |vds| - |vdsat| of every biased MOSFET in an ngspice log of `show m : vds vdsat vgs`.

Reads $SIGNOFF_DIR/run.log (or the file named as the argument) after benches/ota_margin.sp and prints
`margin_v = number`, the least margin over every operating point that the log announces with a line
"margins at ...". A device with |vgs| and |vds| both under 1 mV is an unbiased dummy and is left out.
Anything unexpected in the log exits non-zero, so that the run fails rather than reads as a pass.
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

POINTS = 2          # operating points the bench announces
IDLE = 1e-3         # V: below this on vgs and vds a device is a dummy


class LogError(ValueError):
    pass


def sections(text: str) -> list[tuple[str, str]]:
    parts = re.split(r"^margins at (.+)$", text, flags=re.M)
    return [(parts[k].strip(), parts[k + 1]) for k in range(1, len(parts), 2)]


def listing(block: str, keys: tuple[str, ...]) -> list[dict]:
    """Each device of one `show` listing: its name and the value of each of keys."""
    out: list[dict] = []
    names: list[str] | None = None
    rows: dict[str, list[float]] = {}

    def flush() -> None:
        if names is None:
            return
        for key in keys:
            if len(rows.get(key, [])) != len(names):
                raise LogError(f"devices {names}: {key} has {len(rows.get(key, []))} values")
        out.extend({"name": n} | {k: rows[k][i] for k in keys} for i, n in enumerate(names))

    for line in block.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            flush()
            names, rows = words[1:], {}
        elif words[0] in keys and names is not None:
            try:
                rows[words[0]] = [float(w) for w in words[1:]]
            except ValueError:
                raise LogError(f"unparsed line: {line.strip()!r}") from None
    flush()
    return out


def devices(block: str) -> list[tuple[str, float, float, float]]:
    """(name, vds, vdsat, vgs) of each device of one `show` listing."""
    return [(d["name"], d["vds"], d["vdsat"], d["vgs"]) for d in listing(block, ("vds", "vdsat", "vgs"))]


def least_margin(text: str) -> tuple[float, str]:
    found = sections(text)
    if len(found) != POINTS:
        raise LogError(f"{len(found)} operating points in the log, not {POINTS}")
    worst: tuple[float, str] | None = None
    for point, block in found:
        biased = [d for d in devices(block) if abs(d[3]) >= IDLE or abs(d[1]) >= IDLE]
        if not biased:
            raise LogError(f"no biased device listed at {point}")
        for name, vds, vdsat, _ in biased:
            margin = abs(vds) - abs(vdsat)
            if worst is None or margin < worst[0]:
                worst = (margin, f"{name} at {point}")
    return worst


def main(argv: list[str]) -> int:
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        margin, where = least_margin(path.read_text())
    except (OSError, LogError) as err:
        print(f"margin.py: {err}", file=sys.stderr)
        return 1
    print(f"least margin: {where}")
    print(f"margin_v = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
