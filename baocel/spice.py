"""ngspice as signoff runs it: the kit's own init in the run folder as .spiceinit, and one thread.

Without the init the kit's corner files read otherwise at ss and ff (a pfet_g5v0d10v5 carries 2.1 % more
current at ff_cold), so no deck of the project is run any other way.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from baocel import pdk

ERROR_LINE = re.compile(r"^\s*error\b(?!\s*=)", re.I | re.M)
VALUE_LINE = re.compile(r"^(\S+) = (\S+)\s*$", re.M)


class SpiceError(RuntimeError):
    pass


def init_text() -> str:
    if not pdk.SPICE_INIT.is_file():
        raise FileNotFoundError(f"the kit's ngspice init {pdk.SPICE_INIT} is missing (PDK_ROOT?)")
    return pdk.SPICE_INIT.read_text().rstrip("\n") + "\nset num_threads=1\n"


def run(deck: str, folder: Path, name: str = "run", timeout: float = 600, check: bool = True) -> str:
    """folder/NAME.sp run in batch; its log (stdout, then stderr), kept as folder/NAME.log. With check off,
    an exit code or an error line is left to the caller, for a bench that voids its own run."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    init = init_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(deck)
    env = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    try:
        proc = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=env, stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout:g} s in {folder}") from None
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    where = folder / f"{name}.log"
    # the init sets a compatibility mode, and ngspice names the mode it read
    if "ngbehavior" in init and "Compatibility modes selected" not in log:
        raise SpiceError(f"ngspice did not read the kit's init in {folder}; see {where}")
    if not check:
        return log
    if proc.returncode:
        raise SpiceError(f"ngspice failed (exit {proc.returncode}); see {where}")
    if ERROR_LINE.search(log):
        raise SpiceError(f"ngspice printed an error line; see {where}")
    return log


def values(log: str) -> dict[str, float]:
    """Every `name = number` line; the last value of a name wins, and a line that is not a number is left out."""
    out = {}
    for name, text in VALUE_LINE.findall(log):
        try:
            number = float(text)
        except ValueError:
            continue
        if math.isfinite(number):
            out[name] = number
    return out
