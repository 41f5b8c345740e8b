"""The OTA's PMOS load mirror at 2.5 uA: current mismatch against its pole, for four sizes.

Computes, for each load size (W/L a device, as fingers: 40/4 four 10/4, 27/6 three 9/6, 20/8 four
5/8, 10/16 two 5/16), on sky130_fd_pr__pfet_g5v0d10v5 with the kit's combined library:

- the Monte Carlo sigma of I_out/I_ref - 1, in %: one ngspice run (`tt_mm`, `.option seed=11`) of
  100 copies of each mirror, each copy its own subcircuit instance so each draws its own mismatch,
  one `op`. Sources and bulk at vdd = 3.3 V; the reference a diode fed by a 2.5 uA sink; the output's
  drain held at the diode's voltage by a VCVS, its current read through a 0 V source. The two
  devices then differ only by their draws.
- the same figure by hand: sigma(I)/I = gm/I_D * sigma(dVth), sigma(dVth) = sqrt(2) * coef /
  sqrt(w l mult). The coefficient is read from the kit (continuous/models_global.spice,
  sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 12.0 mV um, "estimated"); the script checks in
  continuous/models_fet.spice that it is the device's only mismatch term and that it divides by
  sqrt(l*w*mult). gm/I_D is the output device's, read at each copy's operating point, mean of 100.
  The sample sigma of 100 has a relative standard error of 7.1 %, so sim/hand should sit within
  about 0.85 to 1.15.
- the -3 dB frequency of the output current over an AC current into the diode node (`tt`, no
  mismatch; output drain at 1.65 V through a 0 V source; 10 kHz to 1 GHz, 50 points a decade,
  interpolated in log f), in MHz and as a multiple of fc = 455 kHz.

One instance a device, w, l, nf=1, mult = m = the number of fingers: m copies the instance and its
draw, mult puts the whole area under the kit's root, so one draw covers the device's whole area.
A layout extracts one instance a finger, each drawn apart; its sigma is the same, coef /
sqrt(w l) / sqrt(m). 27/6 is three 9/6 fingers, not one 27/6: the other sizes' fingers are at most
10 um wide, and the layout draws it so. Each instance carries the diffusion areas and perimeters of
the project's generated netlists (0.29 um beyond the gate), so the drain junction loads the pole
as it does in the schematic.

Design context. The offset budget (design review R5, R15) leaves the load 1.5 % of current
mismatch: sqrt(1.75^2 - 1.227^2) = 1.25 mV at the input, over I/gm_eff = 2.5 uA / 30.14 uS = 83 mV.
The excess-phase budget (R11) wants the mirror's pole far above fc: in the plan's study a pole pair
at 20, 35, 50 and 100 times fc costs 0.33, 0.18, 0.13 and 0.06 dB of deviation. An earlier,
uncommitted exploration read 40/4 2.0 % and 13.4 MHz; 27/6 1.5 %, 9.6 MHz; 20/8 1.2 %, 7.0 MHz;
10/16 0.58 %, 3.0 MHz. The figures below replace those.

Figures (`.venv/bin/python docs/calc/load_mirror.py`, 2026-12-23 23:35 UTC, ngspice-45, 15 s wall,
one core; three earlier runs printed the same table in 17 to 21 s):

    size   fingers  V_SG     gm/I_D   sigma MC  sigma hand  MC/hand  f-3dB      f-3dB/fc  phase at fc
    40/4   4x10/4   1.115 V  13.94/V  2.005 %   1.871 %     1.072    12.86 MHz  28.3       -2.45 deg
    27/6   3x9/6    1.185 V  10.61/V  1.312 %   1.414 %     0.928     9.37 MHz  20.6       -3.40 deg
    20/8   4x5/8    1.246 V   8.03/V  1.216 %   1.077 %     1.130     6.89 MHz  15.1       -4.67 deg
    10/16  2x5/16   1.502 V   3.77/V  0.468 %   0.506 %     0.925     2.96 MHz   6.5      -11.05 deg

sigma(dVth) is 1.342 mV for the 160 um2 sizes and 1.333 mV for 27/6 (162 um2), so the sizes differ
by gm/I_D alone: a short, wide device runs nearer weak inversion, and the same Vth draw moves more
current. The pole follows gm/I_D too, the gate area being the same: f-3dB / (gm/I_D) is 0.79 to
0.92 MHz V. Against the 1.5 % budget: 40/4 misses it; 27/6 (1.31 % MC, 1.41 % hand), 20/8 (1.22 %,
1.08 %) and 10/16 (0.47 %, 0.51 %) meet it. Against the plan's study, whose lowest row is a pole
pair at 20 fc (0.33 dB): 40/4 and 27/6 (28.3 and 20.6 fc) are above it; 20/8 (15.1 fc) and 10/16
(6.5 fc) are below. 27/6 alone is inside 1.5 % and above 20 fc, narrowly on both. As one 27/6
finger (mult = m = 1, the same deck in a scratch run, 2026-12-23 23:33 UTC) it read 1.524 % and
9.38 MHz: the same area and gm/I_D, so the same hand figure, 1.41 %; the MC figures differ by
their draws, 1.5 standard errors of the difference apart.

The mirror is not one pole. Its output's Cgd passes the gate's swing straight to the drain, a
right-half-plane zero. In the script's sweep the transfer levels off above 100 MHz (at 1 GHz, 40/4
-15.2 dB and 10/16 -13.7 dB, read from the sweep's wrdata files in a scratch run of the same deck).
At fc the phase lag is 21 to 26 % more than one pole at the -3 dB frequency gives (the printed
table's last column). A study that puts an ideal pole at the -3 dB frequency understates the phase
by that much.

Run: .venv/bin/python docs/calc/load_mirror.py   (PDK_ROOT defaults to /opt/pdk; ngspice on PATH)
Exits 1, printing no table, if ngspice fails or any figure cannot be read from its output.
"""

import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from baocel.sizing.design import FC, GM  # noqa: E402
from baocel.pdk import logical_lines  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT = PDK / "libs.tech" / "combined"
DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"
INNER = f"m{DEVICE}"          # the kit subcircuit's own MOSFET, as ngspice names it
VDD = 3.3                     # V
IREF = 2.5e-6                 # A
V_OUT_AC = 1.65               # V, the output's drain in the AC bench
SAMPLES = 100
SEED = 11
TIMEOUT_S = 150
# (name, finger w um, finger l um, fingers)
SIZES = [
    ("40/4", 10, 4, 4),
    ("27/6", 9, 6, 3),
    ("20/8", 5, 8, 4),
    ("10/16", 5, 16, 2),
]
# The offset budget (design review R5, R15): what the 60/2 pair's 1.227 mV leaves of 1.75 mV,
# referred to the load's current through I/gm_eff.
BUDGET_PCT = 100 * math.sqrt(1.75**2 - 1.227**2) * 1e-3 / (IREF / GM)


def fail(msg: str):
    print(f"load_mirror: {msg}", file=sys.stderr)
    sys.exit(1)


def tag(size: str) -> str:
    return "w" + size.replace("/", "l")


def kit_mismatch() -> float:
    """The pfet's Vth mismatch coefficient in V um, after checking the term's form in the kit."""
    fet = (KIT / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{DEVICE}\s", fet, re.M | re.I)
    if not start:
        fail(f"{DEVICE} not found in {KIT}/continuous/models_fet.spice")
    end = re.search(r"^\.(model|ends)\b", fet[start.end():], re.M | re.I)
    active = " ".join(logical_lines(fet[start.start(): start.end() + end.start()]))
    # A second mismatch term (mobility, oxide) would add to the hand figure; stop rather than
    # leave it out.
    if active.count("MC_MM_SWITCH") != 1 or "mulu0" in active or "deltox" in active:
        fail("the kit's pfet has more than one mismatch term now")
    term = re.search(
        r"delvto\s*=\s*\{.*?\+\s*(sw_mm_vth0_\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH"
        r"\s*\*\s*AGAUSS\(0,1\.0,1\)\s*/\s*sqrt\(([^)]*)\)\s*\}",
        active,
    )
    if not term or term.group(1) != f"sw_mm_vth0_{DEVICE}":
        fail("the pfet's Vth mismatch term is no longer sw_mm_vth0 * ... AGAUSS(0,1.0,1)/sqrt(...)")
    if term.group(2).replace(" ", "") != "l*w*mult":
        fail(f"the kit scales the pfet's mismatch by sqrt({term.group(2)}) now")
    glob = (KIT / "continuous" / "models_global.spice").read_text()
    value = re.search(rf"^\+\s*sw_mm_vth0_{DEVICE}\s*=\s*([-+0-9.eE]+)", glob, re.M)
    if not value:
        fail(f"sw_mm_vth0_{DEVICE} not found in models_global.spice")
    return float(value.group(1))


def device(name: str, d: str, g: str, w: float, l: float, fingers: int) -> str:
    # The diffusion geometry of the project's generated netlists (baocel netlist), one finger's worth.
    return (f"{name} {d} {g} vdd vdd {DEVICE} w={w} l={l} nf=1 ad={0.29 * w:g} as={0.29 * w:g} "
            f"pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g} nrd={0.29 / w:g} nrs={0.29 / w:g} "
            f"mult={fingers} m={fingers}")


def mirror_subckt(size, w, l, fingers, out_node_line: str) -> list[str]:
    return [
        f".subckt mirror_{tag(size)} vdd g",
        device("xmr", "g", "g", w, l, fingers),
        device("xm1", "d", "g", w, l, fingers),
        "vmeas d dx 0",
        out_node_line,
        ".ends",
    ]


def mc_deck() -> tuple[str, list[str]]:
    lines = ["* load mirror Monte Carlo: 100 copies of each size, one op",
             f".lib {KIT}/sky130.lib.spice tt_mm", f".option seed={SEED}", ".temp 27",
             f"vdd vdd 0 {VDD}"]
    probes = []
    for size, w, l, fingers in SIZES:
        t = tag(size)
        # The VCVS holds the output's drain at the diode's voltage: no systematic error is left.
        lines += mirror_subckt(size, w, l, fingers, "edx dx 0 g 0 1")
        for i in range(SAMPLES):
            lines += [f"x{t}_{i} vdd g{t}_{i} mirror_{t}", f"iref{t}_{i} g{t}_{i} 0 {IREF}"]
            m1 = f"@m.x{t}_{i}.xm1.{INNER}"
            probes += [f"v(g{t}_{i})", f"i(v.x{t}_{i}.vmeas)", f"{m1}[gm]", f"{m1}[id]"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print {p}" for p in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def ac_deck(workdir: Path) -> str:
    lines = ["* load mirror pole: AC current into the diode node, output current out",
             f".lib {KIT}/sky130.lib.spice tt", ".temp 27", f"vdd vdd 0 {VDD}"]
    for size, w, l, fingers in SIZES:
        t = tag(size)
        lines += mirror_subckt(size, w, l, fingers, f"vdx dx 0 {V_OUT_AC}")
        # The mirrors share only vdd and ground, both ideal, so each output sees its own input alone.
        lines += [f"x{t} vdd g{t} mirror_{t}", f"iref{t} g{t} 0 dc {IREF} ac 1"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "ac dec 50 10k 1g"]
    for size, *_ in SIZES:
        t = tag(size)
        lines += [f"let mag_{t} = mag(i(v.x{t}.vmeas))", f"wrdata {workdir}/ac_{t}.txt mag_{t}"]
    # The phase at fc itself: the excess-phase budget (R11) counts phase, and the output's Cgd
    # carries a zero that the -3 dB frequency does not show.
    lines += [f"ac lin 1 {FC:g} {FC:g}"]
    for size, *_ in SIZES:
        t = tag(size)
        lines += [f"let phase_{t} = 180/pi*ph(i(v.x{t}.vmeas))", f"print phase_{t}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(deck_text: str, name: str, workdir: Path) -> str:
    ngspice = shutil.which("ngspice")
    if not ngspice:
        fail("ngspice is not on PATH")
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        proc = subprocess.run([ngspice, "-b", str(deck)], cwd=workdir, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"ngspice ({name}) ran past {TIMEOUT_S} s")
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        fail(f"ngspice ({name}) failed, exit {proc.returncode}:\n{log[-2000:]}")
    return log


def monte_carlo(workdir: Path):
    deck, probes = mc_deck()
    log = run(deck, "load_mirror_mc", workdir)
    values = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", log, re.M))
    missing = [p for p in probes if p not in values]
    if missing:
        fail(f"{len(missing)} of {len(probes)} printed values missing, first {missing[0]}")
    out = {}
    for size, *_ in SIZES:
        t = tag(size)
        v_g = [float(values[f"v(g{t}_{i})"]) for i in range(SAMPLES)]
        i_out = [float(values[f"i(v.x{t}_{i}.vmeas)"]) for i in range(SAMPLES)]
        gm = [float(values[f"@m.x{t}_{i}.xm1.{INNER}[gm]"]) for i in range(SAMPLES)]
        i_d = [float(values[f"@m.x{t}_{i}.xm1.{INNER}[id]"]) for i in range(SAMPLES)]
        if len({round(x, 15) for x in i_out}) != SAMPLES:
            fail(f"{size}: copies share their mismatch draws")
        # [id] is the whole device's current (m included); it must be the current the source reads.
        if max(abs(abs(d) - x) / x for d, x in zip(i_d, i_out)) > 1e-3:
            fail(f"{size}: the device's [id] is not the output current")
        out[size] = {
            "v_sg": VDD - statistics.fmean(v_g),
            "sigma_pct": 100 * statistics.stdev(x / IREF - 1 for x in i_out),
            "mean_pct": 100 * statistics.fmean(x / IREF - 1 for x in i_out),
            "gm_over_id": statistics.fmean(g / abs(d) for g, d in zip(gm, i_d)),
        }
    return out


def f3db(path: Path) -> float:
    if not path.exists():
        fail(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        cols = line.split()
        if len(cols) != 2:
            fail(f"{path.name}: unexpected line {line!r}")
        rows.append((float(cols[0]), float(cols[1])))
    if len(rows) != 251 or not all(math.isfinite(m) and m > 0 for _, m in rows):
        fail(f"{path.name}: {len(rows)} points, expected 251 finite magnitudes")
    ref = rows[0][1]
    target = ref / math.sqrt(2)
    for (f0, m0), (f1, m1) in zip(rows, rows[1:]):
        if m1 <= target < m0:
            x = (20 * math.log10(target / m0)) / (20 * math.log10(m1 / m0))
            return f0 * (f1 / f0) ** x
    fail(f"{path.name}: no -3 dB crossing below 1 GHz")


def pole(workdir: Path):
    """(f-3dB in Hz, phase at fc in degrees) for each size."""
    log = run(ac_deck(workdir), "load_mirror_ac", workdir)
    values = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", log, re.M))
    out = {}
    for size, *_ in SIZES:
        name = f"phase_{tag(size)}"
        if name not in values:
            fail(f"{name} missing from the AC run's output")
        out[size] = (f3db(workdir / f"ac_{tag(size)}.txt"), float(values[name]))
    return out


if __name__ == "__main__":
    if not (KIT / "sky130.lib.spice").is_file():
        fail(f"no kit at {KIT} (set PDK_ROOT)")
    coef = kit_mismatch()
    with tempfile.TemporaryDirectory(prefix="load_mirror_") as tmp:
        mc = monte_carlo(Path(tmp))
        poles = pole(Path(tmp))
    print(f"kit: sw_mm_vth0 = {1e3 * coef:.2f} mV um / sqrt(l w mult); N = {SAMPLES} a size, "
          f"seed {SEED}; load budget {BUDGET_PCT:.2f} % (R5, R15); fc = {FC / 1e3:.0f} kHz")
    print(f"{'size':6} {'fingers':8} {'V_SG':>7} {'gm/I_D':>8} {'sigma(dVth)':>11} "
          f"{'sigma MC':>9} {'sigma hand':>10} {'MC/hand':>7} {'mean MC':>8} "
          f"{'f-3dB':>9} {'f-3dB/fc':>8} {'phase at fc':>11} {'one pole':>8}")
    for size, w, l, fingers in SIZES:
        r = mc[size]
        f_3db, phase = poles[size]
        sigma_dvth = math.sqrt(2) * coef / math.sqrt(w * l * fingers)
        hand_pct = 100 * r["gm_over_id"] * sigma_dvth
        print(f"{size:6} {f'{fingers}x{w}/{l}':8} {r['v_sg']:6.3f}V {r['gm_over_id']:6.2f}/V "
              f"{1e3 * sigma_dvth:8.3f} mV {r['sigma_pct']:7.3f} % {hand_pct:8.3f} % "
              f"{r['sigma_pct'] / hand_pct:7.3f} {r['mean_pct']:+6.3f} % "
              f"{f_3db / 1e6:5.2f} MHz {f_3db / FC:7.1f} {phase:9.2f} deg "
              f"{-math.degrees(math.atan(FC / f_3db)):6.2f} deg")
