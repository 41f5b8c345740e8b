"""Pin access of a block's LEF: every pin at the SIZE box's edge, metal5 kept out over the whole box, and the
pins those of the schematic. signoff's own lef check judges the size, the pins' nets and the cover."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

UNIT = 1000          # coordinates compared in nm
KEEP_OUT = "met5"


class LefError(ValueError):
    pass


@dataclass
class Macro:
    name: str
    box: tuple[int, int, int, int]
    pins: dict[str, list[tuple[str, tuple[int, int, int, int]]]] = field(default_factory=dict)
    obs: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)
    kinds: dict[str, dict[str, str]] = field(default_factory=dict)


def _nm(text: str) -> int:
    try:
        return round(float(text) * UNIT)
    except ValueError:
        raise LefError(f"not a number: {text!r}") from None


def read(text: str, name: str) -> Macro:
    """The macro `name` of a LEF: its SIZE box in its own coordinates, its pins' and obstructions' rectangles."""
    tokens = re.findall(r";|[^\s;]+", re.sub(r"#.*", "", text))
    where: list[tuple[str, str]] = []
    macro, origin, size, layer = None, None, None, None
    k = 0

    def statement() -> list[str]:
        nonlocal k
        end = tokens.index(";", k) if ";" in tokens[k:] else -1
        if end < 0:
            raise LefError(f"statement without ';' from {' '.join(tokens[k:k + 6])!r}")
        words, k = tokens[k:end], end + 1
        return words

    def mine() -> bool:
        return macro is not None and bool(where) and where[0] == ("MACRO", name)

    while k < len(tokens):
        key = tokens[k]
        if key == "END":
            if k + 1 < len(tokens) and tokens[k + 1] == "LIBRARY":
                k += 2
                continue
            if not where:
                raise LefError("END with nothing open")
            kind, label = where.pop()
            k += 2 if label and k + 1 < len(tokens) and tokens[k + 1] == label else 1
        elif key in ("MACRO", "PIN"):
            if k + 1 >= len(tokens):
                raise LefError(f"{key} without a name")
            where.append((key, tokens[k + 1]))
            k += 2
            if key == "MACRO" and tokens[k - 1] == name:
                macro = Macro(name, (0, 0, 0, 0))
            elif key == "PIN" and mine():
                macro.pins[tokens[k - 1]] = []
        elif key in ("PORT", "OBS"):
            where.append((key, ""))
            k += 1
        else:
            words = statement()
            if not mine():
                continue
            if key == "ORIGIN" and len(where) == 1:
                if len(words) != 3:
                    raise LefError(f"ORIGIN unread: {' '.join(words)!r}")
                origin = (_nm(words[1]), _nm(words[2]))
            elif key == "SIZE" and len(where) == 1:
                if len(words) != 4 or words[2] != "BY":
                    raise LefError(f"SIZE unread: {' '.join(words)!r}")
                size = (_nm(words[1]), _nm(words[3]))
            elif key in ("DIRECTION", "USE") and where[-1][0] == "PIN" and len(words) > 1:
                macro.kinds.setdefault(where[-1][1], {})[key.lower()] = words[1].lower()
            elif key == "LAYER":
                layer = words[1] if len(words) > 1 else None
            elif key == "RECT":
                if len(words) != 5 or layer is None:
                    raise LefError(f"RECT unread: {' '.join(words)!r}")
                r = tuple(_nm(w) for w in words[1:])
                if where[-1][0] == "OBS":
                    macro.obs.append((layer, r))
                elif where[-1][0] == "PORT" and where[-2][0] == "PIN":
                    macro.pins[where[-2][1]].append((layer, r))
                else:
                    raise LefError(f"RECT outside a PORT or OBS: {' '.join(words)!r}")
    if where:
        raise LefError(f"{' '.join(where[-1])} is never closed")
    if macro is None:
        raise LefError(f"no MACRO {name}")
    if size is None:
        raise LefError(f"MACRO {name} has no SIZE")
    ox, oy = origin or (0, 0)
    macro.box = (-ox, -oy, -ox + size[0], -oy + size[1])
    return macro


def touches(r: tuple[int, int, int, int], box: tuple[int, int, int, int]) -> bool:
    """r lies inside the box and reaches one of its edges."""
    x0, y0, x1, y1 = box
    inside = x0 <= r[0] and y0 <= r[1] and r[2] <= x1 and r[3] <= y1
    return inside and (r[0] == x0 or r[1] == y0 or r[2] == x1 or r[3] == y1)


def covered(rects: list[tuple[int, int, int, int]], box: tuple[int, int, int, int]) -> bool:
    """The union of rects covers the box (every cell of the grid their edges make)."""
    xs = sorted({box[0], box[2], *(v for r in rects for v in (r[0], r[2]) if box[0] < v < box[2])})
    ys = sorted({box[1], box[3], *(v for r in rects for v in (r[1], r[3]) if box[1] < v < box[3])})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            cx, cy = (xa + xb) / 2, (ya + yb) / 2
            if not any(r[0] <= cx <= r[2] and r[1] <= cy <= r[3] for r in rects):
                return False
    return True


def problems(macro: Macro, ports: list[str]) -> list[str]:
    found = []
    if list(macro.pins) != list(ports):
        found.append(f"pins {' '.join(macro.pins)} where the schematic has {' '.join(ports)}")
    for pin, shapes in macro.pins.items():
        if not shapes:
            found.append(f"pin {pin} has no shape")
        elif not any(touches(r, macro.box) for _, r in shapes):
            found.append(f"pin {pin} reaches no edge of the SIZE box")
    if not covered([r for layer, r in macro.obs if layer == KEEP_OUT], macro.box):
        found.append(f"no OBS on {KEEP_OUT} over the whole SIZE box")
    return found


def check(lef: Path, name: str, ports: list[str]) -> list[str]:
    if not lef.is_file():
        raise LefError(f"{lef} is missing")
    return problems(read(lef.read_text(), name), ports)


def main(argv: list[str]) -> int:
    from baocel.cli import schematic_ports

    if len(argv) != 3:
        print("usage: python -m baocel.checks.lef LEF CELL", file=sys.stderr)
        return 2
    lef, name = Path(argv[1]), argv[2]
    try:
        found = check(lef, name, schematic_ports(name))
    except (OSError, LefError, ValueError) as e:
        print(f"lef: {e}", file=sys.stderr)
        return 1
    for line in found:
        print(f"lef: {line}")
    print(f"{lef}: {'pins reach the edges, metal5 kept out' if not found else f'{len(found)} problems'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
