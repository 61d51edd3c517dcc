"""GDS writer (gdstk): kit layer numbers, pins as text on the pin purpose over a pin shape,
prBoundary as the cell outline. Sub-cell layouts are flattened into the top cell, so the
extracted netlist has the same (flat) device list as the schematic subckt."""
from __future__ import annotations

import gdstk

from ..describe import Cell, DescriptionError
from ..layers import LABEL_PURPOSE, PIN_PURPOSE, gds
from . import atomic_write

_ORIENT = {  # orientation -> (rotation rad, x_reflection) in gdstk terms
    "R0": (0.0, False), "R90": (1.5707963267948966, False), "R180": (3.141592653589793, False),
    "R270": (4.71238898038469, False), "MX": (0.0, True), "MY": (3.141592653589793, True),
}


def build(cell: Cell, lib: gdstk.Library | None = None, _cache=None) -> gdstk.Cell:
    """The gdstk cell of a description (sub-cells referenced, then flattened by to_library)."""
    cache = {} if _cache is None else _cache
    if cell.name in cache:
        return cache[cell.name]
    g = gdstk.Cell(cell.name)
    cache[cell.name] = g
    for s in cell.shapes:
        layer, dt = gds(s.layer)
        g.add(gdstk.Polygon(s.points, layer=layer, datatype=dt))
    for lb in cell.labels:
        table = PIN_PURPOSE if lb.pin else LABEL_PURPOSE
        if lb.layer not in table:
            raise DescriptionError(f"cell {cell.name}: label {lb.text} on layer {lb.layer} "
                                   f"which has no pin/label purpose")
        layer, dt = table[lb.layer]
        g.add(gdstk.Label(lb.text, (lb.x, lb.y), layer=layer, texttype=dt))
    for p in cell.pins:
        if p.rect is not None:
            layer, dt = PIN_PURPOSE[p.layer]
            x0, y0, x1, y1 = p.rect
            g.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))
            g.add(gdstk.Label(p.name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=dt))
    if cell.boundary is not None:
        x0, y0, x1, y1 = cell.boundary
        layer, dt = gds("prBoundary")
        g.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))
    for pl in cell.placements:
        sub = build(pl.cell, lib, cache)
        rot, refl = _ORIENT[pl.orientation]
        g.add(gdstk.Reference(sub, (pl.x, pl.y), rotation=rot, x_reflection=refl))
    return g


def _strip_sub_labels(top: gdstk.Cell, cell: Cell) -> None:
    """After flattening, keep only the top cell's own pin and label texts: a sub-cell's
    pin text would otherwise become an extra port or merge nets by name (an instanced
    latch's clk or vdd text could hide an open between it and the top net)."""
    own = {(lb.text, round(lb.origin[0], 4), round(lb.origin[1], 4), lb.layer, lb.texttype)
           for lb in build(cell).labels}
    keep = [lb for lb in top.labels
            if (lb.text, round(lb.origin[0], 4), round(lb.origin[1], 4), lb.layer, lb.texttype) in own]
    top.remove(*top.labels)
    top.add(*keep)


def to_library(cell: Cell) -> gdstk.Library:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = build(cell).copy(cell.name, deep_copy=True)
    top.flatten()
    _strip_sub_labels(top, cell)
    lib.add(top)
    return lib


def write(cell: Cell, path) -> None:
    lib = to_library(cell)
    import os
    import tempfile
    from pathlib import Path
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, suffix=".gds")
    os.close(fd)
    try:
        lib.write_gds(tmp)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


__all__ = ["write", "to_library", "build", "atomic_write"]
