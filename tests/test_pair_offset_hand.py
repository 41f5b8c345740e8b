"""Offset sigma of the OTA input pair (60/2 a device, split sources): the kit's mismatch law by hand,
against ngspice.

The kit's only mismatch term for sky130_fd_pr__nfet_g5v0d10v5 (continuous/models_fet.spice) is

    delvto = ... + sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l*w*mult)

with sw_mm_vth0 = 8.2e-3 V um (models_global.spice: "data 11.6/sqrt(2)", so 11.6 mV um for a
pair's difference). The mobility and oxide terms (mulu0, deltox) are commented out, so there is no
current-factor term: sigma(Vos) = sqrt(2) * sigma(Vth of one device).

The kit draws once for each instance of its subcircuit. `m` copies that instance, draw and all;
`mult` enters only the area under the root. So:

- Schematic (netlists/pair_abba_w60l2_split.spice: one instance a device, w=10 l=2 mult=6 m=6):
  sigma(Vth) = 8.2 mV um / sqrt(10 * 2 * 6 um2) = 0.749 mV a device;
  sigma(Vos) = sqrt(2) * 0.749 = 1.059 mV.
- Layout (Magic extracts twelve instances of w=10 l=2, six a device, each drawn apart):
  sigma(Vth) = 8.2 / sqrt(20) / sqrt(6) = 0.749 mV a device; sigma(Vos) = 1.059 mV,
  the area law 11.6 mV um / sqrt(120 um2). The two views agree because mult equals m.
- Earlier sizes, by hand and from signoff's 40-sample row on the extracted layout (runs of
  2026-12-23): 20/2, 1.834 mV by hand, 1.866 mV; 40/2, 1.297 mV by hand, 1.648 mV (and 1.374 mV over
  300 samples, `signoff sim signoff/primitives.toml pair_offset --samples 300`).

The Monte Carlo: one ngspice run of N = 100 copies of each arrangement, each copy its own offset
loop (gb driven at 1e5 V/V until V(sb) = V(sa), as in benches/pair_offset.sp). Each copy draws its
own mismatch when the deck is read, so one operating point gives N samples; ngspice keeps a draw
across `reset`, which rules a loop of resets out. The sample sigma of N = 100 has a relative
standard error of 1/sqrt(2 (N - 1)) = 7.1 %; the window 0.7 to 1.4 on sim/hand is more than
4 standard errors wide on each side and catches a factor of 2 (ratio 0.5 or 2) by more than 7.
The seed is fixed, so the figures repeat.
"""

import math
import os
import re
import statistics
from pathlib import Path

from baocel import spice
from baocel.pdk import logical_lines

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT = PDK / "libs.tech" / "combined"
DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
CELL = "pair_abba_w60l2_split"
SCHEMATIC = ROOT / "netlists" / f"{CELL}.spice"
SAMPLES = 100
SEED = 7
VCM = 1.65


def kit_mismatch():
    """The device's mismatch terms, read from the kit: (coefficient in V um, area expression)."""
    fet = (KIT / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{DEVICE}\s", fet, re.M | re.I)
    assert start, f"{DEVICE} not found in {KIT}/continuous/models_fet.spice"
    end = re.search(r"^\.(model|ends)\b", fet[start.end():], re.M | re.I)
    body = logical_lines(fet[start.start(): start.end() + end.start()])
    active = " ".join(body)
    # Every mismatch term must be the Vth term below; a second one (mobility, oxide) would add a
    # current-factor term to the hand figure, so the test stops rather than leave it out.
    assert active.count("MC_MM_SWITCH") == 1, "the kit has more than one mismatch term now"
    assert "mulu0" not in active and "deltox" not in active
    term = re.search(
        r"delvto\s*=\s*\{.*?\+\s*(sw_mm_vth0_\w+)\*mismatch_factor\*MC_MM_SWITCH"
        r"\*AGAUSS\(0,1\.0,1\)/sqrt\(([^)]*)\)\}",
        active,
    )
    assert term, "the Vth mismatch term is no longer delvto = ... AGAUSS(0,1.0,1)/sqrt(...)"
    name, area = term.group(1), term.group(2).replace(" ", "")
    assert name == f"sw_mm_vth0_{DEVICE}"
    assert area == "l*w*mult", f"the kit scales mismatch by sqrt({area}) now"
    glob = (KIT / "continuous" / "models_global.spice").read_text()
    value = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", glob, re.M)
    assert value, f"{name} not found in models_global.spice"
    return float(value.group(1))


def schematic_devices():
    """w, l, mult and m of the cell's two instances, read from its schematic."""
    devices = {}
    for line in logical_lines(SCHEMATIC.read_text()):
        if line.lower().startswith("xm"):
            params = dict(re.findall(r"(\w+)='([^']*)'", line))
            assert DEVICE in line.split()
            devices[line.split()[0]] = {k: float(params[k]) for k in ("w", "l", "mult", "m")}
    assert sorted(devices) == ["xma", "xmb"], devices
    return devices


def hand_sigma_mv(coef, dev):
    """(schematic, layout) sigma(Vos) in mV for a device as the schematic gives it."""
    one_draw = coef / math.sqrt(dev["l"] * dev["w"] * dev["mult"])
    schematic = math.sqrt(2) * one_draw
    # The layout draws each of the m fingers apart, each an instance of mult = 1.
    finger = coef / math.sqrt(dev["l"] * dev["w"])
    layout = math.sqrt(2) * finger / math.sqrt(dev["m"])
    return 1e3 * schematic, 1e3 * layout


def fingers_subckt():
    """The cell with each instance of m fingers split into m instances of m='1', as Magic extracts it."""
    out = []
    for line in logical_lines(SCHEMATIC.read_text()):
        low = line.lower()
        if low.startswith(".subckt"):
            out.append(line.replace(CELL, "pair_fingers"))
        elif low.startswith("xm"):
            name = line.split()[0]
            fingers = re.search(r"\bm='(\d+)'", line).group(1)
            for k in range(int(fingers)):
                out.append(line.replace(name, f"{name}{k}", 1).replace(f" m='{fingers}'", " m='1'")
                           .replace(f"mult='{fingers}'", "mult='1'"))
        elif low.startswith(".ends"):
            out.append(line)
    return "\n".join(out)


def mc_deck():
    lines = [
        "* offset Monte Carlo of the 60/2 pair: schematic and finger-split copies",
        f".lib {KIT}/sky130.lib.spice tt_mm",
        f".option seed={SEED}",
        ".temp 27",
        SCHEMATIC.read_text(),
        fingers_subckt(),
    ]
    for tag, cell in (("s", CELL), ("f", "pair_fingers")):
        lines += [
            f".subckt loop_{tag} gb",
            f"xp ga gb da db sa sb 0 {cell}",
            f"vga ga 0 {VCM}",
            "vda da 0 2.0",
            "vdb db 0 2.0",
            "ita sa 0 2.5u",
            "itb sb 0 2.5u",
            f"bgb gb 0 v = {VCM} + 1e5*(v(sa) - v(sb))",
            ".ends",
        ]
        lines += [f"x{tag}{i} g{tag}{i} loop_{tag}" for i in range(SAMPLES)]
    probes = [f"v(g{t}{i})" for t in "sf" for i in range(SAMPLES)]
    dev = f"msky130_fd_pr__nfet_g5v0d10v5"
    probes += [f"@m.xs{i}.xp.{x}.{dev}[delvto]" for i in range(SAMPLES) for x in ("xma", "xmb")]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print {p}" for p in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_mc(workdir):
    log = spice.run(mc_deck(), workdir, name="pair_offset_mc", timeout=120)
    values = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", log, re.M))
    offset = {t: [1e3 * (float(values[f"v(g{t}{i})"]) - VCM) for i in range(SAMPLES)]
              for t in "sf"}
    delvto = [(float(values[f"@m.xs{i}.xp.xma.msky130_fd_pr__nfet_g5v0d10v5[delvto]"]),
               float(values[f"@m.xs{i}.xp.xmb.msky130_fd_pr__nfet_g5v0d10v5[delvto]"]))
              for i in range(SAMPLES)]
    return offset, delvto


def test_offset_sigma_by_hand_matches_monte_carlo(tmp_path):
    coef = kit_mismatch()
    devices = schematic_devices()
    assert devices["xma"] == devices["xmb"]
    dev = devices["xma"]
    assert (dev["w"], dev["l"], dev["m"], dev["mult"]) == (10, 2, 6, 6), dev
    hand_schematic, hand_layout = hand_sigma_mv(coef, dev)

    offset, delvto = run_mc(tmp_path)

    # The draws change from copy to copy, and the loop turns them into the offset one for one:
    # with both sources at one voltage and equal currents, Vos = delvto(b) - delvto(a). The model
    # adds 0.4 % (mobility falls as Vth rises, mobmod 0), so each sample must agree within 2 %.
    drawn = [1e3 * (b - a) for a, b in delvto]
    assert len({round(d, 9) for d in drawn}) == SAMPLES, "copies share their mismatch draws"
    assert len({round(v, 6) for v in offset["f"]}) == SAMPLES, "copies share their mismatch draws"
    worst = max(abs(v - d) / (abs(d) + 1e-3) for v, d in zip(offset["s"], drawn))
    assert worst < 0.02, f"offset and drawn Vth difference part by {100 * worst:.2f} %"

    sim_schematic = statistics.stdev(offset["s"])
    sim_layout = statistics.stdev(offset["f"])
    report = (f"sigma(Vos): schematic hand {hand_schematic:.3f} mV, sim {sim_schematic:.3f} mV; "
              f"finger-split hand {hand_layout:.3f} mV, sim {sim_layout:.3f} mV; "
              f"N = {SAMPLES} each, seed {SEED}")
    print(report)
    assert 0.7 < sim_schematic / hand_schematic < 1.4, report
    assert 0.7 < sim_layout / hand_layout < 1.4, report
