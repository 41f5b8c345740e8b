"""The Verilog-A model of lf4_filter against the extracted block, as a signoff command bench.

python3.11 benches/model_check.py filter   (cell lf4_filter): prints h_error_db, fc_error_pct, idd_error_pct
                                           and noise_error_db
python3.11 benches/model_check.py ota      (cell ota_deg): prints phase_error_deg
Both read SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, the model's parameters from
models/lf4_filter_params.csv and the compiled model from build/models/lf4_filter.osdi; any run that fails,
or a figure that is missing, exits non-zero.
"""

from __future__ import annotations

import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baocel import spice  # noqa: E402

PARAMS = ROOT / "models" / "lf4_filter_params.csv"
OSDI = ROOT / "build" / "models" / "lf4_filter.osdi"
BITS = 5
ONE_HOT = (1, 2, 4, 8, 16)
ONE_HOT_CORNER = "tt"
LOAD_PF = 0.5
SWEEP = (50, 455.0, 4.55e6)      # the ac bench's fine sweep
WINDOW = (1e3, 455e3)
NOISE_BAND = (1e3, 10e6)
NOISE_POINTS = 20
OTA_BENCH = ROOT / "benches" / "ota_small.sp"
OTA_CURRENT = 2.7e-6             # ota_small's tail current
PHASE_F = 455e3
PARAMETER_NAMES = ("k", "a", "b", "idd0", "idd1", *(f"{q}_{i}" for q in ("gm", "tz", "tp", "a0", "n")
                                                      for i in range(3)), "vl", "cpn", "cnp", "c1", "c2", "c3", "c4")


class CheckError(RuntimeError):
    pass


def parameters(corner: str, path: Path = PARAMS) -> dict[str, float]:
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    rows = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    for row in csv.DictReader(rows):
        if row.get("corner") == corner:
            try:
                return {k: float(v) for k, v in row.items() if k != "corner"}
            except (TypeError, ValueError) as e:
                raise CheckError(f"{path}: a value of {corner} is not a number ({e})") from None
    raise CheckError(f"{path} has no corner {corner}")


def codes(corner: str, trim_code: int) -> list[int]:
    out = [trim_code, 0, (1 << BITS) - 1]
    if corner == ONE_HOT_CORNER:
        out += [c for c in ONE_HOT if c not in out]
    return out


def model_card(p: dict[str, float]) -> str:
    missing = [n for n in PARAMETER_NAMES if n not in p]
    if missing:
        raise CheckError(f"the parameters lack {', '.join(missing)}")
    values = " ".join(f"{n}={p[n]:.10g}" for n in PARAMETER_NAMES)
    return f".model lf4m lf4_filter {values}"


def deck(view: str, header: str, netlist: str, code_list: list[int], vdd: float, noise_code: int) -> str:
    """One AC sweep and one operating point a code, and the noise at noise_code, on the block (view
    "block") or on the model (view "model")."""
    lines = [f"lf4_filter {view} against its model", ".control", f"pre_osdi {OSDI}", ".endc"] if view == "model" \
        else [f"lf4_filter {view} against its model"]
    lines += [f".include {header}"]
    if view == "model":
        lines += [netlist, "n1 in out t0 t1 t2 t3 t4 vdd 0 lf4m"]
    else:
        lines += [f".include {netlist}", "xdut in out t0 t1 t2 t3 t4 vdd 0 lf4_filter"]
    lines += ["vdd vdd 0 {vdd}", "vin in 0 dc {vdd/2} ac 1", f"cload out 0 {LOAD_PF:g}p",
              *(f"vt{b} t{b} 0 0" for b in range(BITS)), ".control", "set num_threads=1"]
    per_decade, start, stop = SWEEP
    for code in code_list:
        lines += [f"alter vt{b} dc = {vdd * (code >> b & 1):g}" for b in range(BITS)]
        lines += ["op", f"let idd_{code} = -i(vdd)", f"print idd_{code}",
                  f"ac dec {per_decade} {start:g} {stop:g}", f"wrdata {view}_{code}.txt vdb(out)"]
        if code == noise_code:
            lines += [f"noise v(out) vin dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                      f"let noise_{code} = onoise_total", f"print noise_{code}"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_response(path: Path) -> list[tuple[float, float]]:
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            f, db = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise CheckError(f"{path}: unread line {line.strip()!r}") from None
        if not (math.isfinite(f) and math.isfinite(db)):
            raise CheckError(f"{path}: a value that is not finite")
        out.append((f, db))
    if len(out) < 10:
        raise CheckError(f"{path} holds {len(out)} points")
    return out


def fc_of(resp: list[tuple[float, float]]) -> float:
    """The first crossing 3.01 dB below the gain at 10 kHz, above 10 kHz, on the parabola in log f through
    the two points about it and the one before (a straight line reads a Butterworth 0.1 % off here)."""
    ref = min(resp, key=lambda p: abs(math.log(p[0] / 10e3)))[1]
    level = ref - 3.01
    for k in range(2, len(resp)):
        (fa, ga), (f0, g0), (f1, g1) = resp[k - 2], resp[k - 1], resp[k]
        if f1 > 10e3 and g0 >= level > g1:
            xa, x0, x1 = math.log(fa), math.log(f0), math.log(f1)

            def g(x: float) -> float:
                return (ga * (x - x0) * (x - x1) / ((xa - x0) * (xa - x1))
                        + g0 * (x - xa) * (x - x1) / ((x0 - xa) * (x0 - x1))
                        + g1 * (x - xa) * (x - x0) / ((x1 - xa) * (x1 - x0)))
            lo, hi = x0, x1
            for _ in range(60):
                mid = (lo + hi) / 2
                lo, hi = (mid, hi) if g(mid) >= level else (lo, mid)
            return math.exp((lo + hi) / 2)
    raise CheckError("the response never falls 3.01 dB below its 10 kHz gain")


def h_error(block: list[tuple[float, float]], model: list[tuple[float, float]]) -> float:
    """Largest |dB| from 1 kHz to the lower of 455 kHz and the block's own fc at this code."""
    if [round(f, 3) for f, _ in block] != [round(f, 3) for f, _ in model]:
        raise CheckError("the two sweeps are not on one grid")
    stop = min(WINDOW[1], fc_of(block)) * (1 + 1e-9)
    errors = [abs(b - m) for (f, b), (_, m) in zip(block, model) if WINDOW[0] <= f <= stop]
    if not errors:
        raise CheckError("no point in the window")
    return max(errors)


def signed_largest(values: list[float]) -> float:
    if not values:
        raise CheckError("nothing to compare")
    return max(values, key=abs)


def figure(values: dict[str, float], name: str, where: str) -> float:
    if name not in values:
        raise CheckError(f"{where} printed no {name}")
    return values[name]


def compare(folder: Path, code_list: list[int], noise_code: int, block: dict[str, float],
            model: dict[str, float]) -> dict[str, float]:
    h, fc, idd = [], [], []
    for code in code_list:
        b, m = read_response(folder / f"block_{code}.txt"), read_response(folder / f"model_{code}.txt")
        h.append(h_error(b, m))
        fc.append(100 * (fc_of(m) / fc_of(b) - 1))
        i_b, i_m = figure(block, f"idd_{code}", "the block"), figure(model, f"idd_{code}", "the model")
        idd.append(100 * (i_m / i_b - 1))
    n_b, n_m = figure(block, f"noise_{noise_code}", "the block"), figure(model, f"noise_{noise_code}", "the model")
    if n_b <= 0 or n_m <= 0:
        raise CheckError(f"noise reads {n_b:g} V on the block and {n_m:g} V on the model")
    return {"h_error_db": max(h), "fc_error_pct": signed_largest(fc), "idd_error_pct": signed_largest(idd),
            "noise_error_db": 20 * math.log10(n_m / n_b)}


def model_phase(p: dict[str, float], current: float = OTA_CURRENT, f: float = PHASE_F) -> float:
    """The model's Gm phase in degrees at f and a tail current."""
    lx = math.log(current / 1e-6)
    tz = math.exp(p["tz_0"] + p["tz_1"] * lx + p["tz_2"] * lx * lx)
    tp = math.exp(p["tp_0"] + p["tp_1"] * lx + p["tp_2"] * lx * lx)
    w = 2 * math.pi * f
    return math.degrees(math.atan(w * tz) - math.atan(w * tp))


def ota_deck(header: str, netlist: str, bench: Path = OTA_BENCH) -> str:
    """benches/ota_small.sp itself on the extracted OTA, as signoff places a bench."""
    title, rest = bench.read_text().split("\n", 1)
    return f"{title}, for the model's check\n.include {header}\n.include {netlist}\n{rest}"


def main(argv: list[str]) -> int:
    try:
        mode = argv[1] if len(argv) == 2 else ""
        if mode not in ("filter", "ota"):
            raise CheckError("usage: model_check.py filter|ota")
        env = {k: os.environ.get(k, "") for k in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                  "SIGNOFF_DIR", "SIGNOFF_VDD")}
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise CheckError(f"{', '.join(missing)} not set")
        folder = Path(env["SIGNOFF_DIR"])
        p = parameters(env["SIGNOFF_CORNER"])
        if mode == "ota":
            values = spice.values(spice.run(ota_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]), folder, "ota"))
            measured = figure(values, "phase_455k_deg", "ota_small")
            print(f"model phase {model_phase(p):.4f} deg, ota_deg {measured:.4f} deg at {OTA_CURRENT * 1e6:g} uA")
            print(f"phase_error_deg = {model_phase(p) - measured:.6g}")
            return 0
        if not OSDI.is_file():
            raise CheckError(f"{OSDI} is missing (make models)")
        trim_code = int(p["code"])
        code_list = codes(env["SIGNOFF_CORNER"], trim_code)
        vdd = float(env["SIGNOFF_VDD"])
        # a response left by an earlier run would pass for this one's
        for old in [*folder.glob("block_*.txt"), *folder.glob("model_*.txt")]:
            old.unlink()
        block = spice.values(spice.run(deck("block", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code_list, vdd,
                                            trim_code), folder, "block"))
        model = spice.values(spice.run(deck("model", env["SIGNOFF_HEADER"], model_card(p), code_list, vdd,
                                            trim_code), folder, "model"))
        figures = compare(folder, code_list, trim_code, block, model)
    except (CheckError, spice.SpiceError, OSError) as e:
        print(f"model_check.py: {e}", file=sys.stderr)
        return 1
    print(f"codes {' '.join(map(str, code_list))}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
