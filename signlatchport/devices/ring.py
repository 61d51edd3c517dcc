"""Tap / guard rings: p+ tap ring in the p-substrate, n+ tap ring in an nwell.

A ring is tap + implant + licon1 + li1 + mcon + met1, so it can be tied to a rail on met1.
(x0, y0, x1, y1) is the opening: the ring is drawn outside it, `width` um wide.
"""
from __future__ import annotations

import math

from .. import rules as R
from ..describe import Cell, DescriptionError, Pin, Shape, on_grid

RING_WIDTH = 0.41      # default: licon + 2 x licon.7 (0.12)
MIN_WIDTH = R.LICON_SIZE + 2 * R.M1_ENC_MCON_1DIR   # 0.29: mcon + m1.5 across the band


def _s(v: float) -> float:
    return round(round(v / R.GRID) * R.GRID, 4)


def _cuts(a: float, b: float, size: float, space: float) -> list[float]:
    """Lower edges of cuts centred in [a, b] at size+space pitch (on the grid)."""
    n = int(math.floor((b - a - size) / (size + space) + 1e-6)) + 1
    if n < 1:
        return []
    slack = b - a - (n * size + (n - 1) * space)
    x0 = a + math.floor(slack / 2 / R.GRID + 1e-6) * R.GRID
    return [_s(x0 + i * (size + space)) for i in range(n)]


def _band(layer: str, x0: float, y0: float, x1: float, y1: float, w: float) -> list[Shape]:
    """Four rectangles of width w outside the box (x0, y0, x1, y1)."""
    return [Shape.rect(layer, x0 - w, y0 - w, x1 + w, y0),      # bottom
            Shape.rect(layer, x0 - w, y1, x1 + w, y1 + w),      # top
            Shape.rect(layer, x0 - w, y0, x0, y1),              # left
            Shape.rect(layer, x1, y0, x1 + w, y1)]              # right


def guard_ring(x0: float, y0: float, x1: float, y1: float, kind: str = "ptap",
               width: float = RING_WIDTH, mv: bool = False, fill_well: bool = True) -> list[Shape]:
    """Shapes of a tap ring around the opening (x0, y0)-(x1, y1) um.

    kind "ptap": p+ tap (psdm) in the substrate. kind "ntap": n+ tap (nsdm) in an nwell that
    encloses the ring by difftap.10 (0.33 for mv) and, with fill_well, also covers the
    opening (a PMOS inside shares it). mv=True adds hvi over the ring (and the opening)."""
    where = f"guard_ring({x0}, {y0}, {x1}, {y1}, kind={kind})"
    if kind not in ("ptap", "ntap"):
        raise DescriptionError(f"{where}: kind must be 'ptap' or 'ntap'")
    for n, v in (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1), ("width", width)):
        if not on_grid(v):
            raise DescriptionError(f"{where}: {n}={v} um off the 5 nm grid")
    if width < MIN_WIDTH - 1e-9:
        raise DescriptionError(f"{where}: width {width} um below {MIN_WIDTH} um")
    if x1 - x0 < R.DIFF_SPACE or y1 - y0 < R.DIFF_SPACE:
        raise DescriptionError(f"{where}: opening smaller than {R.DIFF_SPACE} um (difftap.3)")
    w = width
    shapes = _band("tap", x0, y0, x1, y1, w)
    e = R.SDM_ENC_DIFF
    impl = "psdm" if kind == "ptap" else "nsdm"
    shapes += _band(impl, x0 + e, y0 + e, x1 - e, y1 - e, w + 2 * e)
    shapes += _band("li1", x0, y0, x1, y1, w)
    shapes += _band("met1", x0, y0, x1, y1, w)
    c = R.LICON_SIZE
    # cut rows along the centre line of each side; side columns keep clear of the corner rows
    for cut, size, space in (("licon1", c, R.LICON_SPACE), ("mcon", R.MCON_SIZE, R.MCON_SPACE)):
        off = _s((w - size) / 2)
        for y in (y0 - w + off, y1 + off):                     # bottom, top rows
            for x in _cuts(x0 - w + R.TAP_ENC_LICON_1DIR, x1 + w - R.TAP_ENC_LICON_1DIR, size, space):
                shapes.append(Shape.rect(cut, x, y, x + size, y + size))
        for x in (x0 - w + off, x1 + off):                     # left, right columns
            for y in _cuts(y0 - w + off + size + space, y1 + off - space, size, space):
                shapes.append(Shape.rect(cut, x, y, x + size, y + size))
    xo0, yo0, xo1, yo1 = x0 - w, y0 - w, x1 + w, y1 + w
    if kind == "ntap":
        en = R.NWELL_ENC_MV_NTAP if mv else R.NWELL_ENC_NTAP
        if fill_well:
            shapes.append(Shape.rect("nwell", xo0 - en, yo0 - en, xo1 + en, yo1 + en))
        else:
            shapes += _band("nwell", x0 + en, y0 + en, x1 - en, y1 - en, w + 2 * en)
            xo0, yo0, xo1, yo1 = xo0 - en, yo0 - en, xo1 + en, yo1 + en
    if mv:
        h = R.HVI_ENC_DIFF
        en = R.NWELL_ENC_MV_NTAP if kind == "ntap" else 0.0
        g = max(h, en)
        shapes.append(Shape.rect("hvi", xo0 - g, yo0 - g, xo1 + g, yo1 + g))
    return [Shape(s.layer, tuple((_s(x), _s(y)) for x, y in s.points)) for s in shapes]


def ringed(cell: Cell, kind: str, gap: float = 0.2, width: float = RING_WIDTH,
           mv: bool = False, pin: str = "b") -> Cell:
    """A copy of `cell` (e.g. a mos(..., tap=False)) inside a guard ring `gap` um outside its
    boundary; pin `pin` becomes the ring's bottom met1 side. The result starts at (0, 0)."""
    if cell.boundary is None:
        raise DescriptionError(f"ringed: cell {cell.name} has no layout boundary")
    x0, y0, x1, y1 = (_s(cell.boundary[0] - gap), _s(cell.boundary[1] - gap),
                      _s(cell.boundary[2] + gap), _s(cell.boundary[3] + gap))
    shapes = guard_ring(x0, y0, x1, y1, kind, width, mv)
    pins = [Pin(p.name, p.direction, p.use, "met1", (x0 - width, y0 - width, x1 + width, y0),
                p.description) if p.name == pin else p for p in cell.pins]
    if pin not in {p.name for p in cell.pins}:
        raise DescriptionError(f"ringed: cell {cell.name} has no pin '{pin}' for the ring")
    from .mos import to_origin
    return to_origin(Cell(cell.name, pins, devices=list(cell.devices),
                          shapes=list(cell.shapes) + shapes, params=cell.params))
