"""The OTA's PMOS load mirror at 2.5 uA: current mismatch against its pole, for four sizes.

Computes, for each load size (W/L a device, as fingers: 40/4 four 10/4, 27/6 three 9/6, 20/8 four
5/8, 10/16 two 5/16), on sky130_fd_pr__pfet_g5v0d10v5 with the kit's combined library:

- the Monte Carlo sigma of I_out/I_ref - 1, in %: one ngspice run (`tt_mm`, `.option seed=11`) of
  100 copies of each mirror, each copy its own subcircuit instance so each draws its own mismatch,
  one `op`. Sources and bulk at vdd = 3.3 V; the reference a diode fed by a 2.5 uA sink; the output's
  drain held at the diode's voltage by a VCVS, its current read through a 0 V source. The two
  devices then differ only by their draws. Beside it, the mean of I_out/I_ref - 1 over the 100
  (mean MC) and V_SG, the mean of the diode's.
- the same figure by hand: sigma(I)/I = gm/I_D * sigma(dVth), sigma(dVth) = sqrt(2) * coef /
  sqrt(w l mult). The coefficient is read from the kit (continuous/models_global.spice,
  sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 12.0 mV um, "estimated"); the script checks in
  continuous/models_fet.spice that it is the device's only mismatch term and that it divides by
  sqrt(l*w*mult). gm/I_D is the output device's, read at each copy's operating point, mean of 100.
  The sample sigma of 100 has a relative standard error of 7.1 %, so sim/hand should sit within
  about 0.85 to 1.15.
- the -3 dB frequency of the output current over an AC current into the diode node (`tt`, no
  mismatch; output drain at 1.65 V through a 0 V source; 10 kHz to 1 GHz, 50 points a decade,
  interpolated in log f), in MHz and as a multiple of fc = 455 kHz; the phase at fc (`ac lin 1` at
  455 kHz), and beside it the phase one pole at the -3 dB frequency would give, -atan(fc/f-3dB).
- the same pole by hand, from the AC deck's own operating point (an `op` before the sweep, the same
  deck): ngspice's gm, gds and capacitances of the diode (xmr) and the output device (xm1).
  ngspice reports them for the whole device, all m copies (a scratch run, 2026-12-23 23:54 UTC:
  gm, cgg, capbd and cgso of an m = 4 device are 4.000 times one copy's); the script checks that
  the diode's [id] is 2.5 uA, not 2.5 uA / m. f hand = g_diode / (2 pi C_node):
    g_diode = gm + gds of the diode. Source and bulk are both at vdd, so gmbs draws nothing.
    C_diode = cgg + cgd + cdg + cdd + cgso + cgbo + capbd of the diode. Its gate and drain are one
      node, so the node holds Qg + Qd and all four intrinsic terms add (ngspice's signs: cgd and
      cdg negative). cdg is the drain's share of the channel charge (the model's xpart = 0, 40/60):
      it leaves through the drain as the gate takes it, so it does not load the node; it is -69 fF
      against 40/4's cgg of 237 fF. The diode's gate-drain overlap sees no voltage and is left out.
      The drain junction (capbd) loads the node; the source junction sits between two AC grounds.
    C_out = cgg + cgso + cgdo + cgbo of the output device. Its drain is held, so its gate-drain
      overlap is a capacitance to ground, times one, and its drain junction does not load the node.
  Beside it: f zero = gm / (2 pi (cgdo - cdg)) of the output device, the zero below; the -3 dB
  frequency of that pole and zero, f hand / sqrt(1 - 2 (f hand / f zero)^2), over the sweep's
  (p+z/AC); their phase at fc, -atan(fc / f hand) - atan(fc / f zero) (phase p+z).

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

Figures (`taskset -c 0 .venv/bin/python docs/calc/load_mirror.py`, 2026-12-24 19:36 UTC,
ngspice-45 with the kit's init, 11 s wall on one core, exit 0). The init changes each seed's draws, so
the first table's columns read over the copies moved from the run without it (2026-12-23 23:56 UTC:
sigma MC 2.005, 1.312, 1.216 and 0.468 %); its AC columns read the same, and the second table too
but for 20/8's C_out, 283.8 fF then:

    kit: sw_mm_vth0 = 12.00 mV um / sqrt(l w mult); N = 100 a size, seed 11; load budget 1.50 % (R5, R15); fc = 455 kHz
    size   fingers     V_SG   gm/I_D sigma(dVth)  sigma MC sigma hand MC/hand  mean MC     f-3dB f-3dB/fc phase at fc one pole
    40/4   4x10/4    1.115V  13.95/V    1.342 mV   1.960 %    1.871 %   1.047 -0.179 % 12.86 MHz    28.3     -2.45 deg  -2.03 deg
    27/6   3x9/6     1.186V  10.59/V    1.333 mV   1.533 %    1.413 %   1.085 +0.322 %  9.37 MHz    20.6     -3.40 deg  -2.78 deg
    20/8   4x5/8     1.246V   8.03/V    1.342 mV   1.131 %    1.078 %   1.049 +0.000 %  6.89 MHz    15.1     -4.67 deg  -3.78 deg
    10/16  2x5/16    1.502V   3.77/V    1.342 mV   0.552 %    0.506 %   1.091 -0.128 %  2.96 MHz     6.5    -11.05 deg  -8.75 deg

    size    g_diode  C_diode    C_out   C_node    f hand     f-3dB hand/AC    f zero p+z/AC  phase p+z
    40/4   34.92 uS 191.1 fF 254.2 fF 445.3 fF 12.48 MHz 12.86 MHz   0.970  72.5 MHz  1.000  -2.45 deg
    27/6   26.58 uS 195.5 fF 271.6 fF 467.0 fF  9.06 MHz  9.37 MHz   0.967  49.7 MHz  1.000  -3.40 deg
    20/8   20.14 uS 199.1 fF 283.9 fF 482.9 fF  6.64 MHz  6.89 MHz   0.964  35.0 MHz  1.000  -4.67 deg
    10/16   9.45 uS 212.8 fF 319.2 fF 532.0 fF  2.83 MHz  2.96 MHz   0.957  13.7 MHz  1.000 -11.04 deg

sigma(dVth) is 1.342 mV for the 160 um2 sizes and 1.333 mV for 27/6 (162 um2), so the sizes differ
by gm/I_D alone: a short, wide device runs nearer weak inversion, and the same Vth draw moves more
current. The pole follows gm/I_D too: f-3dB / (gm/I_D) is 0.79 to 0.92 MHz V. The gate area is the
same, but C_node is not: it rises from 445 fF (40/4) to 532 fF (10/16), most of it in C_out, the
output's gate, 254 to 319 fF, which grows deeper in inversion. Against the 1.5 % budget: 40/4
misses it; 27/6 meets it by hand (1.41 %) and misses it in the Monte Carlo (1.53 %, within one
standard error); 20/8 (1.13 %, 1.08 %) and 10/16 (0.55 %, 0.51 %) meet it. Against the plan's study, whose lowest row is a pole pair at 20 fc (0.33 dB): 40/4 and 27/6
(28.3 and 20.6 fc) are above it; 20/8 (15.1 fc) and 10/16 (6.5 fc) are below. 27/6 alone is near 1.5 % and above 20 fc, narrowly on
both. As one 27/6 finger (mult = m = 1, the same deck in scratch runs) it read 1.492 % (with the init,
2026-12-24 19:37 UTC) and 9.38 MHz (2026-12-23 23:33 UTC): the same area and gm/I_D, so the same hand
figure, 1.41 %; the MC figures differ by their draws, 0.3 standard errors of the difference apart.
The mean MC of 27/6, +0.322 %, and of 10/16, -0.128 %, are 2.1 and 2.3 standard errors (sigma / 10)
from zero; 40/4's is 0.9 and 20/8's 0.0.

The mirror is not one pole. The gate's swing reaches the output's drain against gm: through the
drain's share of the channel charge (-cdg, 69 fF for 40/4) and the gate-drain overlap (cgdo,
8.4 fF), a right-half-plane zero at f zero, 4.8 (10/16) to 5.8 (40/4) times the pole. Above both
the transfer levels off at (cgdo - cdg) / C_node: by hand -15.21, -14.74, -14.42 and -13.71 dB for
40/4, 27/6, 20/8 and 10/16; the sweep reads -15.26, -14.78, -14.44 and -13.69 dB at 1 GHz against
10 kHz (a scratch run of the same deck and its wrdata files, 2026-12-23 23:54 UTC). At fc the
phase lag is 21 to 26 % more than one pole at the -3 dB frequency gives (phase at fc against one
pole); the pole and zero by hand give the sweep's lag (phase p+z). A study that puts an ideal pole
at the -3 dB frequency understates the phase by that much.

The hand pole. f hand reads 0.957 to 0.970 of the sweep's f-3dB: the one pole leaves out the zero,
which lifts the -3 dB frequency by 1 / sqrt(1 - 2 (f hand / f zero)^2), 3.1 % (40/4) to 4.5 %
(10/16). With the zero the hand figure meets the sweep to 0.1 % (p+z/AC 1.000) and its phase at fc
to 0.01 deg. The script exits 1 if f hand / f-3dB lies outside 0.7 to 1.3 for any size: room for
the zero's 3 to 5 % in a one-pole figure, none for a factor of 2 (the output's cgg left out reads
2.07 to 2.35; the scratch run of 23:53 UTC). A per-copy reading of m would cancel between g_diode
and C_node; the [id] check guards that, not the window. The window is not tight enough to catch
cdg: the diode's cgg in place of its four intrinsic terms reads 0.80 to 0.84 (C_node 15 to 20 %
high; the same scratch run). That scratch run also read C_node as the diode node's admittance at
10 kHz, Im(Y) / omega: 445.15 fF for 40/4 against the sum's 445.32 fF, all four within 0.06 %;
Re(Y) within 0.07 % of g_diode.

Run: .venv/bin/python docs/calc/load_mirror.py   (PDK_ROOT defaults to /opt/pdk; ngspice on PATH)
Exits 1, printing no table, if ngspice fails or any figure cannot be read from its output. Exits 1
after printing both tables if f hand / f-3dB of any size lies outside 0.7 to 1.3.
"""

import math
import os
import re
import statistics
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from baocel import spice  # noqa: E402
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
# The hand pole's window on f hand / f-3dB (see the docstring): wide enough for the output's zero,
# narrow enough that a factor of 2 (a gate left out) falls outside.
POLE_RATIO_WINDOW = (0.7, 1.3)
# The operating-point values the hand pole reads from each device. ngspice reports them for the
# whole device, all m copies; the diode's [id] against IREF checks that.
OP_PARAMS = ["id", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "cgso", "cgdo", "cgbo", "capbd"]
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


def op_probe(size: str, dev: str, param: str) -> str:
    return f"@m.x{tag(size)}.{dev}.{INNER}[{param}]"


def ac_deck(workdir: Path) -> str:
    lines = ["* load mirror pole: AC current into the diode node, output current out",
             f".lib {KIT}/sky130.lib.spice tt", ".temp 27", f"vdd vdd 0 {VDD}"]
    for size, w, l, fingers in SIZES:
        t = tag(size)
        lines += mirror_subckt(size, w, l, fingers, f"vdx dx 0 {V_OUT_AC}")
        # The mirrors share only vdd and ground, both ideal, so each output sees its own input alone.
        lines += [f"x{t} vdd g{t} mirror_{t}", f"iref{t} g{t} 0 dc {IREF} ac 1"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print {op_probe(size, dev, p)}"
              for size, *_ in SIZES for dev in ("xmr", "xm1") for p in OP_PARAMS]
    lines += ["ac dec 50 10k 1g"]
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
    try:
        return spice.run(deck_text, workdir, name=name, timeout=TIMEOUT_S)
    except (spice.SpiceError, FileNotFoundError) as e:
        fail(f"ngspice ({name}): {e}")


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


def hand_pole(op: dict[str, dict[str, float]]) -> dict[str, float]:
    """The diode node's one pole from the operating point of the diode (xmr) and output (xm1)."""
    r, o = op["xmr"], op["xm1"]
    # Source and bulk sit at vdd, an AC ground, so gmbs draws no current; gds is the diode's own.
    g_diode = r["gm"] + r["gds"]
    # The diode's gate and drain are one node: what it holds is Qg + Qd, so its four intrinsic
    # terms add (ngspice's signs: cgd, cdg negative). cdg is the drain's share of the channel
    # charge (xpart = 0, 40/60): it comes back out of the node through the drain, so it does not
    # load the node. Its own gate-drain overlap sees no voltage; gate-source overlap and the drain
    # junction do.
    c_diode = (r["cgg"] + r["cgd"] + r["cdg"] + r["cdd"] + r["cgso"] + r["cgbo"] + r["capbd"])
    # The output's drain is held (0 V source to 1.65 V): an AC ground, so its gate-drain overlap
    # loads the node as a capacitance to ground, times one; its drain junction does not.
    c_out = o["cgg"] + o["cgso"] + o["cgdo"] + o["cgbo"]
    c_node = c_diode + c_out
    f_hand = g_diode / (2 * math.pi * c_node)
    # The gate's swing reaches the output's drain through the drain's share of the channel charge
    # and the overlap, against gm: a right-half-plane zero.
    f_zero = o["gm"] / (2 * math.pi * (o["cgdo"] - o["cdg"]))
    if not 0 < f_hand < f_zero / math.sqrt(2):
        fail(f"the zero ({f_zero / 1e6:.3g} MHz) is not above the pole ({f_hand / 1e6:.3g} MHz)")
    return {"g_diode": g_diode, "c_diode": c_diode, "c_out": c_out, "c_node": c_node,
            "f_hand": f_hand, "f_zero": f_zero,
            # one pole and that zero: |H|^2 = (1 + (f/fz)^2) / (1 + (f/fp)^2) = 1/2
            "f3db_pz": f_hand / math.sqrt(1 - 2 * (f_hand / f_zero) ** 2),
            "phase_pz": -math.degrees(math.atan(FC / f_hand) + math.atan(FC / f_zero))}


def pole(workdir: Path):
    """(f-3dB in Hz, phase at fc in degrees, hand pole) for each size."""
    log = run(ac_deck(workdir), "load_mirror_ac", workdir)
    values = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", log, re.M))
    out = {}
    for size, *_ in SIZES:
        name = f"phase_{tag(size)}"
        if name not in values:
            fail(f"{name} missing from the AC run's output")
        op = {}
        for dev in ("xmr", "xm1"):
            op[dev] = {}
            for p in OP_PARAMS:
                probe = op_probe(size, dev, p)
                if probe not in values:
                    fail(f"{probe} missing from the AC run's output")
                op[dev][p] = float(values[probe])
        if abs(abs(op["xmr"]["id"]) - IREF) > 1e-3 * IREF:
            fail(f"{size}: the diode's [id] is {op['xmr']['id']:.4g} A, not the whole device's "
                 f"{IREF:g} A; the printed values are not for all m copies")
        out[size] = (f3db(workdir / f"ac_{tag(size)}.txt"), float(values[name]), hand_pole(op))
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
        f_3db, phase, _ = poles[size]
        sigma_dvth = math.sqrt(2) * coef / math.sqrt(w * l * fingers)
        hand_pct = 100 * r["gm_over_id"] * sigma_dvth
        print(f"{size:6} {f'{fingers}x{w}/{l}':8} {r['v_sg']:6.3f}V {r['gm_over_id']:6.2f}/V "
              f"{1e3 * sigma_dvth:8.3f} mV {r['sigma_pct']:7.3f} % {hand_pct:8.3f} % "
              f"{r['sigma_pct'] / hand_pct:7.3f} {r['mean_pct']:+6.3f} % "
              f"{f_3db / 1e6:5.2f} MHz {f_3db / FC:7.1f} {phase:9.2f} deg "
              f"{-math.degrees(math.atan(FC / f_3db)):6.2f} deg")
    print()
    print(f"{'size':6} {'g_diode':>8} {'C_diode':>8} {'C_out':>8} {'C_node':>8} {'f hand':>9} "
          f"{'f-3dB':>9} {'hand/AC':>7} {'f zero':>9} {'p+z/AC':>6} {'phase p+z':>10}")
    outside = []
    for size, *_ in SIZES:
        f_3db, _, h = poles[size]
        ratio = h["f_hand"] / f_3db
        if not POLE_RATIO_WINDOW[0] <= ratio <= POLE_RATIO_WINDOW[1]:
            outside.append(f"{size} {ratio:.3f}")
        print(f"{size:6} {1e6 * h['g_diode']:5.2f} uS {1e15 * h['c_diode']:5.1f} fF "
              f"{1e15 * h['c_out']:5.1f} fF {1e15 * h['c_node']:5.1f} fF {h['f_hand'] / 1e6:5.2f} MHz "
              f"{f_3db / 1e6:5.2f} MHz {ratio:7.3f} {h['f_zero'] / 1e6:5.1f} MHz "
              f"{h['f3db_pz'] / f_3db:6.3f} {h['phase_pz']:6.2f} deg")
    if outside:
        fail(f"f hand / f-3dB outside {POLE_RATIO_WINDOW[0]} to {POLE_RATIO_WINDOW[1]}: "
             + ", ".join(outside))
