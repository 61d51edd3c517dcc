"""LEF 5.8 writer: one MACRO per cell (CLASS BLOCK, ORIGIN, SIZE from Cell.boundary), PINs with
DIRECTION/USE and PORT rectangles from Pin.rect, OBS = the merged drawn routing metal per
layer (li1, met1..met5) minus the pin rectangles. Layer names are those of the sky130 tech LEF. Units: um.
Also read_pins(path): a small parser used by the round-trip tests."""
from __future__ import annotations

import re
from pathlib import Path

from ..describe import Cell, DescriptionError, Rect
from . import atomic_write

ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
USE = {"power": "POWER", "ground": "GROUND", "clock": "CLOCK", "analog": "ANALOG", "signal": "SIGNAL"}
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def _f(v: float) -> str:
    return f"{v + 0.0:.3f}".replace("-0.000", "0.000")


def _rect(r: Rect) -> str:
    """Geometry stays in cell coordinates; ORIGIN moves the boundary's lower-left to (0, 0)."""
    return f"RECT {_f(r[0])} {_f(r[1])} {_f(r[2])} {_f(r[3])} ;"


def obstructions(cell: Cell) -> dict[str, list[list[tuple[float, float]]]]:
    """Layer -> merged polygons (um) of the drawn metal of the flattened cell, minus the cell's
    own pin rectangles on that layer (the pins are declared separately)."""
    import gdstk
    from . import gds as gdsw
    from ..layers import gds as gds_layer
    top = gdsw.to_library(cell).top_level()[0]
    obs = {}
    for name in ROUTING:
        lay = gds_layer(name)
        polys = [p for p in top.polygons if (p.layer, p.datatype) == lay]
        if not polys:
            continue
        pins = [gdstk.rectangle(p.rect[:2], p.rect[2:]) for p in cell.pins
                if p.layer == name and p.rect is not None]
        left = gdstk.boolean(gdstk.boolean(polys, [], "or"), pins, "not")
        if left:
            obs[name] = [[(float(x), float(y)) for x, y in q.points] for q in left]
    return obs


def _geom(pts: list[tuple[float, float]]) -> str:
    xs, ys = sorted({x for x, _ in pts}), sorted({y for _, y in pts})
    if len(pts) == 4 and len(xs) == 2 and len(ys) == 2:
        return _rect((xs[0], ys[0], xs[1], ys[1]))
    return "POLYGON " + " ".join(f"{_f(x)} {_f(y)}" for x, y in pts) + " ;"


def lef(cell: Cell) -> str:
    if cell.boundary is None:
        raise DescriptionError(f"cell {cell.name}: no boundary, cannot write LEF")
    x0, y0, x1, y1 = cell.boundary
    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} ;",
             f"  ORIGIN {_f(-x0)} {_f(-y0)} ;", f"  SIZE {_f(x1 - x0)} BY {_f(y1 - y0)} ;",
             "  SYMMETRY X Y ;"]
    for p in cell.pins:
        if p.rect is None:
            raise DescriptionError(f"cell {cell.name}: pin {p.name} has no shape, cannot write LEF")
        if p.layer not in ROUTING:
            raise DescriptionError(f"cell {cell.name}: pin {p.name} on {p.layer}, not a LEF "
                                   f"routing layer {ROUTING}")
        lines += [f"  PIN {p.name}", f"    DIRECTION {DIRECTION[p.direction]} ;",
                  f"    USE {USE[p.use]} ;", "    PORT", f"      LAYER {p.layer} ;",
                  f"        {_rect(p.rect)}", "    END", f"  END {p.name}"]
    obs = obstructions(cell)
    if obs:
        lines.append("  OBS")
        for layer in ROUTING:
            if layer in obs:
                lines += [f"    LAYER {layer} ;"] + [f"      {_geom(q)}" for q in obs[layer]]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(cell: Cell, path) -> None:
    atomic_write(path, lef(cell))


_PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$")
_LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;")
_RECT = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;")


def read_pins(path) -> dict[str, tuple[str, Rect]]:
    """Pin name -> (layer, first PORT rect) of every PIN in a LEF file (cell coordinates, as written)."""
    pins: dict[str, tuple[str, Rect]] = {}
    cur = layer = None
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if m := _PIN.match(line):
            cur, layer = m.group(1), None
            if cur in pins:
                raise ValueError(f"{path}:{n}: pin {cur} defined twice")
        elif cur and re.match(rf"^\s*END\s+{re.escape(cur)}\s*$", line):
            if cur not in pins:
                raise ValueError(f"{path}:{n}: pin {cur} has no PORT RECT")
            cur = None
        elif cur and (m := _LAYER.match(line)):
            layer = m.group(1)
        elif cur and (m := _RECT.match(line)) and cur not in pins:
            if layer is None:
                raise ValueError(f"{path}:{n}: RECT of pin {cur} before any LAYER")
            pins[cur] = (layer, tuple(float(v) for v in m.groups()))
    return pins
