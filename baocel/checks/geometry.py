"""The geometric check of built GDS: common centroid of matched devices, and the guard ring around them;
for a MIM array, the centroid of each capacitor and the ring of dummy units (baocel.checks.mim).

It reads the GDS that Magic wrote (baocel.checks.cell), runs the checks that the cell's kind asks for
(centroid.py and ring.py on a device cell, mim.py on a MIM array) and prints their findings. A cell
that cannot be read fails every check it was meant to pass.
"""

from __future__ import annotations

from pathlib import Path

from baocel.checks import centroid, mim, ring
from baocel.checks.cell import CellGeometry, Finding, UnreadableCell, read_cell

__all__ = ["CellGeometry", "Finding", "UnreadableCell", "check_cell", "main", "read_cell"]

DEVICE_KINDS = ("none", "single", "matched", "mim")


def check_cell(name: str, gds_dir: Path, devices: str) -> list[Finding]:
    """The centroid, ring and ring-contact findings of <gds_dir>/<name>.gds, in that order; for a MIM
    array, the centroid and dummies findings of baocel.checks.mim.

    `devices` says what the cell is meant to hold: "none" (a ring alone), "single" (one device besides
    dummies), "matched" (a matched set of two or more devices that share one centroid) or "mim" (an
    array of MIM units). A MIM array has no guard ring, so no ring is checked for it; its ring is one of
    dummy units.
    """
    if devices not in DEVICE_KINDS:
        raise ValueError(f"devices must be one of {DEVICE_KINDS}, not {devices!r}")
    checks = ("centroid", "dummies") if devices == "mim" else ("centroid", "ring", "ring contacts")
    try:
        cell = read_cell(name, gds_dir / f"{name}.gds")
    except UnreadableCell as err:
        return [Finding(False, f"{check}: not checked: {err}") for check in checks]
    if devices == "mim":
        return mim.check(cell)
    return [centroid.check(cell, devices), *ring.check(cell)]


def main(names: list[str], gds_dir: Path) -> int:
    """Checks each named library cell as baocel.library.DEVICES declares it; an unknown name fails."""
    from baocel.library import DEVICES

    failed = 0
    for name in names:
        if name not in DEVICES:
            print(f"{name}: FAIL centroid: not a library cell, so nothing says what it should hold")
            failed += 1
            continue
        for finding in check_cell(name, gds_dir, DEVICES[name]):
            print(f"{name}: {finding.text}" if finding.ok else f"{name}: FAIL {finding.text}")
            failed += not finding.ok
    return 1 if failed else 0
