"""An array of unit cap_mim_m3_1 capacitors that holds one or several capacitors, with a ring of dummies.

The inner R x C sites hold the capacitors' units, each capacitor point-symmetric about the array's
centre (so its centroid is the centre), spread over the array; spare sites are dummies. One ring of
dummy units surrounds them. Every bottom plate (metal3) is on `vss`; each capacitor's top plates are on
its port `c1`..`cN`; a dummy's top plate is on `vss` too. The grid's size is `sites`, which the sizing
calls to count an array's sites.

Drawing. Units stand at one pitch in x and one in y. A column's bottom plates are one metal3 strip, and
the strips join a metal3 ground bus below the array. A channel right of each column holds vertical
metal3 tracks at fixed places, 1.34 um clear of every MIM (capm.11): c1, vss, c2, vss, ..., cN, so
that a vss track stands between any two capacitors' tracks. Side by side, unshielded, the tracks
coupled the filter's neighbouring integrator nodes by 84 to 180 fF, a coupling that no common scale and
no count subtracts; shielded, by 20 to 45 fF, and the rest is wiring to ground (design review D1,
docs/calc/mim_parasitics.py). Each unit's metal4 top plate reaches its net's track by a metal4 stub
across the channel and a via3 (a dummy's, the first vss track). The vss tracks run from the ground bus
to the array's top edge; each capacitor's tracks run up past the array to its metal4 bus, one bus a
capacitor above the array. Every channel has the same width, so the pitch is uniform and the drawing is
point-symmetric in the units' placement.
"""

from __future__ import annotations

import math
from functools import lru_cache

import hdl21 as h

from baocel.layout.geometry import Cell
from baocel.pdk import MAG, MIM, RULE
from baocel.primitives.mos_row import size_tag

SPARE = -1                       # a spare inner site: a dummy
ROW_GAP = 1200                   # MIM to MIM within a column; capm.2a asks 840 (the kit's generator 1200)
BOTTOM_ENC = 300                 # metal3 beyond the MIM; capm.3 asks 140
CC_INSET = 200                   # mimcc inside the MIM; capm.4 asks 80
TOP_INSET = 100                  # metal4 top plate inside the MIM, over the mimcc by 100
CLEAR = RULE["capm.11"]          # 1340: a track to any MIM
TRACK_W = 400                    # metal3 track; met3.1 asks 300, and it holds a 320 via3 with 40 each side
TRACK_S = 500                    # track to track; met3.2 asks 300, 400 beside wide metal (met3.3d)
STUB_W = 500                     # metal4 stub; holds the 320 via3
VIA3 = RULE["via3"]              # 320
BUS_W = 800                      # metal4 bus of a capacitor above the array
BUS_S = 800
BUS_GAP = 2000                   # array's top MIM edge to the first bus
GROUND_GAP = 2000                # metal3 below the strips to the ground bus
GROUND_W = 2000


def sites(counts: list[int]) -> tuple[int, int, int]:
    """(R, C, sites with the dummy ring) of the smallest grid that holds the counts point-symmetrically."""
    odd = sum(c % 2 for c in counts)
    if odd > 1:
        raise ValueError(f"counts {counts}: {odd} are odd; at most one can take the array's centre")
    return _grid(sum(counts), odd == 1)


@lru_cache(maxsize=None)
def _grid(n: int, odd: bool) -> tuple[int, int, int]:
    best = None
    for r in range(1, n + 1):
        c = math.ceil(n / r)
        if odd:
            if r % 2 == 0:
                continue
            c += (c % 2 == 0)
        total = (r + 2) * (c + 2)
        if best is None or total < best[2] or (total == best[2] and abs(r - c) < abs(best[0] - best[1])):
            best = (r, c, total)
    return best


def placement(counts: list[int], rows: int, cols: int) -> list[list[int]]:
    """The inner grid, rows x cols, of capacitor indices (SPARE for a spare site).

    Sites pair with their mirror through the centre. A group (a capacitor, or the spares) with an odd
    count takes the centre site, which exists only when rows and cols are both odd; at most one can.
    The first half of the sites, in row-major order, is dealt to the groups in proportion to their pairs
    (each step goes to the group furthest behind its share), which spreads every capacitor over the
    array; the second half mirrors it.
    """
    if rows < 1 or cols < 1:
        raise ValueError(f"a grid of {rows} x {cols} sites")
    if not counts or any(not isinstance(n, int) or n < 1 for n in counts):
        raise ValueError(f"unit counts {counts!r}: each must be a whole number, at least 1")
    total = rows * cols
    spare = total - sum(counts)
    if spare < 0:
        raise ValueError(f"{sum(counts)} units do not fit {rows} x {cols} sites")
    groups = list(counts) + [spare]
    odd = [g for g, n in enumerate(groups) if n % 2]
    centre = (rows // 2) * cols + cols // 2 if rows % 2 and cols % 2 else None
    if len(odd) > (1 if centre is not None else 0):
        raise ValueError(f"counts {counts} with {spare} spare sites on {rows} x {cols}: "
                         f"{len(odd)} odd groups, but the grid has {'one centre site' if centre is not None else 'no centre site'}")
    grid = [SPARE] * total
    if odd:
        grid[centre] = odd[0] if odd[0] < len(counts) else SPARE
    pairs = [n // 2 for n in groups]
    n_pairs = sum(pairs)
    dealt = [0] * len(groups)
    first_half = [s for s in range(total) if s < total - 1 - s]
    assert len(first_half) == n_pairs
    for t, s in enumerate(first_half):
        behind = [(pairs[g] * (t + 1) / n_pairs - dealt[g], -g) for g in range(len(groups)) if dealt[g] < pairs[g]]
        g = -max(behind)[1]
        dealt[g] += 1
        value = g if g < len(counts) else SPARE
        grid[s] = grid[total - 1 - s] = value
    return [grid[r * cols:(r + 1) * cols] for r in range(rows)]


def full_grid(counts: list[int]) -> list[list[int]]:
    """The placement inside one ring of dummies (SPARE), from the sizing's grid for these counts."""
    rows, cols, _ = sites(counts)
    inner = placement(counts, rows, cols)
    ring = [SPARE] * (cols + 2)
    return [ring] + [[SPARE] + row + [SPARE] for row in inner] + [ring]


def capacitor_nets(count: int) -> list[str]:
    """The top-plate nets (ports) of an array's capacitors: c1, c2, ..."""
    return [f"c{k + 1}" for k in range(count)]


def mim_array(side_um: float, counts: list[int], name: str | None = None):
    """(hdl21 module, Cell): capacitors c1..cN of counts[k] square units of side_um, bottom plates on vss."""
    S = round(side_um * 1000)
    if S % 5 or S < RULE["capm.1"]:
        raise ValueError(f"unit side {side_um} um: must be on the 5 nm grid and at least 1 um (capm.1)")
    grid = full_grid(counts)
    n_caps = len(counts)
    nets = capacitor_nets(n_caps) + ["vss"]
    vss = n_caps
    # channel tracks, left to right: c1, vss, c2, vss, ..., cN (a lone capacitor: c1, vss)
    tracks = []
    for k in range(n_caps):
        tracks.append(k)
        if k < n_caps - 1 or n_caps == 1:
            tracks.append(vss)
    n_tracks = len(tracks)
    slot = {k: tracks.index(k) for k in range(n_caps + 1)}    # a dummy's stub goes to the first vss track
    channel = 2 * CLEAR + n_tracks * TRACK_W + (n_tracks - 1) * TRACK_S
    px, py = S + channel, S + ROW_GAP
    n_rows, n_cols = len(grid), len(grid[0])
    name = name or f"mim_u{size_tag(side_um)}_{'_'.join(str(n) for n in counts)}"
    cell = Cell(name)

    def net_index(value: int) -> int:
        return vss if value == SPARE else value

    def track_x0(col: int, t: int) -> int:
        return col * px + S + CLEAR + t * (TRACK_W + TRACK_S)

    top_edge = (n_rows - 1) * py + S
    bus_y0 = [top_edge + BUS_GAP + k * (BUS_W + BUS_S) for k in range(n_caps)]
    ground_y1 = -BOTTOM_ENC - GROUND_GAP
    lowest: dict[tuple[int, int], int] = {}     # (col, capacitor) -> lowest stub centre

    for c in range(n_cols):
        x0 = c * px
        # the column's bottom plates, one strip, down to the ground bus
        cell.rect(MAG["m3"], x0 - BOTTOM_ENC, ground_y1, x0 + S + BOTTOM_ENC, top_edge + BOTTOM_ENC)
        for r in range(n_rows):
            y0 = r * py
            k = net_index(grid[r][c])
            cell.rect(MAG["mimcap"], x0, y0, x0 + S, y0 + S)
            cell.rect(MAG["mimcc"], x0 + CC_INSET, y0 + CC_INSET, x0 + S - CC_INSET, y0 + S - CC_INSET)
            cell.rect(MAG["m4"], x0 + TOP_INSET, y0 + TOP_INSET, x0 + S - TOP_INSET, y0 + S - TOP_INSET)
            # stub from the top plate across the channel to the net's track, and the via3 onto it
            yc = y0 + S // 2 // 5 * 5
            tx = track_x0(c, slot[k])
            cell.rect(MAG["m4"], x0 + S - TOP_INSET - STUB_W, yc - STUB_W // 2, tx + TRACK_W, yc + STUB_W // 2)
            vx = tx + (TRACK_W - VIA3) // 2
            cell.rect(MAG["via3"], vx, yc - VIA3 // 2, vx + VIA3, yc + VIA3 // 2)
            if k != vss:
                lowest[(c, k)] = min(lowest.get((c, k), yc), yc)
        # the vss tracks: from the ground bus to the array's top edge, shields between the capacitors'
        for t, k in enumerate(tracks):
            if k == vss:
                tx = track_x0(c, t)
                cell.rect(MAG["m3"], tx, ground_y1 - GROUND_W // 2, tx + TRACK_W, top_edge)

    # each capacitor's tracks up to its bus
    bus_span: dict[int, list[int]] = {}
    for (c, k), y_low in sorted(lowest.items()):
        tx = track_x0(c, slot[k])
        by = bus_y0[k] + BUS_W // 2
        cell.rect(MAG["m3"], tx, y_low - STUB_W // 2, tx + TRACK_W, by + BUS_W // 2)
        vx = tx + (TRACK_W - VIA3) // 2
        cell.rect(MAG["via3"], vx, by - VIA3 // 2, vx + VIA3, by + VIA3 // 2)
        bus_span.setdefault(k, []).append(tx)
    for k, xs in sorted(bus_span.items()):
        bus = cell.rect(MAG["m4"], min(xs) - 200, bus_y0[k], max(xs) + TRACK_W + 200, bus_y0[k] + BUS_W)
        cell.label_on(bus, nets[k])
    # the bus runs under the last column's channel too, where that column's vss tracks come down
    last_vss = max(t for t, k in enumerate(tracks) if k == vss)
    ground = cell.rect(MAG["m3"], -BOTTOM_ENC, ground_y1 - GROUND_W, track_x0(n_cols - 1, last_vss) + TRACK_W,
                       ground_y1)
    cell.label_on(ground, "vss")
    missing = [nets[k] for k in range(n_caps) if k not in bus_span]
    if missing:
        raise ValueError(f"capacitors {missing} have no unit in the placement")
    return _module(name, side_um, counts), cell


@h.paramclass
class MimParams:
    """The kit's cap_mim_m3_1 takes w, l (um) and mult; m copies the instance, as for the MOS devices."""

    w = h.Param(dtype=float, desc="width, um")
    l = h.Param(dtype=float, desc="length, um")
    mult = h.Param(dtype=int, desc="units under the kit's mismatch root")
    m = h.Param(dtype=int, desc="parallel copies")


MIM_M3_1 = h.ExternalModule(name=MIM, port_list=[h.Port(name="c0"), h.Port(name="c1")], paramtype=MimParams,
                            desc="sky130 cap_mim_m3_1: c0 the top plate, c1 the metal3 bottom plate")


def _module(name: str, side_um: float, counts: list[int]) -> h.Module:
    m = h.Module(name=name)
    nets = capacitor_nets(len(counts))
    for net in nets:
        m.add(h.Port(name=net))
    m.add(h.Port(name="vss"))
    for k, (net, n) in enumerate(zip(nets, counts)):
        p = MimParams(w=side_um, l=side_um, mult=n, m=n)
        m.add(MIM_M3_1(p)(c0=getattr(m, net), c1=m.vss), name=f"cap{k + 1}")
    return m
