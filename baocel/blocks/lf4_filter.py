"""The filter `lf4_filter`: four `ota_deg` in the leapfrog connection of section V of "Structure
Generation and Design of Multiple Loop Feedback OTA-Grounded Capacitor Filters" (Sun and Fidler),
F: f12 = f23 = f34 = f44 = 1, each integrator node grounded through its capacitor of the one MIM array,
and `bias_cgm` feeding the eight tails and the cascode gate.

Schematic only: the block's layout is the next step.
"""

from __future__ import annotations

import hdl21 as h

PORTS = ("in", "out", "t0", "t1", "t2", "t3", "t4", "vdd", "vss")
BITS = 5

# OTA j: non-inverting input, inverting input, output; out is V4
TAPS = (("in", "v2", "v1"), ("v1", "v3", "v2"), ("v2", "v4", "v3"), ("v3", "v4", "v4"))


def lf4_filter(ota: h.Module, bias: h.Module, array: h.Module, name: str = "lf4_filter") -> h.Module:
    """ota (inp inn out ta tb vcasc vdd vss), bias (t0..t4 ta1 tb1 .. ta4 tb4 vcasc vdd vss) and the
    array (c1..c4 vss) as hdl21 modules."""
    m = h.Module(name=name)
    for port in PORTS:
        m.add(h.Port(name=port))
    net = {port: getattr(m, port) for port in PORTS}
    net |= {n: m.add(h.Signal(name=n)) for n in ("v1", "v2", "v3", "vcasc")}
    net["v4"] = net["out"]
    tails = {f"t{s}{j}": m.add(h.Signal(name=f"t{s}{j}")) for j in range(1, 5) for s in "ab"}

    m.add(bias(**{f"t{k}": net[f"t{k}"] for k in range(BITS)}, **tails, vcasc=net["vcasc"], vdd=net["vdd"],
               vss=net["vss"]), name="bias")
    for j, (plus, minus, output) in enumerate(TAPS, start=1):
        m.add(ota(inp=net[plus], inn=net[minus], out=net[output], ta=tails[f"ta{j}"], tb=tails[f"tb{j}"],
                  vcasc=net["vcasc"], vdd=net["vdd"], vss=net["vss"]), name=f"ota{j}")
    m.add(array(c1=net["v1"], c2=net["v2"], c3=net["v3"], c4=net["v4"], vss=net["vss"]), name="caps")
    return m
